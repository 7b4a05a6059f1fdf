`timescale 1ns/1ps

// Digital part of the ADC: the start-up trim search and the encoder. Both
// read the same decision sample register, so dec drives one flop per bit.
module albrix_logic #(
  parameter int N_SETTLE = 26
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [14:0] dec,
  output logic [74:0] trim,
  output logic        cal_en,
  output logic        ladder_en,
  output logic        cal_done,
  output logic        cal_sat,
  output logic [3:0]  code
);

  logic [14:0] dec_sample;
  logic        calibrating;

  thermo_encoder u_encoder (
    .clk        (clk),
    .rst_n      (rst_n),
    .dec        (dec),
    .dec_sample (dec_sample),
    .code       (code)
  );

  cal_search #(.N_SETTLE(N_SETTLE)) u_search (
    .clk         (clk),
    .rst_n       (rst_n),
    .dec_sample  (dec_sample),
    .trim        (trim),
    .calibrating (calibrating),
    .cal_done    (cal_done),
    .cal_sat     (cal_sat)
  );

  assign cal_en    = calibrating;
  assign ladder_en = calibrating;

endmodule
