* OAI21_1 OR-AND-invert, 1.8 V source
* Y = !(A & (B | C)), with the A device split in two so that the B and C
* devices each have a stack of their own. NB and NC are the stacks' inner
* nodes, P1 the node of the B-C stack in the P row.
.subckt OAI21_1 A B C Y VDD VSS
MNA1 Y A NB VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MNA2 Y A NC VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MNB NB B VSS VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MNC NC C VSS VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MPA Y A VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
MPB P1 B VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
MPC Y C P1 VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
.ends OAI21_1
