* INV_1 inverter, nfet line cut short
.subckt INV_1 A Y VDD VSS
MN Y A VSS VSS
MP Y A VDD VDD sky130_fd_pr__pfet_01v8 W=1.12 L=0.15
.ends INV_1
