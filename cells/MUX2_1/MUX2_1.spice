* MUX2_1 two-input multiplexer, 1.8 V source
* X = S ? A1 : A0: an AOI22 gives YB = !(A0.SN + A1.S), an inverter on S gives SN, and an
* output inverter gives X = !YB.
.subckt MUX2_1 A0 A1 S X VDD VSS
* AOI22
MNB N1 SN VSS VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MNA YB A0 N1 VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MNC YB A1 N2 VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MND N2 S VSS VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MPB P1 SN VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
MPA P1 A0 VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
MPC YB A1 P1 VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
MPD YB S P1 VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
* select inverter
MNS SN S VSS VSS sky130_fd_pr__nfet_01v8 W=0.74 L=0.15
MPS SN S VDD VDD sky130_fd_pr__pfet_01v8 W=1.12 L=0.15
* output inverter
MNO X YB VSS VSS sky130_fd_pr__nfet_01v8 W=0.74 L=0.15
MPO X YB VDD VDD sky130_fd_pr__pfet_01v8 W=1.12 L=0.15
.ends MUX2_1
