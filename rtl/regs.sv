// Registers for N, the manual overrides, the status and the phase-spacing monitor
module regs
  import pll_ctrl_pkg::*;
(
  input  logic       clk_ref_i,
  input  logic       rst_ni,
  input  logic [3:0] addr_i,
  input  logic [7:0] wdata_i,
  input  logic       we_i,
  output logic [7:0] rdata_o,
  input  logic [3:0] status_i,
  input  logic [3:0] band_i,
  input  logic [3:0] trim_i,
  output logic [4:0] ndiv_o,
  output logic       ndiv_written_o,
  output logic       override_o,
  output logic       override_pfd_en_o,
  output logic [1:0] override_clamp_o,
  output logic [3:0] override_band_o,
  output logic [3:0] override_trim_o,
  input  logic       mon_busy_i,
  input  logic [3:0] mon_lane_flags_i,
  input  logic [7:0] mon_spacing_i,
  output logic       mon_start_o,
  output logic [1:0] mon_lane_o,
  output logic [7:0] mon_threshold_o,
  output logic [2:0] mon_pair_o
);

  localparam logic [3:0] AddrNdiv     = 4'h0;
  localparam logic [3:0] AddrOverride = 4'h1;
  localparam logic [3:0] AddrCodes    = 4'h2;
  localparam logic [3:0] AddrStatus   = 4'h3;
  localparam logic [3:0] AddrResult   = 4'h4;
  // Monitor: a write of a lane asks for a read of its spacings, and reads back busy and the lanes
  // flagged; the threshold in eighths of a picosecond; a write of a pair picks the spacing that reads
  // back, its flag, sign and size in eighths of a picosecond
  localparam logic [3:0] AddrMonitor   = 4'h5;
  localparam logic [3:0] AddrThreshold = 4'h6;
  localparam logic [3:0] AddrSpacing   = 4'h7;

  logic [4:0] ndiv_q;
  logic [3:0] override_q;
  logic [7:0] codes_q;
  logic [7:0] threshold_q;
  logic [2:0] pair_q;

  always_ff @(posedge clk_ref_i or negedge rst_ni) begin
    if (!rst_ni) begin
      ndiv_q      <= ResetNdiv;
      override_q  <= '0;
      codes_q     <= {ResetTrim, ResetBand};
      threshold_q <= MonitorResetThreshold;
      pair_q      <= '0;
    end else if (we_i) begin
      unique case (addr_i)
        AddrNdiv:      ndiv_q      <= wdata_i[4:0];
        AddrOverride:  override_q  <= wdata_i[3:0];
        AddrCodes:     codes_q     <= wdata_i;
        AddrThreshold: threshold_q <= wdata_i;
        AddrSpacing:   pair_q      <= wdata_i[2:0];
        default: ;
      endcase
    end
  end

  always_comb begin
    unique case (addr_i)
      AddrNdiv:      rdata_o = {3'b0, ndiv_q};
      AddrOverride:  rdata_o = {4'b0, override_q};
      AddrCodes:     rdata_o = codes_q;
      AddrStatus:    rdata_o = {4'b0, status_i};
      AddrResult:    rdata_o = {trim_i, band_i};
      AddrMonitor:   rdata_o = {mon_busy_i, 3'b0, mon_lane_flags_i};
      AddrThreshold: rdata_o = threshold_q;
      AddrSpacing:   rdata_o = mon_spacing_i;
      default:       rdata_o = '0;
    endcase
  end

  assign ndiv_o            = ndiv_q;
  assign ndiv_written_o    = we_i && addr_i == AddrNdiv;
  assign override_o        = override_q[0];
  assign override_pfd_en_o = override_q[1];
  assign override_clamp_o  = override_q[3:2];
  assign override_band_o   = codes_q[3:0];
  assign override_trim_o   = codes_q[7:4];
  assign mon_start_o       = we_i && addr_i == AddrMonitor;
  assign mon_lane_o        = wdata_i[1:0];
  assign mon_threshold_o   = threshold_q;
  assign mon_pair_o        = pair_q;

endmodule
