* MIN3_1 with MN5 stuck open after two histories, written apart from the fault study's deck writer
* MN5 (Y C N2) has its gate on VSS. One copy sees 100, 000, 011 and the other 010, 000, 011, each
* vector 5 ns with its edge 0.5 ns in and 0.1 ns long, the first from the operating point. At 011 Y
* floats and shares its charge with N1, which floated at 000 and holds what 100 or 010 left on it.
* Each Y drives 7 fF and is read at 15 ns, the end of 011. The study's tolerances and largest time
* step are filled in by the test.
.lib {models} tt
.include {netlist}
.temp 25
.options {options}
vdd vdd 0 3.3
vss vss 0 0
va1 a1 0 pwl(0 3.3 5.5n 3.3 5.6n 0)
vb1 b1 0 pwl(0 0 10.5n 0 10.6n 3.3)
vc1 c1 0 pwl(0 0 10.5n 0 10.6n 3.3)
va2 a2 0 0
vb2 b2 0 pwl(0 3.3 5.5n 3.3 5.6n 0 10.5n 0 10.6n 3.3)
vc2 c2 0 pwl(0 0 10.5n 0 10.6n 3.3)
xfirst a1 b1 c1 out_first vdd vss MIN3_1_MN5_OPEN
cfirst out_first 0 7f
xsecond a2 b2 c2 out_second vdd vss MIN3_1_MN5_OPEN
csecond out_second 0 7f
.control
tran 5n 15n 0 {step}
meas tran first find v(out_first) at=15n
meas tran second find v(out_second) at=15n
meas tran first_n1 find v(xfirst.n1) at=10n
meas tran second_n1 find v(xsecond.n1) at=10n
echo "histories $&first $&second $&first_n1 $&second_n1"
quit
.endc
.end
