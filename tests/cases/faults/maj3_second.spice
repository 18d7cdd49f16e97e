* MAJ3_1 second simulation of two faults, written apart from the fault study's deck writer
* MP1 (P1 A VDD) has its gate on VSS, so it is stuck closed; MN5 (XB C N2) has its gate on VSS, so it
* is stuck open. Each faulty copy drives 7 fF. The inputs hold 000 from the operating point, switch to
* 101 at 5.5 ns in 0.1 ns, and both outputs and both XB nodes are read at 10 ns, the end of that vector.
* The study's tolerances and largest time step are filled in by the test.
.lib {models} tt
.include {netlist}
.temp 25
.options {options}
vdd vdd 0 3.3
vss vss 0 0
va a 0 pwl(0 0 5.5n 0 5.6n 3.3)
vb b 0 0
vc c 0 pwl(0 0 5.5n 0 5.6n 3.3)
xclosed a b c out_closed vdd vss MAJ3_1_MP1_CLOSED
cclosed out_closed 0 7f
xopen a b c out_open vdd vss MAJ3_1_MN5_OPEN
copen out_open 0 7f
.control
tran 5n 10n 0 {step}
meas tran closed find v(out_closed) at=10n
meas tran closed_xb find v(xclosed.xb) at=10n
meas tran open find v(out_open) at=10n
meas tran open_xb find v(xopen.xb) at=10n
echo "second $&closed $&closed_xb $&open $&open_xb"
quit
.endc
.end
