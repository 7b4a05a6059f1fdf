`timescale 1ns/1ps

// Switching activity of albrix_logic for the flow's power report
// The logic calibrates against stand-in comparators, then converts the
// specification's tone. The VCD covers the 128-sample record that starts at
// CAL_DONE, so it holds conversion only. The same bench runs on the RTL and
// on the flow's netlist, and it reads no signal inside the logic.
module flow_activity;

  localparam real PERIOD = 2.0;
  localparam real DEC_DELAY = 0.6;
  localparam real TONE_MHZ = 238.28125;
  localparam real AMPLITUDE_MV = 155.0;
  localparam real LSB_MV = 20.0;
  localparam int  RECORD = 128;
  localparam int  SEARCH_LIMIT = 400;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [14:0] dec = '0;
  logic [74:0] trim;
  logic        cal_en;
  logic        ladder_en;
  logic        cal_done;
  logic        cal_sat;
  logic [3:0]  code;

  albrix_logic dut (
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

  // stand-in comparators
  // In calibration comparator i sees its tap between trim codes 12 and 21, and
  // decides 1 while its trim lies below the tap. In conversion it decides on
  // the tone against its threshold (i - 7) x 20 mV, in its own frame.
  string vcd_file = "flow_activity.vcd";
  bit    converting = 1'b0;
  int    sample = 0;

  function automatic real tap(int index);
    return 12.3 + 0.6 * index;
  endfunction

  function automatic logic [14:0] tone_decisions(int n);
    real input_mv;
    logic [14:0] result;
    input_mv = AMPLITUDE_MV * $sin(2.0 * 3.14159265358979 * TONE_MHZ * 1.0e-3 * PERIOD * n + 0.3);
    for (int i = 0; i < 15; i++)
      result[i] = (i >= 7) ? (input_mv > (i - 7) * LSB_MV) : !(input_mv > (i - 7) * LSB_MV);
    return result;
  endfunction

  always @(posedge clk) begin
    logic [14:0] next_dec;
    if (converting) begin
      next_dec = tone_decisions(sample);
      sample++;
    end else begin
      for (int i = 0; i < 15; i++)
        next_dec[i] = (real'(trim[5*i +: 5]) < tap(i));
    end
    dec <= #(DEC_DELAY) next_dec;
  end

  initial begin
    #(PERIOD * SEARCH_LIMIT);
    if (cal_done !== 1'b1) begin
      $display("flow_activity: CAL_DONE did not rise within %0d cycles", SEARCH_LIMIT);
      $fatal(1);
    end
  end

  // search, then the record
  int   unknown = 0;
  bit   seen [16];
  int   codes = 0;

  initial begin
    if ($value$plusargs("vcd=%s", vcd_file)) ;
    repeat (4) @(negedge clk);
    rst_n = 1'b1;

    wait (cal_en === 1'b1);
    wait (cal_en === 1'b0);
    @(posedge clk);
    converting = 1'b1;

    wait (cal_done === 1'b1);
    if (cal_sat !== 1'b0) begin
      $display("flow_activity: CAL_SAT is %b after the search", cal_sat);
      $fatal(1);
    end

    @(posedge clk);
    $dumpfile(vcd_file);
    $dumpvars(0, dut);
    repeat (RECORD) begin
      @(negedge clk);
      if ((^{trim, cal_en, ladder_en, cal_done, cal_sat, code}) === 1'bx) unknown++;
      else seen[code] = 1'b1;
    end
    @(posedge clk);
    $dumpflush;

    foreach (seen[k]) if (seen[k]) codes++;
    $display("flow_activity: %0d cycles recorded, %0d codes seen, %0d cycles with unknown outputs",
             RECORD, codes, unknown);
    if (unknown != 0) $fatal(1);
    $finish;
  end

endmodule
