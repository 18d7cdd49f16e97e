* INV_1 delay and slew at one table point, set up apart from the characteriser
.lib {models} tt
.include {netlist}
.temp 25
vdd VDD 0 3.3
vss VSS 0 0
* a 0.3 ns slew from 20 % to 80 % is a 0.5 ns ramp; the pulse falls at 6 ns
vin A 0 pulse(0 3.3 1n 0.5n 0.5n 5n 20n)
cy Y 0 20f
xinv A Y VDD VSS INV_1
.tran 1p 14n
.measure tran fall_delay trig v(A) val=1.65 rise=1 targ v(Y) val=1.65 fall=1
.measure tran fall_slew trig v(Y) val=2.64 fall=1 targ v(Y) val=0.66 fall=1
.measure tran rise_delay trig v(A) val=1.65 fall=1 targ v(Y) val=1.65 rise=1
.measure tran rise_slew trig v(Y) val=0.66 rise=1 targ v(Y) val=2.64 rise=1
.end
