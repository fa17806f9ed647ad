// Calibration and control logic of the PLL, in the reference domain.
//
// After reset, and after every write to N, the sequencer searches the band at vmid, brackets the
// target between counts at vlo and vhi, sets the pump trim from those counts and closes the loop.
// The lock monitor then flags lock, loss of lock and a lock that never came from a sliding count of
// div8 edges. The register port can override the codes, the clamp and the PFD enable, and every analog
// control leaves from a flop after that override, so that no state change can glitch a switch.
// The phase-spacing monitor reads the lanes' spacings on a register write, only while the loop is
// closed, and its controls leave flops too.
module pll_ctrl
  import pll_ctrl_pkg::*;
(
  input  logic       clk_ref_i,
  input  logic       rst_ni,
  input  logic       clk_div8_i,
  output logic [3:0] band_o,
  output logic [3:0] trim_o,
  output logic [1:0] clamp_o,
  output logic       pfd_en_o,
  output logic [4:0] ndiv_o,
  output logic       locked_o,
  output logic       lol_o,
  output logic       cal_done_o,
  output logic       cal_fail_o,
  input  logic [3:0] addr_i,
  input  logic [7:0] wdata_i,
  input  logic       we_i,
  output logic [7:0] rdata_o,
  output logic       mon_en_o,
  output logic [1:0] mon_lane_o,
  output logic [2:0] mon_sel_o,
  output logic [6:0] mon_code_o,
  output logic       mon_zero_o,
  output logic       mon_sample_o,
  input  logic       mon_out_i
);

  localparam logic [1:0] ClampMid = 2'd2;

  logic [1:0]            rst_sync_q;
  logic                  rst_n;
  logic [CountWidth-1:0] edges, count;
  logic [CountWidth:0]   c_lo, c_hi;
  logic                  init, search, step, bracket, trim_start;
  logic                  search_done, bracket_ok, bracket_fail, trim_done;
  logic [3:0]            band, band_next, trim, trim_next;
  logic [1:0]            clamp_next;
  logic                  pfd_en_next, monitor_en, locked, lol, cal_done, cal_fail;
  logic [3:0]            band_q, trim_q;
  logic [1:0]            clamp_q;
  logic                  pfd_en_q;
  logic                  ndiv_written, override, override_pfd_en;
  logic [1:0]            override_clamp;
  logic [3:0]            override_band, override_trim;
  logic                  mon_start, mon_busy;
  logic [1:0]            mon_lane;
  logic [3:0]            mon_lane_flags;
  logic [7:0]            mon_threshold, mon_spacing;
  logic [2:0]            mon_pair;

  // Reset release on clk_ref. rst_n also clears the div8 domain in freq_counter, where its release is
  // asynchronous to clk_div8. That is safe because the first div8 edge after it moves bit 0 of each
  // counter alone, so a release near that edge leaves a count of 0 or 1, and every count the logic uses
  // is a difference taken at least SearchSettleCycles reference cycles later. The flow must time
  // rst_sync_q[1] to the clk_ref flops for recovery and removal, and declare its paths to the reset pins
  // of the div8-domain flops false.
  always_ff @(posedge clk_ref_i or negedge rst_ni) begin
    if (!rst_ni) begin
      rst_sync_q <= 2'b00;
    end else begin
      rst_sync_q <= {rst_sync_q[0], 1'b1};
    end
  end

  assign rst_n = rst_sync_q[1];

  freq_counter u_freq_counter (
    .clk_ref_i,
    .rst_ni         (rst_n),
    .clk_div8_i,
    .edges_o (edges)
  );

  sequencer u_sequencer (
    .clk_ref_i,
    .rst_ni         (rst_n),
    .restart_i      (ndiv_written),
    .edges_i        (edges),
    .search_done_i  (search_done),
    .bracket_ok_i   (bracket_ok),
    .bracket_fail_i (bracket_fail),
    .trim_done_i    (trim_done),
    .init_o         (init),
    .search_o       (search),
    .step_o         (step),
    .bracket_o      (bracket),
    .trim_start_o   (trim_start),
    .count_o        (count),
    .c_lo_o         (c_lo),
    .c_hi_o         (c_hi),
    .clamp_next_o   (clamp_next),
    .pfd_en_next_o  (pfd_en_next),
    .monitor_en_o   (monitor_en),
    .cal_done_o     (cal_done),
    .cal_fail_o     (cal_fail)
  );

  band_search u_band_search (
    .clk_ref_i,
    .rst_ni         (rst_n),
    .init_i         (init),
    .search_i       (search),
    .step_i         (step),
    .bracket_i      (bracket),
    .count_i        (count),
    .c_lo_i         (c_lo),
    .c_hi_i         (c_hi),
    .ndiv_i         (ndiv_o),
    .band_o         (band),
    .band_next_o    (band_next),
    .search_done_o  (search_done),
    .bracket_ok_o   (bracket_ok),
    .bracket_fail_o (bracket_fail)
  );

  pump_trim u_pump_trim (
    .clk_ref_i,
    .rst_ni         (rst_n),
    .init_i  (init),
    .start_i (trim_start),
    .c_lo_i  (c_lo),
    .c_hi_i  (c_hi),
    .ndiv_i  (ndiv_o),
    .done_o      (trim_done),
    .trim_o      (trim),
    .trim_next_o (trim_next)
  );

  lock_monitor u_lock_monitor (
    .clk_ref_i,
    .rst_ni         (rst_n),
    .enable_i (monitor_en),
    .edges_i  (edges),
    .ndiv_i   (ndiv_o),
    .locked_o (locked),
    .lol_o    (lol)
  );

  regs u_regs (
    .clk_ref_i,
    .rst_ni         (rst_n),
    .addr_i,
    .wdata_i,
    .we_i,
    .rdata_o,
    .status_i          ({cal_fail, cal_done, lol, locked}),
    .band_i            (band),
    .trim_i            (trim),
    .ndiv_o,
    .ndiv_written_o    (ndiv_written),
    .override_o        (override),
    .override_pfd_en_o (override_pfd_en),
    .override_clamp_o  (override_clamp),
    .override_band_o   (override_band),
    .override_trim_o   (override_trim),
    .mon_busy_i        (mon_busy),
    .mon_lane_flags_i  (mon_lane_flags),
    .mon_spacing_i     (mon_spacing),
    .mon_start_o       (mon_start),
    .mon_lane_o        (mon_lane),
    .mon_threshold_o   (mon_threshold),
    .mon_pair_o        (mon_pair)
  );

  // The monitor runs only once the sequence has closed the loop, and stops on a restart
  spacing_monitor_ctrl u_spacing_monitor_ctrl (
    .clk_ref_i,
    .rst_ni         (rst_n),
    .allow_i        (cal_done && !ndiv_written),
    .start_i        (mon_start),
    .lane_i         (mon_lane),
    .threshold_i    (mon_threshold),
    .pair_i         (mon_pair),
    .mon_out_i,
    .mon_en_o,
    .mon_lane_o,
    .mon_sel_o,
    .mon_code_o,
    .mon_zero_o,
    .mon_sample_o,
    .busy_o         (mon_busy),
    .lane_flags_o   (mon_lane_flags),
    .spacing_o      (mon_spacing)
  );

  // Analog controls from flops, after the manual override
  always_ff @(posedge clk_ref_i or negedge rst_n) begin
    if (!rst_n) begin
      band_q   <= ResetBand;
      trim_q   <= ResetTrim;
      clamp_q  <= ClampMid;
      pfd_en_q <= 1'b0;
    end else begin
      band_q   <= override ? override_band : band_next;
      trim_q   <= override ? override_trim : trim_next;
      clamp_q  <= override ? override_clamp : clamp_next;
      pfd_en_q <= override ? override_pfd_en : pfd_en_next;
    end
  end

  assign band_o     = band_q;
  assign trim_o     = trim_q;
  assign clamp_o    = clamp_q;
  assign pfd_en_o   = pfd_en_q;
  assign locked_o   = locked;
  assign lol_o      = lol;
  assign cal_done_o = cal_done;
  assign cal_fail_o = cal_fail;

endmodule
