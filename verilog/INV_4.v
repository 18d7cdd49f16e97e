// INV_4 model: written by thickcell verilog from thickcell__tt_025C_3v30.lib
// Each path delay is the slowest arc of its pin at an input slew of 0.1 ns and a load of 0.02 pF.
`timescale 1ns / 1ps
`celldefine
module INV_4 (
`ifdef USE_POWER_PINS
  inout VDD,
  inout VSS,
`endif
  input A,
  output Y
);
  assign Y = ~A;
  specify
    (A -=> Y) = (0.1155, 0.0840);
  endspecify
endmodule
`endcelldefine
