// Vettra band search
module vettra_search #(
  parameter logic [4:0]  ResetBand    = 5'd15,
  parameter int unsigned SettleCycles = 2,
  parameter int unsigned WindowCycles = 80,
  parameter int unsigned WaitCycles   = 15
) (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       clear_i,
  input  logic       start_i,
  input  logic       short_i,
  input  logic [5:0] offset_i,
  input  logic [8:0] target_i,
  input  logic       manual_i,
  input  logic [4:0] manual_band_i,

  // counter in the prescaler domain
  input  logic       active_i,
  input  logic [8:0] count_i,
  output logic       window_o,
  output logic       counting_o,

  output logic [4:0] band_o,
  output logic       done_o,
  output logic       fail_fast_o,
  output logic       fail_slow_o,
  output logic [8:0] count_o
);

  typedef enum logic [1:0] {
    PhaseIdle,
    PhaseSettle,
    PhaseCount,
    PhaseWait
  } phase_e;

  typedef enum logic [1:0] {
    EdgeNone,
    EdgeSlow,
    EdgeFast
  } edge_e;

  // Bands are held as index = band + 1, so that index 0 stands for a band faster
  // than band 0. fast_q indexes the slowest band known to count at or above the
  // target, and fast_q + span_q the fastest band known (or assumed) to count below.
  // Bisection never counts the assumed slow end, so it is counted last if needed.
  phase_e     phase_q;
  edge_e      edge_q;
  logic [6:0] cycle_q;
  logic       seen_q;
  logic       window_q;
  logic [5:0] low_q, fast_q, span_q;
  logic       slow_seen_q;
  logic [8:0] count_fast_q, count_slow_q, count_q;
  logic [4:0] band_q;
  logic       done_q, fail_fast_q, fail_slow_q;
  logic [4:0] counted_q;
  logic       first_q, moved_q;

  logic       finished;
  logic [8:0] count;
  logic       fast;
  logic [5:0] trial, fast_next, span_next;
  logic       slow_seen_next;
  logic [8:0] count_fast_next, count_slow_next;
  logic       nearer_fast;
  logic [4:0] start_low, count_low;
  logic       count_inside;

  // Predict the band at the target from one count. The period at fine 64 is
  // close to linear in band, so (band + offset) scales as the count:
  // (band + offset) count / target = predicted + offset, with 65536 / target
  // 410, 390 or 372 for a target of 160, 168 or 176.
  logic [8:0]        inverse;
  logic signed [9:0] predicted;
  logic [4:0]        predict_band;
  logic [8:0]        predict_count;

  always_comb begin
    case (target_i)
      9'd160:  inverse = 9'd410;
      9'd168:  inverse = 9'd390;
      default: inverse = 9'd372;
    endcase
  end

  function automatic logic signed [9:0] predict(input logic [4:0] counted_band, input logic [8:0] counted);
    logic [9:0] scale;
    scale = 10'((18'(counted) * 18'(inverse) + 18'd128) >> 8);
    return signed'(10'((17'(7'(counted_band) + 7'(offset_i)) * 17'(scale) + 17'd128) >> 8)) -
           signed'(10'(offset_i));
  endfunction

  // a window of eight bands from three below the prediction
  function automatic logic [4:0] window_low(input logic signed [9:0] centre);
    if (centre < 10'sd3)       return 5'd0;
    else if (centre > 10'sd27) return 5'd24;
    else                       return 5'(centre - 10'sd3);
  endfunction

  // from the last count to open a short search, and from its first count to
  // check the window, with one predictor
  assign predict_band  = start_i ? counted_q : band_q;
  assign predict_count = start_i ? count_q : count;
  assign predicted     = predict(predict_band, predict_count);
  assign start_low     = window_low(predicted);
  assign count_low     = start_low;
  assign count_inside  = (predicted >= signed'(10'(low_q))) && (predicted <= signed'(10'(low_q) + 10'sd7));

  // read the held count once active has fallen, or zero if it never rose
  assign finished = (phase_q == PhaseWait) &&
                    ((seen_q && !active_i) || (cycle_q == 7'(WaitCycles - 1)));
  assign count    = seen_q ? count_i : 9'd0;
  assign fast     = (count >= target_i);
  assign trial    = fast_q + (span_q >> 1);

  // halve the interval, or close it at the band just counted
  always_comb begin
    fast_next       = fast_q;
    span_next       = span_q >> 1;
    slow_seen_next  = slow_seen_q;
    count_fast_next = count_fast_q;
    count_slow_next = count_slow_q;
    if (fast) begin
      fast_next       = trial;
      count_fast_next = count;
    end else begin
      slow_seen_next  = 1'b1;
      count_slow_next = count;
    end
  end

  // choose the nearer of the two bracketing bands
  assign nearer_fast = (count_fast_next - target_i) <= (target_i - count_slow_next);

  always_ff @(negedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      phase_q      <= PhaseIdle;
      edge_q       <= EdgeNone;
      cycle_q      <= '0;
      seen_q       <= 1'b0;
      window_q     <= 1'b0;
      low_q        <= '0;
      fast_q       <= '0;
      span_q       <= 6'd32;
      slow_seen_q  <= 1'b0;
      count_fast_q <= '0;
      count_slow_q <= '0;
      count_q      <= '0;
      band_q       <= ResetBand;
      done_q       <= 1'b0;
      fail_fast_q  <= 1'b0;
      fail_slow_q  <= 1'b0;
      counted_q    <= ResetBand;
      first_q      <= 1'b0;
      moved_q      <= 1'b0;
    end else begin
      done_q      <= 1'b0;
      fail_fast_q <= 1'b0;
      fail_slow_q <= 1'b0;
      cycle_q     <= cycle_q + 1'b1;

      if (clear_i) begin
        phase_q  <= PhaseIdle;
        window_q <= 1'b0;
        if (manual_i) band_q <= manual_band_i;
      end else if (start_i) begin
        // open a full search or an eight-band one
        phase_q     <= PhaseSettle;
        edge_q      <= EdgeNone;
        cycle_q     <= '0;
        seen_q      <= 1'b0;
        window_q    <= 1'b0;
        slow_seen_q <= 1'b0;
        first_q     <= short_i;
        moved_q     <= 1'b0;
        if (short_i) begin
          low_q  <= {1'b0, start_low};
          fast_q <= {1'b0, start_low};
          span_q <= 6'd8;
          band_q <= start_low + 5'd3;
        end else begin
          low_q  <= '0;
          fast_q <= '0;
          span_q <= 6'd32;
          band_q <= 5'd15;
        end
      end else begin
        case (phase_q)
          PhaseSettle: begin
            if (cycle_q == 7'(SettleCycles - 1)) begin
              phase_q  <= PhaseCount;
              cycle_q  <= '0;
              window_q <= 1'b1;
            end
          end

          PhaseCount: begin
            seen_q <= seen_q || active_i;
            if (cycle_q == 7'(WindowCycles - 1)) begin
              phase_q  <= PhaseWait;
              cycle_q  <= '0;
              window_q <= 1'b0;
            end
          end

          PhaseWait: begin
            seen_q <= seen_q || active_i;
            if (finished) begin
              count_q   <= count;
              counted_q <= band_q;
              phase_q   <= PhaseSettle;
              cycle_q   <= '0;
              seen_q    <= 1'b0;
              first_q   <= 1'b0;

              // The first count of a short search moves a window that it shows
              // to be wrong, once, as a drift in standby would leave it.
              if (first_q && !moved_q && !count_inside) begin
                moved_q     <= 1'b1;
                low_q       <= {1'b0, count_low};
                fast_q      <= {1'b0, count_low};
                span_q      <= 6'd8;
                slow_seen_q <= 1'b0;
                band_q      <= count_low + 5'd3;
              end else case (edge_q)
                // bisection step
                EdgeNone: begin
                  fast_q       <= fast_next;
                  span_q       <= span_next;
                  slow_seen_q  <= slow_seen_next;
                  count_fast_q <= count_fast_next;
                  count_slow_q <= count_slow_next;
                  if (span_next != 6'd1) begin
                    band_q <= 5'(fast_next + (span_next >> 1) - 6'd1);
                  end else if (!slow_seen_next) begin
                    // the slow end was never counted
                    edge_q <= EdgeSlow;
                    band_q <= fast_next[4:0];
                  end else if (fast_next == low_q) begin
                    // no band counted fast yet
                    if (low_q == '0) begin
                      phase_q     <= PhaseIdle;
                      fail_slow_q <= 1'b1;
                      band_q      <= 5'd0;
                    end else begin
                      edge_q <= EdgeFast;
                      band_q <= 5'(low_q - 6'd1);
                    end
                  end else begin
                    phase_q <= PhaseIdle;
                    done_q  <= 1'b1;
                    band_q  <= nearer_fast ? 5'(fast_next - 6'd1) : fast_next[4:0];
                  end
                end

                // count the band at the slow end
                EdgeSlow: begin
                  if (!fast) begin
                    count_slow_q <= count;
                    phase_q      <= PhaseIdle;
                    done_q       <= 1'b1;
                    band_q       <= nearer_fast ? 5'(fast_q - 6'd1) : fast_q[4:0];
                  end else if (band_q == 5'd31) begin
                    phase_q     <= PhaseIdle;
                    fail_fast_q <= 1'b1;
                  end else begin
                    edge_q      <= EdgeNone;
                    low_q       <= '0;
                    fast_q      <= '0;
                    span_q      <= 6'd32;
                    slow_seen_q <= 1'b0;
                    band_q      <= 5'd15;
                  end
                end

                // count the band just faster than the window
                default: begin
                  if (fast) begin
                    count_fast_q <= count;
                    phase_q      <= PhaseIdle;
                    done_q       <= 1'b1;
                    band_q       <= nearer_fast ? band_q : fast_q[4:0];
                  end else begin
                    edge_q      <= EdgeNone;
                    low_q       <= '0;
                    fast_q      <= '0;
                    span_q      <= 6'd32;
                    slow_seen_q <= 1'b0;
                    band_q      <= 5'd15;
                  end
                end
              endcase
            end
          end

          default: cycle_q <= cycle_q;
        endcase
      end
    end
  end

  assign window_o    = window_q;
  assign counting_o  = (phase_q == PhaseSettle) || (phase_q == PhaseCount);
  assign band_o      = band_q;
  assign done_o      = done_q;
  assign fail_fast_o = fail_fast_q;
  assign fail_slow_o = fail_slow_q;
  assign count_o     = count_q;

endmodule
