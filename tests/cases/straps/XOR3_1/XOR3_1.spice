* XOR3_1 three-input exclusive OR, 1.8 V source
* Two XOR2 stages, each a NOR2 and an AOI21 with no input inverters.
* AXB = A ^ B is the inner XOR2 node, X = AXB ^ C.
.subckt XOR3_1 A B C X VDD VSS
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
MN6 NR2 AXB VSS VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MN7 NR2 C VSS VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MN8 NA2 C VSS VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MN9 X AXB NA2 VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MN10 X NR2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MP6 PN2 AXB VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
MP7 NR2 C PN2 VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
MP8 PA2 C VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
MP9 PA2 AXB VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
MP10 X NR2 PA2 VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
.ends XOR3_1
