* NAND2_1 two-input NAND, 1.8 V source
* The series N stack is wider at the output end, and the P pair is unequal.
.subckt NAND2_1 A B Y VDD VSS
MNA N1 A VSS VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MNB Y B N1 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
MPA Y A VDD VDD sky130_fd_pr__pfet_01v8 W=1.12 L=0.15
MPB Y B VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
.ends NAND2_1
