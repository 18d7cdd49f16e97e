# voted_adder4 synthesis: Yosys elaborates and flattens the RTL and writes the netlist
#
# The RTL instantiates every logic cell, so only the constants are mapped, to tie cells; the
# Liberty is read as a library of black boxes that give each cell's pins. Read from the environment:
#   LIBERTY  the typical corner's Liberty
#   NETLIST  the netlist to write
yosys -import

foreach name {LIBERTY NETLIST} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts stderr "synth.tcl: $name is not set"
    exit 1
  }
}

# read the cells and the RTL
read_liberty -lib $::env(LIBERTY)
read_verilog block/voted_adder4.v
hierarchy -check -top voted_adder4

# flatten, and keep only the cells and their nets
yosys proc
flatten
delete t:\$scopeinfo
opt_clean -purge

# the flow's tie step: each constant bit gets a TIEHI or TIELO of its own, so no tie cell drives
# more than the one port that it ties
hilomap -hicell TIEHI HI -locell TIELO LO
yosys rename -enumerate -pattern tie_% t:TIEHI t:TIELO
opt_clean -purge
check -assert

# count the cells and write the netlist
stat -liberty $::env(LIBERTY)
write_verilog -noattr -noexpr $::env(NETLIST)
