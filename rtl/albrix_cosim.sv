`timescale 1ns/1ps
`default_nettype none

// Wrapper for ngspice d_cosim on Icarus
// The Icarus shim passes each port through one 32-bit word, so no port may
// be wider than 32 bits. The outputs are split in four, declared from the
// most significant end, so the deck lists one 83-bit vector MSB first.
module albrix_cosim #(
  parameter int N_SETTLE = 16
) (
  input  wire logic [16:0] din,
  output logic [7:0]  status,
  output logic [24:0] trim_upper,
  output logic [24:0] trim_middle,
  output logic [24:0] trim_lower
);

  logic [74:0] trim;
  logic        cal_en;
  logic        ladder_en;
  logic        cal_done;
  logic        cal_sat;
  logic [3:0]  code;

  albrix_logic #(.N_SETTLE(N_SETTLE)) u_logic (
    .clk       (din[0]),
    .rst_n     (din[1]),
    .dec       (din[16:2]),
    .trim      (trim),
    .cal_en    (cal_en),
    .ladder_en (ladder_en),
    .cal_done  (cal_done),
    .cal_sat   (cal_sat),
    .code      (code)
  );

  assign status      = {code, cal_sat, cal_done, ladder_en, cal_en};
  assign trim_upper  = trim[74:50];
  assign trim_middle = trim[49:25];
  assign trim_lower  = trim[24:0];

endmodule

`default_nettype wire
