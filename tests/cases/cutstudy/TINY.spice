* TINY, two transistors, the reference netlist of the hand-drawn test layout
.subckt TINY A Y VDD VSS
X0 Y A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.12 l=0.5
X1 Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5
+ w=0.74 l=0.5
.ends TINY
