`timescale 1ns/1ps
`default_nettype none

// Start-up trim search for the fifteen comparators. After reset the ladder
// and the calibration inputs are switched on, and after N_SETTLE cycles a
// successive-approximation search runs on all fifteen trims at once, each bit
// kept on a majority of three decisions. Every flop here but cal_done runs on
// the kit's clock gate, which closes four cycles after bit 0, and DEC is held
// off the sample register once cal_en falls, so nothing switches in conversion.
module cal_search #(
  // The ladder taps start discharged. Each tap pair comes within 0.05 mV of
  // its final difference 46 ns after the ladder is enabled at the slow
  // corners, while the common mode takes 110 ns. Only the difference sets a
  // trim, so the default wait is 26 cycles of 2 ns.
  parameter int N_SETTLE = 26
) (
  input  wire logic        clk,
  input  wire logic        rst_n,
  input  wire logic [14:0] dec,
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
  logic [2:0]             bit_index;
  logic [1:0]             reset_sync;
  logic [14:0]            dec_sample;
  logic [14:0]            vote_first;
  logic [14:0]            vote_second;
  logic [14:0]            majority;
  logic [14:0]            saturated;
  logic                   finished;
  logic                   gated_clk;

  assign calibrating = state[0];
  assign finished    = (state == DONE) && (count == DONE_LAST);

  // clock gate
  // A reset clears the state and so opens the gate, which lets the
  // synchroniser below run on the gated clock as well.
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

  // decision sample, fed only while calibrating
  always_ff @(posedge gated_clk or negedge reset_n)
    if (!reset_n) dec_sample <= '0;
    else          dec_sample <= dec & {15{calibrating}};

  // majority vote and saturation
  always_comb
    for (int i = 0; i < 15; i++) begin
      majority[i] = (vote_first[i] & vote_second[i]) | (vote_first[i] & dec_sample[i])
                  | (vote_second[i] & dec_sample[i]);
      saturated[i] = majority[i] ? (trim[5*i+1 +: 4] == 4'b1111)
                                 : (trim[5*i+1 +: 4] == 4'b0000);
    end

  // search state
  always_ff @(posedge gated_clk or negedge reset_n)
    if (!reset_n) begin
      state       <= IDLE;
      count       <= '0;
      bit_index   <= 3'd4;
      vote_first  <= '0;
      vote_second <= '0;
      cal_sat     <= 1'b0;
      for (int i = 0; i < 15; i++)
        trim[5*i +: 5] <= 5'd16;
    end else begin
      case (state)
        IDLE: begin
          state <= SETTLE;
          count <= '0;
        end

        SETTLE: begin
          if (count == SETTLE_LAST) begin
            state     <= SEARCH;
            count     <= '0;
            bit_index <= 3'd4;
          end else begin
            count <= count + 1'b1;
          end
        end

        SEARCH: begin
          count <= count + 1'b1;
          if (count == FIRST_VOTE)  vote_first  <= dec_sample;
          if (count == SECOND_VOTE) vote_second <= dec_sample;

          if (count == DECIDE) begin
            count <= '0;
            for (int i = 0; i < 15; i++) begin
              trim[5*i + 32'(bit_index)] <= majority[i];
              if (bit_index != 3'd0)
                trim[5*i + 32'(bit_index) - 1] <= 1'b1;
            end

            if (bit_index == 3'd0) begin
              state   <= DONE;
              cal_sat <= |saturated;
            end else begin
              bit_index <= bit_index - 1'b1;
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
