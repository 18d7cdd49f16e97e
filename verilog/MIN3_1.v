// MIN3_1 model: written by thickcell verilog from thickcell__tt_025C_3v30.lib
// Each path delay is the slowest arc of its pin at an input slew of 0.1 ns and a load of 0.02 pF.
`timescale 1ns / 1ps
`celldefine
module MIN3_1 (
`ifdef USE_POWER_PINS
  inout VDD,
  inout VSS,
`endif
  input A,
  input B,
  input C,
  output Y
);
  assign Y = ~(((A & B) | (B & C)) | (A & C));
  specify
    (A -=> Y) = (0.6232, 0.3584);
    (B -=> Y) = (0.6348, 0.3753);
    (C -=> Y) = (0.5748, 0.3410);
  endspecify
endmodule
`endcelldefine
