# voted_adder4 synthesis: Yosys elaborates and flattens the RTL and writes the netlist
#
# The RTL instantiates every cell, so nothing is mapped; the Liberty is read as a library of
# black boxes that give each cell's pins. Read from the environment:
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
check -assert

# count the cells and write the netlist
stat -liberty $::env(LIBERTY)
write_verilog -noattr -noexpr $::env(NETLIST)
