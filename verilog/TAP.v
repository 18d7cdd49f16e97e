// TAP model: written by thickcell verilog; a tap cell has no logic
`timescale 1ns / 1ps
`celldefine
module TAP (
`ifdef USE_POWER_PINS
  inout VDD,
  inout VSS
`endif
);
endmodule
`endcelldefine
