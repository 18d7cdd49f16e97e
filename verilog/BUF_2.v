// BUF_2 model: written by thickcell verilog from thickcell__tt_025C_3v30.lib
// Each path delay is the slowest arc of its pin at an input slew of 0.1 ns and a load of 0.02 pF.
`timescale 1ns / 1ps
`celldefine
module BUF_2 (
`ifdef USE_POWER_PINS
  inout VDD,
  inout VSS,
`endif
  input A,
  output X
);
  assign X = A;
  specify
    (A +=> X) = (0.2411, 0.2484);
  endspecify
endmodule
`endcelldefine
