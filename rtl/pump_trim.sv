// Pump trim from the doubled bracket counts at vlo and vhi, one shift and add a cycle.
//
// The chord D = c_lo - c_hi is corrected for curvature by k(p, r), a polynomial in the target's
// position p = (c_lo - T)/D and the fractional fine range r = D/T. A wide shift register with one adder
// divides for p and r a quotient bit a cycle, and a narrow accumulator then takes p^2 and the polynomial
// a bit of p, p^2 and r a cycle, flooring at each shift as the Python twin does. The wide unit then
// forms S = D k and 2 G = 2 SlopeTarget N and divides them, and a four-step binary search counts the
// boundaries m (sums of neighbouring ratios) with m S < 2 G, which is the code nearest the goal.
module pump_trim
  import pll_ctrl_pkg::*;
(
  input  logic                clk_ref_i,
  input  logic                rst_ni,
  input  logic                init_i,
  input  logic                start_i,
  input  logic [CountWidth:0] c_lo_i,
  input  logic [CountWidth:0] c_hi_i,
  input  logic [4:0]          ndiv_i,
  output logic                done_o,
  output logic [3:0]          trim_o,
  output logic [3:0]          trim_next_o
);

  // Word widths
  localparam int unsigned SumWidth       = CountWidth + 1;
  localparam int unsigned PartBits       = FractionBits + 1;
  localparam int unsigned CorrectionBits = FractionBits + 2;
  localparam int unsigned SlopeWidth     = SumWidth + CorrectionBits;
  localparam int unsigned BoundaryWidth  = RatioWidth + 1;
  localparam int unsigned LowWidth       = BoundaryWidth > CorrectionBits ? BoundaryWidth : CorrectionBits;
  localparam int unsigned HighWidth      = SlopeTargetWidth > SlopeWidth + 1 ? SlopeTargetWidth : SlopeWidth + 1;
  localparam int unsigned PolyWidth      = CoefficientWidth + 4;
  localparam int unsigned StepBits       = $clog2(LowWidth + 1);

  localparam logic [PartBits-1:0]       PartOne       = PartBits'(1) << FractionBits;
  localparam logic [CorrectionBits-1:0] CorrectionMax = '1;

  // Curvature coefficients
  localparam logic signed [PolyWidth-1:0] C0 = PolyWidth'($signed(Curvature[0*CoefficientWidth +: CoefficientWidth]));
  localparam logic signed [PolyWidth-1:0] C1 = PolyWidth'($signed(Curvature[1*CoefficientWidth +: CoefficientWidth]));
  localparam logic signed [PolyWidth-1:0] C2 = PolyWidth'($signed(Curvature[2*CoefficientWidth +: CoefficientWidth]));
  localparam logic signed [PolyWidth-1:0] C3 = PolyWidth'($signed(Curvature[3*CoefficientWidth +: CoefficientWidth]));
  localparam logic signed [PolyWidth-1:0] C4 = PolyWidth'($signed(Curvature[4*CoefficientWidth +: CoefficientWidth]));
  localparam logic signed [PolyWidth-1:0] C5 = PolyWidth'($signed(Curvature[5*CoefficientWidth +: CoefficientWidth]));

  typedef enum logic [3:0] {
    Idle, DividePosition, DivideFraction, Square, Linear, Correct, Slope, Goal, DivideGoal, Search, Done
  } state_e;

  state_e state_q;
  logic [StepBits-1:0]         step_q;
  logic [HighWidth-1:0]        high_q;
  logic [LowWidth-1:0]         low_q;
  logic                        saturated_q;
  logic [SlopeWidth-1:0]       slope_q;
  logic [PartBits-1:0]         position_q, square_q, fraction_q;
  logic signed [PolyWidth-1:0] linear_q, sum_q;
  logic [3:0]                  code_q, trim_q, trim_d;

  logic [SumWidth-1:0]  chord, offset, target;
  assign chord  = c_lo_i - c_hi_i;
  assign target = SumWidth'({ndiv_i, 7'b0});
  assign offset = c_lo_i - target;

  // Wide unit: {high, low} shifts right to multiply by the low word, or left to divide by divisor
  logic                 dividing, fits;
  logic [SumWidth-1:0]  numerator;
  logic [HighWidth-1:0] partial, divisor, multiplicand, operand;
  logic [HighWidth:0]   total;
  assign dividing     = state_q == DividePosition || state_q == DivideFraction || state_q == DivideGoal;
  assign numerator    = state_q == Idle ? offset : chord;
  assign partial      = step_q == '0 ? high_q : {high_q[HighWidth-2:0], low_q[LowWidth-1]};
  assign divisor      = state_q == DividePosition ? HighWidth'(chord) :
                        state_q == DivideFraction ? HighWidth'(target) : HighWidth'(slope_q);
  assign multiplicand = state_q == Slope ? HighWidth'(chord) : HighWidth'(SlopeTarget);
  assign operand      = dividing ? ~divisor : low_q[0] ? multiplicand : '0;
  assign total        = {1'b0, dividing ? partial : high_q} + {dividing, operand} + HighWidth'(dividing);
  assign fits         = !total[HighWidth];

  // Narrow unit: a right-shifting accumulator over the bits of p, p^2 and r
  logic                        last, position_bit, square_bit, fraction_bit;
  logic signed [PolyWidth-1:0] coefficient, addend, accumulated;
  assign last         = step_q == StepBits'(PartBits - 1);
  assign position_bit = position_q[step_q];
  assign square_bit   = square_q[step_q];
  assign fraction_bit = fraction_q[step_q];

  // Constant part of a step, one table entry for each bit pair and the last step's own term
  always_comb begin
    unique case ({state_q == Correct, last, position_bit, square_bit})
      4'b0000: coefficient = '0;
      4'b0001: coefficient = C5;
      4'b0010: coefficient = C4;
      4'b0011: coefficient = C4 + C5;
      4'b0100: coefficient = C3;
      4'b0101: coefficient = C3 + C5;
      4'b0110: coefficient = C3 + C4;
      4'b0111: coefficient = C3 + C4 + C5;
      4'b1000: coefficient = '0;
      4'b1001: coefficient = C2;
      4'b1010: coefficient = C1;
      4'b1011: coefficient = C1 + C2;
      4'b1100: coefficient = C0;
      4'b1101: coefficient = C0 + C2;
      4'b1110: coefficient = C0 + C1;
      default: coefficient = C0 + C1 + C2;
    endcase
  end

  assign addend      = state_q == Square  ? (position_bit ? PolyWidth'(position_q) : '0) :
                       state_q == Correct ? coefficient + (fraction_bit ? linear_q : '0) : coefficient;
  assign accumulated = sum_q + addend;

  // Binary search over the boundaries on the goal quotient
  logic [3:0]               probe, index;
  logic [BoundaryWidth-1:0] boundary;
  logic [LowWidth-1:0]      quotient;
  logic                     remainder, below;
  assign probe     = 4'b1000 >> step_q[1:0];
  assign index     = code_q | (probe - 4'd1);
  assign boundary  = TrimBoundary[BoundaryWidth*index +: BoundaryWidth];
  assign quotient  = saturated_q ? '1 : low_q;
  assign remainder = |high_q;
  assign below     = LowWidth'(boundary) < quotient || (LowWidth'(boundary) == quotient && remainder);

  always_ff @(posedge clk_ref_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q     <= Idle;
      step_q      <= '0;
      high_q      <= '0;
      low_q       <= '0;
      saturated_q <= 1'b0;
      slope_q     <= '0;
      position_q  <= '0;
      square_q    <= '0;
      fraction_q  <= '0;
      linear_q    <= '0;
      sum_q       <= '0;
      code_q      <= '0;
    end else if (init_i) begin
      state_q <= Idle;
    end else begin
      step_q <= step_q + 1'b1;
      unique case (state_q)
        Idle: begin
          step_q <= '0;
          if (start_i) begin
            // Numerator (c_lo - T) 2^12 with its top bits in high
            high_q      <= HighWidth'(numerator >> 1);
            low_q       <= {numerator[0], {(LowWidth-1){1'b0}}};
            saturated_q <= 1'b0;
            state_q     <= DividePosition;
          end
        end

        DividePosition, DivideFraction, DivideGoal: begin
          // Step 0 checks that the quotient fits, then one quotient bit a step
          if (step_q == '0) begin
            saturated_q <= fits;
          end else begin
            high_q <= fits ? total[HighWidth-1:0] : partial;
            low_q  <= {low_q[LowWidth-2:0], fits};
          end
          if (state_q == DividePosition && step_q == StepBits'(PartBits)) begin
            position_q  <= saturated_q || {low_q[PartBits-2:0], fits} > PartOne ?
                           PartOne : {low_q[PartBits-2:0], fits};
            high_q      <= HighWidth'(numerator >> 1);
            low_q       <= {numerator[0], {(LowWidth-1){1'b0}}};
            saturated_q <= 1'b0;
            step_q      <= '0;
            state_q     <= DivideFraction;
          end
          if (state_q == DivideFraction && step_q == StepBits'(PartBits)) begin
            fraction_q <= saturated_q ? '1 : {low_q[PartBits-2:0], fits};
            sum_q      <= '0;
            step_q     <= '0;
            state_q    <= Square;
          end
          if (state_q == DivideGoal && step_q == StepBits'(LowWidth)) begin
            code_q  <= '0;
            step_q  <= '0;
            state_q <= Search;
          end
        end

        Square, Linear, Correct: begin
          sum_q <= last ? accumulated : accumulated >>> 1;
          if (last) begin
            step_q <= '0;
            sum_q  <= '0;
            unique case (state_q)
              Square: begin
                square_q <= PartBits'(accumulated);
                state_q  <= Linear;
              end
              Linear: begin
                linear_q <= accumulated;
                state_q  <= Correct;
              end
              default: begin
                // Correction k, clamped to its word, is the multiplier of the slope
                high_q  <= '0;
                low_q   <= accumulated < 0 ? '0 :
                           accumulated > $signed(PolyWidth'(CorrectionMax)) ? LowWidth'(CorrectionMax) :
                           LowWidth'(accumulated);
                state_q <= Slope;
              end
            endcase
          end
        end

        Slope, Goal: begin
          high_q <= total[HighWidth:1];
          low_q  <= {total[0], low_q[LowWidth-1:1]};
          if (step_q == StepBits'(LowWidth - 1)) begin
            step_q <= '0;
            if (state_q == Slope) begin
              slope_q <= SlopeWidth'({total[HighWidth:1], total[0], low_q[LowWidth-1:1]});
              high_q  <= '0;
              low_q   <= LowWidth'({ndiv_i, 1'b0});
              state_q <= Goal;
            end else begin
              saturated_q <= 1'b0;
              state_q     <= DivideGoal;
            end
          end
        end

        Search: begin
          if (below) begin
            code_q <= code_q | probe;
          end
          if (step_q == StepBits'(3)) begin
            state_q <= Done;
          end
        end

        Done: begin
          state_q <= Idle;
        end

        default: state_q <= Idle;
      endcase
    end
  end

  always_comb begin
    trim_d = trim_q;
    if (init_i) begin
      trim_d = ResetTrim;
    end else if (state_q == Done) begin
      trim_d = code_q;
    end
  end

  always_ff @(posedge clk_ref_i or negedge rst_ni) begin
    if (!rst_ni) begin
      trim_q <= ResetTrim;
    end else begin
      trim_q <= trim_d;
    end
  end

  assign done_o      = state_q == Done;
  assign trim_o      = trim_q;
  assign trim_next_o = trim_d;

endmodule
