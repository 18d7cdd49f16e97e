// MAJ3_1 model: written by thickcell verilog from thickcell__tt_025C_3v30.lib
// Each path delay is the slowest arc of its pin at an input slew of 0.1 ns and a load of 0.02 pF.
`timescale 1ns / 1ps
`celldefine
module MAJ3_1 (
`ifdef USE_POWER_PINS
  inout VDD,
  inout VSS,
`endif
  input A,
  input B,
  input C,
  output X
);
  assign X = (((A & B) | (B & C)) | (A & C));
  specify
    (A +=> X) = (0.4624, 0.5262);
    (B +=> X) = (0.4726, 0.5252);
    (C +=> X) = (0.4371, 0.4666);
  endspecify
endmodule
`endcelldefine
