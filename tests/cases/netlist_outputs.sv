// Outputs with known drivers for the netlist test
module netlist_outputs (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       a_i,
  input  logic       b_i,
  output logic [1:0] flop_o,
  output logic       inner_o,
  output logic       through_o,
  output logic       gate_o,
  output logic       wire_o,
  output logic       constant_o
);

  logic [1:0] pair_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      pair_q <= '0;
    end else begin
      pair_q <= {a_i, b_i};
    end
  end

  netlist_outputs_flop u_flop (.clk_i, .rst_ni, .d_i(a_i ^ b_i), .q_o(inner_o));
  netlist_outputs_wire u_wire (.a_i(pair_q[1]), .y_o(through_o));

  assign flop_o     = pair_q;
  assign gate_o     = pair_q[0] & pair_q[1];
  assign wire_o     = a_i;
  assign constant_o = 1'b1;

endmodule

module netlist_outputs_flop (
  input  logic clk_i,
  input  logic rst_ni,
  input  logic d_i,
  output logic q_o
);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      q_o <= 1'b0;
    end else begin
      q_o <= d_i;
    end
  end

endmodule

module netlist_outputs_wire (
  input  logic a_i,
  output logic y_o
);

  assign y_o = a_i;

endmodule
