* NAND2_1 two-input NAND, 1.8 V source with narrow and long devices
.subckt NAND2_1 B A Y VDD VSS
MN1 Y A N1 VSS sky130_fd_pr__nfet_01v8 W=0.30 L=0.15
MN2 N1 B VSS VSS sky130_fd_pr__nfet_01v8 W=0.74 L=0.15
MP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 W=0.30 L=0.60
MP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 W=1.12 L=0.15
.ends NAND2_1
