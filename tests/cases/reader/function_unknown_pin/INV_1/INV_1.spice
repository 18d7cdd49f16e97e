* INV_1 inverter, 1.8 V source
.subckt INV_1 A Y VDD VSS
MN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.74 L=0.15
MP Y A VDD VDD sky130_fd_pr__pfet_01v8 W=1.12 L=0.15
.ends INV_1
