* TIEHI tie to VDD, 1.8 V source
* MN, diode connected, holds NG at VSS; MP, its gate on NG, ties HI to VDD through
* its channel, so no gate of the block meets a rail directly.
.subckt TIEHI HI VDD VSS
MN NG NG VSS VSS sky130_fd_pr__nfet_01v8 W=0.74 L=0.15
MP HI NG VDD VDD sky130_fd_pr__pfet_01v8 W=1.12 L=0.15
.ends TIEHI
