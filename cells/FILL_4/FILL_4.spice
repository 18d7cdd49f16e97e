* FILL_4 four-site filler
.subckt FILL_4 VDD VSS
.ends FILL_4
