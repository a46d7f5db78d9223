// Vettra real-number model
`timescale 1ns / 1fs

module vettra_model #(
  parameter int Ratio      = 2,
  parameter int TestMode   = 0,
  parameter int BandPreset = 16,
  parameter int FinePreset = 64,
  parameter int AuxPreset  = 8,
  parameter int KpMant     = 19,
  parameter int KpExp      = 5,
  parameter int KiShift    = 5
);

  import vettra_fit::*;

  localparam real PeriodNs = 20.0;
  localparam real ResetReleaseNs = 2.0;
  localparam int  Writes = 4;
  localparam int  Reads = 4;
  localparam int  PhaseSamples = 32;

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
  logic [6:0]        fine;
  logic [3:0]        aux;
  logic              mc, div_d, div_rst;
  logic              dco_en, dco_boost, dcc_en;
  logic [1:0]        dith;
  logic              lock, cal_fail;
  logic [2:0]        state;
  logic signed [7:0] e;

  // blocks
  vettra_model_reference #(
    .PeriodNs    (PeriodNs),
    .FirstEdgeNs (5.0)
  ) u_reference (
    .ref_o   (ref_in),
    .edges_o (reference_edges)
  );

  // reference buffer, with its own edge jitter when noise is on
  bit noise_on;
  int refbuf_seed;

  always @(ref_in) begin
    real delay_ns;
    delay_ns = RefbufDelayS * 1.0e9;
    if (noise_on && ref_in === 1'b1) begin
      delay_ns += RefbufJitterS * 1.0e9 * real'($dist_normal(refbuf_seed, 0, 1000000)) * 1.0e-6;
      if (delay_ns < 0.0) delay_ns = 0.0;
    end
    ckr <= #(delay_ns) ref_in;
  end

  vettra_model_dco u_dco (
    .rst_ni (rst_n),
    .en_i   (dco_en),
    .band_i (band),
    .fine_i (fine),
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
    .dith_i      (dith),
    .therm_o     (therm),
    .lead_o      (lead),
    .pend_o      (pend),
    .error_lsb_o (error_lsb)
  );

  vettra_logic #(
    .Ratio      (2'(Ratio)),
    .TestMode   (1'(TestMode)),
    .BandPreset (5'(BandPreset)),
    .FinePreset (7'(FinePreset)),
    .AuxPreset  (4'(AuxPreset)),
    .KpMant     (5'(KpMant)),
    .KpExp      (3'(KpExp)),
    .KiShift    (3'(KiShift))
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

  // run settings
  string scenario;
  string record_path;
  int    record;
  int    cycles;
  int    seed;
  real   map_scale;
  int    write_cycle [Writes];
  int    write_addr [Writes];
  int    write_data [Writes];
  int    read_cycle [Reads];
  int    read_addr [Reads];
  int    phase_from;
  int    phase_to;
  bit    divider_edges;

  // Windows in lock: the output's edges with no modulation, then with the
  // reference tones, then with them at half amplitude, each tone window
  // after its settling.
  int    start_cycle;
  int    lock_settle;
  int    jitter_cycles;
  int    tone_settle;
  int    tone_cycles;
  int    edge_stride;
  int    window_from;
  int    stop_cycle;
  int    output_edges;
  int    window_at;
  int    lock_by;
  int    lock_seen;
  bit    locked_once;

  // Icarus takes only a plain variable as the target of $value$plusargs.
  function automatic int plusarg_int(input string format, input int fallback);
    int value;
    if (!$value$plusargs(format, value)) value = fallback;
    return value;
  endfunction

  initial begin
    if (!$value$plusargs("scenario=%s", scenario)) scenario = "lock";
    if (!$value$plusargs("record=%s", record_path)) $fatal(1, "vettra_model: +record=FILE missing");
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "vettra_model: +cycles=N missing");
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("map_scale=%f", map_scale)) map_scale = 1.0;
    if (!$value$plusargs("phase_from=%d", phase_from)) phase_from = -1;
    if (!$value$plusargs("phase_to=%d", phase_to)) phase_to = -1;
    for (int k = 0; k < Writes; k++) begin
      write_cycle[k] = plusarg_int($sformatf("write%0d_cycle=%%d", k), -1);
      write_addr[k] = plusarg_int($sformatf("write%0d_addr=%%d", k), 0);
      write_data[k] = plusarg_int($sformatf("write%0d_data=%%d", k), 0);
    end
    for (int k = 0; k < Reads; k++) begin
      read_cycle[k] = plusarg_int($sformatf("read%0d_cycle=%%d", k), -1);
      read_addr[k] = plusarg_int($sformatf("read%0d_addr=%%d", k), 0);
    end
    divider_edges = plusarg_int("divider_edges=%d", 0) == 1;
    noise_on = plusarg_int("noise=%d", 0) == 1;
    refbuf_seed = plusarg_int("refbuf_seed=%d", 305);
    lock_settle = plusarg_int("lock_settle=%d", 0);
    jitter_cycles = plusarg_int("jitter_cycles=%d", 0);
    tone_settle = plusarg_int("tone_settle=%d", 0);
    tone_cycles = plusarg_int("tone_cycles=%d", 0);
    edge_stride = plusarg_int("edge_stride=%d", 2);
    window_at = plusarg_int("window_at=%d", -1);
    lock_by = plusarg_int("lock_by=%d", -1);
    start_cycle = -1;
    lock_seen = -1;
    window_from = -1;
    stop_cycle = cycles;
    output_edges = 0;
    if (noise_on && NoiseFitted == 0.0) $fatal(1, "vettra_model: +noise=1 needs a fit with the noise estimates");

    record = $fopen(record_path, "w");
    if (record == 0) $fatal(1, "vettra_model: cannot write %s", record_path);
    if (noise_on) begin
      $display("vettra_model: scenario %s, noise on (DCO white and flicker, reference and divider edges)", scenario);
      $fwrite(record, "H scenario=%s ratio=%0d test_mode=%0d seed=%0d map_scale=%.9f noise=on",
              scenario, Ratio, TestMode, seed, map_scale);
      $fwrite(record, " white_hz2=%.4e sources=%0d reference_s=%.4e tdc_start_s=%.4e",
              DcoWhiteHz2, DcoSources, RefbufJitterS, TdcStartJitterS);
      $fdisplay(record, " prescaler_s=%.4e retime_s=%.4e tdc_stop_s=%.4e", PrescalerJitterS, RetimeJitterS,
                TdcStopJitterS);
    end else begin
      $display("vettra_model: scenario %s, noise off (TDC and fine-code quantization only)", scenario);
      $fdisplay(record, "H scenario=%s ratio=%0d test_mode=%0d seed=%0d map_scale=%.9f noise=off",
                scenario, Ratio, TestMode, seed, map_scale);
    end

    reg_addr = '0;
    reg_wdata = '0;
    reg_we = 1'b0;
    rst_n = 1'b0;
    #(ResetReleaseNs) rst_n = 1'b1;

    // sample the DCO phase on an even grid over the window, for the spur
    if (phase_from >= 0 && phase_to > phase_from) begin
      while (reference_edges - 1 < phase_from) @(posedge ckr);
      for (int sample = 0; sample < (phase_to - phase_from) * PhaseSamples; sample++) begin
        $fdisplay(record, "P %.9e %.9f", $realtime * 1.0e-9, u_dco.phase_cycles());
        #(PeriodNs / PhaseSamples);
      end
    end
  end

  // register bus, driven from the falling edge before the capturing rising edge
  always @(negedge ckr) begin
    reg_we = 1'b0;
    for (int k = 0; k < Writes; k++) begin
      if (write_cycle[k] == reference_edges) begin
        reg_addr = 4'(write_addr[k]);
        reg_wdata = 8'(write_data[k]);
        reg_we = 1'b1;
        $fdisplay(record, "W %0d %0d %0d", write_cycle[k], write_addr[k], write_data[k]);
      end
    end
    for (int k = 0; k < Reads; k++) begin
      if (read_cycle[k] == reference_edges && !reg_we) begin
        reg_addr = 4'(read_addr[k]);
        #1 $fdisplay(record, "V read_%0d %0d", read_addr[k], reg_rdata);
      end
    end
  end

  // Start the windows lock_settle cycles after the lock flag first rises, or
  // at cycle window_at in test mode.
  always @(posedge ckr) begin
    if (lock && lock_seen < 0) lock_seen = reference_edges - 1;
    if (((lock_seen >= 0 && reference_edges - 1 == lock_seen + lock_settle) || reference_edges - 1 == window_at)
        && start_cycle < 0 && (jitter_cycles > 0 || tone_cycles > 0)) begin
      start_cycle = reference_edges - 1;
      window_from = start_cycle + 2;
      if (lock_seen >= 0) $fdisplay(record, "V lock_cycle %0d", lock_seen);
      stop_cycle = window_from + jitter_cycles;
      if (tone_cycles > 0) begin
        u_reference.tone_edge = stop_cycle;
        u_reference.half_edge = stop_cycle + tone_settle + tone_cycles;
        $fdisplay(record, "V tone_edge %0d", stop_cycle);
        $fdisplay(record, "V half_edge %0d", stop_cycle + tone_settle + tone_cycles);
        stop_cycle += 2 * (tone_settle + tone_cycles);
      end

      // one row more, which closes the last window
      stop_cycle += 1;
      if (stop_cycle > cycles) stop_cycle = cycles;
      $fdisplay(record, "V window_from %0d", window_from);
    end
  end

  // time of each divider edge that the TDC measures
  always @(posedge ckp) begin
    if (divider_edges && div_d === 1'b1) $fdisplay(record, "D %.6f", $realtime);
  end

  // time of every edge_stride-th rising output edge over the windows
  always @(posedge ckv) begin
    if (window_from >= 0 && reference_edges > window_from) begin
      if (output_edges % edge_stride == 0) $fdisplay(record, "T %.6f", $realtime);
      output_edges++;
    end
  end

  // one record line at each rising reference edge
  always @(posedge ckr) begin
    int k;
    k = reference_edges - 1;
    $fdisplay(record, "R %0d %.12e %0d %0d %0d %0d %0d %0d %0d %0d %.4f %.9f",
              k, $realtime * 1.0e-9, state, lock, cal_fail, dco_en, band, fine, aux, e,
              error_lsb, u_dco.phase_cycles());

    // stop a run that was to lock by cycle lock_by and never did
    if (lock) locked_once = 1'b1;
    if (lock_by >= 0 && k >= lock_by && !locked_once && start_cycle < 0 && stop_cycle > k + 1) begin
      $fdisplay(record, "V unlocked_at %0d", k);
      stop_cycle = k + 1;
    end

    if (k + 1 >= stop_cycle) begin
      $fdisplay(record, "V fine_gain_hz %.6e", u_dco.fine_gain_hz());
      $fdisplay(record, "V frequency_hz %.6e", u_dco.frequency_now());
      $fdisplay(record, "V map_scale_end %.9f", u_dco.scale);
      $fdisplay(record, "V misdivisions %0d", u_prescaler.misdivisions);
      $fdisplay(record, "E %0d", k + 1);
      $fclose(record);
      $finish;
    end
  end

endmodule
