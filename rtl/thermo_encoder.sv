`timescale 1ns/1ps

// Thermometer to binary encoder with bubble correction. The decisions are
// sampled, turned into thermometer bits (the top swaps the inputs of
// comparators 0 to 6, so those are inverted), corrected by a three-input
// majority of neighbours and registered. The 1-to-0 edge is then found and
// encoded in a plain OR plane into the code register, so code follows the
// decision sample by two clock cycles.
module thermo_encoder (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [14:0] dec,
  output logic [14:0] dec_sample,
  output logic [3:0]  code
);

  localparam int SWAPPED = 7;

  logic [14:0] therm;
  logic [16:0] padded;
  logic [14:0] corrected;
  logic [14:0] therm_q;
  logic [15:0] edge_onehot;
  logic [3:0]  code_next;

  // decision sample
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) dec_sample <= '0;
    else        dec_sample <= dec;

  // thermometer and bubble correction
  always_comb
    for (int i = 0; i < 15; i++)
      therm[i] = (i >= SWAPPED) ? dec_sample[i] : ~dec_sample[i];

  assign padded = {1'b0, therm, 1'b1};

  always_comb
    for (int i = 0; i < 15; i++)
      corrected[i] = (padded[i] & padded[i+1]) | (padded[i+1] & padded[i+2])
                   | (padded[i] & padded[i+2]);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) therm_q <= '0;
    else        therm_q <= corrected;

  // edge detect and OR plane
  assign edge_onehot = {therm_q, 1'b1} & ~{1'b0, therm_q};

  always_comb begin
    code_next = '0;
    for (int k = 1; k < 16; k++)
      if (edge_onehot[k]) code_next = code_next | 4'(k);
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) code <= '0;
    else        code <= code_next;

endmodule
