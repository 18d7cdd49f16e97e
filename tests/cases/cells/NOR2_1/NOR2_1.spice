* NOR2_1 two-input NOR, 1.8 V source
* The series P stack is wider at the supply end, and the N pair is unequal.
.subckt NOR2_1 A B Y VDD VSS
MNA Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MNB Y B VSS VSS sky130_fd_pr__nfet_01v8 W=0.74 L=0.15
MPA P1 A VDD VDD sky130_fd_pr__pfet_01v8 W=1.12 L=0.15
MPB Y B P1 VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
.ends NOR2_1
