`timescale 1ns/1ps

// Self-checking testbench of albrix_logic with stand-in comparators
module albrix_logic_tb;

  import albrix_pkg::CODE_LATENCY;

  parameter int N_SETTLE = 16;

  localparam real PERIOD      = 2.0;
  localparam real DEC_DELAY   = 0.6;
  localparam int  SEARCH_SPAN = N_SETTLE + 5 * 6;
  // two synchroniser edges, then the step out of IDLE
  localparam int  RELEASE_EDGES = 3;

  // stand-in behaviour during calibration
  localparam int HONEST     = 0;
  localparam int EARLY_ONLY = 1;
  localparam int LATE_ONLY  = 2;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [14:0] dec = '0;
  logic [74:0] trim;
  logic        cal_en;
  logic        ladder_en;
  logic        cal_done;
  logic        cal_sat;
  logic [3:0]  code;

  albrix_logic #(.N_SETTLE(N_SETTLE)) dut (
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

  int failures = 0;

  task automatic check(input bit condition, input string message);
    if (!condition) begin
      failures++;
      if (failures <= 30) $display("FAIL at %0.1f ns: %s", $realtime, message);
    end
  endtask

  // stand-in comparators
  // The tap sits between trim codes, in code units. Each comparator evaluates
  // on the rising edge with the trim it holds before that edge, and its
  // latch output follows DEC_DELAY later.
  real tap [15];
  int  mode = HONEST;
  int  cycle = 0;
  int  last_set = 1 << 30;
  logic [74:0] trim_before = '0;
  logic        cal_en_before = 1'b0;
  logic        converting = 1'b0;

  // input stimulus for conversion, indexed by evaluation edge
  localparam int MAX_CYCLES = 4000;
  int level_at  [MAX_CYCLES];
  int bubble_at [MAX_CYCLES];

  // reset release, in ns after a rising edge
  real release_phases [6] = '{0.0, 0.01, 0.5, 1.0, 1.5, 1.99};

  // tap positions, one set a search
  real tap_table [3 * 15];

  task automatic define_taps(input int set, input real t0, t1, t2, t3, t4, t5, t6, t7,
                             t8, t9, t10, t11, t12, t13, t14);
    real values [15];
    values = '{t0, t1, t2, t3, t4, t5, t6, t7, t8, t9, t10, t11, t12, t13, t14};
    for (int i = 0; i < 15; i++) tap_table[15 * set + i] = values[i];
  endtask

  function automatic bit calibration_decision(int index, int age);
    bit honest;
    honest = (real'(trim[5*index +: 5]) < tap[index]);
    case (mode)
      EARLY_ONLY: return (age < 0 || age == 2 || age == 3) ? honest : ~honest;
      LATE_ONLY:  return (age < 0 || age == 3 || age == 4) ? honest : ~honest;
      default:    return (age == 1) ? ~honest : honest;
    endcase
  endfunction

  function automatic logic [14:0] conversion_decisions(int level, int bubble);
    logic [14:0] therm;
    logic [14:0] result;
    for (int i = 0; i < 15; i++) therm[i] = (level > i);
    if (bubble >= 0) therm[bubble] = ~therm[bubble];
    for (int i = 0; i < 15; i++) result[i] = (i >= 7) ? therm[i] : ~therm[i];
    return result;
  endfunction

  always @(posedge clk) begin
    logic [14:0] next_dec;
    cycle++;

    if (!rst_n) begin
      last_set   = 1 << 30;
      converting = 1'b0;
    end else begin
      if (cal_en && !cal_en_before) last_set = cycle - 1 + N_SETTLE;
      if (trim !== trim_before)     last_set = cycle - 1;
    end
    trim_before   = trim;
    cal_en_before = cal_en;

    if (rst_n && !cal_en && last_set != (1 << 30)) converting = 1'b1;

    // with cal_en low the comparators see the input, so a search that runs
    // with the ladder off ends on the input's codes
    if (converting || !cal_en)
      next_dec = conversion_decisions(level_at[cycle], bubble_at[cycle]);
    else
      for (int i = 0; i < 15; i++) next_dec[i] = calibration_decision(i, cycle - last_set);

    dec <= #(DEC_DELAY) next_dec;
  end

  // unknown outputs
  always @(negedge clk)
    check((^{trim, cal_en, ladder_en, cal_done, cal_sat, code}) !== 1'bx,
          $sformatf("unknown output, trim %b cal_en %b ladder_en %b cal_done %b cal_sat %b code %b", trim, cal_en, ladder_en, cal_done, cal_sat, code));

  // gated clock activity
  int gated_edges = 0;
  always @(posedge dut.u_search.gated_clk) gated_edges++;

  // helpers
  function automatic int expected_code(real position);
    int c;
    c = $ceil(position) - 1;
    return (c < 0) ? 0 : (c > 31) ? 31 : c;
  endfunction

  task automatic hold_reset(int cycles);
    @(negedge clk);
    rst_n = 1'b0;
    #(0.1);
    for (int i = 0; i < 15; i++)
      check(trim[5*i +: 5] == 5'd16, $sformatf("trim %0d is %0d just after reset", i, trim[5*i +: 5]));
    check(!cal_en && !ladder_en && !cal_done && !cal_sat && code == 4'd0,
          "outputs not cleared at once by reset");
    repeat (cycles) begin
      @(negedge clk);
      for (int i = 0; i < 15; i++)
        check(trim[5*i +: 5] == 5'd16, $sformatf("trim %0d is %0d in reset", i, trim[5*i +: 5]));
      check(!cal_en && !ladder_en && !cal_done && !cal_sat, "control outputs not low in reset");
    end
  endtask

  // rst_n rises phase ns after a rising edge, so a phase of 0 races that edge
  task automatic run_search(input int set, input int search_mode, input string name,
                            input real phase = PERIOD / 2);
    int  rise_cycle;
    int  fall_cycle;
    int  done_cycle;
    int  start;
    bit  saturation;

    for (int i = 0; i < 15; i++) tap[i] = tap_table[15 * set + i];
    mode = search_mode;
    rise_cycle = -1;
    fall_cycle = -1;
    done_cycle = -1;
    @(negedge clk);
    start = cycle + 1;
    @(posedge clk);
    #(phase);
    rst_n = 1'b1;

    while (done_cycle < 0 && cycle - start < SEARCH_SPAN + 40) begin
      @(negedge clk);
      check(cal_en === ladder_en, "ladder_en differs from cal_en");
      if (cal_en && rise_cycle < 0) rise_cycle = cycle;
      if (!cal_en && rise_cycle >= 0 && fall_cycle < 0) fall_cycle = cycle;
      if (cal_done && done_cycle < 0) done_cycle = cycle;
      if (fall_cycle < 0) check(!cal_done, "cal_done before cal_en fell");
    end

    check(rise_cycle == start + RELEASE_EDGES || (phase == 0.0 && rise_cycle == start + RELEASE_EDGES - 1),
          $sformatf("%s: cal_en rose at cycle %0d, expected %0d", name, rise_cycle, start + RELEASE_EDGES));
    check(fall_cycle - rise_cycle == SEARCH_SPAN, $sformatf("%s: calibration took %0d cycles, expected %0d",
          name, fall_cycle - rise_cycle, SEARCH_SPAN));
    check(done_cycle - fall_cycle == 4, $sformatf("%s: cal_done %0d cycles after cal_en fell, expected 4",
          name, done_cycle - fall_cycle));

    saturation = 1'b0;
    for (int i = 0; i < 15; i++) begin
      int want;
      want = expected_code(tap[i]);
      if (want == 0 || want == 31) saturation = 1'b1;
      check(trim[5*i +: 5] == want, $sformatf("%s: comparator %0d ended at %0d, expected %0d",
            name, i, trim[5*i +: 5], want));
    end
    check(cal_sat == saturation, $sformatf("%s: cal_sat %b, expected %b", name, cal_sat, saturation));
    $display("%s: cal_en %0d cycles, cal_done %0d cycles after cal_en fell, cal_sat %b",
             name, fall_cycle - rise_cycle, done_cycle - fall_cycle, cal_sat);
  endtask

  // encoder sweep
  // Every level is converted clean, then with each single bubble that lies at
  // least two places from the edge. Codes must come out in order,
  // CODE_LATENCY edges after the evaluation.
  task automatic run_encoder(input string name);
    int first;
    int last;
    int count;
    int edges_before;
    logic [74:0] trim_after;

    trim_after   = trim;
    edges_before = gated_edges;
    first = cycle + 1;
    count = 0;
    for (int level = 0; level < 16; level++) begin
      level_at[first + count] = level;
      bubble_at[first + count] = -1;
      count++;
    end
    for (int level = 0; level < 16; level++)
      for (int bubble = 0; bubble < 15; bubble++)
        if (bubble <= level - 3 || bubble >= level + 2) begin
          level_at[first + count] = level;
          bubble_at[first + count] = bubble;
          count++;
        end
    last = first + count - 1;

    while (cycle < last + CODE_LATENCY) begin
      @(negedge clk);
      if (cycle - CODE_LATENCY >= first)
        check(code == level_at[cycle - CODE_LATENCY],
              $sformatf("%s: code %0d after edge %0d, expected %0d (bubble %0d)",
                        name, code, cycle, level_at[cycle - CODE_LATENCY],
                        bubble_at[cycle - CODE_LATENCY]));
    end

    check(trim === trim_after, $sformatf("%s: trims moved after calibration", name));
    check(gated_edges == edges_before, $sformatf("%s: calibration clock ran %0d edges after cal_done",
          name, gated_edges - edges_before));
    $display("%s: %0d conversions checked", name, count);
  endtask

  // first codes after cal_en falls
  // The conversions between cal_en and cal_done get level 9, so the code
  // seen at cal_done must be 9 and come from the input.
  task automatic mark_first_conversions();
    for (int k = 1; k <= 4; k++) level_at[cycle + k] = 9;
  endtask

  initial begin
    // set 0 holds one tap below code 0 and one above code 31
    define_taps(0, 3.5, 7.2, 10.5, 15.5, 16.5, 20.9, 28.5, 30.5, -3.0, 40.0,
                12.1, 1.5, 24.5, 18.5, 5.5);
    define_taps(1, 2.5, 4.5, 6.5, 8.5, 9.5, 11.5, 13.5, 15.5, 16.5, 17.5,
                19.5, 22.5, 25.5, 27.5, 29.5);
    define_taps(2, 29.5, 27.5, 25.5, 22.5, 19.5, 17.5, 16.5, 15.5, 13.5, 11.5,
                9.5, 8.5, 6.5, 4.5, 1.2);
    for (int i = 0; i < 15; i++) tap[i] = 16.5;
    for (int k = 0; k < MAX_CYCLES; k++) begin
      level_at[k]  = 0;
      bubble_at[k] = -1;
    end

    // search with saturated ends
    hold_reset(5);
    fork
      run_search(0, HONEST, "search, mixed taps");
      begin
        wait (cal_en === 1'b1);
        wait (cal_en === 1'b0);
        mark_first_conversions();
      end
    join
    check(code == 4'd9, $sformatf("first code at cal_done is %0d, expected 9", code));
    run_encoder("encoder");

    // reset in the middle of a search
    hold_reset(3);
    rst_n = 1'b1;
    repeat (N_SETTLE + 14) @(negedge clk);
    check(cal_en, "search not running before the second reset");
    hold_reset(4);

    // vote window pinned from both sides
    run_search(1, EARLY_ONLY, "search, votes 2 and 3 honest");
    hold_reset(2);
    run_search(2, LATE_ONLY, "search, votes 3 and 4 honest");
    run_encoder("encoder after second search");

    // release at every phase of the clock
    foreach (release_phases[n]) begin
      hold_reset(2);
      run_search(1, HONEST, $sformatf("search, release %0.2f ns after an edge", release_phases[n]),
                 release_phases[n]);
    end

    if (failures == 0) begin
      $display("PASS");
      $finish;
    end else begin
      $display("FAIL: %0d failures", failures);
      $fatal(1, "albrix_logic_tb failed");
    end
  end

  initial begin
    #(PERIOD * MAX_CYCLES);
    $display("FAIL: timeout, %0d failures", failures + 1);
    $fatal(1, "albrix_logic_tb timed out");
  end

endmodule
