* TAP well and substrate tie
.subckt TAP VDD VSS
.ends TAP
