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
  logic              lock, cal_fail;
  logic [2:0]        state;
  logic signed [6:0] e;

  // blocks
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

    record = $fopen(record_path, "w");
    if (record == 0) $fatal(1, "vettra_model: cannot write %s", record_path);
    $display("vettra_model: scenario %s, noise off (TDC and fine-code quantization only)", scenario);
    $fdisplay(record, "H scenario=%s ratio=%0d test_mode=%0d seed=%0d map_scale=%.9f noise=off",
              scenario, Ratio, TestMode, seed, map_scale);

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

  // one record line at each rising reference edge
  always @(posedge ckr) begin
    int k;
    k = reference_edges - 1;
    $fdisplay(record, "R %0d %.12e %0d %0d %0d %0d %0d %0d %0d %0d %.4f %.9f",
              k, $realtime * 1.0e-9, state, lock, cal_fail, dco_en, band, fine, aux, e,
              error_lsb, u_dco.phase_cycles());
    if (k + 1 >= cycles) begin
      $fdisplay(record, "V fine_gain_hz %.6e", u_dco.fine_gain_hz());
      $fdisplay(record, "V frequency_hz %.6e", u_dco.frequency_now());
      $fdisplay(record, "V misdivisions %0d", u_prescaler.misdivisions);
      $fdisplay(record, "E %0d", k + 1);
      $fclose(record);
      $finish;
    end
  end

endmodule
