// Vettra loop logic
module vettra_logic #(
  parameter logic [1:0] Ratio      = 2'd2,
  parameter logic       TestMode   = 1'b0,
  parameter logic [4:0] BandPreset = 5'd16,
  parameter logic [6:0] FinePreset = 7'd64,
  parameter logic [6:0] IntPreset  = FinePreset,
  parameter logic [3:0] AuxPreset  = 4'd8,
  parameter logic [4:0] KpMant     = 5'd19,
  parameter logic [2:0] KpExp      = 3'd5,
  parameter logic [2:0] KiShift    = 3'd5
) (
  input  logic              ckr_i,
  input  logic              ckp_i,
  input  logic              rst_ni,

  // TDC
  input  logic [15:0]       therm_i,
  input  logic              lead_i,
  input  logic              pend_i,

  // register bus
  input  logic [3:0]        reg_addr_i,
  input  logic [7:0]        reg_wdata_i,
  input  logic              reg_we_i,
  output logic [7:0]        reg_rdata_o,

  // analog controls
  output logic [4:0]        band_o,
  output logic [6:0]        fine_o,
  output logic [3:0]        aux_o,
  output logic              mc_o,
  output logic              div_d_o,
  output logic              div_rst_o,
  output logic              dco_en_o,
  output logic              dco_boost_o,
  output logic              dcc_en_o,
  output logic [1:0]        dith_o,

  // status
  output logic              lock_o,
  output logic              cal_fail_o,
  output logic [2:0]        state_o,
  output logic signed [7:0] e_o
);

  // The m-sequence start state and polarity that leave phase and integrator
  // nearest their settled values when the trim ends (scripts/trim_study.py).
  localparam logic [5:0] TrimStart  = 6'd10;
  localparam logic       TrimInvert = 1'b0;

  // x^15 + x^14 + 1, stepped twice a cycle, so both dither bits are fresh
  localparam logic [14:0] DitherSeed = 15'h2b4d;

  logic              rst_ckr_n;
  logic [1:0]        ratio, divide_ratio, divide_ratio_ckp;
  logic              ratio_changed, standby, test, dcc_force;
  logic [4:0]        manual_band;
  logic [6:0]        manual_fine;
  logic              fine_written;
  logic [3:0]        manual_aux;
  logic [4:0]        manual_kp_mant, kp_mant;
  logic [2:0]        manual_kp_exp, manual_ki_shift, kp_exp;
  logic              hold, div_rst_q, div_rst_n, run_q;
  logic signed [7:0] e_raw, e_q;
  logic [14:0]       dither_q;
  logic              window, count_active, count_active_ckr;
  logic [8:0]        count_ckp, count;
  logic [2:0]        state;
  logic              lock, cal_fail, cal_valid;
  logic [1:0]        cause;
  logic [12:0]       gain;

  // reset release in the reference domain
  vettra_sync #(
    .Width      (1),
    .ResetValue (1'b0)
  ) u_rst_sync (
    .clk_i  (ckr_i),
    .rst_ni (rst_ni),
    .d_i    (1'b1),
    .q_o    (rst_ckr_n)
  );

  vettra_regs #(
    .Ratio      (Ratio),
    .TestMode   (TestMode),
    .BandPreset (BandPreset),
    .FinePreset (FinePreset),
    .AuxPreset  (AuxPreset),
    .KpMant     (KpMant),
    .KpExp      (KpExp),
    .KiShift    (KiShift)
  ) u_regs (
    .clk_i           (ckr_i),
    .rst_ni          (rst_ckr_n),
    .addr_i          (reg_addr_i),
    .wdata_i         (reg_wdata_i),
    .we_i            (reg_we_i),
    .rdata_o         (reg_rdata_o),
    .ratio_o         (ratio),
    .ratio_changed_o (ratio_changed),
    .standby_o       (standby),
    .test_o          (test),
    .dcc_force_o     (dcc_force),
    .band_o          (manual_band),
    .fine_o          (manual_fine),
    .fine_written_o  (fine_written),
    .aux_o           (manual_aux),
    .kp_mant_o       (manual_kp_mant),
    .kp_exp_o        (manual_kp_exp),
    .ki_shift_o      (manual_ki_shift),
    .state_i         (state),
    .lock_i          (lock),
    .cal_fail_i      (cal_fail),
    .cause_i         (cause),
    .cal_valid_i     (cal_valid),
    .band_i          (band_o),
    .fine_i          (fine_o),
    .aux_i           (aux_o),
    .count_i         (count),
    .gain_i          (gain),
    .kp_mant_i       (kp_mant),
    .kp_exp_i        (kp_exp),
    .error_i         (e_q)
  );

  // Release the divider on a rising reference edge, and let the loop sample one
  // cycle later, so the first sample it takes holds a whole edge pair.
  always_ff @(posedge ckr_i or negedge rst_ckr_n) begin
    if (!rst_ckr_n) begin
      div_rst_q <= 1'b1;
      run_q     <= 1'b0;
    end else begin
      div_rst_q <= standby || hold;
      run_q     <= !div_rst_q && !standby && !hold;
    end
  end

  // Dither the reference edge inside the TDC by 0 to 3/4 of a stage, fresh every
  // cycle. The bits change on the falling edge, after the decode has taken back
  // the dither of the edge just measured and before the next reference edge.
  always_ff @(negedge ckr_i or negedge rst_ckr_n) begin
    if (!rst_ckr_n) dither_q <= DitherSeed;
    else            dither_q <= {dither_q[12:0], dither_q[14] ^ dither_q[13], dither_q[13] ^ dither_q[12]};
  end

  // sample the phase error
  vettra_tdc_decode u_decode (
    .therm_i  (therm_i),
    .lead_i   (lead_i),
    .pend_i   (pend_i),
    .dither_i (dither_q[1:0]),
    .e_o      (e_raw)
  );

  always_ff @(negedge ckr_i or negedge rst_ckr_n) begin
    if (!rst_ckr_n)  e_q <= '0;
    else if (run_q) e_q <= e_raw;
  end

  // The sequencer, filter and lock detectors take the decoded error straight from
  // the TDC pins on the falling edge. The TDC settles about 1 ns after the later
  // edge of a pair, which leaves the decode and the filter about 9 ns.
  vettra_sequencer #(
    .Ratio      (Ratio),
    .TestMode   (TestMode),
    .BandPreset (BandPreset),
    .FinePreset (FinePreset),
    .IntPreset  (IntPreset),
    .AuxPreset  (AuxPreset),
    .TrimStart  (TrimStart),
    .TrimInvert (TrimInvert)
  ) u_sequencer (
    .clk_i             (ckr_i),
    .rst_ni            (rst_ckr_n),
    .ratio_i           (ratio),
    .ratio_changed_i   (ratio_changed),
    .standby_i         (standby),
    .test_i            (test),
    .manual_band_i     (manual_band),
    .manual_fine_i     (manual_fine),
    .fine_written_i    (fine_written),
    .manual_aux_i      (manual_aux),
    .manual_kp_mant_i  (manual_kp_mant),
    .manual_kp_exp_i   (manual_kp_exp),
    .manual_ki_shift_i (manual_ki_shift),
    .run_i             (run_q),
    .e_i               (e_raw),
    .pend_i            (pend_i),
    .count_active_i    (count_active_ckr),
    .count_i           (count_ckp),
    .window_o          (window),
    .hold_o            (hold),
    .divide_ratio_o    (divide_ratio),
    .band_o            (band_o),
    .fine_o            (fine_o),
    .aux_o             (aux_o),
    .boost_o           (dco_boost_o),
    .state_o           (state),
    .lock_o            (lock),
    .cal_fail_o        (cal_fail),
    .cause_o           (cause),
    .cal_valid_o       (cal_valid),
    .count_o           (count),
    .gain_o            (gain),
    .kp_mant_o         (kp_mant),
    .kp_exp_o          (kp_exp)
  );

  // search count in the prescaler domain, read back once it holds
  vettra_band_count u_count (
    .ckp_i    (ckp_i),
    .rst_ni   (rst_ni),
    .window_i (window),
    .active_o (count_active),
    .count_o  (count_ckp)
  );

  vettra_sync #(
    .Width      (1),
    .ResetValue (1'b0)
  ) u_active_sync (
    .clk_i  (ckr_i),
    .rst_ni (rst_ckr_n),
    .d_i    (count_active),
    .q_o    (count_active_ckr)
  );

  // Reset the ratio synchroniser to the preset, because ckp stands still until the
  // divider is released and could not clock the register value in before then.
  // Outside test mode the ratio only moves to or from 0, one bit at a time.
  vettra_sync #(
    .Width      (2),
    .ResetValue (Ratio)
  ) u_ratio_sync (
    .clk_i  (ckp_i),
    .rst_ni (rst_ni),
    .d_i    (divide_ratio),
    .q_o    (divide_ratio_ckp)
  );

  // The prescaler is held by the same div_rst, so ckp is still when the counter
  // leaves reset and the release needs no synchroniser.
  assign div_rst_n = !div_rst_q;

  vettra_swallow u_swallow (
    .clk_i   (ckp_i),
    .rst_ni  (div_rst_n),
    .ratio_i (divide_ratio_ckp),
    .mc_o    (mc_o),
    .div_o   (div_d_o)
  );

  assign div_rst_o  = div_rst_q;
  assign dco_en_o   = !standby;
  assign dcc_en_o   = !standby && (lock || dcc_force);
  assign dith_o     = dither_q[1:0];
  assign lock_o     = lock;
  assign cal_fail_o = cal_fail;
  assign state_o    = state;
  assign e_o        = e_q;

endmodule
