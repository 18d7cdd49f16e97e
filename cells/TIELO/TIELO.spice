* TIELO tie to VSS, 1.8 V source
* MP, diode connected, holds PG at VDD; MN, its gate on PG, ties LO to VSS through
* its channel, so no gate of the block meets a rail directly.
.subckt TIELO LO VDD VSS
MN LO PG VSS VSS sky130_fd_pr__nfet_01v8 W=0.74 L=0.15
MP PG PG VDD VDD sky130_fd_pr__pfet_01v8 W=1.12 L=0.15
.ends TIELO
