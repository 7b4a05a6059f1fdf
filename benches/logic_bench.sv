`timescale 1ns/1ps

// Logic bench: albrix_logic with stand-in comparators that play the model's
// decisions. benches/logic_bench.py writes the data files and sets the
// parameters.
module logic_bench;

  parameter int SCENARIOS     = 1;
  parameter int SAMPLES       = 1;
  parameter int CODE_LATENCY  = 3;
  parameter int SETTLE_CYCLES = 23;

  localparam real PERIOD       = 2.0;
  localparam int  MAX_RUNS     = 256;
  localparam int  RESET_CYCLES = 3;
  localparam int  START_CYCLES = 3;
  localparam int  SEARCH_LIMIT = 200;
  localparam int  DONE_CYCLES  = 4;
  localparam int  HISTORY      = 64;
  localparam int  REPORTED     = 40;

  localparam int  IDLE_INPUT = -2;
  localparam int  TAPS       = -1;

  logic        clk = 1'b0;
  logic        rst_n;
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

  // model data
  // A table word holds one comparator's decision on the taps at bit
  // 2 code + prior. A sample holds the code above the fifteen decisions.
  logic [63:0] settled    [SCENARIOS * 15];
  logic [63:0] discharged [SCENARIOS * 15];
  logic [75:0] expected   [SCENARIOS];
  logic [14:0] idle       [SCENARIOS];
  logic [18:0] samples    [SCENARIOS * SAMPLES];

  int  run_scenario [MAX_RUNS];
  real run_release  [MAX_RUNS];
  real run_delay    [MAX_RUNS];
  int  run_event    [MAX_RUNS];
  int  run_cycles   [MAX_RUNS];
  int  runs = 0;

  int failures        = 0;
  int unknown_outputs = 0;
  int run_index       = -1;

  task automatic fail(input string message);
    failures++;
    if (failures <= REPORTED)
      $display("FAIL at %0.2f ns, run %0d: %s", $realtime, run_index, message);
  endtask

  // stand-in comparators
  // Each cell evaluates on the rising edge with the trim and prior it holds
  // before the edge and drives DEC dec_delay later. On the taps it answers
  // from the model's table, with no tap difference until the ladder has been
  // on for SETTLE_CYCLES. Off the taps it sees the idle input until a search
  // has ended, and then the conversion inputs in order, holding the last.
  int          scenario   = 0;
  real         dec_delay  = 0.6;
  int          cycle      = 0;
  int          ladder_age = 0;
  bit          searched   = 1'b0;
  int          sample     = 0;
  logic [14:0] held       = '0;
  int          evaluation [HISTORY];

  always @(negedge rst_n) begin
    searched = 1'b0;
    sample   = 0;
  end

  always @(posedge clk) begin
    logic [14:0] next;
    int          kind;
    logic [63:0] table_word;

    cycle++;
    if (ladder_en === 1'b1) ladder_age++;
    else                    ladder_age = 0;

    if (rst_n !== 1'b1) begin
      searched = 1'b0;
      sample   = 0;
    end

    if (cal_en === 1'b1) begin
      searched = 1'b1;
      for (int i = 0; i < 15; i++) begin
        table_word = (ladder_age >= SETTLE_CYCLES) ? settled[15 * scenario + i]
                                                   : discharged[15 * scenario + i];
        next[i] = table_word[2 * trim[5*i +: 5] + held[i]];
      end
      kind = TAPS;
    end else if (searched) begin
      kind = (sample < SAMPLES) ? sample : SAMPLES - 1;
      next = samples[SAMPLES * scenario + kind][14:0];
      sample++;
    end else begin
      next = idle[scenario];
      kind = IDLE_INPUT;
    end

    held = next;
    evaluation[cycle % HISTORY] = kind;
    dec <= #(dec_delay) next;
  end

  // output checks
  bit          checking      = 1'b0;
  bit          reset_checked = 1'b0;
  int          release_cycle = 0;
  int          rise_cycle    = -1;
  int          fall_cycle    = -1;
  int          done_cycle    = -1;
  int          codes_checked = 0;
  bit          late_start    = 1'b0;
  bit          long_search   = 1'b0;
  logic [74:0] trim_at_fall;
  logic        sat_at_fall;

  function automatic int unknown_bits();
    logic [83:0] outputs;
    int          count;
    outputs = {trim, cal_en, ladder_en, cal_done, cal_sat, code};
    count = 0;
    for (int b = 0; b < 84; b++)
      if (outputs[b] !== 1'b0 && outputs[b] !== 1'b1) count++;
    return count;
  endfunction

  task automatic check_reset_values(input string when);
    for (int i = 0; i < 15; i++)
      if (trim[5*i +: 5] !== 5'd16)
        fail($sformatf("trim %0d is %b %s", i, trim[5*i +: 5], when));
    if ({cal_en, ladder_en, cal_done, cal_sat} !== 4'b0000)
      fail($sformatf("cal_en %b ladder_en %b cal_done %b cal_sat %b %s",
                     cal_en, ladder_en, cal_done, cal_sat, when));
  endtask

  task automatic check_code();
    int    kind;
    string source;
    kind = evaluation[(cycle - CODE_LATENCY) % HISTORY];
    if (kind == TAPS) source = "on the taps";
    else              source = "before the search";
    if (kind < 0)
      fail($sformatf("code %0d at cal_done comes from an evaluation %s", code, source));
    else if (code !== samples[SAMPLES * scenario + kind][18:15])
      fail($sformatf("code %0d for input %0d, the model gives %0d", code, kind,
                     samples[SAMPLES * scenario + kind][18:15]));
    else
      codes_checked++;
  endtask

  always @(negedge clk) if (checking) begin
    unknown_outputs += unknown_bits();
    if (cal_en !== ladder_en) fail($sformatf("ladder_en %b differs from cal_en %b", ladder_en, cal_en));

    if (rst_n !== 1'b1) begin
      if (reset_checked) check_reset_values("in reset");
    end else begin
      // start and search
      if (cal_en === 1'b1 && rise_cycle < 0) rise_cycle = cycle;
      if (rise_cycle < 0 && cycle - release_cycle > START_CYCLES && !late_start) begin
        late_start = 1'b1;
        fail($sformatf("cal_en still low %0d edges after the release", cycle - release_cycle));
      end
      if (rise_cycle >= 0 && fall_cycle < 0 && cycle - rise_cycle > SEARCH_LIMIT && !long_search) begin
        long_search = 1'b1;
        fail("the search did not end");
      end

      // end of the search
      if (cal_en === 1'b0 && rise_cycle >= 0 && fall_cycle < 0) begin
        fall_cycle   = cycle;
        trim_at_fall = trim;
        sat_at_fall  = cal_sat;
        for (int i = 0; i < 15; i++)
          if (trim[5*i +: 5] !== expected[scenario][5*i +: 5])
            fail($sformatf("comparator %0d ended at code %0d, the model's search at %0d",
                           i, trim[5*i +: 5], expected[scenario][5*i +: 5]));
        if (cal_sat !== expected[scenario][75])
          fail($sformatf("cal_sat %b, the model gives %b", cal_sat, expected[scenario][75]));
      end
      if (fall_cycle >= 0 && fall_cycle != cycle) begin
        if (cal_en !== 1'b0) fail("cal_en rose again without a reset");
        if (trim !== trim_at_fall || cal_sat !== sat_at_fall) begin
          fail("trims or cal_sat moved after the search");
          trim_at_fall = trim;
          sat_at_fall  = cal_sat;
        end
      end

      // cal_done and codes
      if (cal_done === 1'b1) begin
        if (fall_cycle < 0) begin
          fail("cal_done before cal_en fell");
        end else begin
          if (done_cycle < 0) begin
            done_cycle = cycle;
            if (done_cycle - fall_cycle != DONE_CYCLES)
              fail($sformatf("cal_done %0d cycles after cal_en fell, not %0d",
                             done_cycle - fall_cycle, DONE_CYCLES));
          end
          check_code();
        end
      end else if (done_cycle >= 0) begin
        fail("cal_done fell without a reset");
      end else if (fall_cycle >= 0 && cycle - fall_cycle > DONE_CYCLES) begin
        fail("cal_done still low");
      end
    end
  end

  // reset control
  // The checks in reset start 10 ps after rst_n falls, so a reset asserted
  // on the falling edge is not judged before it has propagated.
  task automatic assert_reset(input real phase);
    @(posedge clk);
    if (phase > 0) #(phase);
    rst_n = 1'b0;
    #0.01;
    unknown_outputs += unknown_bits();
    check_reset_values("just after rst_n fell");
    reset_checked = 1'b1;
  endtask

  task automatic release_reset(input real phase);
    repeat (RESET_CYCLES) @(negedge clk);
    @(posedge clk);
    if (phase > 0) #(phase);
    rst_n         = 1'b1;
    reset_checked = 1'b0;
    release_cycle = cycle;
    rise_cycle    = -1;
    fall_cycle    = -1;
    done_cycle    = -1;
    late_start    = 1'b0;
    long_search   = 1'b0;
  endtask

  // waits for an event of the run, at most limit cycles after the release
  task automatic wait_for(input int event_kind, input int limit, output bit reached);
    reached = 1'b0;
    while (!reached && cycle - release_cycle < limit) begin
      @(negedge clk);
      case (event_kind)
        1: reached = (rise_cycle >= 0);
        2: reached = (fall_cycle >= 0);
        3: reached = (done_cycle >= 0);
        default: reached = (done_cycle >= 0 && sample >= SAMPLES + CODE_LATENCY + 2);
      endcase
    end
  endtask

  initial begin
    int  file;
    int  fields;
    int  values [5];
    bit  reached;
    int  limit;
    string interruption;

    $readmemh("settled.hex", settled);
    $readmemh("discharged.hex", discharged);
    $readmemh("expected.hex", expected);
    $readmemh("idle.hex", idle);
    $readmemh("conversion.hex", samples);
    file = $fopen("runs.txt", "r");
    if (file == 0) $fatal(1, "logic bench: no runs.txt");
    fields = 5;
    while (fields == 5 && runs < MAX_RUNS) begin
      fields = $fscanf(file, "%d %d %d %d %d\n", values[0], values[1], values[2], values[3], values[4]);
      if (fields == 5) begin
        run_scenario[runs] = values[0];
        run_release[runs]  = values[1] / 1000.0;
        run_delay[runs]    = values[2] / 1000.0;
        run_event[runs]    = values[3];
        run_cycles[runs]   = values[4];
        runs++;
      end
    end
    $fclose(file);
    if (runs == 0) $fatal(1, "logic bench: runs.txt holds no run");

    // reset from power-up
    rst_n = 1'b0;
    #0.01;
    unknown_outputs += unknown_bits();
    check_reset_values("just after rst_n fell");
    reset_checked = 1'b1;
    checking      = 1'b1;

    limit = SEARCH_LIMIT + SAMPLES + 50;
    for (int r = 0; r < runs; r++) begin
      run_index     = r;
      scenario      = run_scenario[r];
      dec_delay     = run_delay[r];
      codes_checked = 0;
      interruption  = "";
      release_reset(run_release[r]);

      if (run_event[r] != 0) begin
        wait_for(run_event[r], limit, reached);
        if (!reached) begin
          fail("the event before the reset never came");
        end else begin
          repeat (run_cycles[r]) @(posedge clk);
          assert_reset(run_release[r]);
          interruption = $sformatf(", reset %0d cycles after event %0d", run_cycles[r], run_event[r]);
          codes_checked = 0;
          release_reset(run_release[r]);
        end
      end

      wait_for(0, limit, reached);
      if (!reached) fail("the run did not reach the end of its conversions");
      $display("run %0d: scenario %0d, release %0.2f ns after a rising edge, DEC %0.1f ns%s: cal_en for %0d cycles, cal_sat %b, %0d codes checked",
               r, scenario, run_release[r], dec_delay, interruption, fall_cycle - rise_cycle, cal_sat, codes_checked);
      assert_reset(run_release[r]);
    end

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("logic bench finished");
    $finish;
  end

endmodule
