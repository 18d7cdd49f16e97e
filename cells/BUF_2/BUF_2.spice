* BUF_2 buffer, 1.8 V source
* An input inverter (MN0, MP0) drives AN, and a two-finger output inverter, two INV_1 devices a
* side, drives X. The input stage is INV_1 scaled by 1.2: benches/buf2_sizing.spice, an INV_1
* driving the buffer into 20 fF at tt, gives a mean delay of 0.277 ns at 1.0, 0.273 at 1.2,
* 0.271 at 1.5 (the least) and 0.275 at 2.0. 1.2 is the largest scale at which each input
* device fits its diffusion zone in one finger (N 0.915 um, P 1.345 um), within 0.6 % of the least.
.subckt BUF_2 A X VDD VSS
MN0 AN A VSS VSS sky130_fd_pr__nfet_01v8 W=0.89 L=0.15
MP0 AN A VDD VDD sky130_fd_pr__pfet_01v8 W=1.34 L=0.15
MN1 X AN VSS VSS sky130_fd_pr__nfet_01v8 W=0.74 L=0.15
MN2 X AN VSS VSS sky130_fd_pr__nfet_01v8 W=0.74 L=0.15
MP1 X AN VDD VDD sky130_fd_pr__pfet_01v8 W=1.12 L=0.15
MP2 X AN VDD VDD sky130_fd_pr__pfet_01v8 W=1.12 L=0.15
.ends BUF_2
