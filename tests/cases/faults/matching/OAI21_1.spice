* OAI21_1, extracted by Magic, with NB and NC unnamed and the C stack first
.subckt OAI21_1 A B C Y VDD VSS
X0 a_132_47# C VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1 pd=1 as=0.1 ps=1 w=0.64 l=0.5
X1 Y A a_132_47# VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1 pd=1 as=0.1 ps=1 w=0.64 l=0.5
X2 VSS B a_28_47# VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1 pd=1 as=0.1 ps=1 w=0.64 l=0.5
X3 a_28_47# A Y VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1 pd=1 as=0.1 ps=1 w=0.64 l=0.5
X4 P1 B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.5
X5 Y A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.5
X6 Y C P1 VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.5
Cw0 a_28_47# a_132_47# 1e-18
.ends OAI21_1
