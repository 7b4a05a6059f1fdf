`timescale 1ns/1ps
`default_nettype none

// Start-up trim search for the fifteen comparators. After reset the ladder
// and the calibration inputs are switched on, and after N_SETTLE cycles a
// successive-approximation search runs on all fifteen trims at once, each bit
// kept on a majority of three decisions. It takes DEC from the encoder's
// decision register. Every flop here but cal_done runs on the kit's clock
// gate, which closes four cycles after bit 0, so the search holds still in
// conversion.
module cal_search #(
  // The ladder taps start discharged. Each tap pair comes within 0.05 mV of
  // its final difference 26 ns after the ladder is enabled at the slow
  // corners, while the common mode takes 58 ns. Only the difference sets a
  // trim, so the default wait is 16 cycles of 2 ns.
  parameter int N_SETTLE = 16
) (
  input  wire logic        clk,
  input  wire logic        rst_n,
  input  wire logic [14:0] dec_sample,
  output logic             reset_n,
  output logic      [74:0] trim,
  output logic             calibrating,
  output logic             cal_done,
  output logic             cal_sat
);

  localparam int COUNT_WIDTH = (N_SETTLE > 8) ? $clog2(N_SETTLE) : 3;
  localparam logic [COUNT_WIDTH-1:0] SETTLE_LAST = COUNT_WIDTH'(N_SETTLE - 1);
  localparam logic [COUNT_WIDTH-1:0] FIRST_VOTE  = COUNT_WIDTH'(3);
  localparam logic [COUNT_WIDTH-1:0] SECOND_VOTE = COUNT_WIDTH'(4);
  localparam logic [COUNT_WIDTH-1:0] DECIDE      = COUNT_WIDTH'(5);
  localparam logic [COUNT_WIDTH-1:0] DONE_LAST   = COUNT_WIDTH'(3);

  // Gray order: state[0] is high in SETTLE and SEARCH only, and every step
  // flips one bit, so cal_en and ladder_en come glitch-free from one flop.
  typedef enum logic [1:0] {
    IDLE   = 2'b00,
    SETTLE = 2'b01,
    SEARCH = 2'b11,
    DONE   = 2'b10
  } state_t;

  state_t                 state;
  logic [COUNT_WIDTH-1:0] count;
  logic [4:0]             bit_select;
  logic [1:0]             reset_sync;
  logic [14:0]            vote_first;
  logic [14:0]            vote_second;
  logic [14:0]            majority;
  logic [14:0]            saturated;
  logic [14:0]            upper_ones;
  logic [14:0]            upper_zeros;
  logic                   decide;
  logic                   finished;
  logic                   gated_clk;

  assign calibrating = state[0];

  // clock gate
  // A reset clears finished and so opens the gate, which lets the
  // synchroniser below run on the gated clock as well. finished comes
  // straight from a flop, because the gate's clock pin sits near the root of
  // the tree and the search's flops at its far end.
  sg13g2_lgcp_1 u_clock_gate (
    .GCLK (gated_clk),
    .CLK  (clk),
    .GATE (!finished)
  );

  // reset synchroniser, asserted at once and released on the second edge
  always_ff @(posedge gated_clk or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // majority vote and saturation
  always_comb
    for (int i = 0; i < 15; i++) begin
      majority[i] = (vote_first[i] & vote_second[i]) | (vote_first[i] & dec_sample[i])
                  | (vote_second[i] & dec_sample[i]);
      saturated[i] = majority[i] ? upper_ones[i] : upper_zeros[i];
    end

  // trims
  // The bit under test takes the majority and the next one down is set. Both
  // enables come from flops (decide, bit_select) to keep the state decode off
  // the 75 trim inputs.
  always_ff @(posedge gated_clk or negedge reset_n)
    if (!reset_n)
      for (int i = 0; i < 15; i++)
        trim[5*i +: 5] <= 5'd16;
    else if (decide)
      for (int i = 0; i < 15; i++)
        for (int b = 0; b < 5; b++)
          if (bit_select[b])
            trim[5*i + b] <= majority[i];
          else if (b < 4 && bit_select[b + 1])
            trim[5*i + b] <= 1'b1;

  // search state
  always_ff @(posedge gated_clk or negedge reset_n)
    if (!reset_n) begin
      state       <= IDLE;
      count       <= '0;
      bit_select  <= 5'b10000;
      vote_first  <= '0;
      vote_second <= '0;
      upper_ones  <= '0;
      upper_zeros <= '0;
      decide      <= 1'b0;
      finished    <= 1'b0;
      cal_sat     <= 1'b0;
    end else begin
      // strobes a cycle ahead, to keep decodes of count off the trim enables and the gate
      decide   <= (state == SEARCH) && (count == DECIDE - 1'b1);
      finished <= (state == DONE) && (count >= DONE_LAST - 1'b1);

      case (state)
        IDLE: begin
          state <= SETTLE;
          count <= '0;
        end

        SETTLE: begin
          if (count == SETTLE_LAST) begin
            state      <= SEARCH;
            count      <= '0;
            bit_select <= 5'b10000;
          end else begin
            count <= count + 1'b1;
          end
        end

        SEARCH: begin
          count <= count + 1'b1;
          if (count == FIRST_VOTE)  vote_first  <= dec_sample;
          if (count == SECOND_VOTE) vote_second <= dec_sample;

          // bits 4 to 1 hold still while bit 0 is voted, so the saturation
          // test on them is registered ahead of the decision
          if (count == FIRST_VOTE)
            for (int i = 0; i < 15; i++) begin
              upper_ones[i]  <= (trim[5*i+1 +: 4] == 4'b1111);
              upper_zeros[i] <= (trim[5*i+1 +: 4] == 4'b0000);
            end

          if (decide) begin
            count      <= '0;
            bit_select <= bit_select >> 1;
            if (bit_select[0]) begin
              state   <= DONE;
              cal_sat <= |saturated;
            end
          end
        end

        // count out the first input codes, then close the gate
        DONE: begin
          if (count != DONE_LAST) count <= count + 1'b1;
        end

        default: ;
      endcase
    end

  // cal_done, the one flop of the search on the free-running clock
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) cal_done <= 1'b0;
    else          cal_done <= finished;

endmodule

`default_nettype wire
