* INV_1 whose output is held at VDD: A only loads a gate, so no delay can be measured
.subckt INV_1 A Y VDD VSS
X0 VSS A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.74 l=0.5
R0 Y VDD 1k
.ends INV_1
