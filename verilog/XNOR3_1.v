// XNOR3_1 model: written by thickcell verilog from thickcell__tt_025C_3v30.lib
// Each path delay is the slowest arc of its pin at an input slew of 0.1 ns and a load of 0.02 pF.
`timescale 1ns / 1ps
`celldefine
module XNOR3_1 (
`ifdef USE_POWER_PINS
  inout VDD,
  inout VSS,
`endif
  input A,
  input B,
  input C,
  output X
);
  assign X = ~((A ^ B) ^ C);
  specify
    (A => X) = (1.0179, 0.8922);
    (B => X) = (1.0053, 0.8796);
    (C => X) = (0.6513, 0.4835);
  endspecify
endmodule
`endcelldefine
