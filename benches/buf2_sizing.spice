* BUF_2 input stage sizing: the delay from an INV_1 driver through BUF_2 into 20 fF
*
* The input stage is INV_1 scaled by each factor below, the output stage two INV_1 fingers, all
* as thickcell retargets them (g5v0d10v5, L = 0.5 um), at tt, 25 C and 3.3 V, with a 0.1 ns
* ramp (20 % to 80 %) on the driver. An INV_1 drives the input, so the stage's own capacitance
* counts. Run: ngspice -b benches/buf2_sizing.spice
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.param scale = 1.0
.subckt INV A Y VDD VSS wn=0.74 wp=1.12
XMN Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5
XMP Y A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5
.ends
vdd VDD 0 3.3
vss VSS 0 0
vin IN 0 pwl(0 0 1n 0 1.1667n 3.3 6n 3.3 6.1667n 0)
* an INV_1 drives the buffer's input, so the input stage's own capacitance counts
xdrive IN A VDD VSS INV wn=0.74 wp=1.12
xstage A AN VDD VSS INV wn={0.74*scale} wp={1.12*scale}
xout1 AN X VDD VSS INV wn=0.74 wp=1.12
xout2 AN X VDD VSS INV wn=0.74 wp=1.12
cload X 0 20f
.control
set noaskquit
foreach s 0.57 0.75 1.0 1.1 1.2 1.25 1.5 2.0
  alterparam scale = $s
  reset
  tran 1p 11n
  meas tran rise_delay trig v(in) val=1.65 rise=1 targ v(x) val=1.65 fall=1
  meas tran fall_delay trig v(in) val=1.65 fall=1 targ v(x) val=1.65 rise=1
  let mean_ns = (rise_delay + fall_delay) / 2 * 1e9
  echo "scale $s mean_delay_ns $&mean_ns"
  destroy all
end
quit
.endc
.end
