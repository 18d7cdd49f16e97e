* MIN3_1, extracted by Magic, with the inner nets of its stacks unnamed
.subckt MIN3_1 A B C Y VDD VSS
X0 net_14_59_1_16 C Y VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1568 pd=1.13 as=0.192 ps=1.24 w=0.64 l=0.5
X1 VSS A net_14_59_1_16 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.4672 pd=2.74 as=0.1568 ps=1.13 w=0.64 l=0.5
X2 Y B a_28_53# VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.192 pd=1.24 as=0.16 ps=1.14 w=0.64 l=0.5
X3 a_28_331# A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.25 pd=1.5 as=0.33 ps=1.66 w=1 l=0.5
X4 VDD B net_14_331_1_16 VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.33 pd=1.66 as=0.315 ps=2.63 w=1 l=0.5
X5 net_14_331_1_16 C Y VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.245 pd=1.49 as=0.3 ps=1.6 w=1 l=0.5
X6 VDD A net_14_331_1_16 VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.575 pd=3.15 as=0.245 ps=1.49 w=1 l=0.5
X7 Y B a_28_331# VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.3 pd=1.6 as=0.25 ps=1.5 w=1 l=0.5
X8 a_28_53# A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.16 pd=1.14 as=0.2112 ps=1.3 w=0.64 l=0.5
X9 VSS B net_14_59_1_16 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.2112 pd=1.3 as=0.2752 ps=2.14 w=0.64 l=0.5
Cw0 A a_28_53# 2.7e-18
Cw1 Y net_14_59_1_16 6.868e-17
Cw2 a_28_331# net_14_331_1_16 6.48e-18
.ends MIN3_1
