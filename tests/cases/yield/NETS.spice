* NETS: reference netlist of the hand-drawn cell in nets.toml, three ports and no device
.subckt NETS A B C
.ends NETS
