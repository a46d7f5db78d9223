// Vettra loop sequencer on the falling reference edge
module vettra_sequencer #(
  parameter logic [1:0] Ratio      = 2'd2,
  parameter logic       TestMode   = 1'b0,
  parameter logic [4:0] BandPreset = 5'd16,
  parameter logic [6:0] FinePreset = 7'd64,
  parameter logic [6:0] IntPreset  = FinePreset,
  parameter logic [3:0] AuxPreset  = 4'd8,
  parameter logic [5:0] TrimStart  = 6'd10,
  parameter logic       TrimInvert = 1'b0
) (
  input  logic              clk_i,
  input  logic              rst_ni,

  // registers
  input  logic [1:0]        ratio_i,
  input  logic              ratio_changed_i,
  input  logic              standby_i,
  input  logic              test_i,
  input  logic [4:0]        manual_band_i,
  input  logic [6:0]        manual_fine_i,
  input  logic              fine_written_i,
  input  logic [3:0]        manual_aux_i,
  input  logic [4:0]        manual_kp_mant_i,
  input  logic [2:0]        manual_kp_exp_i,
  input  logic [2:0]        manual_ki_shift_i,

  // phase error in quarter LSBs, valid while the divider runs
  input  logic              run_i,
  input  logic signed [7:0] e_i,
  input  logic              pend_i,

  // search counter in the prescaler domain
  input  logic              count_active_i,
  input  logic [8:0]        count_i,
  output logic              window_o,

  // controls
  output logic              hold_o,
  output logic [1:0]        divide_ratio_o,
  output logic [4:0]        band_o,
  output logic [6:0]        fine_o,
  output logic [3:0]        aux_o,
  output logic              boost_o,

  // status
  output logic [2:0]        state_o,
  output logic              lock_o,
  output logic              cal_fail_o,
  output logic [1:0]        cause_o,
  output logic              cal_valid_o,
  output logic [8:0]        count_o,
  output logic [12:0]       gain_o,
  output logic [4:0]        kp_mant_o,
  output logic [2:0]        kp_exp_o
);

  localparam int unsigned ColdCycles    = 50;
  localparam int unsigned BoostCycles   = 40;
  localparam int unsigned AcquireCycles = 150;
  localparam int unsigned AcquireRail   = 16;
  localparam int unsigned TrackRail     = 64;
  localparam int unsigned LossCycles    = 8;
  localparam logic [2:0]  AcquireShift  = 3'd3;
  localparam logic [2:0]  TrackShift    = 3'd5;

  // Acquire halves its gain at the sixth reversal of sign between errors of 9 or
  // more. A loop gain above 2 rings on for ever, and a stable one at 1.4 stops
  // after four.
  localparam logic [2:0]        SwingReversals = 3'd6;
  localparam logic signed [6:0] SwingError     = 7'sd9;

  // The DCO is within 0.1 % of its frequency 0.12 to 0.16 us after en rises, so
  // the wake-up holds the divider for 12 cycles (0.24 us) and Acquire takes the rest.
  localparam int unsigned WakeCycles    = 12;

  typedef enum logic [2:0] {
    StateStartUp = 3'd0,
    StateSearch  = 3'd1,
    StateAcquire = 3'd2,
    StateTrim    = 3'd3,
    StateTrack   = 3'd4,
    StateFailed  = 3'd5
  } state_e;

  localparam state_e ResetState = TestMode ? StateTrack : StateStartUp;

  typedef enum logic [1:0] {
    CauseNone   = 2'd0,
    CauseSearch = 2'd1,
    CauseReruns = 2'd2,
    CauseTrim   = 2'd3
  } cause_e;

  state_e     state_q;
  cause_e     cause_q;
  logic [7:0] cycle_q;
  logic       cold_q, valid_q, counted_q;
  logic [1:0] reruns_q;
  logic       standby_seen_q, test_seen_q;
  logic       restart_q, entry_q, late_q;
  logic [1:0] push_q;
  logic       pushed_q, started_q;
  logic [6:0] rail_q;
  logic [3:0] full_q;
  logic [1:0] divide_ratio_q;
  logic [4:0] loop_mant_q;
  logic [2:0] loop_exp_q;
  logic [5:0] loop_kick_q;
  logic [2:0] swing_q;
  logic       swing_sign_q, swing_seen_q;

  // decisions of this cycle
  logic       wake, test_enter, test_leave, frozen;
  logic       search_start, search_short;
  logic       trim_start, trim_clear;
  logic       load;
  logic [6:0] load_code;
  logic       filter_run;
  logic       near_acquire, lock;
  logic       acquire_clear, lock_clear;
  logic       at_rail, full_scale, loss, acquire_fail;
  logic       track_valid, acquire_valid;
  logic       recentre, aux_raise, aux_lower, shifted;
  logic signed [7:0] e_loop;
  logic signed [6:0] e_half;
  logic       swinging, reversal, back_off;
  logic       realign, pushing, acquire_time;

  // search, trim and table
  logic       search_done, search_fail_fast, search_fail_slow, search_counting;
  logic [4:0] search_band;
  logic [8:0] target;
  logic       trim_done, trim_fail;
  logic       resize;
  logic [5:0] resize_kick;
  logic [4:0] resize_kp_mant;
  logic [2:0] resize_kp_exp;
  logic signed [6:0] kick;
  logic [6:0] loop_code;
  logic [4:0] trim_kp_mant, table_kp_mant, kp_mant;
  logic [2:0] trim_kp_exp, table_kp_exp, kp_exp, ki_shift;
  logic [5:0] kick_size, band_offset;

  assign frozen     = standby_i;
  assign wake       = standby_seen_q && !standby_i;
  assign test_enter = test_i && !test_seen_q;
  assign test_leave = !test_i && test_seen_q;

  assign target = 9'd160 + {4'b0, ratio_i, 3'b0};

  // The divider-first side of the line ends eight LSB from the lock point. The
  // trim takes full scale there as the line's last step, so a kick too large
  // clips and reads G low, to be resized, never high. Every other state takes
  // full scale as it is, so that the loop pulls in from either side as hard as
  // from a whole line.
  localparam logic signed [7:0] FullScale = 8'sd66;
  localparam logic signed [7:0] LagScale  = -8'sd34;

  // The trim holds the phase 1 LSB toward the reference-first side, 9 LSB from
  // the line's end. Centred on the lock point its kicks clip at the line's end
  // often enough to read G about 2 % low.
  localparam logic signed [7:0] TrimHold  = 8'sd4;

  always_comb begin
    if (state_q != StateTrim)     e_loop = e_i;
    else if (e_i == -FullScale)   e_loop = LagScale - TrimHold;
    else                          e_loop = e_i - TrimHold;
  end

  // The swing, rail and trim logic judge e in half LSBs. The quarter-LSB step
  // is the dither's, which the filter and the lock detectors use.
  assign e_half = 7'(e_loop >>> 1);

  // loop conditions, with the rails judged on the loop's own code without the trim's kick
  assign at_rail       = (loop_code == 7'd0) || (loop_code == 7'd127);
  assign full_scale    = (e_loop == FullScale) || (e_loop == -FullScale) || (e_loop == LagScale);
  assign acquire_valid = run_i && !frozen && (state_q == StateAcquire);
  assign track_valid   = run_i && !frozen && (state_q == StateTrack);
  assign loss          = track_valid &&
                         ((full_scale && full_q == 4'(LossCycles - 1)) ||
                          (at_rail && rail_q == 7'(TrackRail - 1)));
  // Acquire's time runs from its first sample and through its own restarts
  assign acquire_time  = (state_q == StateAcquire) && !frozen && !test_i && (started_q || run_i);
  assign acquire_fail  = !near_acquire &&
                         ((acquire_time && cycle_q >= 8'(AcquireCycles - 1)) ||
                          (acquire_valid && at_rail && rail_q == 7'(AcquireRail - 1)));

  // Halve Acquire's gain and the trim's first kick when the error keeps swinging
  // across zero, as it does where the DCO's G is far above the band table's.
  assign swinging = acquire_valid && (e_half >= SwingError || e_half <= -SwingError);
  assign reversal = swinging && swing_seen_q && (e_half[6] != swing_sign_q);
  assign back_off = reversal && (swing_q == SwingReversals - 3'd1) && (loop_exp_q != 3'd7);

  // Restart the divider in Acquire when the phase error has grown beyond what
  // the codes can pull back: the divided edge more than half a cycle late twice
  // in a row, or a full-scale error pushing the fine code into its rail for four
  // cycles. A large frequency step, as a drift in standby leaves, builds up that
  // much phase before the codes catch up, and pulling it back would need as much
  // range again beyond the new frequency. The restart clears the phase and keeps
  // the codes, and the rail count runs on, so a drift beyond the range still fails.
  assign pushing = acquire_valid &&
                   ((fine_o == 7'd127 && e_half == 7'sd33) || (fine_o == 7'd0 && e_half == -7'sd33));
  assign realign = !restart_q &&
                   ((acquire_valid && pend_i && late_q) || (pushing && push_q == 2'd3 && !pushed_q));

  // sequence
  always_comb begin
    search_start  = 1'b0;
    search_short  = counted_q;
    trim_start    = 1'b0;
    trim_clear    = frozen || test_i;
    load          = 1'b0;
    load_code     = 7'd64;

    if (test_enter || (test_i && fine_written_i)) begin
      load      = 1'b1;
      load_code = manual_fine_i;
    end else if (!test_i && !frozen) begin
      if (ratio_changed_i && state_q != StateStartUp && !wake) begin
        search_start = 1'b1;
        trim_clear   = 1'b1;
      end else begin
        case (state_q)
          StateStartUp: begin
            if (!wake && cycle_q == 8'((cold_q ? ColdCycles : WakeCycles) - 1)) begin
              search_start = !valid_q;
            end
          end
          StateSearch: begin
            if (search_fail_fast || search_fail_slow) begin
              load      = 1'b1;
              load_code = search_fail_fast ? 7'd0 : 7'd127;
            end
          end
          StateAcquire: begin
            if (acquire_fail && reruns_q != 2'd2) search_start = 1'b1;
            else if (near_acquire && !valid_q)    trim_start   = 1'b1;
          end
          StateTrack: begin
            if (loss) begin
              trim_clear   = 1'b1;
              search_start = (reruns_q != 2'd2);
            end
          end
          default: ;
        endcase
      end
    end

    // the search holds the fine code at 64 and aux at 8
    if (search_start) begin
      load      = 1'b1;
      load_code = 7'd64;
    end
  end

  always_ff @(negedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q        <= ResetState;
      cause_q        <= CauseNone;
      cycle_q        <= '0;
      cold_q         <= !TestMode;
      valid_q        <= 1'b0;
      counted_q      <= 1'b0;
      reruns_q       <= '0;
      standby_seen_q <= 1'b0;
      test_seen_q    <= TestMode;
      restart_q      <= 1'b0;
      entry_q        <= 1'b0;
      late_q         <= 1'b0;
      push_q         <= '0;
      pushed_q       <= 1'b0;
      started_q      <= 1'b0;
      rail_q         <= '0;
      full_q         <= '0;
      divide_ratio_q <= TestMode ? Ratio : 2'd0;
      loop_mant_q    <= 5'd24;
      loop_exp_q     <= 3'd4;
      loop_kick_q    <= 6'd8;
      swing_q        <= '0;
      swing_sign_q   <= 1'b0;
      swing_seen_q   <= 1'b0;
    end else begin
      standby_seen_q <= standby_i;
      test_seen_q    <= test_i;
      restart_q      <= 1'b0;
      entry_q        <= 1'b0;
      // Divide by 10 while a band settles and counts. Between counts the ratio is
      // back at S, so it has crossed into the prescaler domain before Acquire
      // restarts the divider, which stops ckp and the synchroniser with it.
      divide_ratio_q <= (search_counting || search_start) ? 2'd0 : ratio_i;

      // The start-up ends once, so every later one is a wake.
      if (state_q == StateStartUp && !frozen && !test_i &&
          cycle_q == 8'((cold_q ? ColdCycles : WakeCycles) - 1)) begin
        cold_q <= 1'b0;
      end

      // count rail and full-scale samples
      if (acquire_valid || track_valid) begin
        rail_q <= at_rail ? rail_q + 1'b1 : '0;
        full_q <= full_scale ? full_q + 1'b1 : '0;
      end
      if (acquire_time) cycle_q <= cycle_q + 1'b1;
      started_q <= acquire_time && !entry_q;

      // count late edges, pushes into a rail and reversals in Acquire
      late_q <= acquire_valid && pend_i && !realign;
      if (acquire_valid) begin
        push_q   <= !pushing ? '0 : (push_q == 2'd3) ? push_q : push_q + 1'b1;
        pushed_q <= at_rail && (pushed_q || realign);
      end
      if (swinging) begin
        swing_sign_q <= e_half[6];
        swing_seen_q <= 1'b1;
      end
      if (back_off)      swing_q <= '0;
      else if (reversal) swing_q <= swing_q + 1'b1;
      if (state_q != StateAcquire) begin
        swing_q      <= '0;
        swing_seen_q <= 1'b0;
      end

      // Acquire and trim gains: from the table for a new band, then backed off
      // or sized by the trim
      if (search_done) begin
        loop_mant_q <= table_kp_mant;
        loop_exp_q  <= table_kp_exp;
        loop_kick_q <= kick_size;
      end else if (back_off) begin
        loop_exp_q  <= loop_exp_q + 1'b1;
        loop_kick_q <= (loop_kick_q == 6'd1) ? 6'd1 : loop_kick_q >> 1;
      end else if (resize) begin
        loop_mant_q <= resize_kp_mant;
        loop_exp_q  <= resize_kp_exp;
        loop_kick_q <= resize_kick;
      end

      // A changed ratio voids the calibration and clears a failure, in any state.
      // In standby the sequencer restarts at the wake.
      if (ratio_changed_i && !test_i) begin
        valid_q  <= 1'b0;
        reruns_q <= '0;
        if (state_q == StateFailed) begin
          cause_q <= CauseNone;
          if (frozen) state_q <= StateStartUp;
        end
      end

      if (test_enter) begin
        state_q      <= StateTrack;
        cause_q      <= CauseNone;
        valid_q      <= 1'b0;
        counted_q    <= 1'b0;
        reruns_q     <= '0;
      end else if (test_leave) begin
        state_q <= StateStartUp;
        cycle_q <= '0;
      end else if (test_i) begin
        state_q <= StateTrack;
      end else if (wake && state_q != StateFailed) begin
        state_q <= StateStartUp;
        cycle_q <= '0;
      end else if (!frozen && !wake) begin
        if (search_start) begin
          state_q <= StateSearch;
          if (!ratio_changed_i && (state_q == StateAcquire || state_q == StateTrack)) begin
            reruns_q <= reruns_q + 1'b1;
            valid_q  <= 1'b0;
          end
        end else begin
          case (state_q)
            StateStartUp: begin
              cycle_q <= cycle_q + 1'b1;
              if (cycle_q == 8'((cold_q ? ColdCycles : WakeCycles) - 1) && valid_q) begin
                state_q   <= StateAcquire;
                cycle_q   <= '0;
                restart_q <= 1'b1;
                entry_q   <= 1'b1;
              end
            end

            StateSearch: begin
              if (search_done) begin
                state_q        <= StateAcquire;
                cycle_q        <= '0;
                restart_q      <= 1'b1;
                entry_q        <= 1'b1;
                counted_q      <= 1'b1;
              end else if (search_fail_fast || search_fail_slow) begin
                state_q   <= StateFailed;
                cause_q   <= CauseSearch;
                counted_q <= 1'b1;
              end
            end

            StateAcquire: begin
              if (acquire_fail) begin
                state_q <= StateFailed;
                cause_q <= CauseReruns;
                valid_q <= 1'b0;
              end else if (near_acquire && valid_q) begin
                state_q <= StateTrack;
              end else if (near_acquire) begin
                state_q <= StateTrim;
              end else if (realign) begin
                restart_q <= 1'b1;
              end
            end

            StateTrim: begin
              if (trim_done) begin
                state_q <= StateTrack;
                valid_q <= 1'b1;
              end else if (trim_fail) begin
                state_q <= StateFailed;
                cause_q <= CauseTrim;
              end
            end

            StateTrack: begin
              if (loss) begin
                state_q <= StateFailed;
                cause_q <= CauseReruns;
                valid_q <= 1'b0;
              end else if (lock) begin
                reruns_q <= '0;
              end
            end

            default: ;
          endcase
        end
      end

      // leave the rail and full-scale counts at zero in every new state
      if (search_start || entry_q || (state_q != StateAcquire && state_q != StateTrack)) begin
        rail_q <= '0;
        full_q <= '0;
      end
    end
  end

  // Keep the prescaler and TDC in reset through start-up, and pulse the reset at
  // the start of Acquire so the first divider edge lands near a reference edge.
  assign hold_o = (state_q == StateStartUp && !test_i) || restart_q;

  vettra_search #(
    .ResetBand (TestMode ? BandPreset : 5'd15)
  ) u_search (
    .clk_i          (clk_i),
    .rst_ni         (rst_ni),
    .clear_i        (frozen || test_i),
    .start_i        (search_start),
    .short_i        (search_short),
    .offset_i       (band_offset),
    .target_i       (target),
    .manual_i       (test_i),
    .manual_band_i  (manual_band_i),
    .active_i       (count_active_i),
    .count_i        (count_i),
    .window_o       (window_o),
    .counting_o     (search_counting),
    .band_o         (search_band),
    .done_o         (search_done),
    .fail_fast_o    (search_fail_fast),
    .fail_slow_o    (search_fail_slow),
    .count_o        (count_o)
  );

  vettra_band_table u_table (
    .band_i    (search_band),
    .kp_mant_o (table_kp_mant),
    .kp_exp_o  (table_kp_exp),
    .kick_o    (kick_size),
    .offset_o  (band_offset)
  );

  vettra_trim #(
    .StartState (TrimStart),
    .Invert     (TrimInvert),
    .LoopShift  (int'(AcquireShift))
  ) u_trim (
    .clk_i            (clk_i),
    .rst_ni           (rst_ni),
    .clear_i          (trim_clear),
    .trim_i           (trim_start),
    .e_i              (e_half),
    .kick_size_i      (loop_kick_q),
    .loop_kp_mant_i   (loop_mant_q),
    .loop_kp_exp_i    (loop_exp_q),
    .kick_o           (kick),
    .resize_o         (resize),
    .resize_kick_o    (resize_kick),
    .resize_kp_mant_o (resize_kp_mant),
    .resize_kp_exp_o  (resize_kp_exp),
    .trim_done_o      (trim_done),
    .trim_fail_o      (trim_fail),
    .kp_mant_o        (trim_kp_mant),
    .kp_exp_o         (trim_kp_exp),
    .gain_o           (gain_o)
  );

  // gains: manual in test mode, trimmed in Track, from the table before
  always_comb begin
    if (test_i) begin
      kp_mant  = manual_kp_mant_i;
      kp_exp   = manual_kp_exp_i;
      ki_shift = manual_ki_shift_i;
    end else if (state_q == StateTrack) begin
      kp_mant  = trim_kp_mant;
      kp_exp   = trim_kp_exp;
      ki_shift = TrackShift;
    end else begin
      kp_mant  = loop_mant_q;
      kp_exp   = loop_exp_q;
      ki_shift = AcquireShift;
    end
  end

  assign filter_run = run_i && !frozen && !search_start &&
                      (state_q == StateAcquire || state_q == StateTrim || state_q == StateTrack);

  // When the fine code leaves 24 to 103 in Acquire or Track, aux moves one unit
  // (16 fine LSBs) toward the side the code has gone to, and the integrator moves
  // 16 codes back in the same cycle. The search starts aux from the centre.
  assign recentre = filter_run && !test_i && (state_q == StateAcquire || state_q == StateTrack);

  vettra_aux #(
    .ResetAux (TestMode ? AuxPreset : 4'd8)
  ) u_aux (
    .clk_i        (clk_i),
    .rst_ni       (rst_ni),
    .enable_i     (recentre),
    .centre_i     (search_start),
    .manual_i     (test_i),
    .manual_aux_i (manual_aux_i),
    .fine_i       (fine_o),
    .shifted_i    (shifted),
    .raise_o      (aux_raise),
    .lower_o      (aux_lower),
    .aux_o        (aux_o)
  );

  vettra_pi_filter #(
    .FinePreset (TestMode ? FinePreset : 7'd64),
    .IntPreset  (TestMode ? IntPreset : 7'd64)
  ) u_filter (
    .clk_i        (clk_i),
    .rst_ni       (rst_ni),
    .run_i        (filter_run),
    .load_i       (load),
    .load_code_i  (load_code),
    .e_i          (e_loop),
    .kp_mant_i    (kp_mant),
    .kp_exp_i     (kp_exp),
    .ki_shift_i   (ki_shift),
    .kick_i       (kick),
    .shift_up_i   (aux_lower),
    .shift_down_i (aux_raise),
    .shifted_o    (shifted),
    .loop_code_o  (loop_code),
    .fine_o       (fine_o)
  );

  // lock detectors
  assign acquire_clear = frozen || test_i || state_q != StateAcquire || restart_q;
  assign lock_clear    = frozen || loss || (!test_i && state_q != StateTrack);

  vettra_lock #(
    .Cycles (8)
  ) u_acquire_lock (
    .clk_i   (clk_i),
    .rst_ni  (rst_ni),
    .clear_i (acquire_clear),
    .valid_i (acquire_valid),
    .e_i     (e_loop),
    .lock_o  (near_acquire)
  );

  vettra_lock #(
    .Cycles (32)
  ) u_lock (
    .clk_i   (clk_i),
    .rst_ni  (rst_ni),
    .clear_i (lock_clear),
    .valid_i (track_valid),
    .e_i     (e_loop),
    .lock_o  (lock)
  );

  assign divide_ratio_o = divide_ratio_q;
  assign band_o         = search_band;
  assign boost_o        = (state_q == StateStartUp) && cold_q && !frozen && !test_i &&
                          (cycle_q < 8'(BoostCycles));
  assign state_o        = state_q;
  assign lock_o         = lock && (state_q == StateTrack);
  assign cal_fail_o     = (state_q == StateFailed);
  assign cause_o        = cause_q;
  assign cal_valid_o    = valid_q;
  assign kp_mant_o      = kp_mant;
  assign kp_exp_o       = kp_exp;

endmodule
