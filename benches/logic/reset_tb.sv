// Reset test of pll_ctrl, every output known after reset with div8 never toggling
`timescale 1ns / 1ps
module reset_tb;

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

  logic [15:0] unknown = '0;
  int checks = 0;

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

  always #2 clk_ref = ~clk_ref;

  task automatic check();
    unknown |= {$isunknown(band), $isunknown(trim), $isunknown(clamp), $isunknown(pfd_en),
                $isunknown(ndiv), $isunknown(locked), $isunknown(lol), $isunknown(cal_done),
                $isunknown(cal_fail), $isunknown(rdata), $isunknown(mon_en), $isunknown(mon_lane),
                $isunknown(mon_sel), $isunknown(mon_code), $isunknown(mon_zero), $isunknown(mon_sample)};
    checks++;
  endtask

  initial begin
    // Reset from the start, which gives the flops their falling edge, then released while every
    // register address is read
    #0.1 rst_n = 1'b0;
    #1 check();
    repeat (4) @(negedge clk_ref) check();
    rst_n = 1'b1;
    for (int cycle = 0; cycle < 64; cycle++) begin
      @(negedge clk_ref);
      addr = 4'(cycle);
      #0.5 check();
    end
    $display("reset_checks = %0d", checks);
    $display("reset_unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
