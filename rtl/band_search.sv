// Band search at vmid, the step on the vmid count, and the bracket moves.
//
// The search sets one band bit a count, MSB first, and keeps the bit when the ring counts above 32N
// (too fast, so a slower band is kept). The last count that kept a bit belongs to the final band and
// lies above the target, so step_i moves the band one slower when that count puts the target beyond
// the guaranteed half fine range down. Each bracket either accepts the band, moves it one step toward
// the target, or fails when the next band is off the end or was visited before. Every comparison is
// against a limit of N from the package, which holds the same integer inequality as the Python twin.
module band_search
  import pll_ctrl_pkg::*;
(
  input  logic                  clk_ref_i,
  input  logic                  rst_ni,
  input  logic                  init_i,
  input  logic                  search_i,
  input  logic                  step_i,
  input  logic                  bracket_i,
  input  logic [CountWidth-1:0] count_i,
  input  logic [CountWidth:0]   c_lo_i,
  input  logic [CountWidth:0]   c_hi_i,
  input  logic [4:0]            ndiv_i,
  output logic [3:0]            band_o,
  output logic [3:0]            band_next_o,
  output logic                  search_done_o,
  output logic                  bracket_ok_o,
  output logic                  bracket_fail_o
);

  logic [3:0]            band_q, band_d;
  logic [3:0]            bit_q, bit_d;
  logic [CountWidth-1:0] band_count_q, band_count_d;
  logic                  band_count_valid_q, band_count_valid_d;
  logic [15:0]           visited_q, visited_d;

  logic [9:0]            search_target;
  logic                  above, step_slower, need_faster, need_slower;
  logic [StepWidth-1:0]  step_threshold;
  logic [LimitWidth-1:0] low_limit, high_limit;

  assign search_target  = {ndiv_i, 5'b0};
  assign above          = count_i > CountWidth'(search_target);
  assign step_threshold = StepThreshold[StepWidth*ndiv_i +: StepWidth];
  assign low_limit      = BracketLow[LimitWidth*ndiv_i +: LimitWidth];
  assign high_limit     = BracketHigh[LimitWidth*ndiv_i +: LimitWidth];

  assign step_slower = band_count_valid_q && band_count_q > CountWidth'(step_threshold) && band_q != 4'd15;
  assign need_faster = c_lo_i < (CountWidth+1)'(low_limit);
  assign need_slower = !need_faster && c_hi_i > (CountWidth+1)'(high_limit);

  assign bracket_ok_o   = !need_faster && !need_slower;
  assign bracket_fail_o = (need_faster && (band_q == 4'd0 || visited_q[band_q - 4'd1])) ||
                          (need_slower && (band_q == 4'd15 || visited_q[band_q + 4'd1]));
  assign search_done_o  = bit_q[0];

  always_comb begin
    band_d             = band_q;
    bit_d              = bit_q;
    band_count_d       = band_count_q;
    band_count_valid_d = band_count_valid_q;
    visited_d          = visited_q;

    if (init_i) begin
      band_d             = 4'b1000;
      bit_d              = 4'b1000;
      band_count_valid_d = 1'b0;
      visited_d          = '0;
    end else if (search_i) begin
      if (above) begin
        band_count_d       = count_i;
        band_count_valid_d = 1'b1;
        band_d             = band_q | (bit_q >> 1);
      end else begin
        band_d = (band_q & ~bit_q) | (bit_q >> 1);
      end
      bit_d = bit_q >> 1;
    end else if (step_i) begin
      if (step_slower) begin
        band_d = band_q + 4'd1;
      end
    end else if (bracket_i) begin
      visited_d[band_q] = 1'b1;
      if (!bracket_ok_o && !bracket_fail_o) begin
        band_d = need_faster ? band_q - 4'd1 : band_q + 4'd1;
      end
    end
  end

  always_ff @(posedge clk_ref_i or negedge rst_ni) begin
    if (!rst_ni) begin
      band_q             <= ResetBand;
      bit_q              <= 4'b1000;
      band_count_q       <= '0;
      band_count_valid_q <= 1'b0;
      visited_q          <= '0;
    end else begin
      band_q             <= band_d;
      bit_q              <= bit_d;
      band_count_q       <= band_count_d;
      band_count_valid_q <= band_count_valid_d;
      visited_q          <= visited_d;
    end
  end

  assign band_o      = band_q;
  assign band_next_o = band_d;

endmodule
