`timescale 1ns/1ps
`default_nettype none

// Thermometer to binary encoder. DEC is registered once on the logic clock,
// and the bubble correction (a three-input majority) is folded into the edge
// detect, which leaves two four-input products per edge ahead of a NAND-NAND
// OR plane into the code register. DEC goes through a register first because
// the hold delay that the flow puts on each DEC input at the fast corner
// leaves no room for the encoder before the next edge at the slow one.
module thermo_encoder (
  input  wire logic        clk,
  input  wire logic        rst_n,
  input  wire logic [14:0] dec,
  output logic      [14:0] dec_q,
  output logic      [3:0]  code
);

  localparam int SWAPPED = 7;

  logic [17:0] padded;
  logic [15:1] edge_onehot;
  logic [3:0]  code_next;

  // the benches pair inputs with codes through this constant
  if (albrix_pkg::CODE_LATENCY != 2) begin : latency_check
    $error("albrix_pkg::CODE_LATENCY is not the encoder's two registers");
  end

  // decision register
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) dec_q <= '0;
    else        dec_q <= dec;

  // thermometer, padded with a 1 below and two 0s above
  // The top swaps the inputs of comparators 0 to 6, so those are inverted.
  always_comb begin
    padded[0]     = 1'b1;
    padded[17:16] = 2'b00;
    for (int i = 0; i < 15; i++)
      padded[i + 1] = (i >= SWAPPED) ? dec_q[i] : ~dec_q[i];
  end

  // edge detect with the majority folded in
  // maj(a, b, c) & ~maj(b, c, d) is a & ~d & (b ^ c), written as two products.
  always_comb
    for (int k = 1; k < 16; k++)
      edge_onehot[k] = (padded[k-1] &  padded[k] & ~padded[k+1] & ~padded[k+2])
                     | (padded[k-1] & ~padded[k] &  padded[k+1] & ~padded[k+2]);

  // OR plane
  always_comb begin
    code_next = '0;
    for (int k = 1; k < 16; k++)
      if (edge_onehot[k]) code_next = code_next | 4'(k);
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) code <= '0;
    else        code <= code_next;

endmodule

`default_nettype wire
