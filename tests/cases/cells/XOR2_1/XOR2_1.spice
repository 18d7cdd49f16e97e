* XOR2_1 two-input exclusive OR, 1.8 V source
* A NOR2 and an AOI21 with no input inverters: NR = !(A | B), X = A ^ B.
.subckt XOR2_1 A B X VDD VSS
* NOR2
MN1 NR A VSS VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MN2 NR B VSS VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MP1 PN A VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
MP2 NR B PN VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
* AOI21
MN3 NA B VSS VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MN4 X A NA VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MN5 X NR VSS VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MP3 PA B VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
MP4 PA A VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
MP5 X NR PA VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
.ends XOR2_1
