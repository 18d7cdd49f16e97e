* Three ff_n40C_5v50 table points at 3 ns input slew, set up apart from the characteriser
.lib {models} ff
.include {netlists}/MUX2_1.spice
.include {netlists}/MAJ3_1.spice
.include {netlists}/MIN3_1.spice
.temp -40
vdd VDD 0 5.5
vss VSS 0 0

* a 3 ns slew from 20 % to 80 % is a 5 ns ramp, from 1 ns to 6 ns
vramp ramp 0 pwl(0 0 1n 0 6n 5.5)
vhigh high 0 5.5
vlow low 0 0

* MUX2_1 S to X rise, when !A0&A1, into 20 fF
xmux low high ramp mux VDD VSS MUX2_1
cmux mux 0 20f

* MAJ3_1 C to X rise, with A = 1, B = 0 and with A = 0, B = 1, into 2 fF
xmaj10 high low ramp maj10 VDD VSS MAJ3_1
xmaj01 low high ramp maj01 VDD VSS MAJ3_1
cmaj10 maj10 0 2f
cmaj01 maj01 0 2f

* MIN3_1 C to Y fall, with A = 1, B = 0 and with A = 0, B = 1, into 7 fF
xmin10 high low ramp min10 VDD VSS MIN3_1
xmin01 low high ramp min01 VDD VSS MIN3_1
cmin10 min10 0 7f
cmin01 min01 0 7f

.tran {step} 10n 0 {step}
.measure tran input when v(ramp)=2.75 rise=1
.measure tran mux when v(mux)=2.75 rise=1
.measure tran maj10 when v(maj10)=2.75 rise=1
.measure tran maj01 when v(maj01)=2.75 rise=1
.measure tran min10 when v(min10)=2.75 fall=1
.measure tran min01 when v(min01)=2.75 fall=1
.end
