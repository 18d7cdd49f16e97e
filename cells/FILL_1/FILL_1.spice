* FILL_1 one-site filler
.subckt FILL_1 VDD VSS
.ends FILL_1
