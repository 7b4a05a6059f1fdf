`timescale 1ns/1ps

// albrix_cosim with the bench's own test equipment in one Icarus run, because
// ngspice can hold only one Icarus simulation. stimulus is {finished, level}.
// The residual bench builds it with RESIDUAL_SEARCH, the others with the player.
module bench_cosim (
  input  logic [16:0] din,
  output logic [7:0]  status,
  output logic [24:0] trim_upper,
  output logic [24:0] trim_middle,
  output logic [24:0] trim_lower,
  output logic [12:0] stimulus
);

  albrix_cosim u_cosim (
    .din         (din),
    .status      (status),
    .trim_upper  (trim_upper),
    .trim_middle (trim_middle),
    .trim_lower  (trim_lower)
  );

`ifdef RESIDUAL_SEARCH
  residual_search u_search (
    .clk      (din[0]),
    .rst_n    (din[1]),
    .cal_done (status[2]),
    .decision (din[16]),
    .level    (stimulus[11:0]),
    .finished (stimulus[12])
  );
`else
  stimulus_player u_player (
    .clk      (din[0]),
    .rst_n    (din[1]),
    .cal_done (status[2]),
    .level    (stimulus[11:0]),
    .finished (stimulus[12])
  );
`endif

endmodule
