* TMUX2_1 transmission-gate multiplexer, 1.8 V source
* X = S ? A1 : A0: inverters give A0B, A1B and SN, two transmission gates pass
* A0B or A1B to YB, and an output inverter gives X = !YB.
.subckt TMUX2_1 A0 A1 S X VDD VSS
* select inverter
MNS SN S VSS VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MPS SN S VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
* input inverters
MNI0 A0B A0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MPI0 A0B A0 VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
MNI1 A1B A1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MPI1 A1B A1 VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
* transmission gates
MN0 YB SN A0B VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MP0 YB S A0B VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
MN1 YB S A1B VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MP1 YB SN A1B VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
* output inverter
MNO X YB VSS VSS sky130_fd_pr__nfet_01v8 W=0.74 L=0.15
MPO X YB VDD VDD sky130_fd_pr__pfet_01v8 W=1.12 L=0.15
.ends TMUX2_1
