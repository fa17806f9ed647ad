// Lock detector and loss-of-lock monitor on a sliding 128-cycle count.
//
// While enabled, the free-running edge count is sampled every 32 reference cycles, and each sample
// less the one taken four samples earlier is a 128-cycle count renewed every 32 cycles. locked is set
// by a count near 1% of 32N. Once locked, a count far 2% clears locked and sets lol. lol is also set
// when no lock has come AcquisitionCycles after the monitor was enabled, which catches an error present
// at Close and a stopped div8. lol holds until the monitor is disabled by a restart of the sequence.
module lock_monitor
  import pll_ctrl_pkg::*;
(
  input  logic                  clk_ref_i,
  input  logic                  rst_ni,
  input  logic                  enable_i,
  input  logic [CountWidth-1:0] edges_i,
  input  logic [4:0]            ndiv_i,
  output logic                  locked_o,
  output logic                  lol_o
);

  localparam int unsigned AcquisitionSamples = AcquisitionCycles / 32;

  logic [4:0]            tick_q;
  logic [2:0]            filled_q;
  logic [$clog2(AcquisitionSamples)-1:0] waited_q;
  logic [3:0][CountWidth-1:0] history_q;
  logic                  locked_q, lol_q;

  logic [CountWidth-1:0] window;
  logic [CountWidth-1:0] target;
  logic [CountWidth:0]   difference;
  logic [CountWidth-1:0] deviation;
  logic [3:0]            lock_limit;
  logic [4:0]            loss_limit;
  logic                  sample, near, far, expired;

  assign sample    = tick_q == 5'd31;
  assign expired   = waited_q == ($clog2(AcquisitionSamples))'(AcquisitionSamples - 1);
  assign window    = edges_i - history_q[3];
  assign target    = CountWidth'({ndiv_i, 5'b0});
  assign difference = {1'b0, window} - {1'b0, target};
  assign deviation  = difference[CountWidth] ? CountWidth'(-difference) : difference[CountWidth-1:0];

  // 1% and 2% of 32N as 100 |d| <= 32N and 50 |d| > 32N, that is |d| against 32N/100 and 32N/50
  // rounded down: two tables of N in place of two multiplies and 24-bit compares
  assign lock_limit = 4'((32 * 32'(ndiv_i)) / 100);
  assign loss_limit = 5'((32 * 32'(ndiv_i)) / 50);
  assign near       = deviation <= CountWidth'(lock_limit);
  assign far        = deviation > CountWidth'(loss_limit);

  always_ff @(posedge clk_ref_i or negedge rst_ni) begin
    if (!rst_ni) begin
      tick_q    <= '0;
      filled_q  <= '0;
      waited_q  <= '0;
      history_q <= '0;
      locked_q  <= 1'b0;
      lol_q     <= 1'b0;
    end else if (!enable_i) begin
      tick_q   <= '0;
      filled_q <= '0;
      waited_q <= '0;
      locked_q <= 1'b0;
      lol_q    <= 1'b0;
    end else begin
      tick_q <= tick_q + 1'b1;
      if (sample) begin
        history_q <= {history_q[2:0], edges_i};
        if (!expired) begin
          waited_q <= waited_q + 1'b1;
        end
        if (filled_q != 3'd4) begin
          filled_q <= filled_q + 1'b1;
        end else if (!lol_q) begin
          if (locked_q && far) begin
            locked_q <= 1'b0;
            lol_q    <= 1'b1;
          end else if (near) begin
            locked_q <= 1'b1;
          end else if (!locked_q && expired) begin
            // No lock within the acquisition time
            lol_q <= 1'b1;
          end
        end
      end
    end
  end

  assign locked_o = locked_q;
  assign lol_o    = lol_q;

endmodule
