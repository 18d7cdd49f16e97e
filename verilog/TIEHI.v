// TIEHI model: written by thickcell verilog from thickcell__tt_025C_3v30.lib
// Each path delay is the slowest arc of its pin at an input slew of 0.1 ns and a load of 0.02 pF.
`timescale 1ns / 1ps
`celldefine
module TIEHI (
`ifdef USE_POWER_PINS
  inout VDD,
  inout VSS,
`endif
  output HI
);
  assign HI = 1'b1;
endmodule
`endcelldefine
