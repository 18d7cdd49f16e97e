* AOI21_1 AND-OR-invert, 1.8 V source
* Y = !((A1 & A2) | B). NA is the inner node of the A1-A2 N stack, P1 the
* node between the A pair and the B device in the P row.
.subckt AOI21_1 A1 A2 B Y VDD VSS
MNA1 NA A1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
MNA2 Y A2 NA VSS sky130_fd_pr__nfet_01v8 W=0.74 L=0.15
MNB Y B VSS VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MPA1 P1 A1 VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
MPA2 P1 A2 VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
MPB Y B P1 VDD sky130_fd_pr__pfet_01v8 W=1.12 L=0.15
.ends AOI21_1
