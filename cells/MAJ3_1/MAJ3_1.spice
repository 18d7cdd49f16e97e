* MAJ3_1 majority of three, 1.8 V source
* Mirror carry gate XB = !(A.B + C.(A + B)) and an output inverter.
.subckt MAJ3_1 A B C X VDD VSS
MN1 N1 A VSS VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MN2 XB B N1 VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MN3 N2 A VSS VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MN4 N2 B VSS VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MN5 XB C N2 VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MN6 X XB VSS VSS sky130_fd_pr__nfet_01v8 W=0.74 L=0.15
MP1 P1 A VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
MP2 XB B P1 VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
MP3 P2 A VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
MP4 P2 B VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
MP5 XB C P2 VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
MP6 X XB VDD VDD sky130_fd_pr__pfet_01v8 W=1.12 L=0.15
.ends MAJ3_1
