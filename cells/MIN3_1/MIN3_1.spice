* MIN3_1 minority of three, 1.8 V source
* The mirror carry gate Y = !(A.B + C.(A + B)), MAJ3_1 without its output inverter.
.subckt MIN3_1 A B C Y VDD VSS
MN1 N1 A VSS VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MN2 Y B N1 VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MN3 N2 A VSS VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MN4 N2 B VSS VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MN5 Y C N2 VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MP1 P1 A VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
MP2 Y B P1 VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
MP3 P2 A VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
MP4 P2 B VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
MP5 Y C P2 VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
.ends MIN3_1
