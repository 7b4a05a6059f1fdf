`timescale 1ns/1ps
`default_nettype none

// Stand-in for the kit's clock gate in the Verilator lint only
module sg13g2_lgcp_1 (
  output logic     GCLK,
  input  wire logic CLK,
  input  wire logic GATE
);

  logic enable;

  always_latch
    if (!CLK) enable = GATE;

  assign GCLK = CLK & enable;

endmodule

`default_nettype wire
