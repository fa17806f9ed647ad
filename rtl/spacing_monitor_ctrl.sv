// Phase-spacing monitor read. On a request we wait for the closed loop, then for each of the lane's
// eight pairs settle the filter, zero the comparator and search the 7-bit code. The codes go into a
// ring, and each pair's error against their mean goes back in, in T/6400 with its sign, so that the ring
// ends up holding the lane's errors. While idle the ring turns to the pair that the register port asks
// for, and a restart of the calibration stops a read until the loop is closed again.
module spacing_monitor_ctrl
  import pll_ctrl_pkg::*;
(
  input  logic       clk_ref_i,
  input  logic       rst_ni,
  input  logic       allow_i,
  input  logic       start_i,
  input  logic [1:0] lane_i,
  input  logic [7:0] threshold_i,
  input  logic [2:0] pair_i,
  input  logic       mon_out_i,
  output logic       mon_en_o,
  output logic [1:0] mon_lane_o,
  output logic [2:0] mon_sel_o,
  output logic [6:0] mon_code_o,
  output logic       mon_zero_o,
  output logic       mon_sample_o,
  output logic       busy_o,
  output logic [3:0] lane_flags_o,
  output logic [7:0] spacing_o
);

  typedef enum logic [2:0] {
    Idle, Settle, Zero, Recover, Compare, Write
  } state_e;

  localparam int unsigned TimerWidth = $clog2(MonitorFirstSettleCycles + 1);
  localparam logic [TimerWidth-1:0] FirstSettleLast = TimerWidth'(MonitorFirstSettleCycles - 1);
  localparam logic [TimerWidth-1:0] PairSettleLast  = TimerWidth'(MonitorPairSettleCycles - 1);
  localparam logic [TimerWidth-1:0] ZeroLast        = TimerWidth'(MonitorZeroCycles - 1);
  localparam logic [TimerWidth-1:0] RecoveryLast    = TimerWidth'(MonitorRecoveryCycles - 1);
  // Four cycles a comparison, bit 6 first: the timer's bits 4:2 count the bit and 1:0 the phase
  localparam logic [TimerWidth-1:0] CompareFirst = TimerWidth'(4 * 7 - 1);
  localparam logic [6:0] SizeMax = 7'd127;

  state_e state_q, state_d;
  logic                  pending_q, pending_d;
  logic [TimerWidth-1:0] timer_q, timer_d;
  logic                  en_q, en_d, zero_q, zero_d, sample_q, sample_d;
  logic [1:0]            lane_q, lane_d;
  logic [2:0]            pair_q, pair_d;
  logic [6:0]            code_q, code_d;
  // The latch may resolve late near its threshold, so mon_out passes two flops
  logic                  out_meta_q, out_q;

  // The ring: the lane's codes, then its errors; the pair at its head once idle; the codes' sum
  logic [7:0][7:0]       ring_q;
  logic                  push;
  logic [7:0]            entry;
  logic [2:0]            head_q, head_d;
  logic [9:0]            sum_q, sum_d;
  logic                  lane_flag_q, lane_flag_d;
  logic [3:0]            lane_flags_q, lane_flags_d;

  logic                  expired;
  logic [2:0]            bit_index;
  logic [1:0]            phase;
  logic [6:0]            bit_mask, decided;
  logic [10:0]           excess;
  logic                  negative;
  logic [9:0]            half;
  logic [6:0]            size;
  logic                  flag;

  assign expired   = timer_q == '0;
  assign bit_index = timer_q[4:2];
  assign phase     = timer_q[1:0];
  assign bit_mask  = 7'(1) << bit_index;
  assign decided   = out_q ? code_q : code_q & ~bit_mask;

  // Error of the code at the head. A code is T/1600, so E = 8 c - sum c is in T/12800, and we keep
  // (|E| + 1) / 2 with its sign, saturating at 127.
  assign excess    = {1'b0, ring_q[0][6:0], 3'b000} - {1'b0, sum_q};
  assign negative  = excess[10];
  // A negative E's size is its ones' complement plus one
  assign half      = 10'((11'(excess[9:0] ^ {10{negative}}) + 11'd1 + 11'(negative)) >> 1);
  assign size      = half > 10'(SizeMax) ? SizeMax : half[6:0];
  assign flag      = {1'b0, size} > threshold_i;

  always_comb begin
    state_d      = state_q;
    pending_d    = pending_q;
    timer_d      = expired ? timer_q : timer_q - 1'b1;
    en_d         = en_q;
    zero_d       = 1'b0;
    sample_d     = 1'b0;
    lane_d       = lane_q;
    pair_d       = pair_q;
    code_d       = code_q;
    head_d       = head_q;
    sum_d        = sum_q;
    lane_flag_d  = lane_flag_q;
    lane_flags_d = lane_flags_q;
    push         = 1'b0;
    entry        = {1'b0, decided};

    unique case (state_q)
      // A request waits for the loop, and a running read is never changed by one. The ring turns
      // to the pair asked for.
      Idle: begin
        if (start_i) begin
          pending_d = 1'b1;
          lane_d    = lane_i;
        end else if (pending_q && allow_i) begin
          state_d = Settle;
          timer_d = FirstSettleLast;
          en_d    = 1'b1;
          pair_d  = '0;
          sum_d   = '0;
        end else if (head_q != pair_i) begin
          push   = 1'b1;
          entry  = ring_q[0];
          head_d = head_q + 1'b1;
        end
      end

      Settle: begin
        if (expired) begin
          state_d = Zero;
          timer_d = ZeroLast;
          zero_d  = 1'b1;
        end
      end

      Zero: begin
        zero_d = !expired;
        if (expired) begin
          state_d = Recover;
          timer_d = RecoveryLast;
          code_d  = 7'b100_0000;
        end
      end

      Recover: begin
        if (expired) begin
          state_d  = Compare;
          timer_d  = CompareFirst;
          sample_d = 1'b1;
        end
      end

      // Phase 3: sample falls and the first flop takes out; 2: the second flop; 1: decide;
      // 0: sample rises a cycle after the code moved
      Compare: begin
        if (phase == 2'd1) begin
          if (bit_index != '0) begin
            code_d = decided | (bit_mask >> 1);
          end else begin
            code_d = '0;
            push   = 1'b1;
            sum_d  = sum_q + 10'(decided);
            if (pair_q != 3'd7) begin
              state_d = Settle;
              timer_d = PairSettleLast;
              pair_d  = pair_q + 1'b1;
            end else begin
              // The lane's codes stand in the ring, pair 0 at the head
              state_d     = Write;
              pair_d      = '0;
              lane_flag_d = 1'b0;
            end
          end
        end else if (phase == 2'd0) begin
          sample_d = 1'b1;
        end
      end

      // The error goes in at the tail as its code leaves the head
      Write: begin
        push        = 1'b1;
        entry       = {negative, size};
        lane_flag_d = lane_flag_q || flag;
        pair_d      = pair_q + 1'b1;
        if (pair_q == 3'd7) begin
          lane_flags_d[lane_q] = lane_flag_q || flag;
          state_d   = Idle;
          pending_d = 1'b0;
          en_d      = 1'b0;
          head_d    = '0;
        end
      end

      default: state_d = Idle;
    endcase

    // A restart of the calibration stops the read; the request stands
    if (!allow_i && state_q != Idle) begin
      state_d  = Idle;
      en_d     = 1'b0;
      zero_d   = 1'b0;
      sample_d = 1'b0;
      pair_d   = '0;
      code_d   = '0;
      push     = 1'b0;
    end
  end

  always_ff @(posedge clk_ref_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q      <= Idle;
      pending_q    <= 1'b0;
      timer_q      <= '0;
      en_q         <= 1'b0;
      zero_q       <= 1'b0;
      sample_q     <= 1'b0;
      lane_q       <= '0;
      pair_q       <= '0;
      code_q       <= '0;
      out_meta_q   <= 1'b0;
      out_q        <= 1'b0;
      head_q       <= '0;
      sum_q        <= '0;
      lane_flag_q  <= 1'b0;
      lane_flags_q <= '0;
    end else begin
      state_q      <= state_d;
      pending_q    <= pending_d;
      timer_q      <= timer_d;
      en_q         <= en_d;
      zero_q       <= zero_d;
      sample_q     <= sample_d;
      lane_q       <= lane_d;
      pair_q       <= pair_d;
      code_q       <= code_d;
      out_meta_q   <= mon_out_i;
      out_q        <= out_meta_q;
      head_q       <= head_d;
      sum_q        <= sum_d;
      lane_flag_q  <= lane_flag_d;
      lane_flags_q <= lane_flags_d;
    end
  end

  always_ff @(posedge clk_ref_i or negedge rst_ni) begin
    if (!rst_ni) begin
      ring_q <= '0;
    end else if (push) begin
      ring_q <= {entry, ring_q[7:1]};
    end
  end

  assign mon_en_o     = en_q;
  assign mon_lane_o   = lane_q;
  assign mon_sel_o    = pair_q;
  assign mon_code_o   = code_q;
  assign mon_zero_o   = zero_q;
  assign mon_sample_o = sample_q;
  assign busy_o       = pending_q;
  assign lane_flags_o = lane_flags_q;
  assign spacing_o    = ring_q[0];

endmodule
