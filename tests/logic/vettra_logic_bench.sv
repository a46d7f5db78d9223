// Vettra logic bench
`timescale 1ns / 1fs

module vettra_logic_bench #(
  parameter int Ratio      = 2,
  parameter int TestMode   = 0,
  parameter int BandPreset = 16,
  parameter int FinePreset = 64
);

  import vettra_fit::*;

  localparam real PeriodNs    = 20.0;
  localparam real ReleaseNs   = 2.0;
  localparam real ReferenceHz = 50.0e6;

  // Limits of the plan, in reference cycles where they are times. Acquire
  // counts 150 sampled cycles, and its state also holds the restart's two.
  localparam int  LockCycles   = 1000;
  localparam int  RelockCycles = 750;
  localparam int  WakeCycles   = 100;
  localparam int  AcquireMax   = 150;
  localparam int  HoldCycles   = 100;
  localparam real HoldPpm      = 100.0;
  localparam real TrimLow      = 0.204;
  localparam real TrimHigh     = 0.226;

  // waits run past each limit, so that a late lock still prints its time
  localparam int  Slack = 300;

  localparam int AddrControl  = 4'h0;
  localparam int AddrBand     = 4'h1;
  localparam int AddrFine     = 4'h2;
  localparam int AddrStatus   = 4'h8;
  localparam int AddrGainLow  = 4'hC;
  localparam int AddrGainHigh = 4'hD;
  localparam int AddrKp       = 4'hE;
  localparam int StandbyBit   = 8'h04;
  localparam int TestBit      = 8'h08;

  localparam int StartUp = 0;
  localparam int Search  = 1;
  localparam int Acquire = 2;
  localparam int Trim    = 3;
  localparam int Track   = 4;
  localparam int Failed  = 5;

  localparam int CauseSearch = 1;
  localparam int CauseReruns = 2;
  localparam int CauseTrim   = 3;

  logic              rst_n;
  logic              ref_in, ckr, ckv, ckp;
  int                reference_edges;
  logic [15:0]       therm;
  logic              lead, pend;
  real               error_lsb;
  logic [3:0]        reg_addr;
  logic [7:0]        reg_wdata, reg_rdata;
  logic              reg_we;
  logic [4:0]        band;
  logic [6:0]        fine, dco_fine;
  logic [3:0]        aux;
  logic              mc, div_d, div_rst;
  logic              dco_en, dco_boost, dcc_en;
  logic              lock, cal_fail;
  logic [2:0]        state;
  logic [1:0]        dith;
  logic signed [7:0] e;

  // plant
  vettra_model_reference #(
    .PeriodNs    (PeriodNs),
    .FirstEdgeNs (5.0)
  ) u_reference (
    .ref_o   (ref_in),
    .edges_o (reference_edges)
  );

  assign #(RefbufDelayS * 1.0e9) ckr = ref_in;

  // The ring has no reset pin, and the model's rst_ni only times its cold
  // start. Give it the power-up reset alone, because a ring stopped in
  // standby must start again when a later reset clears standby.
  logic powered_n = 1'b0;

  always @(posedge rst_n) powered_n = 1'b1;

  vettra_model_dco u_dco (
    .rst_ni (powered_n),
    .en_i   (dco_en),
    .band_i (band),
    .fine_i (dco_fine),
    .aux_i  (aux),
    .ckv_o  (ckv)
  );

  vettra_model_prescaler u_prescaler (
    .en_i  (dco_en),
    .rst_i (div_rst),
    .ckv_i (ckv),
    .mc_i  (mc),
    .ckp_o (ckp)
  );

  vettra_model_tdc u_tdc (
    .rst_i       (div_rst),
    .ckr_i       (ckr),
    .ckp_i       (ckp),
    .div_d_i     (div_d),
    .dith_i      (u_logic.dith_o),
    .therm_o     (therm),
    .lead_o      (lead),
    .pend_o      (pend),
    .error_lsb_o (error_lsb)
  );

  vettra_logic #(
    .Ratio      (2'(Ratio)),
    .TestMode   (1'(TestMode)),
    .BandPreset (5'(BandPreset)),
    .FinePreset (7'(FinePreset))
  ) u_logic (
    .ckr_i       (ckr),
    .ckp_i       (ckp),
    .rst_ni      (rst_n),
    .therm_i     (therm),
    .lead_i      (lead),
    .pend_i      (pend),
    .reg_addr_i  (reg_addr),
    .reg_wdata_i (reg_wdata),
    .reg_we_i    (reg_we),
    .reg_rdata_o (reg_rdata),
    .band_o      (band),
    .fine_o      (fine),
    .aux_o       (aux),
    .mc_o        (mc),
    .div_d_o     (div_d),
    .div_rst_o   (div_rst),
    .dco_en_o    (dco_en),
    .dco_boost_o (dco_boost),
    .dcc_en_o    (dcc_en),
    .dith_o      (dith),
    .lock_o      (lock),
    .cal_fail_o  (cal_fail),
    .state_o     (state),
    .e_o         (e)
  );

  // Invert the trim's kicks on their way to the DCO, to give the trim a
  // negative correlation while the loop's own corrections keep their sign.
  // The kick that a code carries is the one the filter took on that edge.
  bit                invert_kicks;
  logic signed [6:0] kick_applied;
  int                inverted;

  always @(negedge ckr) begin
    if (u_logic.u_sequencer.load)            kick_applied <= '0;
    else if (u_logic.u_sequencer.filter_run) kick_applied <= u_logic.u_sequencer.kick;
  end

  always_comb begin
    inverted = int'(fine) - 2 * int'(kick_applied);
    if (inverted < 0)   inverted = 0;
    if (inverted > 127) inverted = 127;
    dco_fine = invert_kicks ? 7'(inverted) : fine;
  end

  // monitors: unknown outputs, and flags that must never coincide
  bit  watching;
  int  unknown_count;
  real unknown_first_ns;
  int  lock_with_fail;
  int  lock_outside_track;
  int  dcc_without_lock;
  int  fail_edges;
  int  state_cycles [8];
  int  state_entries [8];
  int  acquire_run, acquire_longest;
  int  track_run, track_to_lock;
  int  previous_state;
  bit  previous_lock;

  function automatic bit outputs_known();
    return (^{reg_rdata, band, fine, aux, mc, div_d, div_rst, dco_en, dco_boost, dcc_en, dith, lock, cal_fail,
              state, e}) !== 1'bx;
  endfunction

  task automatic look(input string where);
    if (watching && !outputs_known()) begin
      if (unknown_count == 0) begin
        unknown_first_ns = $realtime;
        $display("NOTE bench: unknown output at %.3f ns (%s): band %b fine %b aux %b state %b e %b lock %b",
                 $realtime, where, band, fine, aux, state, e, lock);
      end
      unknown_count++;
    end
  endtask

  always @(posedge ckr) #1 look("rising ckr");
  always @(negedge ckr) #1 look("falling ckr");
  always @(posedge ckp) #1 look("rising ckp");

  always @(posedge ckr) begin
    #1;
    if (watching && rst_n === 1'b1) begin
      if (lock && cal_fail)                  lock_with_fail++;
      if (lock && state != 3'(Track))        lock_outside_track++;
      if (dcc_en && !(lock && dco_en))       dcc_without_lock++;
      if (cal_fail)                          fail_edges++;
      state_cycles[state]++;
      if (int'(state) != previous_state) state_entries[state]++;
      acquire_run = (state == 3'(Acquire)) ? acquire_run + 1 : 0;
      if (acquire_run > acquire_longest) acquire_longest = acquire_run;
      if (state == 3'(Track) && previous_state == Trim) track_run = 0;
      else if (state == 3'(Track) && !lock)             track_run++;
      if (lock && !previous_lock && state == 3'(Track)) track_to_lock = track_run;
      previous_state = int'(state);
      previous_lock = lock;
    end
  end

  task automatic clear_counts();
    foreach (state_cycles[k]) begin
      state_cycles[k] = 0;
      state_entries[k] = 0;
    end
    acquire_longest = 0;
    fail_edges = 0;
  endtask

  // case verdict
  string case_name;
  string misses;
  bit    case_ok;
  int    unknown_before, lock_fail_before, outside_before, dcc_before;

  task automatic begin_case(input string name);
    case_name = name;
    misses = "";
    case_ok = 1'b1;
    unknown_before = unknown_count;
    lock_fail_before = lock_with_fail;
    outside_before = lock_outside_track;
    dcc_before = dcc_without_lock;
    clear_counts();
  endtask

  task automatic expect_that(input bit ok, input string what);
    if (!ok) begin
      if (!case_ok) misses = {misses, "; "};
      misses = {misses, what};
      case_ok = 1'b0;
    end
  endtask

  task automatic end_case(input string figures);
    expect_that(unknown_count == unknown_before,
                $sformatf("%0d unknown outputs from %.1f ns", unknown_count - unknown_before, unknown_first_ns));
    expect_that(lock_with_fail == lock_fail_before, "lock with cal_fail");
    expect_that(lock_outside_track == outside_before, "lock outside Track");
    expect_that(dcc_without_lock == dcc_before, "corrector on without lock");
    if (case_ok) $display("PASS %s: %s", case_name, figures);
    else         $display("FAIL %s: %s | missed: %s", case_name, figures, misses);
  endtask

  // bus
  int ratio_field;

  function automatic int ratio_n();
    return 20 + ratio_field;
  endfunction

  task automatic tick();
    @(posedge ckr);
    #1;
  endtask

  task automatic ticks(input int count);
    repeat (count) tick();
  endtask

  // Drive the bus from a falling edge; the write lands on the next rising
  // edge, and the task returns just after it.
  task automatic write_register(input int address, input int data);
    @(negedge ckr);
    #1;
    reg_addr = 4'(address);
    reg_wdata = 8'(data);
    reg_we = 1'b1;
    @(posedge ckr);
    #1;
    reg_we = 1'b0;
    reg_addr = 4'(AddrStatus);
  endtask

  task automatic read_register(input int address, output int value);
    reg_addr = 4'(address);
    #0.01;
    value = int'(reg_rdata);
    reg_addr = 4'(AddrStatus);
  endtask

  task automatic set_control(input bit standby, input int field);
    ratio_field = field;
    write_register(AddrControl, (standby ? StandbyBit : 0) | field);
  endtask

  task automatic read_status(output int code, output bit valid, output int cause);
    int value;
    read_register(AddrStatus, value);
    code = value & 7;
    valid = value[5];
    cause = (value >> 6) & 3;
  endtask

  function automatic real now_ns();
    return $realtime;
  endfunction

  // hold reset, then check the outputs
  task automatic hold_reset();
    reg_addr = 4'(AddrStatus);
    reg_wdata = '0;
    reg_we = 1'b0;
    rst_n = 1'b0;
    #1;
    watching = 1'b1;
    look("reset");
  endtask

  task automatic power_up();
    hold_reset();
    #(ReleaseNs - 1.0);
    rst_n = 1'b1;
  endtask

  // Wait for lock from an event. The lock time runs to the flag's last rise,
  // after which it must hold for HoldCycles with the output within HoldPpm of
  // N times the reference. A wait gives up limit cycles after the event
  // without a rise pending.
  task automatic await_lock(input real event_ns, input int limit, output bit locked, output real lock_us,
                            output real error_ppm);
    real rise_ns, start_phase, start_ns, hz;
    int  held;
    locked = 1'b0;
    lock_us = -1.0;
    error_ppm = 1.0e9;
    rise_ns = -1.0;
    held = 0;
    for (int k = 0; k < limit + HoldCycles; k++) begin
      tick();
      if (lock && rise_ns < 0.0) begin
        rise_ns = now_ns() - 1.0;
        held = 0;
        start_phase = u_dco.phase_cycles();
        start_ns = now_ns();
      end else if (!lock) begin
        rise_ns = -1.0;
      end
      if (rise_ns >= 0.0) begin
        held++;
        if (held == HoldCycles) break;
      end else if (k >= limit) begin
        break;
      end
    end
    if (rise_ns >= 0.0 && held == HoldCycles) begin
      locked = 1'b1;
      lock_us = (rise_ns - event_ns) / 1000.0;
      hz = (u_dco.phase_cycles() - start_phase) / ((now_ns() - start_ns) * 1.0e-9);
      error_ppm = (hz / (real'(ratio_n()) * ReferenceHz) - 1.0) * 1.0e6;
    end
  endtask

  task automatic await_state(input int wanted, input int limit, output bit reached);
    reached = 1'b0;
    for (int k = 0; k < limit && !reached; k++) begin
      tick();
      reached = (int'(state) == wanted);
    end
  endtask

  // Reach a state and go some cycles into it. For Track the cycles count
  // from the lock flag's rise.
  task automatic reach(input int wanted, input int into, output bit reached);
    await_state(wanted, 2 * LockCycles, reached);
    if (reached && wanted == Track) begin
      reached = 1'b0;
      for (int k = 0; k < 2 * LockCycles && !reached; k++) begin
        tick();
        reached = lock;
      end
    end
    if (reached) ticks(into);
    reached = reached && (int'(state) == wanted);
  endtask

  // loop figures
  function automatic real true_gain();
    return u_dco.fine_gain_hz() * PeriodNs * 1.0e-9 / (real'(ratio_n()) * ReferenceHz * TdcTauS);
  endfunction

  task automatic read_gains(output real measured, output real kp);
    int low, high, value;
    read_register(AddrGainLow, low);
    read_register(AddrGainHigh, high);
    read_register(AddrKp, value);
    measured = real'(high * 256 + low) / 4096.0;
    kp = real'(value & 31) * (2.0 ** -real'(value >> 5));
  endtask

  // The search must keep the nearer of the two bands that bracket 8N. Its
  // count has one edge of resolution, so a band that is nearer by less than
  // that passes either way.
  function automatic real count_of(input int at_band);
    return 80.0 * u_dco.code_hz(5'(at_band), 7'd64, 4'd8) / (10.0 * ReferenceHz);
  endfunction

  task automatic nearer_band(output bit ok, output string figures);
    real target, here, faster, slower;
    int  b;
    b = int'(band);
    target = 8.0 * real'(ratio_n());
    here = count_of(b);
    faster = (b > 0) ? count_of(b - 1) : 1.0e9;
    slower = (b < 31) ? count_of(b + 1) : -1.0e9;
    if (here >= target) ok = (here - target) <= (target - slower) + 1.0 && slower < target;
    else                ok = (target - here) <= (faster - target) + 1.0 && faster >= target;
    figures = $sformatf("count %.1f against %0d (bands either side %.1f, %.1f)", here, 8 * ratio_n(), faster, slower);
  endtask

  function automatic string gain_figures(input real measured, input real kp, input real truth);
    return $sformatf("G %.4f measured, %.4f true (%+.1f %%), KP %.4f, KP G %.4f", measured, truth,
                     100.0 * (measured / truth - 1.0), kp, kp * truth);
  endfunction

  // Shift the reference by a time from the edge after the divider's release,
  // so the first pair after a restart lands that much later for the divider,
  // and keep that pair's offset.
  real first_edge_ns;
  bit  first_edge_armed;
  bit  first_pair_pending;
  real first_pair_ns;

  always @(negedge div_rst) begin
    if (first_edge_armed) begin
      u_reference.step_s = u_reference.step_s - first_edge_ns * 1.0e-9;
      u_reference.step_edge = reference_edges;
      first_edge_armed = 1'b0;
      first_pair_pending = 1'b1;
    end
  end

  always @(u_tdc.pairs) begin
    if (first_pair_pending) begin
      first_pair_ns = error_lsb * TdcTauS * 1.0e9;
      first_pair_pending = 1'b0;
    end
  end

  // cases

  // lock from reset release
  task automatic case_lock();
    bit locked, ok;
    real lock_us, ppm, measured, kp, truth;
    string near;
    begin_case(case_name);
    power_up();
    await_lock(ReleaseNs, LockCycles + Slack, locked, lock_us, ppm);
    read_gains(measured, kp);
    truth = true_gain();
    nearer_band(ok, near);
    expect_that(locked, "no lock held");
    expect_that(locked && lock_us <= 20.0, "lock later than 20 us");
    expect_that(locked && ppm <= HoldPpm && ppm >= -HoldPpm, "output off frequency");
    expect_that(fail_edges == 0, "cal_fail raised");
    expect_that(ok, "search kept the farther band");
    expect_that(u_prescaler.misdivisions == 0, "prescaler misdivided");
    end_case($sformatf("N %0d, lock %.2f us, %.1f ppm, band %0d fine %0d aux %0d, %s, Track %0d cycles, %s, misdivisions %0d",
                       ratio_n(), lock_us, ppm, band, fine, aux, gain_figures(measured, kp, truth), track_to_lock,
                       near, u_prescaler.misdivisions));
  endtask

  // The decode must take back the dither that delayed each reference edge. In
  // lock the mean error then does not depend on the dither state, while a
  // dither added instead of taken back moves it by two quarter LSBs a state.
  localparam int DitherCycles = 4000;

  task automatic case_dither();
    bit    locked;
    real   lock_us, ppm, slope, mean_state, mean_error, covariance, spread;
    int    counts[4];
    real   sums[4];
    int    state_seen;
    begin_case(case_name);
    power_up();
    await_lock(ReleaseNs, LockCycles + Slack, locked, lock_us, ppm);
    expect_that(locked, "no lock held");
    foreach (counts[k]) begin
      counts[k] = 0;
      sums[k] = 0.0;
    end
    for (int k = 0; k < DitherCycles && locked; k++) begin
      @(posedge ckr);
      state_seen = int'(dith);
      @(negedge ckr);
      #0.01;
      counts[state_seen]++;
      sums[state_seen] += real'(e);
    end

    // least-squares slope of the error against the dither state
    mean_state = 0.0;
    mean_error = 0.0;
    foreach (counts[k]) begin
      expect_that(!locked || counts[k] > DitherCycles / 8, $sformatf("dither state %0d seen %0d times", k, counts[k]));
      mean_state += real'(k * counts[k]) / DitherCycles;
      mean_error += sums[k] / DitherCycles;
    end
    covariance = 0.0;
    spread = 0.0;
    foreach (counts[k]) begin
      if (counts[k] > 0) begin
        covariance += real'(counts[k]) * (real'(k) - mean_state) * (sums[k] / counts[k] - mean_error);
        spread += real'(counts[k]) * (real'(k) - mean_state) * (real'(k) - mean_state);
      end
    end
    slope = (spread > 0.0) ? covariance / spread : 0.0;
    expect_that(locked && slope < 0.5 && slope > -0.5, "the mean error follows the dither state");
    expect_that(locked && mean_error < 2.0 && mean_error > -2.0, "the mean error in lock is off zero");
    expect_that(lock, "lock lost");
    end_case($sformatf("lock %.2f us, error %.3f quarter LSB on average, %.3f a dither state, states %0d %0d %0d %0d",
                       lock_us, mean_error, slope, counts[0], counts[1], counts[2], counts[3]));
  endtask

  // calibration that can't succeed: cal_fail with a cause, no lock, codes held
  task automatic case_cal_fail(input int cause_wanted, input int limit, input int band_wanted,
                               input int fine_wanted);
    bit reached, valid;
    int code, cause, held_band, held_fine, moved, locked_cycles;
    real fail_us;
    string trim_figure, outcome;
    begin_case(case_name);
    power_up();
    await_state(Failed, limit, reached);
    fail_us = (now_ns() - ReleaseNs) / 1000.0;
    read_status(code, valid, cause);
    trim_figure = "no trim";
    if (state_cycles[Trim] > 0) begin
      trim_figure = $sformatf("the trim's correlation gives G %.3f", -real'(u_logic.u_sequencer.u_trim.corr_q) /
                              (192.0 * real'(u_logic.u_sequencer.u_trim.amplitude_q)));
    end
    locked_cycles = state_cycles[Track];
    held_band = int'(band);
    held_fine = int'(fine);
    moved = 0;
    for (int k = 0; k < HoldCycles; k++) begin
      tick();
      if (int'(band) != held_band || int'(fine) != held_fine) moved++;
    end
    expect_that(reached && cal_fail, "no cal_fail");
    expect_that(cause == cause_wanted, $sformatf("cause %0d, not %0d", cause, cause_wanted));
    expect_that(!valid, "calibration flag set");
    expect_that(state_cycles[Track] == 0, "reached Track");
    expect_that(acquire_longest <= AcquireMax + 2, $sformatf("Acquire ran %0d cycles", acquire_longest));
    expect_that(moved == 0 && cal_fail, "codes moved after the failure");
    expect_that(band_wanted < 0 || held_band == band_wanted, $sformatf("band %0d held, not %0d", held_band, band_wanted));
    expect_that(fine_wanted < 0 || held_fine == fine_wanted, $sformatf("fine %0d held, not %0d", held_fine, fine_wanted));
    outcome = "no cal_fail";
    if (reached) outcome = $sformatf("cal_fail at %.2f us", fail_us);
    end_case($sformatf("%s, cause %0d, band %0d fine %0d, %0d Acquire runs (longest %0d cycles), %s, %0d cycles in Track",
                       outcome, cause, held_band, held_fine, state_entries[Acquire], acquire_longest, trim_figure,
                       locked_cycles));
  endtask

  // The count reads below 8N in every band, and a ratio written then clears
  // the failure and locks at the new N.
  task automatic case_search_slow();
    bit reached, valid, locked;
    int code, cause;
    real event_ns, lock_us, ppm, fail_us;
    begin_case(case_name);
    power_up();
    await_state(Failed, LockCycles, reached);
    fail_us = (now_ns() - ReleaseNs) / 1000.0;
    read_status(code, valid, cause);
    expect_that(reached && cause == CauseSearch, $sformatf("no search failure (cause %0d)", cause));
    expect_that(band == 5'd0 && fine == 7'd127, $sformatf("band %0d fine %0d held, not 0 and 127", band, fine));
    ticks(20);
    set_control(1'b0, 0);
    event_ns = now_ns() - 1.0;
    tick();
    expect_that(!cal_fail && state == 3'(Search), "ratio write kept the failure");
    await_lock(event_ns, RelockCycles + Slack, locked, lock_us, ppm);
    expect_that(locked && lock_us <= 15.0, "no lock within 15 us of the ratio write");
    expect_that(locked && ppm <= HoldPpm && ppm >= -HoldPpm, "output off frequency");
    end_case($sformatf("cal_fail at %.2f us with band 0 fine 127, then N %0d locked %.2f us after the write, %.1f ppm, band %0d",
                       fail_us, ratio_n(), lock_us, ppm, band));
  endtask

  // Trim whose kicks reach the DCO inverted: a negative correlation
  task automatic case_trim_negative();
    bit reached;
    begin_case(case_name);
    fork
      begin
        wait (state == 3'(Trim));
        invert_kicks = 1'b1;
      end
    join_none
    case_cal_fail(CauseTrim, LockCycles + Slack, -1, -1);
  endtask

  // Standby entered in one state and woken. Codes, gains and the flag hold
  // in standby. A flag set at standby wakes through Acquire to lock within
  // 2 us, else the wake searches and locks within 20 us.
  task automatic case_standby(input int in_state, input int into);
    bit reached, valid, valid_now, locked;
    int code, cause, code_now, cause_now, kp, kp_now, held_state, changes;
    logic [4:0] kept_band;
    logic [6:0] kept_fine;
    logic [3:0] kept_aux;
    logic [22:0] kept_integrator;
    real event_ns, lock_us, ppm;
    begin_case(case_name);
    power_up();
    reach(in_state, into, reached);
    expect_that(reached, $sformatf("state %0d not reached", in_state));
    set_control(1'b1, ratio_field);
    tick();
    read_status(code, valid, cause);
    read_register(AddrKp, kp);
    kept_band = band;
    kept_fine = fine;
    kept_aux = aux;
    kept_integrator = u_logic.u_sequencer.u_filter.integ_q;
    held_state = int'(state);
    changes = 0;
    for (int k = 0; k < 50; k++) begin
      tick();
      read_status(code_now, valid_now, cause_now);
      read_register(AddrKp, kp_now);
      if (dco_en || !div_rst || dcc_en || lock || band != kept_band || fine != kept_fine || aux != kept_aux ||
          u_logic.u_sequencer.u_filter.integ_q != kept_integrator || kp_now != kp || valid_now != valid ||
          int'(state) != held_state) changes++;
    end
    expect_that(held_state == in_state, $sformatf("standby took effect in state %0d", held_state));
    expect_that(changes == 0, $sformatf("%0d standby cycles moved a code, gain, flag or state", changes));
    clear_counts();
    set_control(1'b0, ratio_field);
    event_ns = now_ns() - 1.0;
    if (valid) begin
      await_lock(event_ns, WakeCycles + Slack, locked, lock_us, ppm);
      expect_that(locked && lock_us <= 2.0, "no lock within 2 us of the wake");
      expect_that(state_cycles[Search] == 0 && state_cycles[Trim] == 0, "wake searched or trimmed");
      expect_that(band == kept_band, "band changed");
    end else begin
      await_lock(event_ns, LockCycles + Slack, locked, lock_us, ppm);
      expect_that(locked && lock_us <= 20.0, "no lock within 20 us of the wake");
      expect_that(state_cycles[Search] > 0, "wake did not search");
    end
    expect_that(locked && ppm <= HoldPpm && ppm >= -HoldPpm, "output off frequency");
    expect_that(fail_edges == 0, "cal_fail raised");
    end_case($sformatf("standby in state %0d with flag %0d, band %0d fine %0d aux %0d kept, lock %.2f us after the wake, %.1f ppm, %0d search cycles",
                       held_state, valid, kept_band, kept_fine, kept_aux, lock_us, ppm, state_cycles[Search]));
  endtask

  // Standby in Track, woken once as it comes and then with the first pair
  // moved to -5, 0 and +5 ns (divider minus reference). The pair's natural
  // offset moves by up to a DCO period from wake to wake, so each target is
  // met within about a nanosecond.
  task automatic case_standby_offsets();
    bit reached, locked;
    real event_ns, lock_us, ppm, natural_ns;
    logic [4:0] kept_band;
    string figures;
    real targets [4];
    targets[0] = 0.0;
    targets[1] = -5.0;
    targets[2] = 0.0;
    targets[3] = 5.0;
    begin_case(case_name);
    power_up();
    reach(Track, 20, reached);
    expect_that(reached, "no lock before standby");
    kept_band = band;
    figures = "";
    natural_ns = 0.0;
    foreach (targets[k]) begin
      set_control(1'b1, ratio_field);
      ticks(30);
      clear_counts();
      first_edge_ns = (k == 0) ? 0.0 : targets[k] - natural_ns;
      first_edge_armed = 1'b1;
      set_control(1'b0, ratio_field);
      event_ns = now_ns() - 1.0;
      await_lock(event_ns, WakeCycles + Slack, locked, lock_us, ppm);
      if (k == 0) natural_ns = first_pair_ns;
      expect_that(locked && lock_us <= 2.0, $sformatf("no lock within 2 us of the wake at %+.2f ns", first_pair_ns));
      expect_that(state_cycles[Search] == 0 && state_cycles[Trim] == 0 && fail_edges == 0,
                  $sformatf("loss of lock or search at %+.2f ns", first_pair_ns));
      expect_that(band == kept_band, "band changed");
      figures = {figures, $sformatf("first pair %+.2f ns: lock %.2f us, Acquire %0d cycles; ", first_pair_ns, lock_us,
                                    acquire_longest)};
    end
    end_case({figures, $sformatf("band %0d kept", kept_band)});
  endtask

  // A ratio written in one state reruns the search and relocks at the new N
  // within 15 us, or within 20 us of reset when written in start-up. In
  // standby the write clears the flag and the wake searches.
  task automatic case_ratio(input int in_state, input int into, input int new_field);
    bit reached, valid, locked, standby;
    int code, cause;
    real event_ns, lock_us, ppm, limit_us;
    string written;
    begin_case(case_name);
    power_up();
    standby = (in_state < 0);
    reach(standby ? Track : in_state, into, reached);
    expect_that(reached, $sformatf("state %0d not reached", in_state));
    if (standby) begin
      set_control(1'b1, ratio_field);
      ticks(10);
      set_control(1'b1, new_field);
      tick();
      read_status(code, valid, cause);
      expect_that(!valid, "flag still set after the ratio write in standby");
      expect_that(int'(state) == Track && !dco_en, "standby left by the ratio write");
      ticks(10);
      clear_counts();
      set_control(1'b0, new_field);
    end else begin
      clear_counts();
      set_control(1'b0, new_field);
    end
    event_ns = now_ns() - 1.0;
    tick();
    read_status(code, valid, cause);
    expect_that(!valid, "flag set after the ratio write");
    limit_us = 15.0;
    if (in_state == StartUp) begin
      event_ns = ReleaseNs;
      limit_us = 20.0;
    end
    await_lock(event_ns, int'(limit_us * 50.0) + Slack, locked, lock_us, ppm);
    expect_that(locked && lock_us <= limit_us, $sformatf("no lock within %.0f us", limit_us));
    expect_that(locked && ppm <= HoldPpm && ppm >= -HoldPpm, "output off frequency");
    expect_that(in_state == StartUp || state_cycles[Search] > 0, "no search after the ratio write");
    expect_that(fail_edges == 0, "cal_fail raised");
    written = standby ? "standby" : "state ";
    if (!standby) written = {written, $sformatf("%0d", in_state)};
    end_case($sformatf("N %0d written in %s, lock %.2f us after the write, %.1f ppm, band %0d fine %0d, %0d search cycles",
                       ratio_n(), written, lock_us, ppm, band, fine, state_cycles[Search]));
  endtask

  // Loss of lock in Track by a reference step of 5 ns, which holds e at full
  // scale: the flag clears, the search reruns and the loop relocks.
  task automatic case_loss();
    bit reached, valid, locked;
    int code, cause, lost;
    real event_ns, lock_us, ppm;
    begin_case(case_name);
    power_up();
    reach(Track, 100, reached);
    expect_that(reached, "no lock before the step");
    clear_counts();
    u_reference.step_s = u_reference.step_s + 5.0e-9;
    u_reference.step_edge = reference_edges;
    event_ns = now_ns();
    lost = -1;
    for (int k = 0; k < 20 && lost < 0; k++) begin
      tick();
      if (!lock) lost = k + 1;
    end
    read_status(code, valid, cause);
    expect_that(lost > 0 && lost <= 12, "lock held through 12 cycles of full-scale error");
    ticks(2);
    expect_that(state_cycles[Search] > 0, "no search after the loss");
    await_lock(event_ns, LockCycles + Slack, locked, lock_us, ppm);
    expect_that(!valid, "flag set after the loss");
    expect_that(locked && lock_us <= 20.0, "no relock within 20 us");
    expect_that(fail_edges == 0, "cal_fail raised");
    end_case($sformatf("lock cleared %0d cycles after the step, relock %.2f us after it, %.1f ppm, band %0d", lost,
                       lock_us, ppm, band));
  endtask

  // Acquire's exit: the ring drifts far in standby, Acquire can't pull it in,
  // clears the flag and reruns the search
  task automatic case_wake_drifted(input real factor);
    bit reached, valid, locked;
    int code, cause;
    real event_ns, lock_us, ppm;
    logic [4:0] old_band;
    begin_case(case_name);
    power_up();
    reach(Track, 20, reached);
    expect_that(reached, "no lock before standby");
    old_band = band;
    set_control(1'b1, ratio_field);
    ticks(10);
    u_dco.set_scale(u_dco.scale * factor);
    ticks(10);
    clear_counts();
    set_control(1'b0, ratio_field);
    event_ns = now_ns() - 1.0;
    await_lock(event_ns, LockCycles + Slack, locked, lock_us, ppm);
    expect_that(state_entries[Acquire] >= 2 && state_cycles[Search] > 0, "Acquire did not hand over to the search");
    expect_that(acquire_longest <= AcquireMax + 2, $sformatf("Acquire ran %0d cycles", acquire_longest));
    expect_that(locked && lock_us <= 20.0, "no lock within 20 us of the wake");
    expect_that(locked && ppm <= HoldPpm && ppm >= -HoldPpm, "output off frequency");
    expect_that(fail_edges == 0, "cal_fail raised");
    end_case($sformatf("ring x %.2f in standby, first Acquire %0d cycles, band %0d -> %0d, lock %.2f us after the wake, %.1f ppm",
                       factor, acquire_longest, old_band, band, lock_us, ppm));
  endtask

  // A drift in standby within the span of fine code and aux: the wake
  // follows it with aux and needs no search
  task automatic case_wake_followed(input real factor);
    bit reached, locked;
    real event_ns, lock_us, ppm;
    logic [3:0] old_aux;
    begin_case(case_name);
    power_up();
    reach(Track, 20, reached);
    expect_that(reached, "no lock before standby");
    old_aux = aux;
    set_control(1'b1, ratio_field);
    ticks(10);
    u_dco.set_scale(u_dco.scale * factor);
    ticks(10);
    clear_counts();
    set_control(1'b0, ratio_field);
    event_ns = now_ns() - 1.0;
    await_lock(event_ns, LockCycles + Slack, locked, lock_us, ppm);
    expect_that(state_cycles[Search] == 0, "search rerun after the wake");
    expect_that(locked && lock_us <= 20.0, "no lock within 20 us of the wake");
    expect_that(locked && ppm <= HoldPpm && ppm >= -HoldPpm, "output off frequency");
    expect_that(fail_edges == 0, "cal_fail raised");
    end_case($sformatf("ring x %.2f in standby, aux %0d -> %0d, fine %0d, first Acquire %0d cycles, lock %.2f us after the wake, %.1f ppm",
                       factor, old_aux, aux, fine, acquire_longest, lock_us, ppm));
  endtask

  // Drift in Track within the span of fine code and aux: lock holds
  task automatic case_drift(input real total, input int cycles);
    bit reached, locked, held;
    int aux_low, aux_high, fine_low, fine_high, largest;
    real start_scale, lock_us, ppm;
    string after;
    begin_case(case_name);
    power_up();
    reach(Track, 50, reached);
    expect_that(reached, "no lock before the drift");
    clear_counts();
    start_scale = u_dco.scale;
    aux_low = 15;
    aux_high = 0;
    fine_low = 127;
    fine_high = 0;
    largest = 0;
    held = 1'b1;
    for (int k = 1; k <= cycles; k++) begin
      tick();
      u_dco.set_scale(start_scale * (1.0 + total * real'(k) / real'(cycles)));
      held = held && lock;
      if (int'(aux) < aux_low)   aux_low = int'(aux);
      if (int'(aux) > aux_high)  aux_high = int'(aux);
      if (int'(fine) < fine_low)  fine_low = int'(fine);
      if (int'(fine) > fine_high) fine_high = int'(fine);
      if (e > largest)  largest = int'(e);
      if (-e > largest) largest = -int'(e);
    end
    await_lock(0.0, 0, locked, lock_us, ppm);
    expect_that(held && locked, "lock lost in the drift");
    expect_that(state_cycles[Search] == 0, "search rerun in the drift");
    expect_that(locked && ppm <= HoldPpm && ppm >= -HoldPpm, "output off frequency");
    after = "no lock after";
    if (locked) after = $sformatf("%.1f ppm after", ppm);
    end_case($sformatf("ring %+.1f %% over %0d cycles, fine %0d to %0d, aux %0d to %0d, largest e %0d, %s",
                       100.0 * total, cycles, fine_low, fine_high, aux_low, aux_high, largest, after));
  endtask

  // trim accuracy: KP G from the trimmed KP and the plant's own G
  task automatic case_trim();
    bit reached;
    real measured, kp, truth;
    begin_case(case_name);
    power_up();
    await_state(Trim, LockCycles, reached);
    expect_that(reached, "no trim");
    reached = 1'b0;
    for (int k = 0; k < 400 && !reached; k++) begin
      tick();
      reached = (state != 3'(Trim));
    end
    truth = true_gain();
    read_gains(measured, kp);
    expect_that(reached && state == 3'(Track), "trim did not end in Track");
    expect_that(kp * truth >= TrimLow && kp * truth <= TrimHigh,
                $sformatf("KP G %.4f outside %.3f to %.3f", kp * truth, TrimLow, TrimHigh));
    end_case($sformatf("band %0d fine %0d, %s", band, fine, gain_figures(measured, kp, truth)));
  endtask

  // A prescaler that misdivides below the map's top: the loop locks on
  // frequency or raises cal_fail, and never reports lock elsewhere.
  task automatic case_prescaler_low();
    bit locked, failed;
    real lock_us, ppm;
    string outcome;
    begin_case(case_name);
    power_up();
    failed = 1'b0;
    locked = 1'b0;
    for (int k = 0; k < LockCycles + Slack && !failed && !lock; k++) begin
      tick();
      failed = cal_fail;
    end
    if (lock) begin
      await_lock(ReleaseNs, LockCycles + Slack, locked, lock_us, ppm);
      expect_that(locked && ppm <= HoldPpm && ppm >= -HoldPpm, "lock reported off frequency");
    end
    expect_that(locked || failed, "neither lock nor cal_fail");
    expect_that(u_prescaler.misdivisions > 0, "the prescaler never misdivided, so the case proves nothing");
    outcome = "neither lock nor cal_fail";
    if (failed) outcome = "cal_fail";
    if (locked) outcome = $sformatf("lock %.2f us, %.1f ppm", lock_us, ppm);
    end_case($sformatf("%s, band %0d fine %0d, misdivisions %0d", outcome, band, fine, u_prescaler.misdivisions));
  endtask

  // Unknown outputs in reset and after it, with every register read, and a
  // reset asserted between edges while the search runs
  task automatic read_all(output int unknown_reads);
    unknown_reads = 0;
    for (int address = 0; address < 16; address++) begin
      reg_addr = 4'(address);
      #0.01;
      if ((^reg_rdata) === 1'bx) unknown_reads++;
    end
    reg_addr = 4'(AddrStatus);
  endtask

  int unknown_reads_total;

  task automatic expect_reset_values(input string when);
    int unknown_reads;
    read_all(unknown_reads);
    unknown_reads_total += unknown_reads;
    expect_that(outputs_known() && unknown_reads == 0, $sformatf("unknown output %s", when));
    if (TestMode != 0) begin
      expect_that(state == 3'(Track) && band == 5'(BandPreset) && fine == 7'(FinePreset) && div_rst && !lock && !cal_fail,
                  $sformatf("test-mode presets wrong %s", when));
    end else begin
      expect_that(state == 3'(StartUp) && band == 5'd15 && fine == 7'd64 && aux == 4'd8 && div_rst && dco_en &&
                  !lock && !cal_fail && !dcc_en && e == 7'sd0,
                  $sformatf("reset values wrong %s: state %0d band %0d fine %0d aux %0d", when, state, band, fine, aux));
    end
  endtask

  task automatic case_reset();
    bit reached, locked;
    real lock_us, ppm, second_reset_ns;
    begin_case(case_name);
    unknown_reads_total = 0;
    reg_addr = 4'(AddrStatus);
    reg_wdata = '0;
    reg_we = 1'b0;
    rst_n = 1'b0;
    #1;
    watching = 1'b1;
    expect_reset_values("1 ns into reset");
    #(ReleaseNs - 1.0);
    rst_n = 1'b1;
    if (TestMode != 0) begin
      await_lock(ReleaseNs, 200, locked, lock_us, ppm);
      expect_that(locked, "test mode did not lock");
      end_case($sformatf("test mode, band %0d fine %0d, lock %.2f us, %.1f ppm, %0d unknown register reads in reset", band,
                         fine, lock_us, ppm, unknown_reads_total));
    end else begin
      await_state(Search, 100, reached);
      ticks(150);
      @(negedge ckr);
      #3.3;
      second_reset_ns = now_ns();
      rst_n = 1'b0;
      #1;
      expect_reset_values("1 ns into a reset in the search");
      ticks(3);
      expect_reset_values("three edges into the reset");
      rst_n = 1'b1;
      await_state(Search, 100, reached);
      ticks(20);
      expect_that(reached, "no search after the second reset");
      end_case($sformatf("reset at 0 ns and again at %.1f ns in the search, %0d unknown outputs, %0d unknown register reads",
                         second_reset_ns, unknown_count - unknown_before, unknown_reads_total));
    end
  endtask

  // Aux watch. Outside a search aux moves one unit a cycle, only toward the
  // side the fine code left the window on, and the integrator moves 16 codes
  // the other way in the same cycle. A change of the integrator plus 16 aux
  // beyond half a shift means the two moved apart.
  localparam real IntegratorSlack = 8.0;
  localparam int  FineLow  = 24;
  localparam int  FineHigh = 103;

  bit  aux_watching;
  int  aux_jumps, aux_wrong_way, integrator_breaks, aux_blocked, blocked_moves, aux_raises, aux_lowers;
  int  watched_aux, watched_fine, watched_state;
  real watched_integrator;

  function automatic real integrator_codes();
    return real'(u_logic.u_sequencer.u_filter.integ_q) / 65536.0;
  endfunction

  task automatic start_aux_watch();
    aux_jumps = 0;
    aux_wrong_way = 0;
    integrator_breaks = 0;
    aux_blocked = 0;
    blocked_moves = 0;
    aux_raises = 0;
    aux_lowers = 0;
    watched_aux = int'(aux);
    watched_fine = int'(fine);
    watched_state = int'(state);
    watched_integrator = integrator_codes();
    aux_watching = 1'b1;
  endtask

  always @(posedge ckr) begin
    #1;
    if (aux_watching && rst_n === 1'b1) begin
      int  step;
      real moved;
      bit  blocked;
      if ((watched_state == Acquire || watched_state == Track) && (state == 3'(Acquire) || state == 3'(Track))) begin
        step = int'(aux) - watched_aux;
        moved = integrator_codes() - watched_integrator + 16.0 * real'(step);
        blocked = (watched_aux == 15 && watched_fine > FineHigh) || (watched_aux == 0 && watched_fine < FineLow);
        if (step > 1 || step < -1) aux_jumps++;
        if (step == 1) begin
          aux_raises++;
          if (watched_fine <= FineHigh) aux_wrong_way++;
        end
        if (step == -1) begin
          aux_lowers++;
          if (watched_fine >= FineLow) aux_wrong_way++;
        end
        if (moved > IntegratorSlack || moved < -IntegratorSlack) integrator_breaks++;
        if (blocked) aux_blocked++;
        if (blocked && (moved > IntegratorSlack || moved < -IntegratorSlack)) blocked_moves++;
      end
      watched_aux = int'(aux);
      watched_fine = int'(fine);
      watched_state = int'(state);
      watched_integrator = integrator_codes();
    end
  end

  task automatic expect_aux_consistent();
    expect_that(aux_jumps == 0, $sformatf("aux jumped by more than one unit %0d times", aux_jumps));
    expect_that(aux_wrong_way == 0, $sformatf("aux moved with the fine code inside the window %0d times", aux_wrong_way));
    expect_that(blocked_moves == 0, $sformatf("integrator shifted %0d times with aux at its rail", blocked_moves));
    expect_that(integrator_breaks == 0, $sformatf("integrator and aux moved apart %0d times", integrator_breaks));
  endtask

  // drift figures
  localparam real DriftPerCycle  = 1.0e-4;
  localparam real BeyondLsb      = 0.5;
  localparam real BeyondShare    = 0.03;
  localparam real OutsideShare   = 0.03;
  localparam int  OutsideCycles  = 50;
  localparam int  LossFull       = 8;
  localparam int  LossRail       = 64;

  function automatic real target_hz();
    return real'(ratio_n()) * ReferenceHz;
  endfunction

  // Map scale that puts the target on one code of the present band
  function automatic real scale_at(input int at_band, input int at_fine, input int at_aux);
    return u_dco.scale * target_hz() / u_dco.code_hz(5'(at_band), 7'(at_fine), 4'(at_aux));
  endfunction

  function automatic int ramp_cycles(input real from_scale, input real to_scale);
    real span;
    span = $ln(to_scale / from_scale);
    if (span < 0.0) span = -span;
    return int'($ceil(span / DriftPerCycle));
  endfunction

  // Ramp the map's scale geometrically over some cycles, one step a cycle,
  // and tell whether lock held on every edge
  task automatic ramp(input real to_scale, input int cycles, output bit held);
    real from_scale;
    from_scale = u_dco.scale;
    held = 1'b1;
    for (int k = 1; k <= cycles; k++) begin
      tick();
      u_dco.set_scale(from_scale * $pow(to_scale / from_scale, real'(k) / real'(cycles)));
      held = held && lock;
    end
  endtask

  // Drift the ring past the span of fine code and aux, and watch loss of
  // lock fire. The rail count follows the loop's own code that the logic saw
  // on each edge, which is the one sampled a cycle earlier. The cycles with
  // the integrator at its clamp are counted too.
  task automatic drift_to_loss(input real to_scale, input int cycles, output int lost, output int lost_full,
                               output int lost_rail, output int lost_clamped, output int late, output real lost_ns);
    real from_scale;
    int  full_run, rail_run, clamped_run, seen_fine;
    from_scale = u_dco.scale;
    full_run = 0;
    rail_run = 0;
    clamped_run = 0;
    seen_fine = int'(u_logic.u_sequencer.u_filter.loop_code_o);
    lost = -1;
    lost_full = 0;
    lost_rail = 0;
    lost_clamped = 0;
    late = 0;
    lost_ns = -1.0;
    for (int k = 1; k <= cycles + 4 * LossRail && lost < 0; k++) begin
      tick();
      if (k <= cycles) u_dco.set_scale(from_scale * $pow(to_scale / from_scale, real'(k) / real'(cycles)));
      rail_run = (seen_fine == 0 || seen_fine == 127) ? rail_run + 1 : 0;
      full_run = (e == 8'sd66 || e == -8'sd34) ? full_run + 1 : 0;
      seen_fine = int'(u_logic.u_sequencer.u_filter.loop_code_o);
      if (!lock) begin
        lost = k;
        lost_full = full_run;
        lost_rail = rail_run;
        lost_clamped = clamped_run;
        lost_ns = now_ns() - 1.0;
      end else if (full_run >= LossFull || rail_run >= LossRail) begin
        late++;
      end
      clamped_run = (&u_logic.u_sequencer.u_filter.integ_q || u_logic.u_sequencer.u_filter.integ_q == '0) ?
                    clamped_run + 1 : 0;
    end
  endtask

  // Drift in Track that takes aux to its rail with the fine code still inside
  // its span, then half a fine LSB past that span, where loss of lock reruns
  // the search, and then past the map's end, where no band can reach and the
  // search fails. Direction +1 slows the ring, so aux rises.
  task automatic case_aux_track(input int direction);
    bit  reached, locked, held, valid, ok;
    int  code, cause, edge_fine, edge_aux, end_fine, old_band, relock_band, lost, lost_full, lost_rail, lost_clamped;
    int  late;
    int  fine_low, fine_high, held_band, held_fine, moved;
    real edge_scale, beyond_scale, outside_scale, lsb_share, lock_us, ppm, lost_ns, relock_us, relock_ppm;
    string near, outcome;
    begin_case(case_name);
    power_up();
    reach(Track, 50, reached);
    expect_that(reached, "no lock before the drift");
    old_band = int'(band);

    // Drift up to fine 112 or 16 with aux at its rail. Both sit outside
    // 24 to 103, so aux keeps asking for a step it can't take.
    edge_fine = (direction > 0) ? 112 : 16;
    edge_aux = (direction > 0) ? 15 : 0;
    edge_scale = scale_at(old_band, edge_fine, edge_aux);
    clear_counts();
    start_aux_watch();
    ramp(edge_scale, ramp_cycles(u_dco.scale, edge_scale), held);
    fine_low = int'(fine);
    fine_high = int'(fine);
    for (int k = 0; k < HoldCycles; k++) begin
      tick();
      held = held && lock;
      if (int'(fine) < fine_low)  fine_low = int'(fine);
      if (int'(fine) > fine_high) fine_high = int'(fine);
    end
    await_lock(0.0, 0, locked, lock_us, ppm);
    read_status(code, valid, cause);
    expect_that(held && locked, "lock lost inside the span");
    expect_that(state_cycles[Search] == 0, "search rerun inside the span");
    expect_that(int'(aux) == edge_aux, $sformatf("aux %0d at the span's edge, not %0d", aux, edge_aux));
    expect_that(aux_blocked > 0, "aux never held at its rail");
    expect_that(valid, "flag cleared inside the span");
    expect_that(locked && ppm <= HoldPpm && ppm >= -HoldPpm, "output off frequency at the span's edge");
    expect_aux_consistent();
    outcome = $sformatf("ring x %.4f: aux %0d after %0d steps up and %0d down, fine %0d to %0d, %0d cycles against the rail, %.1f ppm",
                        edge_scale, aux, aux_raises, aux_lowers, fine_low, fine_high, aux_blocked, ppm);

    // past the span
    end_fine = (direction > 0) ? 127 : 0;
    lsb_share = (u_dco.code_hz(band, 7'd127, aux) - u_dco.code_hz(band, 7'd126, aux)) /
                u_dco.code_hz(band, 7'(end_fine), aux);
    beyond_scale = scale_at(old_band, end_fine, edge_aux) * (1.0 - real'(direction) * BeyondLsb * lsb_share);
    clear_counts();
    start_aux_watch();
    drift_to_loss(beyond_scale, ramp_cycles(u_dco.scale, beyond_scale), lost, lost_full, lost_rail, lost_clamped, late,
                  lost_ns);
    expect_that(lost > 0, "lock held past the span");
    expect_that(lost < 0 || lost_full >= LossFull || lost_rail >= LossRail,
                $sformatf("lock dropped after %0d full-scale and %0d rail cycles", lost_full, lost_rail));
    expect_that(late == 0, $sformatf("loss of lock came %0d cycles late", late));
    ticks(2);
    read_status(code, valid, cause);
    expect_that(!valid, "flag set after the loss");
    expect_that(state == 3'(Search) && aux == 4'd8 && fine == 7'd64, "search did not start from fine 64 and aux 8");
    await_lock(lost_ns, LockCycles + Slack, locked, relock_us, relock_ppm);
    relock_band = int'(band);
    nearer_band(ok, near);
    expect_that(locked && relock_us <= 20.0, "no relock within 20 us of the loss");
    expect_that(locked && relock_ppm <= HoldPpm && relock_ppm >= -HoldPpm, "relocked off frequency");
    expect_that((direction > 0) ? relock_band < old_band : relock_band > old_band, "relocked in a band on the wrong side");
    expect_that(ok, "search kept the farther band");
    expect_that(fail_edges == 0, "cal_fail raised past the span");
    expect_aux_consistent();
    outcome = {outcome, $sformatf("; x %.4f: lock dropped %0d cycles in (%0d full-scale, %0d at the rail, integrator clamped for %0d), relock %.2f us, %.1f ppm, band %0d -> %0d",
                                  beyond_scale, lost, lost_full, lost_rail, lost_clamped, relock_us, relock_ppm, old_band,
                                  relock_band)};

    // past the map's end
    if (direction > 0) outside_scale = scale_at(0, 64, 8) * (1.0 - OutsideShare);
    else               outside_scale = scale_at(31, 64, 8) * (1.0 + OutsideShare);
    clear_counts();
    ramp(outside_scale, OutsideCycles, held);
    await_state(Failed, 2 * LockCycles, reached);
    read_status(code, valid, cause);
    held_band = int'(band);
    held_fine = int'(fine);
    moved = 0;
    for (int k = 0; k < HoldCycles; k++) begin
      tick();
      if (int'(band) != held_band || int'(fine) != held_fine) moved++;
    end
    expect_that(reached && cal_fail, "no cal_fail past the map's end");
    expect_that(cause == CauseSearch, $sformatf("cause %0d past the map's end, not %0d", cause, CauseSearch));
    expect_that(!valid && !lock, "flag or lock set with cal_fail");
    expect_that((direction > 0) ? (held_band == 0 && held_fine == 127) : (held_band == 31 && held_fine == 0),
                $sformatf("band %0d fine %0d held past the map's end", held_band, held_fine));
    expect_that(moved == 0, "codes moved after the failure");
    end_case({outcome, $sformatf("; x %.4f: cal_fail cause %0d with band %0d fine %0d", outside_scale, cause, held_band,
                                 held_fine)});
  endtask

  // The same in standby: a drift that the wake's Acquire follows with aux at
  // its rail, then one past the span, after which Acquire hands over to the
  // search and the loop locks in another band
  task automatic case_aux_wake(input int direction);
    bit  reached, locked, valid, ok, searched;
    int  code, cause, edge_fine, edge_aux, old_band, old_aux, first_acquire, search_valid;
    real edge_scale, beyond_scale, event_ns, lock_us, ppm, relock_us, relock_ppm;
    string near, outcome;
    begin_case(case_name);
    power_up();
    reach(Track, 20, reached);
    expect_that(reached, "no lock before standby");
    old_band = int'(band);
    old_aux = int'(aux);

    // within the span
    edge_fine = (direction > 0) ? 112 : 16;
    edge_aux = (direction > 0) ? 15 : 0;
    edge_scale = scale_at(old_band, edge_fine, edge_aux);
    set_control(1'b1, ratio_field);
    ticks(10);
    u_dco.set_scale(edge_scale);
    ticks(10);
    clear_counts();
    start_aux_watch();
    set_control(1'b0, ratio_field);
    event_ns = now_ns() - 1.0;
    await_lock(event_ns, LockCycles + Slack, locked, lock_us, ppm);
    first_acquire = acquire_longest;
    read_status(code, valid, cause);
    expect_that(state_cycles[Search] == 0, "search rerun after a wake inside the span");
    expect_that(locked && lock_us <= 20.0, "no lock within 20 us of the wake");
    expect_that(locked && ppm <= HoldPpm && ppm >= -HoldPpm, "output off frequency");
    expect_that(acquire_longest <= AcquireMax + 2, $sformatf("Acquire ran %0d cycles", acquire_longest));
    expect_that(int'(aux) == edge_aux, $sformatf("aux %0d after the wake, not %0d", aux, edge_aux));
    expect_that(aux_blocked > 0, "aux never held at its rail");
    expect_that(valid, "flag cleared inside the span");
    expect_that(fail_edges == 0, "cal_fail raised inside the span");
    expect_aux_consistent();
    outcome = $sformatf("ring x %.4f in standby: aux %0d -> %0d in %0d steps, fine %0d, %0d cycles against the rail, Acquire %0d cycles, lock %.2f us, %.1f ppm",
                        edge_scale, old_aux, aux, aux_raises + aux_lowers, fine, aux_blocked, first_acquire, lock_us,
                        ppm);

    // past the span
    beyond_scale = edge_scale * (1.0 - real'(direction) * BeyondShare);
    set_control(1'b1, ratio_field);
    ticks(10);
    u_dco.set_scale(beyond_scale);
    ticks(10);
    clear_counts();
    start_aux_watch();
    set_control(1'b0, ratio_field);
    event_ns = now_ns() - 1.0;
    await_state(Search, LockCycles, searched);
    read_status(code, valid, cause);
    search_valid = valid;
    await_lock(event_ns, LockCycles + Slack, locked, relock_us, relock_ppm);
    nearer_band(ok, near);
    expect_that(searched && state_entries[Acquire] >= 2, "Acquire did not hand over to the search");
    expect_that(search_valid == 0, "flag set in the search");
    expect_that(acquire_longest <= AcquireMax + 2, $sformatf("Acquire ran %0d cycles", acquire_longest));
    expect_that(locked && relock_us <= 20.0, "no lock within 20 us of the wake");
    expect_that(locked && relock_ppm <= HoldPpm && relock_ppm >= -HoldPpm, "relocked off frequency");
    expect_that((direction > 0) ? int'(band) < old_band : int'(band) > old_band, "relocked in a band on the wrong side");
    expect_that(ok, "search kept the farther band");
    expect_that(fail_edges == 0, "cal_fail raised");
    expect_aux_consistent();
    end_case({outcome, $sformatf("; x %.4f: first Acquire %0d cycles, lock %.2f us after the wake, %.1f ppm, band %0d -> %0d",
                                 beyond_scale, acquire_longest, relock_us, relock_ppm, old_band, band)});
  endtask

  // A prescaler whose top lies inside the map at ff. The search's probes stay
  // below it, so the search finds the nearer band and the loop locks. Band 0
  // at fine 127 in test mode then shows the prescaler misdividing.
  bit  probe_watching;
  real probe_highest_hz;

  always @(posedge ckr) begin
    #1;
    if (probe_watching && state == 3'(Search) && u_logic.u_sequencer.search_counting) begin
      if (u_dco.frequency_now() > probe_highest_hz) probe_highest_hz = u_dco.frequency_now();
    end
  end

  task automatic case_prescaler_ff();
    bit  locked, ok;
    real lock_us, ppm;
    int  misdivisions;
    string near;
    begin_case(case_name);
    probe_watching = 1'b1;
    probe_highest_hz = 0.0;
    power_up();
    await_lock(ReleaseNs, LockCycles + Slack, locked, lock_us, ppm);
    nearer_band(ok, near);
    misdivisions = u_prescaler.misdivisions;
    expect_that(PrescalerTopHz < u_dco.code_hz(5'd0, 7'd127, 4'd8), "the prescaler's top lies above the map");
    expect_that(locked && lock_us <= 20.0, "no lock within 20 us");
    expect_that(locked && ppm <= HoldPpm && ppm >= -HoldPpm, "output off frequency");
    expect_that(fail_edges == 0, "cal_fail raised");
    expect_that(ok, "search kept the farther band");
    expect_that(misdivisions == 0, "prescaler misdivided before lock");
    expect_that(probe_highest_hz > 0.0 && probe_highest_hz < PrescalerTopHz, "a search probe ran above the top");
    write_register(AddrBand, 0);
    write_register(AddrFine, 127);
    write_register(AddrControl, TestBit | ratio_field);
    ticks(10);
    expect_that(u_prescaler.misdivisions > misdivisions, "no misdivision at band 0 fine 127");
    end_case($sformatf("top %.3f GHz, map top %.3f GHz, fastest probe %.4f GHz, lock %.2f us, %.1f ppm, %s, misdivisions %0d before lock and %0d at band 0 fine 127",
                       PrescalerTopHz * 1.0e-9, u_dco.code_hz(5'd0, 7'd127, 4'd8) * 1.0e-9, probe_highest_hz * 1.0e-9,
                       lock_us, ppm, near, misdivisions, u_prescaler.misdivisions - misdivisions));
  endtask

  // Reset values, read once in the power-up reset: every register, every
  // output and the integrator. A later reset must give the same.
  localparam int FullSearchCycles = 410;

  logic [7:0]  reset_registers [16];
  logic [36:0] reset_outputs;
  logic [22:0] reset_integrator;

  function automatic logic [36:0] output_word();
    return {band, fine, aux, mc, div_d, div_rst, dco_en, dco_boost, dcc_en, dith, lock, cal_fail, state, e};
  endfunction

  task automatic power_up_recorded();
    hold_reset();
    for (int address = 0; address < 16; address++) begin
      reg_addr = 4'(address);
      #0.01;
      reset_registers[address] = reg_rdata;
    end
    reg_addr = 4'(AddrStatus);
    reset_outputs = output_word();
    reset_integrator = u_logic.u_sequencer.u_filter.integ_q;
    #(ReleaseNs - now_ns());
    rst_n = 1'b1;
  endtask

  task automatic expect_power_up_values(input string when);
    int differing;
    differing = 0;
    for (int address = 0; address < 16; address++) begin
      reg_addr = 4'(address);
      #0.01;
      if (reg_rdata !== reset_registers[address]) differing++;
    end
    reg_addr = 4'(AddrStatus);
    expect_that(differing == 0, $sformatf("%0d registers differ from power-up %s", differing, when));
    expect_that(output_word() === reset_outputs, $sformatf("outputs differ from power-up %s", when));
    expect_that(u_logic.u_sequencer.u_filter.integ_q === reset_integrator,
                $sformatf("integrator differs from power-up %s", when));
    expect_that(reset_registers[AddrStatus][5] === 1'b0 && !u_logic.u_sequencer.cal_valid_o,
                $sformatf("flag set %s", when));
    expect_reset_values(when);
  endtask

  // Assert reset some time after a falling reference edge, check the values
  // at once and after the hold, and release it mid-cycle. A hold of zero
  // cycles makes a pulse of a few nanoseconds.
  task automatic apply_reset(input real offset_ns, input int hold, output real release_ns);
    @(negedge ckr);
    #(offset_ns);
    rst_n = 1'b0;
    #1;
    expect_power_up_values("1 ns into the reset");
    if (hold > 0) begin
      ticks(hold);
      expect_power_up_values($sformatf("%0d edges into the reset", hold));
      #(PeriodNs / 2.0 + 2.7);
    end else begin
      #2.0;
    end
    rst_n = 1'b1;
    release_ns = now_ns();
    ratio_field = Ratio;
    clear_counts();
  endtask

  // The loop after a reset locks as from power-up: a full search, lock within
  // 20 us of the release on the nearer band, and no cal_fail.
  task automatic expect_lock_from_reset(input real release_ns, output string figures);
    bit  locked, ok;
    real lock_us, ppm;
    string near;
    await_lock(release_ns, LockCycles + Slack, locked, lock_us, ppm);
    nearer_band(ok, near);
    expect_that(locked && lock_us <= 20.0, "no lock within 20 us of the release");
    expect_that(locked && ppm <= HoldPpm && ppm >= -HoldPpm, "output off frequency after the reset");
    expect_that(state_cycles[Search] >= FullSearchCycles,
                $sformatf("search of %0d cycles after the reset, not a full one", state_cycles[Search]));
    expect_that(ok, "search kept the farther band after the reset");
    expect_that(fail_edges == 0, "cal_fail raised after the reset");
    figures = $sformatf("N %0d, lock %.2f us after the release, %.1f ppm, band %0d fine %0d, %0d search cycles", ratio_n(),
                        lock_us, ppm, band, fine, state_cycles[Search]);
  endtask

  function automatic string state_name(input int number);
    case (number)
      StartUp: return "start-up";
      Search:  return "Search";
      Acquire: return "Acquire";
      Trim:    return "Trim";
      Track:   return "Track";
      Failed:  return "cal_fail";
      default: return $sformatf("state %0d", number);
    endcase
  endfunction

  function automatic string hold_name(input int hold);
    if (hold == 0) return "a pulse of 3 ns";
    if (hold == 1) return "1 rising edge";
    return $sformatf("%0d rising edges", hold);
  endfunction

  // reset in one state
  task automatic case_reset_in(input int in_state, input int into, input real offset_ns, input int hold);
    bit  reached;
    real release_ns;
    string figures;
    begin_case(case_name);
    power_up_recorded();
    reach(in_state, into, reached);
    expect_that(reached, $sformatf("state %0d not reached", in_state));
    apply_reset(offset_ns, hold, release_ns);
    expect_lock_from_reset(release_ns, figures);
    end_case($sformatf("reset %0d cycles into %s for %s, %s", into, state_name(in_state), hold_name(hold), figures));
  endtask

  // reset in standby, entered from Track
  task automatic case_reset_standby();
    bit  reached;
    real release_ns;
    string figures;
    begin_case(case_name);
    power_up_recorded();
    reach(Track, 20, reached);
    expect_that(reached, "no lock before standby");
    set_control(1'b1, ratio_field);
    ticks(20);
    expect_that(!dco_en && div_rst, "standby did not take effect");
    apply_reset(7.9, 3, release_ns);
    expect_lock_from_reset(release_ns, figures);
    end_case({"reset in standby, ", figures});
  endtask

  // reset while cal_fail is held, after the ring has come back into the map
  task automatic case_reset_cal_fail(input real factor);
    bit  reached, valid;
    int  code, cause;
    real release_ns;
    string figures;
    begin_case(case_name);
    power_up_recorded();
    await_state(Failed, 2 * LockCycles, reached);
    read_status(code, valid, cause);
    expect_that(reached && cal_fail && cause == CauseSearch, "no cal_fail before the reset");
    ticks(20);
    u_dco.set_scale(u_dco.scale / factor);
    ticks(5);
    apply_reset(11.3, 2, release_ns);
    expect_lock_from_reset(release_ns, figures);
    end_case($sformatf("reset with cal_fail held (cause %0d) and the ring moved by 1 / %.2f, %s", cause, factor, figures));
  endtask

  // A ratio written in standby, then reset: the reset ratio stands and the
  // loop locks from a full search
  task automatic case_reset_ratio_standby(input int new_field);
    bit  reached, valid;
    int  code, cause;
    real release_ns;
    string figures;
    begin_case(case_name);
    power_up_recorded();
    reach(Track, 20, reached);
    expect_that(reached, "no lock before standby");
    set_control(1'b1, ratio_field);
    ticks(10);
    set_control(1'b1, new_field);
    ticks(2);
    read_status(code, valid, cause);
    expect_that(!valid, "flag still set after the ratio write in standby");
    apply_reset(4.1, 3, release_ns);
    expect_lock_from_reset(release_ns, figures);
    end_case($sformatf("ratio field %0d written in standby, then reset, %s", new_field, figures));
  endtask

  // reset during a wake-up, in its start-up or in its Acquire
  task automatic case_reset_wake(input int in_state, input int into);
    bit  reached;
    real release_ns;
    string figures;
    begin_case(case_name);
    power_up_recorded();
    reach(Track, 20, reached);
    expect_that(reached, "no lock before standby");
    set_control(1'b1, ratio_field);
    ticks(20);
    set_control(1'b0, ratio_field);
    await_state(in_state, 50, reached);
    expect_that(reached, $sformatf("wake did not reach state %0d", in_state));
    ticks(into);
    expect_that(int'(state) == in_state, $sformatf("wake left state %0d early", in_state));
    apply_reset(15.2, 1, release_ns);
    expect_lock_from_reset(release_ns, figures);
    end_case($sformatf("reset %0d cycles into the %s of a wake, %s", into, state_name(in_state), figures));
  endtask

  // A ratio written in Track, then reset in the short search it starts
  task automatic case_reset_ratio_search(input int new_field, input int into);
    bit  reached;
    real release_ns;
    string figures;
    begin_case(case_name);
    power_up_recorded();
    reach(Track, 20, reached);
    expect_that(reached, "no lock before the ratio write");
    set_control(1'b0, new_field);
    tick();
    expect_that(state == 3'(Search), "no search after the ratio write");
    ticks(into);
    expect_that(state == 3'(Search), "search ended before the reset");
    apply_reset(9.6, 0, release_ns);
    expect_lock_from_reset(release_ns, figures);
    end_case($sformatf("ratio field %0d written in Track, reset %0d cycles into its search for %s, %s", new_field, into,
                       hold_name(0), figures));
  endtask

  // Standby during the trim, then a ratio change and the wake, which locks
  // at the new N, and then a reset, which goes back to the reset ratio
  task automatic case_reset_trim_standby_ratio(input int new_field, input int into);
    bit  reached, valid, locked;
    int  code, cause;
    real event_ns, lock_us, ppm, release_ns;
    string figures;
    begin_case(case_name);
    power_up_recorded();
    reach(Trim, into, reached);
    expect_that(reached, "trim not reached");
    set_control(1'b1, ratio_field);
    ticks(10);
    set_control(1'b1, new_field);
    ticks(10);
    read_status(code, valid, cause);
    expect_that(!valid && int'(state) == Trim, "flag set or trim left in standby");
    clear_counts();
    set_control(1'b0, new_field);
    event_ns = now_ns() - 1.0;
    await_lock(event_ns, LockCycles + Slack, locked, lock_us, ppm);
    expect_that(locked && lock_us <= 20.0, "no lock within 20 us of the wake");
    expect_that(locked && ppm <= HoldPpm && ppm >= -HoldPpm, "output off frequency at the new N");
    expect_that(state_cycles[Search] > 0, "wake did not search");
    ticks(30);
    apply_reset(2.2, 4, release_ns);
    expect_lock_from_reset(release_ns, figures);
    end_case($sformatf("standby %0d cycles into the trim, ratio field %0d, N %0d locked %.2f us after the wake; then reset, %s",
                       into, new_field, 20 + new_field, lock_us, figures));
  endtask

  // dispatch
  initial begin
    string name;
    int    into;
    int    new_field;
    real   factor;
    watching = 1'b0;
    unknown_count = 0;
    lock_with_fail = 0;
    lock_outside_track = 0;
    dcc_without_lock = 0;
    previous_state = -1;
    previous_lock = 1'b0;
    invert_kicks = 1'b0;
    aux_watching = 1'b0;
    probe_watching = 1'b0;
    kick_applied = '0;
    first_edge_armed = 1'b0;
    first_edge_ns = 0.0;
    first_pair_pending = 1'b0;
    first_pair_ns = 0.0;
    ratio_field = Ratio;
    if (!$value$plusargs("case=%s", name)) $fatal(1, "vettra_logic_bench: +case=NAME missing");
    if (!$value$plusargs("into=%d", into)) into = 0;
    if (!$value$plusargs("factor=%f", factor)) factor = 1.0;
    if (!$value$plusargs("new_ratio=%d", new_field)) new_field = 0;
    case_name = name;

    if (name.substr(0, 4) == "lock_")              case_lock();
    else if (name.substr(0, 5) == "trim_g")        case_trim();
    else if (name == "search_fast")                case_cal_fail(CauseSearch, LockCycles, 31, 0);
    else if (name == "search_slow")                case_search_slow();
    else if (name == "reruns" || name == "gap")    case_cal_fail(CauseReruns, 4 * LockCycles, -1, -1);
    else if (name == "g_low" || name == "g_high")  case_cal_fail(CauseTrim, 2 * LockCycles, -1, -1);
    else if (name == "trim_negative")              case_trim_negative();
    else if (name == "standby_startup")            case_standby(StartUp, into);
    else if (name == "standby_search")             case_standby(Search, into);
    else if (name == "standby_acquire")            case_standby(Acquire, into);
    else if (name == "standby_trim")               case_standby(Trim, into);
    else if (name == "standby_track")              case_standby(Track, into);
    else if (name == "standby_offsets")            case_standby_offsets();
    else if (name == "ratio_startup")              case_ratio(StartUp, into, new_field);
    else if (name == "ratio_search")               case_ratio(Search, into, new_field);
    else if (name == "ratio_acquire")              case_ratio(Acquire, into, new_field);
    else if (name == "ratio_trim")                 case_ratio(Trim, into, new_field);
    else if (name.substr(0, 10) == "ratio_track") case_ratio(Track, into, new_field);
    else if (name == "ratio_standby")              case_ratio(-1, into, new_field);
    else if (name == "loss")                       case_loss();
    else if (name == "dither")                     case_dither();
    else if (name == "prescaler_low")              case_prescaler_low();
    else if (name == "wake_drifted")               case_wake_drifted(factor);
    else if (name == "wake_followed")              case_wake_followed(factor);
    else if (name == "drift")                      case_drift(factor - 1.0, into);
    else if (name == "reset" || name == "reset_test_mode") case_reset();
    else if (name == "aux_high_track")             case_aux_track(1);
    else if (name == "aux_low_track")              case_aux_track(-1);
    else if (name == "aux_high_wake")              case_aux_wake(1);
    else if (name == "aux_low_wake")               case_aux_wake(-1);
    else if (name == "prescaler_misdivide_ff")     case_prescaler_ff();
    else if (name == "reset_startup")              case_reset_in(StartUp, into, 3.3, 3);
    else if (name == "reset_search")               case_reset_in(Search, into, 6.8, 2);
    else if (name == "reset_acquire")              case_reset_in(Acquire, into, 0.6, 1);
    else if (name == "reset_trim")                 case_reset_in(Trim, into, 13.1, 3);
    else if (name == "reset_track")                case_reset_in(Track, into, 18.4, 0);
    else if (name == "reset_standby")              case_reset_standby();
    else if (name == "reset_cal_fail")             case_reset_cal_fail(factor);
    else if (name == "reset_ratio_standby")        case_reset_ratio_standby(new_field);
    else if (name == "reset_wake_startup")         case_reset_wake(StartUp, into);
    else if (name == "reset_wake_acquire")         case_reset_wake(Acquire, into);
    else if (name == "reset_ratio_search")         case_reset_ratio_search(new_field, into);
    else if (name == "reset_trim_standby_ratio")   case_reset_trim_standby_ratio(new_field, into);
    else $fatal(1, "vettra_logic_bench: unknown case %s", name);
    $finish(0);
  end

endmodule
