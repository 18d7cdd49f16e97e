* XNOR3_1 second simulation of MN9 stuck open, written apart from the fault study's deck writer
* MN9 (NB2 AXB VSS) has its gate on VSS. The inputs run 011, 111 and 100 as in the study's sequence,
* each vector 5 ns with its edge 0.5 ns in and 0.1 ns long, the first from the operating point. X floats
* at 100 and keeps what the end of 111 left on it, so the deck runs the vector before 111 too. X drives
* 7 fF and is read at 15 ns, the end of 100. The study's tolerances and a tenth of its largest time step
* are filled in by the test.
.lib {models} tt
.include {netlist}
.temp 25
.options {options}
vdd vdd 0 3.3
vss vss 0 0
va a 0 pwl(0 0 5.5n 0 5.6n 3.3)
vb b 0 pwl(0 3.3 10.5n 3.3 10.6n 0)
vc c 0 pwl(0 3.3 10.5n 3.3 10.6n 0)
xopen a b c out_open vdd vss XNOR3_1_MN9_OPEN
copen out_open 0 7f
.control
tran 5n 15n 0 {step}
meas tran open find v(out_open) at=15n
echo "second $&open"
quit
.endc
.end
