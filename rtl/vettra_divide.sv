// Vettra sequential divider
module vettra_divide #(
  parameter int unsigned DividendWidth = 34,
  parameter int unsigned DivisorWidth  = 21,
  parameter int unsigned QuotientWidth = 13
) (
  input  logic                     clk_i,
  input  logic                     rst_ni,
  input  logic                     start_i,
  input  logic [DividendWidth-1:0] dividend_i,
  input  logic [DivisorWidth-1:0]  divisor_i,
  output logic                     done_o,
  output logic [QuotientWidth-1:0] quotient_o
);

  localparam int unsigned CountWidth = $clog2(QuotientWidth + 1);
  localparam int unsigned HighWidth  = DividendWidth - QuotientWidth;

  logic [DivisorWidth-1:0]  divisor_q, remainder_q;
  logic [QuotientWidth-1:0] shift_q;
  logic [CountWidth-1:0]    count_q;
  logic                     done_q;
  logic [DivisorWidth:0]    trial;
  logic                     fits;

  // One quotient bit a cycle, restoring. The caller makes sure the quotient fits
  // QuotientWidth, so the dividend's high part is below the divisor at the start.
  assign trial = {remainder_q, shift_q[QuotientWidth-1]};
  assign fits  = trial >= {1'b0, divisor_q};

  always_ff @(negedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      divisor_q   <= '0;
      remainder_q <= '0;
      shift_q     <= '0;
      count_q     <= '0;
      done_q      <= 1'b0;
    end else begin
      done_q <= 1'b0;
      if (start_i) begin
        divisor_q   <= divisor_i;
        remainder_q <= DivisorWidth'(dividend_i[DividendWidth-1 -: HighWidth]);
        shift_q     <= dividend_i[QuotientWidth-1:0];
        count_q     <= CountWidth'(QuotientWidth);
      end else if (count_q != '0) begin
        remainder_q <= fits ? DivisorWidth'(trial - {1'b0, divisor_q}) : trial[DivisorWidth-1:0];
        shift_q     <= {shift_q[QuotientWidth-2:0], fits};
        count_q     <= count_q - 1'b1;
        done_q      <= (count_q == CountWidth'(1));
      end
    end
  end

  assign done_o     = done_q;
  assign quotient_o = shift_q;

endmodule
