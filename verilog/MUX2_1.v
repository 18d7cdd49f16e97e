// MUX2_1 model: written by thickcell verilog from thickcell__tt_025C_3v30.lib
// Each path delay is the slowest arc of its pin at an input slew of 0.1 ns and a load of 0.02 pF.
`timescale 1ns / 1ps
`celldefine
module MUX2_1 (
`ifdef USE_POWER_PINS
  inout VDD,
  inout VSS,
`endif
  input A0,
  input A1,
  input S,
  output X
);
  assign X = ((A0 & ~S) | (A1 & S));
  specify
    (A0 +=> X) = (0.4930, 0.5389);
    (A1 +=> X) = (0.4382, 0.4783);
    (S => X) = (0.5891, 0.5937);
  endspecify
endmodule
`endcelldefine
