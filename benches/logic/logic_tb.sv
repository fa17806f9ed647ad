// Clocks and register port around pll_ctrl for the cocotb testbench
`timescale 1ns / 1fs
module logic_tb;

  real ref_half_ns = 2.0;
  real div_half_ns = 1.0;
  logic div_run = 1'b0;

  logic clk_ref = 1'b0;
  logic clk_div8 = 1'b0;
  logic rst_n;
  logic [3:0] addr = 4'h0;
  logic [7:0] wdata = 8'h00;
  logic we = 1'b0;

  logic [3:0] band, trim;
  logic [1:0] clamp;
  logic [4:0] ndiv;
  logic pfd_en, locked, lol, cal_done, cal_fail;
  logic [7:0] rdata;
  logic mon_en, mon_zero, mon_sample;
  logic mon_out = 1'b0;
  logic [1:0] mon_lane;
  logic [2:0] mon_sel;
  logic [6:0] mon_code;

  initial #0.1 rst_n = 1'b0;

  always #(ref_half_ns) clk_ref = ~clk_ref;

  // div8 follows the ring's frequency that the testbench sets; it stops while div_run is low
  always begin
    if (div_run) #(div_half_ns) clk_div8 = ~clk_div8;
    else @(posedge div_run);
  end

  pll_ctrl u_pll (
    .clk_ref_i    (clk_ref),
    .rst_ni       (rst_n),
    .clk_div8_i   (clk_div8),
    .band_o       (band),
    .trim_o       (trim),
    .clamp_o      (clamp),
    .pfd_en_o     (pfd_en),
    .ndiv_o       (ndiv),
    .locked_o     (locked),
    .lol_o        (lol),
    .cal_done_o   (cal_done),
    .cal_fail_o   (cal_fail),
    .addr_i       (addr),
    .wdata_i      (wdata),
    .we_i         (we),
    .rdata_o      (rdata),
    .mon_en_o     (mon_en),
    .mon_lane_o   (mon_lane),
    .mon_sel_o    (mon_sel),
    .mon_code_o   (mon_code),
    .mon_zero_o   (mon_zero),
    .mon_sample_o (mon_sample),
    .mon_out_i    (mon_out)
  );

endmodule
