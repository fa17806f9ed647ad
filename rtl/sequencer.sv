// Calibration sequence from Reset to Close, and the restart on a write to N.
//
// Every step lasts a fixed number of reference cycles, counted by one timer, and a count is the
// difference of the free-running edge count at the start and at the end of its window. The band
// search takes four vmid counts, the bracket one 256-cycle count at vlo and one at vhi after the
// clamp has settled, each doubled to the scale of a 512-cycle sum, and the trim runs once the band
// brackets the target. The loop is then closed
// and the lock monitor enabled, also after a failed calibration, which keeps its last band.
module sequencer
  import pll_ctrl_pkg::*;
(
  input  logic                  clk_ref_i,
  input  logic                  rst_ni,
  input  logic                  restart_i,
  input  logic [CountWidth-1:0] edges_i,
  input  logic                  search_done_i,
  input  logic                  bracket_ok_i,
  input  logic                  bracket_fail_i,
  input  logic                  trim_done_i,
  output logic                  init_o,
  output logic                  search_o,
  output logic                  step_o,
  output logic                  bracket_o,
  output logic                  trim_start_o,
  output logic [CountWidth-1:0] count_o,
  output logic [CountWidth:0]   c_lo_o,
  output logic [CountWidth:0]   c_hi_o,
  output logic [1:0]            clamp_next_o,
  output logic                  pfd_en_next_o,
  output logic                  monitor_en_o,
  output logic                  cal_done_o,
  output logic                  cal_fail_o
);

  typedef enum logic [3:0] {
    Reset, SearchSettle, SearchCount, Step, LowSettle, LowCount, HighSettle, HighCount, Bracket,
    Trim, Run
  } state_e;

  localparam logic [1:0] ClampOff  = 2'd0;
  localparam logic [1:0] ClampLow  = 2'd1;
  localparam logic [1:0] ClampMid  = 2'd2;
  localparam logic [1:0] ClampHigh = 2'd3;

  localparam logic [9:0] SearchSettleLast = 10'(SearchSettleCycles - 1);
  localparam logic [9:0] SearchWindowLast = 10'(SearchWindow - 1);
  localparam logic [9:0] BracketWindowLast = 10'(BracketWindow - 1);
  localparam logic [9:0] ClampSettleLast = 10'(ClampSettleCycles + SyncLatency - 1);

  state_e state_q, state_d;
  logic [9:0]            timer_q, timer_d;
  logic [CountWidth-1:0] start_q, start_d;
  logic [CountWidth:0]   c_lo_q, c_lo_d, c_hi_q, c_hi_d;
  logic                  fail_q, fail_d;

  // Last count and its strobe, which only the testbench observes
  logic [CountWidth-1:0] count_q, count_d;
  logic                  window_done_q, window_done_d;

  logic                  expired;
  logic [CountWidth-1:0] window;
  assign expired = timer_q == '0;
  assign window  = edges_i - start_q;

  always_comb begin
    state_d       = state_q;
    timer_d       = expired ? timer_q : timer_q - 1'b1;
    start_d       = start_q;
    count_d       = count_q;
    c_lo_d        = c_lo_q;
    c_hi_d        = c_hi_q;
    window_done_d = 1'b0;
    fail_d        = fail_q;
    search_o      = 1'b0;
    step_o        = 1'b0;
    bracket_o     = 1'b0;
    trim_start_o  = 1'b0;

    unique case (state_q)
      Reset: begin
        fail_d  = 1'b0;
        state_d = SearchSettle;
        timer_d = SearchSettleLast;
      end

      SearchSettle: begin
        if (expired) begin
          state_d = SearchCount;
          timer_d = SearchWindowLast;
          start_d = edges_i;
        end
      end

      SearchCount: begin
        if (expired) begin
          search_o      = 1'b1;
          count_d       = window;
          window_done_d = 1'b1;
          if (search_done_i) begin
            state_d = Step;
          end else begin
            state_d = SearchSettle;
            timer_d = SearchSettleLast;
          end
        end
      end

      Step: begin
        step_o  = 1'b1;
        state_d = LowSettle;
        timer_d = ClampSettleLast;
      end

      LowSettle, HighSettle: begin
        if (expired) begin
          state_d = HighCount;
          if (state_q == LowSettle) begin
            state_d = LowCount;
          end
          timer_d = BracketWindowLast;
          start_d = edges_i;
        end
      end

      // One count a clamp, doubled: the sum that two back-to-back counts would give, within two edges
      LowCount: begin
        if (expired) begin
          state_d       = HighSettle;
          timer_d       = ClampSettleLast;
          count_d       = window;
          c_lo_d        = {window, 1'b0};
          window_done_d = 1'b1;
        end
      end

      HighCount: begin
        if (expired) begin
          state_d       = Bracket;
          count_d       = window;
          c_hi_d        = {window, 1'b0};
          window_done_d = 1'b1;
        end
      end

      Bracket: begin
        bracket_o = 1'b1;
        if (bracket_ok_i) begin
          trim_start_o = 1'b1;
          state_d      = Trim;
        end else if (bracket_fail_i) begin
          fail_d  = 1'b1;
          state_d = Run;
        end else begin
          state_d = LowSettle;
          timer_d = ClampSettleLast;
        end
      end

      Trim: begin
        if (trim_done_i) begin
          state_d = Run;
        end
      end

      Run: ;

      default: state_d = Reset;
    endcase

    if (restart_i) begin
      state_d = Reset;
      fail_d  = 1'b0;
    end
  end

  always_ff @(posedge clk_ref_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q       <= Reset;
      timer_q       <= '0;
      start_q       <= '0;
      count_q       <= '0;
      c_lo_q        <= '0;
      c_hi_q        <= '0;
      window_done_q <= 1'b0;
      fail_q        <= 1'b0;
    end else begin
      state_q       <= state_d;
      timer_q       <= timer_d;
      start_q       <= start_d;
      count_q       <= count_d;
      c_lo_q        <= c_lo_d;
      c_hi_q        <= c_hi_d;
      window_done_q <= window_done_d;
      fail_q        <= fail_d;
    end
  end

  // Clamp and PFD enable of the next state, for the output flops in pll_ctrl
  always_comb begin
    unique case (state_d)
      LowSettle, LowCount:                clamp_next_o = ClampLow;
      HighSettle, HighCount, Bracket:     clamp_next_o = ClampHigh;
      Run:                                clamp_next_o = ClampOff;
      default:                            clamp_next_o = ClampMid;
    endcase
  end

  assign init_o         = restart_i || state_q == Reset;
  assign count_o        = window;
  assign c_lo_o         = c_lo_q;
  assign c_hi_o         = c_hi_q;
  assign pfd_en_next_o  = state_d == Run;
  assign monitor_en_o   = state_q == Run && !restart_i;
  assign cal_done_o     = state_q == Run;
  assign cal_fail_o     = fail_q;

endmodule
