`timescale 1ns/1ps
`default_nettype none

// Steps for tests/test_code_latency.py: prints how many edges each step
// takes from its evaluation to CODE, without reading albrix_pkg
module code_latency_tb;

  localparam real PERIOD    = 2.0;
  localparam real DEC_DELAY = 0.6;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [14:0] dec;
  logic [74:0] trim;
  logic        cal_en;
  logic        ladder_en;
  logic        cal_done;
  logic        cal_sat;
  logic [3:0]  code;

  albrix_logic #(.N_SETTLE(16)) dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .dec       (dec),
    .trim      (trim),
    .cal_en    (cal_en),
    .ladder_en (ladder_en),
    .cal_done  (cal_done),
    .cal_sat   (cal_sat),
    .code      (code)
  );

  always #(PERIOD / 2) clk = ~clk;

  int edges = 0;
  always @(posedge clk) edges++;

  function automatic logic [14:0] decisions(int level);
    for (int i = 0; i < 15; i++)
      decisions[i] = (i >= 7) ? (level > i) : !(level > i);
  endfunction

  // the evaluation at the next rising edge sees level, and DEC follows
  task automatic step(input int level);
    int evaluation;
    @(negedge clk);
    evaluation = edges + 1;
    @(posedge clk);
    dec <= #(DEC_DELAY) decisions(level);
    while (code != 4'(level) && edges < evaluation + 10) @(negedge clk);
    if (code == 4'(level)) $display("step to %0d: code_latency = %0d", level, edges - evaluation);
    else                   $display("step to %0d: no code", level);
  endtask

  initial begin
    dec = decisions(2);
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    wait (cal_done === 1'b1);
    repeat (4) @(negedge clk);
    step(11);
    repeat (3) @(negedge clk);
    step(3);
    $finish;
  end

  initial begin
    #(PERIOD * 500);
    $display("timeout");
    $finish;
  end

endmodule

`default_nettype wire
