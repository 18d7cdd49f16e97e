// FILL_1 model: written by thickcell verilog; a fill cell has no logic
`timescale 1ns / 1ps
`celldefine
module FILL_1 (
`ifdef USE_POWER_PINS
  inout VDD,
  inout VSS
`endif
);
endmodule
`endcelldefine
