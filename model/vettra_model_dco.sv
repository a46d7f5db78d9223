// Vettra DCO model
`timescale 1ns / 1fs

module vettra_model_dco (
  input  logic       rst_ni,
  input  logic       en_i,
  input  logic [4:0] band_i,
  input  logic [6:0] fine_i,
  input  logic [3:0] aux_i,
  output logic       ckv_o
);

  import vettra_fit::*;

  // After a code step the frequency leaves its target by two decaying
  // exponentials, the lag and the slow settling.
  localparam int Lag = 0;
  localparam int Slow = 1;
  localparam int Terms = 2;
  localparam real NegligibleCycles = 1.0e-7;

  // start profiles
  localparam int None = -1;
  localparam int Cold = 0;
  localparam int Wake = 1;

  real scale;
  real target_hz;
  real deviation_hz [0:Terms-1];
  real time_constant_s [0:Terms-1];
  real base_s;
  real base_cycles;
  real planned_s;
  real half_cycles;
  bit  running;
  int  plan;
  int  fired;
  int  profile;
  int  profile_point;
  real profile_origin_s;
  int  start_request;
  int  pending_profile;
  real half_jitter_s;
  real edge_jitter_s;
  int  jitter_seed;

  // Device noise from the fit, on with +noise=1. The frequency noise has the
  // one-sided PSD S_f(df) = DcoWhiteHz2 + sum over the fit's corners f_k of
  //   L_k(df) (s_k^2 + t_k^2 / (1 + (df / f_k)^2))
  //   L_k(df) = (2 / (pi f_k)) / (1 + (df / f_k)^2)
  // with s_k^2 and t_k^2 the levels of the first- and second-order sources.
  localparam int  FlickerSources = DcoSources;
  localparam real NominalHalfS = 0.5e-9;
  localparam real Pi = 3.141592653589793;

  bit  noise_on;
  int  white_seed;
  int  flicker_seed [FlickerSources];
  real flicker_corner_hz [FlickerSources];
  real flicker_variance_hz2 [FlickerSources];
  int  flicker_stride [FlickerSources];
  real flicker_source_hz [FlickerSources];
  real flicker_rho [FlickerSources];
  real flicker_gain_hz [FlickerSources];
  int  filtered_seed [FlickerSources];
  real filtered_variance_hz2 [FlickerSources];
  real filtered_input_hz [FlickerSources];
  real filtered_source_hz [FlickerSources];
  real filtered_gain_hz [FlickerSources];
  real flicker_hz;
  real flicker_edge_s;
  real white_edge_s;
  real noise_target_hz;
  int  noise_count;
  int  noise_steps;
  int  noise_seed;

  // map position of a fine code, from the measured bit weights
  function automatic real dac_hz(input logic [6:0] fine);
    real sum;
    sum = 0.0;
    for (int bit_index = 0; bit_index < 7; bit_index++) begin
      if (fine[bit_index]) sum += fine_bit_hz(bit_index);
    end
    return sum;
  endfunction

  // Frequency at one code, quadratic in the DAC through the band's three
  // points. A band measured at fine 64 alone serves only the search's code.
  function automatic real code_hz(input logic [4:0] band, input logic [6:0] fine, input logic [3:0] aux);
    real x, x_mid, x_top, low, mid, top, span, reference_span;
    if (fine == 7'd64 && aux == 4'd8) return scale * band_hz(band, 1);
    x      = dac_hz(fine);
    x_mid  = dac_hz(7'd64);
    x_top  = dac_hz(7'd127);
    low    = band_hz(band, 0);
    mid    = band_hz(band, 1);
    top    = band_hz(band, 2);
    span   = top - low;
    reference_span = band_hz(FineBand, 2) - band_hz(FineBand, 0);
    return scale * (low * (x - x_mid) * (x - x_top) / (x_mid * x_top)
                  + mid * x * (x - x_top) / (x_mid * (x_mid - x_top))
                  + top * x * (x - x_mid) / (x_top * (x_top - x_mid))
                  + (real'(aux) - 8.0) * AuxUnitHz * span / reference_span);
  endfunction

  // Fine gain over the codes within GainCodes of the present one, for the
  // loop gain G. A span wider than one code keeps the DAC's step at a major
  // carry from standing for the whole operating range.
  localparam int GainCodes = 8;

  function automatic real fine_gain_hz();
    int below, above;
    below = (int'(fine_i) < GainCodes) ? 0 : int'(fine_i) - GainCodes;
    above = (int'(fine_i) > 127 - GainCodes) ? 127 : int'(fine_i) + GainCodes;
    return (code_hz(band_i, 7'(above), aux_i) - code_hz(band_i, 7'(below), aux_i)) / real'(above - below);
  endfunction

  function automatic real now_s();
    return $realtime * 1.0e-9;
  endfunction

  function automatic int plusarg_int(input string format, input int fallback);
    int value;
    if (!$value$plusargs(format, value)) value = fallback;
    return value;
  endfunction

  // The noise moves the edges once every NoiseEvery half cycles, by all that
  // it gathered over them, so that each half cycle costs vvp one count.
  localparam int NoiseEvery = 8;

  // Flicker frequency noise as a sum of sources at the fit's corners f_k.
  // A first-order source x_k is an Ornstein-Uhlenbeck process of variance
  // s_k^2. A second-order source y_k follows its own such process u_k through
  // one more first-order stage at f_k, the shape of a mirror's flicker behind
  // its gate filter. The fit sets the levels so that the sum follows the
  // DCO's estimated spectrum. Each pair is held for stride_k noise steps, a
  // power of two under a twentieth of its correlation time, or one step for
  // the fastest.
  task flicker_setup();
    real spread;
    flicker_hz = 0.0;
    for (int k = 0; k < FlickerSources; k++) begin
      flicker_corner_hz[k] = dco_source_corner_hz(k);
      flicker_variance_hz2[k] = dco_source_variance_hz2(k);
      filtered_variance_hz2[k] = dco_filtered_variance_hz2(k);
      flicker_stride[k] = 1;
      while (2.0 * flicker_stride[k] * NoiseEvery * NominalHalfS * 2.0 * Pi * flicker_corner_hz[k] <= 0.05) begin
        flicker_stride[k] *= 2;
      end
      noise_seed = flicker_seed[k];
      flicker_source_hz[k] = $sqrt(flicker_variance_hz2[k]) * real'($dist_normal(noise_seed, 0, 1000000)) * 1.0e-6;
      flicker_seed[k] = noise_seed;

      // Start u and y at their steady spread, var(y) = cov(u, y) = t^2 / 2.
      spread = $sqrt(filtered_variance_hz2[k]);
      noise_seed = filtered_seed[k];
      filtered_input_hz[k] = spread * real'($dist_normal(noise_seed, 0, 1000000)) * 1.0e-6;
      filtered_source_hz[k] = filtered_input_hz[k] / 2.0
                            + spread / 2.0 * real'($dist_normal(noise_seed, 0, 1000000)) * 1.0e-6;
      filtered_seed[k] = noise_seed;
      flicker_hz += flicker_source_hz[k] + filtered_source_hz[k];
    end
  endtask

  // Coefficients of a noise step at a new frequency. Over its hold dt_k a
  // source moves as x = rho x + sqrt(s^2 (1 - rho^2)) n, rho = exp(-2 pi f_k dt_k),
  // and a second-order output as y = rho y + (1 - rho) u, with u held.
  // A step of dt = NoiseEvery / (2 f) gains flicker_hz dt cycles and white
  // phase of variance h0 dt / 2, which move the edges by minus that phase
  // over f. The coefficients are kept while f stays within NoiseRetargetShare,
  // because the code moves f by a fine step nearly every reference cycle.
  localparam real NoiseRetargetShare = 1.0e-3;

  task noise_retarget();
    real step_s, rho;
    noise_target_hz = target_hz;
    step_s = NoiseEvery * 0.5 / target_hz;
    white_edge_s = $sqrt(DcoWhiteHz2 * step_s / 2.0) / target_hz * 1.0e-6;
    flicker_edge_s = step_s / target_hz;
    for (int k = 0; k < FlickerSources; k++) begin
      rho = $exp(-2.0 * Pi * flicker_corner_hz[k] * flicker_stride[k] * step_s);
      flicker_rho[k] = rho;
      flicker_gain_hz[k] = $sqrt(flicker_variance_hz2[k] * (1.0 - rho * rho)) * 1.0e-6;
      filtered_gain_hz[k] = $sqrt(filtered_variance_hz2[k] * (1.0 - rho * rho)) * 1.0e-6;
    end
  endtask

  // One noise step. The strides are powers of two, so the sources fall due
  // fastest first.
  task noise_step();
    real previous;
    if (target_hz > noise_target_hz * (1.0 + NoiseRetargetShare)
        || target_hz < noise_target_hz * (1.0 - NoiseRetargetShare)) noise_retarget();
    noise_steps++;
    for (int k = FlickerSources - 1; k >= 0; k--) begin
      if (noise_steps % flicker_stride[k] != 0) break;
      previous = flicker_source_hz[k];
      noise_seed = flicker_seed[k];
      flicker_source_hz[k] = flicker_rho[k] * previous
                           + flicker_gain_hz[k] * real'($dist_normal(noise_seed, 0, 1000000));
      flicker_seed[k] = noise_seed;
      flicker_hz += flicker_source_hz[k] - previous;

      previous = filtered_source_hz[k];
      filtered_source_hz[k] = flicker_rho[k] * previous + (1.0 - flicker_rho[k]) * filtered_input_hz[k];
      noise_seed = filtered_seed[k];
      filtered_input_hz[k] = flicker_rho[k] * filtered_input_hz[k]
                           + filtered_gain_hz[k] * real'($dist_normal(noise_seed, 0, 1000000));
      filtered_seed[k] = noise_seed;
      flicker_hz += filtered_source_hz[k] - previous;
    end
    edge_jitter_s -= flicker_hz * flicker_edge_s + white_edge_s * real'($dist_normal(white_seed, 0, 1000000));
  endtask

  // Jitter of the coming half cycle, drawn once for it, so that a code change
  // within the half cycle keeps its draw.
  task draw_jitter();
    edge_jitter_s = 0.0;
    if (half_jitter_s > 0.0) begin
      edge_jitter_s = half_jitter_s * real'($dist_normal(jitter_seed, 0, 1000000)) * 1.0e-6;
    end
    if (noise_on) begin
      noise_count++;
      if (noise_count == NoiseEvery && target_hz > 0.0) begin
        noise_count = 0;
        noise_step();
      end
    end
  endtask

  // Share of the target frequency in a start, from the measured windows and
  // then an exponential tail. The cursor only moves forward in time.
  function automatic real start_ratio(input real t);
    real since, first_time, next_time, last_time, last_ratio, share;
    if (profile == None) return 1.0;
    since = t - profile_origin_s;
    last_time = start_point_s(profile, start_points(profile) - 1);
    if (since >= last_time) begin
      last_ratio = start_point_ratio(profile, start_points(profile) - 1);
      share = (1.0 - last_ratio) * $exp(-(since - last_time) / start_tail_s(profile));
      if ((share < 0.0 ? -share : share) < 1.0e-9) profile = None;
      return 1.0 - share;
    end
    first_time = start_point_s(profile, 0);
    if (since <= first_time) return start_point_ratio(profile, 0);
    while (profile_point > 0 && start_point_s(profile, profile_point) > since) profile_point--;
    next_time = start_point_s(profile, profile_point + 1);
    while (next_time < since) begin
      profile_point++;
      next_time = start_point_s(profile, profile_point + 1);
    end
    return start_point_ratio(profile, profile_point)
         + (start_point_ratio(profile, profile_point + 1) - start_point_ratio(profile, profile_point))
         * (since - start_point_s(profile, profile_point)) / (next_time - start_point_s(profile, profile_point));
  endfunction

  // Cycles added by one exponential over dt. Slow terms use a short series,
  // which saves the exponential on every half cycle.
  function automatic real term_cycles(input int k, input real dt);
    real x;
    if (deviation_hz[k] == 0.0) return 0.0;
    x = dt / time_constant_s[k];
    if (x < 0.05) return deviation_hz[k] * dt * (1.0 - x / 2.0 + x * x / 6.0);
    return deviation_hz[k] * time_constant_s[k] * (1.0 - $exp(-x));
  endfunction

  function automatic real decay(input int k, input real dt);
    real x;
    x = dt / time_constant_s[k];
    if (x < 0.05) return 1.0 - x + x * x / 2.0 - x * x * x / 6.0;
    return $exp(-x);
  endfunction

  // The start ratio is taken at the middle of each interval, which a half
  // cycle never exceeds.
  function automatic real cycles_after(input real dt);
    real sum;
    sum = target_hz * start_ratio(base_s + dt / 2.0) * dt;
    for (int k = 0; k < Terms; k++) sum += term_cycles(k, dt);
    return sum;
  endfunction

  function automatic real frequency_after(input real dt);
    real sum;
    sum = target_hz * start_ratio(base_s + dt);
    for (int k = 0; k < Terms; k++) begin
      if (deviation_hz[k] != 0.0) sum += deviation_hz[k] * decay(k, dt);
    end
    return sum;
  endfunction

  function automatic real frequency_now();
    return frequency_after(now_s() - base_s);
  endfunction

  function automatic real phase_cycles();
    return running ? base_cycles + cycles_after(now_s() - base_s) : base_cycles;
  endfunction

  // move the state to a later time
  task automatic advance(input real t);
    real dt;
    dt = t - base_s;
    if (running) begin
      base_cycles += cycles_after(dt);
      for (int k = 0; k < Terms; k++) begin
        deviation_hz[k] *= decay(k, dt);
        if ((deviation_hz[k] < 0.0 ? -deviation_hz[k] : deviation_hz[k]) * time_constant_s[k] < NegligibleCycles) begin
          deviation_hz[k] = 0.0;
        end
      end
    end
    base_s = t;
  endtask

  // schedule the next half cycle, found by Newton's method
  task automatic schedule();
    real need, dt, miss;
    need = (half_cycles + 1.0) * 0.5 - base_cycles;
    dt = need / frequency_after(0.0);
    if (deviation_hz[Lag] != 0.0 || deviation_hz[Slow] != 0.0 || profile != None) begin
      for (int iteration = 0; iteration < 20; iteration++) begin
        miss = cycles_after(dt) - need;
        dt -= miss / frequency_after(dt);
        if (miss < 1.0e-9 && miss > -1.0e-9) break;
      end
    end
    planned_s = base_s + dt + edge_jitter_s;
    if (planned_s < now_s()) planned_s = now_s();
    plan++;
    fired <= #((planned_s - now_s()) * 1.0e9) plan;
  endtask

  // take a new target frequency, keeping the frequency continuous
  task automatic retarget(input real hz);
    real change;
    advance(now_s());
    change = (hz - target_hz) * start_ratio(now_s());
    deviation_hz[Lag]  -= (1.0 - SettleShare) * change;
    deviation_hz[Slow] -= SettleShare * change;
    target_hz = hz;
  endtask

  // Scale the whole map, as a drift of temperature or supply would. A ring
  // in standby takes the new scale when it starts.
  task automatic set_scale(input real new_scale);
    scale = new_scale;
    if (running) begin
      retarget(code_hz(band_i, fine_i, aux_i));
      schedule();
    end
  endtask

  // start the ring, with the measured profile of a cold start or a wake-up
  task automatic start(input int kind);
    advance(now_s());
    target_hz = code_hz(band_i, fine_i, aux_i);
    for (int k = 0; k < Terms; k++) deviation_hz[k] = 0.0;
    profile = kind;
    profile_point = 0;
    profile_origin_s = now_s();
    running = 1'b1;
    schedule();
  endtask

  // The ring is still for the dead time before its first edge. A start that
  // en cancels on the way finds the plan moved on and is dropped.
  task automatic start_after(input int kind);
    pending_profile = kind;
    plan++;
    start_request <= #(start_dead_s(kind) * 1.0e9) plan;
  endtask

  always @(start_request) begin
    if (start_request == plan && !running) start(pending_profile);
  end

  initial begin
    int seed;
    bit warm;
    real period_jitter_s;
    if (!$value$plusargs("map_scale=%f", scale)) scale = 1.0;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("dco_period_jitter_s=%f", period_jitter_s)) period_jitter_s = 0.0;
    if (!$value$plusargs("dco_jitter_seed=%d", jitter_seed)) jitter_seed = seed;
    half_jitter_s = period_jitter_s / $sqrt(2.0);
    edge_jitter_s = 0.0;

    // seed each noise source on its own
    noise_on = plusarg_int("noise=%d", 0) == 1;
    if (!$value$plusargs("dco_white_seed=%d", white_seed)) white_seed = 201;
    for (int k = 0; k < FlickerSources; k++) begin
      flicker_seed[k] = plusarg_int($sformatf("dco_flicker%0d_seed=%%d", k), 211 + k);
      filtered_seed[k] = plusarg_int($sformatf("dco_filtered%0d_seed=%%d", k), 241 + k);
    end
    noise_count = 0;
    noise_steps = 0;
    noise_target_hz = 0.0;
    flicker_hz = 0.0;
    if (noise_on) flicker_setup();
    warm = $test$plusargs("dco_warm");
    time_constant_s[Lag]  = DcoLagS;
    time_constant_s[Slow] = DcoSlowS;
    for (int k = 0; k < Terms; k++) deviation_hz[k] = 0.0;
    target_hz = 0.0;
    base_s = 0.0;
    running = 1'b0;
    plan = 0;
    profile = None;
    ckv_o = 1'b0;

    // seed the starting phase within the first half cycle
    base_cycles = real'($urandom(seed) % 1000000) * 0.5e-6;
    half_cycles = 0.0;

    // Start cold from reset release, or already running for a start in lock.
    @(posedge rst_ni);
    wait (en_i === 1'b1);
    if (warm) start(None);
    else      start_after(Cold);
  end

  // Toggle at each half cycle. The state moves to the planned time itself,
  // not to the femtosecond grid, so rounding never accumulates. Once the lag
  // has died away and no start is under way, the slow settling changes little
  // over a half cycle, and the next edge comes from plain arithmetic, which
  // keeps vvp fast.
  always @(fired) begin
    if (fired == plan && running) begin
      real dt, x, rate, slope, step;
      dt = planned_s - base_s;
      if (deviation_hz[Lag] == 0.0 && profile == None
          && (deviation_hz[Slow] == 0.0 || dt < 0.05 * time_constant_s[Slow])) begin
        rate = target_hz;
        slope = 0.0;
        if (deviation_hz[Slow] != 0.0) begin
          x = dt / time_constant_s[Slow];
          deviation_hz[Slow] *= 1.0 - x + x * x / 2.0;
          if ((deviation_hz[Slow] < 0.0 ? -deviation_hz[Slow] : deviation_hz[Slow]) * time_constant_s[Slow]
              < NegligibleCycles) deviation_hz[Slow] = 0.0;
          rate += deviation_hz[Slow];
          slope = deviation_hz[Slow] / time_constant_s[Slow];
        end
        base_s = planned_s;
        half_cycles += 1.0;
        base_cycles = half_cycles * 0.5;
        ckv_o = !ckv_o;
        step = 0.5 / rate;
        step = 0.5 / (rate - slope * step / 2.0);
        draw_jitter();
        planned_s = base_s + step + edge_jitter_s;
        plan++;
        fired <= #((planned_s - now_s()) * 1.0e9) plan;
      end else begin
        advance(planned_s);
        half_cycles += 1.0;
        base_cycles = half_cycles * 0.5;
        ckv_o = !ckv_o;
        draw_jitter();
        schedule();
      end
    end
  end

  // Take code changes. Icarus gets $isunknown wrong on a concatenation, so the
  // check reduces with XOR.
  always @(band_i or fine_i or aux_i) begin
    if (running && (^{band_i, fine_i, aux_i}) !== 1'bx) begin
      retarget(code_hz(band_i, fine_i, aux_i));
      schedule();
    end
  end

  // Ramp the map's scale between two times in steps of DriftStepNs, so that
  // the loop sees a slow drift: linearly to dco_drift_scale, or by a share
  // per microsecond.
  localparam real DriftStepNs = 20.0;

  initial begin
    real rate_ppm_per_us, from_ns, to_ns, start_scale, end_scale;
    int  steps;
    if (!$value$plusargs("dco_drift_ppm_per_us=%f", rate_ppm_per_us)) rate_ppm_per_us = 0.0;
    if (!$value$plusargs("dco_drift_scale=%f", end_scale)) end_scale = 0.0;
    if (!$value$plusargs("dco_drift_from_ns=%f", from_ns)) from_ns = 0.0;
    if (!$value$plusargs("dco_drift_to_ns=%f", to_ns)) to_ns = 0.0;
    if (end_scale > 0.0 && to_ns > from_ns) begin
      steps = int'((to_ns - from_ns) / DriftStepNs);
      #(from_ns);
      start_scale = scale;
      for (int step = 1; step <= steps; step++) begin
        #(DriftStepNs);
        set_scale(start_scale + (end_scale - start_scale) * real'(step) / real'(steps));
      end
    end else if (rate_ppm_per_us != 0.0 && to_ns > from_ns) begin
      #(from_ns);
      while ($realtime + DriftStepNs <= to_ns) begin
        #(DriftStepNs);
        set_scale(scale * (1.0 + rate_ppm_per_us * 1.0e-6 * DriftStepNs * 1.0e-3));
      end
    end
  end

  // standby and wake-up
  always @(en_i) begin
    if (en_i === 1'b0 && running) begin
      advance(now_s());
      running = 1'b0;
      profile = None;
      plan++;
    end else if (en_i === 1'b1 && !running && rst_ni === 1'b1 && target_hz > 0.0) begin
      start_after(Wake);
    end
  end

endmodule
