// Vettra loop logic
module vettra_logic #(
  parameter logic [1:0] Ratio      = 2'd2,
  parameter logic       Standby    = 1'b0,
  parameter logic       DccForce   = 1'b0,
  parameter logic       Hold       = 1'b0,
  parameter logic [4:0] BandPreset = 5'd16,
  parameter logic [6:0] FinePreset = 7'd64,
  parameter logic [6:0] IntPreset  = FinePreset,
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
  output logic              mc_o,
  output logic              div_d_o,
  output logic              div_rst_o,
  output logic              dco_en_o,
  output logic              dcc_en_o,

  // status
  output logic              lock_o,
  output logic signed [6:0] e_o
);

  logic              rst_ckr_n;
  logic [1:0]        ratio, ratio_ckp;
  logic              standby, dcc_force, hold;
  logic [4:0]        band_reg;
  logic [6:0]        fine_reg;
  logic [4:0]        kp_mant;
  logic [2:0]        kp_exp, ki_shift;
  logic              div_rst_q, div_rst_n, run_q;
  logic signed [6:0] e_raw;
  logic signed [6:0] e_q;
  logic [4:0]        band_q;
  logic [6:0]        fine;
  logic              lock;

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
    .Standby    (Standby),
    .DccForce   (DccForce),
    .Hold       (Hold),
    .BandPreset (BandPreset),
    .FinePreset (FinePreset),
    .KpMant     (KpMant),
    .KpExp      (KpExp),
    .KiShift    (KiShift)
  ) u_regs (
    .clk_i       (ckr_i),
    .rst_ni      (rst_ckr_n),
    .addr_i      (reg_addr_i),
    .wdata_i     (reg_wdata_i),
    .we_i        (reg_we_i),
    .rdata_o     (reg_rdata_o),
    .ratio_o     (ratio),
    .standby_o   (standby),
    .dcc_force_o (dcc_force),
    .hold_o      (hold),
    .band_o      (band_reg),
    .fine_o      (fine_reg),
    .kp_mant_o   (kp_mant),
    .kp_exp_o    (kp_exp),
    .ki_shift_o  (ki_shift),
    .lock_i      (lock),
    .band_i      (band_q),
    .fine_i      (fine)
  );

  // Release the divider on a rising reference edge, and start the filter one
  // cycle later, so the first sample it takes holds a whole edge pair.
  always_ff @(posedge ckr_i or negedge rst_ckr_n) begin
    if (!rst_ckr_n) begin
      div_rst_q <= 1'b1;
      run_q     <= 1'b0;
    end else begin
      div_rst_q <= standby;
      run_q     <= !div_rst_q && !standby;
    end
  end

  // sample the phase error
  vettra_tdc_decode u_decode (
    .therm_i (therm_i),
    .lead_i  (lead_i),
    .pend_i  (pend_i),
    .e_o     (e_raw)
  );

  always_ff @(negedge ckr_i or negedge rst_ckr_n) begin
    if (!rst_ckr_n) begin
      e_q    <= '0;
      band_q <= BandPreset;
    end else begin
      if (run_q) e_q <= e_raw;
      band_q <= band_reg;
    end
  end

  // The filter and the lock detector take the decoded error straight from the TDC
  // pins on the falling edge. The TDC settles about 1 ns after the later edge of a
  // pair, which leaves the decode and the filter arithmetic about 9 ns.
  vettra_pi_filter #(
    .FinePreset (FinePreset),
    .IntPreset  (IntPreset)
  ) u_filter (
    .clk_i       (ckr_i),
    .rst_ni      (rst_ckr_n),
    .run_i       (run_q),
    .hold_i      (hold),
    .hold_fine_i (fine_reg),
    .e_i         (e_raw),
    .kp_mant_i   (kp_mant),
    .kp_exp_i    (kp_exp),
    .ki_shift_i  (ki_shift),
    .fine_o      (fine)
  );

  vettra_lock u_lock (
    .clk_i   (ckr_i),
    .rst_ni  (rst_ckr_n),
    .clear_i (standby || hold),
    .valid_i (run_q),
    .e_i     (e_raw),
    .lock_o  (lock)
  );

  // Reset the ratio synchroniser to the preset, because ckp stands still until the
  // divider is released and could not clock the register value in before then.
  vettra_sync #(
    .Width      (2),
    .ResetValue (Ratio)
  ) u_ratio_sync (
    .clk_i  (ckp_i),
    .rst_ni (rst_ni),
    .d_i    (ratio),
    .q_o    (ratio_ckp)
  );

  // The prescaler is held by the same div_rst, so ckp is still when the counter
  // leaves reset and the release needs no synchroniser.
  assign div_rst_n = !div_rst_q;

  vettra_swallow u_swallow (
    .clk_i   (ckp_i),
    .rst_ni  (div_rst_n),
    .ratio_i (ratio_ckp),
    .mc_o    (mc_o),
    .div_o   (div_d_o)
  );

  assign band_o    = band_q;
  assign fine_o    = fine;
  assign div_rst_o = div_rst_q;
  assign dco_en_o  = !standby;
  assign dcc_en_o  = lock || dcc_force;
  assign lock_o    = lock;
  assign e_o       = e_q;

endmodule
