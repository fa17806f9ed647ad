module pll_ctrl (clk_ref_i, rst_ni, d_i, q_o);
  input clk_ref_i;
  input rst_ni;
  input d_i;
  output [6:0] q_o;

  wire [6:0] qn;

  DFFASRHQNx1_ASAP7_75t_R \pair_q[0]$_DFF_PN0_  (.CLK(clk_ref_i), .D(d_i), .QN(qn[0]), .RESETN(rst_ni), .SETN(1'b1));
  DFFASRHQNx1_ASAP7_75t_R \pair_q[1]$_DFF_PN0_  (.CLK(clk_ref_i), .D(d_i), .QN(qn[1]), .RESETN(rst_ni), .SETN(1'b1));
  DFFASRHQNx1_ASAP7_75t_R \quarter_o$_DFF_PN0_  (.CLK(clk_ref_i), .D(d_i), .QN(qn[2]), .RESETN(rst_ni), .SETN(1'b1));
  DFFASRHQNx1_ASAP7_75t_R \state_q[0]$_DFF_PN1_  (.CLK(clk_ref_i), .D(d_i), .QN(qn[3]), .RESETN(1'b1), .SETN(rst_ni));
  DFFASRHQNx1_ASAP7_75t_R \state_q[1]$_DFF_PN0_  (.CLK(clk_ref_i), .D(d_i), .QN(qn[4]), .RESETN(rst_ni), .SETN(1'b1));
  DFFASRHQNx1_ASAP7_75t_R \state_q[2]$_DFF_PN0_  (.CLK(clk_ref_i), .D(d_i), .QN(qn[5]), .RESETN(rst_ni), .SETN(1'b1));
  DFFASRHQNx1_ASAP7_75t_R \u_lock_monitor.locked_o$_DFFE_PN0P_  (.CLK(clk_ref_i), .D(d_i), .QN(qn[6]), .RESETN(rst_ni),
    .SETN(1'b1));
  INVx1_ASAP7_75t_R _0_ (.A(qn[0]), .Y(q_o[0]));
  INVx1_ASAP7_75t_R _1_ (.A(qn[1]), .Y(q_o[1]));
  INVx1_ASAP7_75t_R _2_ (.A(qn[2]), .Y(q_o[2]));
  INVx1_ASAP7_75t_R _3_ (.A(qn[3]), .Y(q_o[3]));
  INVx1_ASAP7_75t_R _4_ (.A(qn[4]), .Y(q_o[4]));
  INVx1_ASAP7_75t_R _5_ (.A(qn[5]), .Y(q_o[5]));
  INVx1_ASAP7_75t_R _6_ (.A(qn[6]), .Y(q_o[6]));
endmodule
