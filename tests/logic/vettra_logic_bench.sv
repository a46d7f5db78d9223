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
  localparam int AddrStatus   = 4'h8;
  localparam int AddrGainLow  = 4'hC;
  localparam int AddrGainHigh = 4'hD;
  localparam int AddrKp       = 4'hE;
  localparam int StandbyBit   = 8'h04;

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
  logic signed [6:0] e;

  // plant
  vettra_model_reference #(
    .PeriodNs    (PeriodNs),
    .FirstEdgeNs (5.0)
  ) u_reference (
    .ref_o   (ref_in),
    .edges_o (reference_edges)
  );

  assign #(RefbufDelayS * 1.0e9) ckr = ref_in;

  vettra_model_dco u_dco (
    .rst_ni (rst_n),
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
    return (^{reg_rdata, band, fine, aux, mc, div_d, div_rst, dco_en, dco_boost, dcc_en, lock, cal_fail,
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

  task automatic power_up();
    reg_addr = 4'(AddrStatus);
    reg_wdata = '0;
    reg_we = 1'b0;
    rst_n = 1'b0;
    #1;
    watching = 1'b1;
    look("reset");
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
    else if (name == "prescaler_low")              case_prescaler_low();
    else if (name == "wake_drifted")               case_wake_drifted(factor);
    else if (name == "wake_followed")              case_wake_followed(factor);
    else if (name == "drift")                      case_drift(factor - 1.0, into);
    else if (name == "reset" || name == "reset_test_mode") case_reset();
    else $fatal(1, "vettra_logic_bench: unknown case %s", name);
    $finish(0);
  end

endmodule
