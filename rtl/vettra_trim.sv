// Vettra gain trim
module vettra_trim #(
  parameter logic [5:0]  StartState = 6'd10,
  parameter logic        Invert     = 1'b0,
  parameter int unsigned LoopShift  = 3
) (
  input  logic              clk_i,
  input  logic              rst_ni,
  input  logic              clear_i,
  input  logic              trim_i,
  input  logic signed [6:0] e_i,
  input  logic [5:0]        kick_size_i,

  // loop gains during the trim, KP = M 2^-E and KI = KP 2^-LoopShift
  input  logic [4:0]        loop_kp_mant_i,
  input  logic [2:0]        loop_kp_exp_i,

  output logic signed [6:0] kick_o,

  // a new kick and loop gain, sized from the first period
  output logic              resize_o,
  output logic [5:0]        resize_kick_o,
  output logic [4:0]        resize_kp_mant_o,
  output logic [2:0]        resize_kp_exp_o,

  output logic              trim_done_o,
  output logic              trim_fail_o,
  output logic [4:0]        kp_mant_o,
  output logic [2:0]        kp_exp_o,
  output logic [12:0]       gain_o
);

  localparam int unsigned SettleCycles = 20;
  localparam int unsigned BlockCycles  = 189;
  localparam int unsigned TrimCycles   = SettleCycles + BlockCycles + 1;

  // A lag-1 correlation over the first period, from the third cycle, is about
  // -128 h0. Where it lies outside half to twice 128 (h0 = 1 LSB), the band
  // table's G is that far off, so the kick is scaled to read 128, KP follows as
  // 23 d / 128 (KP G = 0.45 at G d / 2 = 1.25), and the run restarts. The target
  // sits a little below the table's G d / 2 = 1.25 because a first period whose
  // kicks are too large clips at the TDC's full scale and reads low.
  localparam int unsigned SizeSettle   = 2;
  localparam int unsigned PeriodCycles = 63;
  localparam int unsigned SizeTarget   = 128;
  localparam int unsigned SizeLow      = SizeTarget / 2;
  localparam int unsigned SizeHigh     = 2 * SizeTarget;
  localparam int unsigned SizeKickMax  = 16;

  // accepted G with 12 fractional bits
  localparam int unsigned GainLow      = 197;
  localparam int unsigned GainHigh     = 6390;

  // 0.215 x 256 x 4096 x 36, so that KP with 8 fractional bits is KpScale d^2 / numerator
  localparam logic [22:0] KpScale = 23'd8115978;

  typedef enum logic [3:0] {
    PhaseIdle,
    PhaseTrimRun,
    PhaseTrimSize,
    PhaseTrimProduct,
    PhaseTrimDivide
  } phase_e;

  phase_e             phase_q;
  logic [9:0]         cycle_q;
  logic [5:0]         lfsr_q;
  logic               up_prev_q, up_before_q;
  logic [5:0]         amplitude_q;
  logic signed [23:0] corr_q;
  logic signed [14:0] later_q;
  logic [4:0]         kp_mant_q;
  logic [2:0]         kp_exp_q;
  logic [12:0]        gain_q;
  logic               trim_done_q, trim_fail_q;
  logic               sized_q, resize_q, capped_q;
  logic signed [12:0] size_corr_q;
  logic [5:0]         resize_kick_q;

  logic               up, kicking, sampling, sampling_later;
  logic signed [23:0] corr_next;
  logic signed [14:0] later_next;
  logic               trim_end, tap_ok;
  logic               period_end, resize_start, size_done;
  logic [11:0]        period_magnitude;
  logic signed [12:0] size_corr_next;
  logic               size_sampling, size_above;
  logic [13:0]        size_dividend;
  logic [4:0]         size_quotient;
  logic [5:0]         size_kick;
  logic [10:0]        size_gain;
  logic [4:0]         size_mant;
  logic [2:0]         size_exp;
  logic [12:0]        tap;
  logic [25:0]        tap_square;
  logic [8:0]         loop_gain;
  logic [30:0]        curvature;
  logic signed [28:0] slope;
  logic signed [31:0] numerator_g;
  logic [17:0]        divisor_g;
  logic               in_range, accepted, product_start;
  logic               kp_done, gain_done;
  logic [12:0]        kp_quotient, gain_quotient;
  logic [13:0]        rounded;
  logic               found;
  logic [4:0]         kp_mant;
  logic [2:0]         kp_exp;

  // kick from the m-sequence, +d or -d held for whole cycles
  assign up      = lfsr_q[5] ^ Invert;
  assign kicking = (phase_q == PhaseTrimRun) && (cycle_q < 10'(TrimCycles));
  assign kick_o  = !kicking ? 7'sd0 :
                   up ? signed'({1'b0, amplitude_q}) : -signed'({1'b0, amplitude_q});

  // Correlate the sign of the last cycle's kick, and of the kick before it, with
  // this cycle's error. The trim kicks one cycle past the last lag-1 sample, so
  // the lag-2 correlation also spans whole periods.
  assign sampling       = (phase_q == PhaseTrimRun) && (cycle_q > 10'(SettleCycles)) &&
                          (cycle_q < 10'(TrimCycles));
  assign sampling_later = (phase_q == PhaseTrimRun) && (cycle_q > 10'(SettleCycles + 1));
  assign corr_next      = up_prev_q ? corr_q + 24'(e_i) : corr_q - 24'(e_i);
  assign later_next     = up_before_q ? later_q + 15'(e_i) : later_q - 15'(e_i);
  assign trim_end       = (phase_q == PhaseTrimRun) && (cycle_q == 10'(TrimCycles));

  // size the kick once, from the first period
  assign size_sampling    = (phase_q == PhaseTrimRun) && !sized_q && (cycle_q > 10'(SizeSettle));
  assign size_corr_next   = up_prev_q ? size_corr_q + 13'(e_i) : size_corr_q - 13'(e_i);
  assign period_end       = (phase_q == PhaseTrimRun) && !sized_q &&
                            (cycle_q == 10'(SizeSettle + PeriodCycles));
  assign period_magnitude = 12'(-size_corr_next);
  assign resize_start     = period_end && (size_corr_next < 0) &&
                            (period_magnitude < 12'(SizeLow) || period_magnitude > 12'(SizeHigh));

  // d SizeTarget / magnitude, rounded, in five cycles where it is below 17
  assign size_dividend = 14'(amplitude_q) * 14'(SizeTarget) + 14'(period_magnitude >> 1);
  assign size_above    = 18'(size_dividend) >= 18'(period_magnitude) * 18'(SizeKickMax + 1);

  vettra_divide #(
    .DividendWidth (14),
    .DivisorWidth  (12),
    .QuotientWidth (5)
  ) u_size_divide (
    .clk_i      (clk_i),
    .rst_ni     (rst_ni),
    .start_i    (resize_start && !size_above),
    .dividend_i (size_dividend),
    .divisor_i  (period_magnitude),
    .done_o     (size_done),
    .quotient_o (size_quotient)
  );

  // Kicks above 16 codes, with the loop's own steps, could push a code that
  // Acquire left at 24 or 103 into its rail, so a G below about 0.06 is
  // measured with a smaller kick.
  always_comb begin
    if (size_quotient == '0) size_kick = 6'd1;
    else                     size_kick = 6'(size_quotient);
  end

  // KP = 23 d / 128 as M 2^-E, M from 16 to 31
  assign size_gain = 11'(resize_kick_q) * 11'd23;

  always_comb begin
    size_mant = 5'(size_gain);
    size_exp  = 3'd7;
    for (int shift = 1; shift <= 6; shift++) begin
      if ((size_gain >> shift) >= 11'd16) begin
        size_mant = 5'(size_gain >> shift);
        size_exp  = 3'(7 - shift);
      end
    end
  end

  // Over three periods a tap of h LSB correlates to C = -384 h. The next sample
  // sees a kick only from the code change to the DCO edge that makes the divided
  // edge, t_d before the TDC's stop edge, so its tap is h0 = G d (1/2 - t_d / T).
  // The sample after it holds the rest, less the loop's answer to the first, so
  // with h1 the lag-2 tap G = h1 / d + (KP + KI) (h0 / d)^2 whatever t_d is.
  // In integers 4096 G = (384 d (-C2) + (KP + KI) C1^2) / (36 d^2).
  assign tap_ok      = (corr_q < 0) && (corr_q > -24'sd8192);
  assign tap         = 13'(-corr_q);
  assign tap_square  = 26'(tap) * 26'(tap);
  assign loop_gain   = 9'(loop_kp_mant_i) * 9'((1 << LoopShift) + 1);
  assign curvature   = 31'((35'(loop_gain) * 35'(tap_square)) >> (6'(loop_kp_exp_i) + 6'(LoopShift)));
  assign slope       = -29'(later_q) * signed'(29'(amplitude_q)) * 29'sd384;
  assign numerator_g = 32'(slope) + signed'({1'b0, curvature});
  assign divisor_g   = 18'(amplitude_q) * 18'(amplitude_q) * 18'd36;

  // Divide only a G below 2, whose quotient fits, with a lag-1 G below 2, since
  // a larger one would need the divided edge ahead of the code change. The
  // divided G must then lie within 0.05 to 1.5 widened by the 4 % that its
  // measurement is allowed, so from 0.048 to 1.56, because a DCO at either end
  // of the range must still lock.
  assign in_range = tap_ok && (numerator_g > 0) &&
                    (32'(numerator_g) < {1'b0, divisor_g, 13'b0}) &&
                    (23'(tap) < 23'(amplitude_q) * 23'd384);
  assign accepted = (gain_quotient >= 13'(GainLow)) && (gain_quotient <= 13'(GainHigh));
  assign product_start = (phase_q == PhaseTrimProduct) && in_range;

  // KP with 8 fractional bits and G with 12, side by side
  vettra_divide #(
    .DividendWidth (36),
    .DivisorWidth  (31),
    .QuotientWidth (13)
  ) u_kp_divide (
    .clk_i      (clk_i),
    .rst_ni     (rst_ni),
    .start_i    (product_start),
    .dividend_i (36'(amplitude_q) * 36'(amplitude_q) * 36'(KpScale)),
    .divisor_i  (numerator_g[30:0]),
    .done_o     (kp_done),
    .quotient_o (kp_quotient)
  );

  vettra_divide #(
    .DividendWidth (31),
    .DivisorWidth  (18),
    .QuotientWidth (13)
  ) u_gain_divide (
    .clk_i      (clk_i),
    .rst_ni     (rst_ni),
    .start_i    (product_start),
    .dividend_i (numerator_g[30:0]),
    .divisor_i  (divisor_g),
    .done_o     (gain_done),
    .quotient_o (gain_quotient)
  );

  // Round KP to M 2^-E. The first E from the top whose rounded M is at most 31
  // has M of at least 16, so that M is the nearest.
  always_comb begin
    found   = 1'b0;
    kp_mant = 5'd31;
    kp_exp  = 3'd1;
    for (int exp = 7; exp >= 1; exp--) begin
      rounded = (14'(kp_quotient) + (14'd1 << (7 - exp))) >> (8 - exp);
      if (!found && rounded <= 14'd31) begin
        found   = 1'b1;
        kp_exp  = 3'(exp);
        kp_mant = (rounded < 14'd16) ? 5'd16 : 5'(rounded);
      end
    end
  end

  always_ff @(negedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      phase_q        <= PhaseIdle;
      cycle_q        <= '0;
      lfsr_q         <= StartState;
      up_prev_q      <= 1'b0;
      up_before_q    <= 1'b0;
      amplitude_q    <= '0;
      corr_q         <= '0;
      later_q        <= '0;
      kp_mant_q      <= 5'd16;
      kp_exp_q       <= 3'd4;
      gain_q         <= '0;
      trim_done_q    <= 1'b0;
      trim_fail_q    <= 1'b0;
      sized_q        <= 1'b0;
      resize_q       <= 1'b0;
      resize_kick_q  <= '0;
      size_corr_q    <= '0;
      capped_q       <= 1'b0;
    end else begin
      trim_done_q    <= 1'b0;
      trim_fail_q    <= 1'b0;
      resize_q       <= 1'b0;
      cycle_q        <= cycle_q + 1'b1;
      up_prev_q      <= up;
      up_before_q    <= up_prev_q;
      if (kicking)             lfsr_q <= {lfsr_q[4:0], lfsr_q[5] ^ lfsr_q[4]};
      if (sampling)            corr_q <= corr_next;
      if (sampling_later)      later_q <= later_next;
      if (size_sampling)       size_corr_q <= size_corr_next;

      if (clear_i) begin
        phase_q <= PhaseIdle;
      end else if (trim_i) begin
        phase_q     <= PhaseTrimRun;
        cycle_q     <= '0;
        lfsr_q      <= StartState;
        amplitude_q <= kick_size_i;
        corr_q      <= '0;
        later_q     <= '0;
        sized_q     <= 1'b0;
        size_corr_q <= '0;
      end else begin
        case (phase_q)
          // kicks, settling, then three periods correlated
          PhaseTrimRun: begin
            if (trim_end) phase_q <= PhaseTrimProduct;
            if (period_end) sized_q <= 1'b1;
            if (resize_start) begin
              phase_q  <= PhaseTrimSize;
              capped_q <= size_above;
            end
          end

          // new kick and gain, then the whole run again
          PhaseTrimSize: begin
            if (size_done || capped_q) begin
              phase_q       <= PhaseTrimRun;
              cycle_q       <= '0;
              lfsr_q        <= StartState;
              amplitude_q   <= capped_q ? 6'(SizeKickMax) : size_kick;
              corr_q        <= '0;
              later_q       <= '0;
              resize_q      <= 1'b1;
              resize_kick_q <= capped_q ? 6'(SizeKickMax) : size_kick;
            end
          end

          // check G from the finished correlations, then divide
          PhaseTrimProduct: begin
            if (in_range) begin
              phase_q <= PhaseTrimDivide;
            end else begin
              phase_q     <= PhaseIdle;
              trim_fail_q <= 1'b1;
            end
          end

          PhaseTrimDivide: begin
            if (kp_done && gain_done && !accepted) begin
              phase_q     <= PhaseIdle;
              trim_fail_q <= 1'b1;
            end else if (kp_done && gain_done) begin
              kp_mant_q   <= kp_mant;
              kp_exp_q    <= kp_exp;
              gain_q      <= gain_quotient;
              phase_q     <= PhaseIdle;
              trim_done_q <= 1'b1;
            end
          end

          default: ;
        endcase
      end
    end
  end

  assign resize_o         = resize_q;
  assign resize_kick_o    = resize_kick_q;
  assign resize_kp_mant_o = size_mant;
  assign resize_kp_exp_o  = size_exp;
  assign trim_done_o      = trim_done_q;
  assign trim_fail_o      = trim_fail_q;
  assign kp_mant_o        = kp_mant_q;
  assign kp_exp_o         = kp_exp_q;
  assign gain_o           = gain_q;

endmodule
