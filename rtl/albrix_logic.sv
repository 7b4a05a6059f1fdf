`timescale 1ns/1ps
`default_nettype none

// Digital part of the ADC: the start-up trim search and the encoder. The
// encoder registers DEC and loads CODE albrix_pkg::CODE_LATENCY edges after
// the evaluation. The search votes on the same DEC register, runs on its own
// gated clock and owns the reset synchroniser, so that cal_en, ladder_en and
// the first search step follow one release edge.
module albrix_logic #(
  parameter int N_SETTLE = 16
) (
  input  wire logic        clk,
  input  wire logic        rst_n,
  input  wire logic [14:0] dec,
  output logic      [74:0] trim,
  output logic             cal_en,
  output logic             ladder_en,
  output logic             cal_done,
  output logic             cal_sat,
  output logic      [3:0]  code
);

  logic        reset_n;
  logic        calibrating;
  logic [14:0] dec_q;

  cal_search #(.N_SETTLE(N_SETTLE)) u_search (
    .clk         (clk),
    .rst_n       (rst_n),
    .dec_sample  (dec_q),
    .reset_n     (reset_n),
    .trim        (trim),
    .calibrating (calibrating),
    .cal_done    (cal_done),
    .cal_sat     (cal_sat)
  );

  thermo_encoder u_encoder (
    .clk   (clk),
    .rst_n (reset_n),
    .dec   (dec),
    .dec_q (dec_q),
    .code  (code)
  );

  assign cal_en    = calibrating;
  assign ladder_en = calibrating;

endmodule

`default_nettype wire
