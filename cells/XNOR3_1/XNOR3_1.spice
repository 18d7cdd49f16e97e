* XNOR3_1 three-input exclusive NOR, 1.8 V source
* An XOR2 stage, a NOR2 and an AOI21 as in XOR3_1, gives AXB = A ^ B. An XNOR2 stage, a NAND2
* and an OAI21, the dual of XOR3_1's second stage, gives X = !(AXB ^ C): ND2 = !(AXB & C),
* X = !((AXB | C) & ND2). No stage has an input inverter.
.subckt XNOR3_1 A B C X VDD VSS
* first stage
MN1 NR1 A VSS VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MN2 NR1 B VSS VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MN3 NA1 B VSS VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MN4 AXB A NA1 VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MN5 AXB NR1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MP1 PN1 A VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
MP2 NR1 B PN1 VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
MP3 PA1 B VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
MP4 PA1 A VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
MP5 AXB NR1 PA1 VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
* second stage
MN6 NN2 AXB VSS VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MN7 ND2 C NN2 VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MN8 NB2 C VSS VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MN9 NB2 AXB VSS VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MN10 X ND2 NB2 VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MP6 ND2 AXB VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
MP7 ND2 C VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
MP8 PB2 C VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
MP9 X AXB PB2 VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
MP10 X ND2 VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
.ends XNOR3_1
