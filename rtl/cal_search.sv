`timescale 1ns/1ps

// Start-up trim search for the fifteen comparators. After reset the ladder
// and the calibration inputs are switched on, and after N_SETTLE cycles a
// successive-approximation search runs on all fifteen trims at once: each bit
// is set, two decision samples are skipped and the bit is kept on a majority
// of the next three. When bit 0 is decided the calibration registers stop
// their clock through the kit's clock gate, and cal_done follows four cycles
// after cal_en falls, once the encoder pipeline holds input codes only.
module cal_search #(
  // The ladder taps start discharged. Each tap pair comes within 0.05 mV of
  // its final difference 46 ns after the ladder is enabled at the slow
  // corners, while the common mode takes 110 ns. Only the difference sets a
  // trim, so the default wait is 26 cycles of 2 ns.
  parameter int N_SETTLE = 26
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [14:0] dec_sample,
  output logic [74:0] trim,
  output logic        calibrating,
  output logic        cal_done,
  output logic        cal_sat
);

  localparam int COUNT_WIDTH = (N_SETTLE > 8) ? $clog2(N_SETTLE) : 3;
  localparam logic [COUNT_WIDTH-1:0] SETTLE_LAST = COUNT_WIDTH'(N_SETTLE - 1);
  localparam logic [COUNT_WIDTH-1:0] FIRST_VOTE  = COUNT_WIDTH'(3);
  localparam logic [COUNT_WIDTH-1:0] SECOND_VOTE = COUNT_WIDTH'(4);
  localparam logic [COUNT_WIDTH-1:0] DECIDE      = COUNT_WIDTH'(5);

  typedef enum logic [1:0] {IDLE, SETTLE, SEARCH, DONE} state_t;

  state_t                 state;
  logic [COUNT_WIDTH-1:0] count;
  logic [2:0]             bit_index;
  logic [14:0]            vote_first;
  logic [14:0]            vote_second;
  logic [14:0]            majority;
  logic [14:0]            saturated;
  logic                   clock_enable;
  logic                   gated_clk;
  logic [2:0]             done_delay;

  // calibration clock gate
  assign clock_enable = (state != DONE);

  sg13g2_lgcp_1 u_clock_gate (
    .GCLK (gated_clk),
    .CLK  (clk),
    .GATE (clock_enable)
  );

  // majority vote and saturation
  always_comb
    for (int i = 0; i < 15; i++) begin
      majority[i] = (vote_first[i] & vote_second[i]) | (vote_first[i] & dec_sample[i])
                  | (vote_second[i] & dec_sample[i]);
      saturated[i] = majority[i] ? (trim[5*i+4 -: 4] == 4'b1111)
                                 : (trim[5*i+4 -: 4] == 4'b0000);
    end

  // search state, behind the clock gate
  always_ff @(posedge gated_clk or negedge rst_n)
    if (!rst_n) begin
      state       <= IDLE;
      count       <= '0;
      bit_index   <= 3'd4;
      vote_first  <= '0;
      vote_second <= '0;
      calibrating <= 1'b0;
      cal_sat     <= 1'b0;
      for (int i = 0; i < 15; i++)
        trim[5*i +: 5] <= 5'd16;
    end else begin
      case (state)
        IDLE: begin
          state       <= SETTLE;
          calibrating <= 1'b1;
          count       <= '0;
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
              trim[5*i + bit_index] <= majority[i];
              if (bit_index != 3'd0)
                trim[5*i + bit_index - 1] <= 1'b1;
            end

            if (bit_index == 3'd0) begin
              state       <= DONE;
              calibrating <= 1'b0;
              cal_sat     <= |saturated;
            end else begin
              bit_index <= bit_index - 1'b1;
            end
          end
        end

        default: ;
      endcase
    end

  // cal_done delay, on the free-running clock
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      done_delay <= '0;
      cal_done   <= 1'b0;
    end else begin
      done_delay <= {done_delay[1:0], state == DONE};
      cal_done   <= done_delay[2];
    end

endmodule
