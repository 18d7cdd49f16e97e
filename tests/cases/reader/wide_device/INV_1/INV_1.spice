* INV_1 inverter with a pfet wider than the P diffusion zone
.subckt INV_1 A Y VDD VSS
MN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.74 L=0.15
MP Y A VDD VDD sky130_fd_pr__pfet_01v8 W=3.1 L=0.15
.ends INV_1
