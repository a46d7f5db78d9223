// Vettra logic for d_cosim
module vettra_cosim #(
  parameter int unsigned Ratio      = 2,
  parameter int unsigned Standby    = 0,
  parameter int unsigned DccForce   = 0,
  parameter int unsigned Hold       = 0,
  parameter int unsigned BandPreset = 16,
  parameter int unsigned FinePreset = 64,
  parameter int unsigned IntPreset  = FinePreset,
  parameter int unsigned KpMant     = 19,
  parameter int unsigned KpExp      = 5,
  parameter int unsigned KiShift    = 5
) (
  input  logic [20:0] in_i,
  output logic [24:0] out_o
);

  logic [4:0]        band;
  logic [6:0]        fine;
  logic              mc, div_d, div_rst, dco_en, dcc_en, lock;
  logic signed [6:0] e;
  logic [7:0]        unused_rdata;

  // check the overrides
  if (Ratio > 2 || Standby > 1 || DccForce > 1 || Hold > 1) begin : gen_bad_mode
    $error("vettra_cosim: Ratio, Standby, DccForce or Hold out of range");
  end
  if (BandPreset > 31 || FinePreset > 127 || IntPreset > 127) begin : gen_bad_codes
    $error("vettra_cosim: BandPreset, FinePreset or IntPreset out of range");
  end
  if (KpMant < 16 || KpMant > 31 || KpExp < 1 || KpExp > 7 || KiShift > 7) begin : gen_bad_gains
    $error("vettra_cosim: KpMant, KpExp or KiShift out of range");
  end

  // The register bus is tied off, so the parameters alone set the loop.
  // Integer parameters take plain -G overrides.
  vettra_logic #(
    .Ratio      (2'(Ratio)),
    .Standby    (1'(Standby)),
    .DccForce   (1'(DccForce)),
    .Hold       (1'(Hold)),
    .BandPreset (5'(BandPreset)),
    .FinePreset (7'(FinePreset)),
    .IntPreset  (7'(IntPreset)),
    .KpMant     (5'(KpMant)),
    .KpExp      (3'(KpExp)),
    .KiShift    (3'(KiShift))
  ) u_logic (
    .rst_ni      (in_i[20]),
    .ckr_i       (in_i[19]),
    .ckp_i       (in_i[18]),
    .lead_i      (in_i[17]),
    .pend_i      (in_i[16]),
    .therm_i     (in_i[15:0]),
    .reg_addr_i  (4'h0),
    .reg_wdata_i (8'h00),
    .reg_we_i    (1'b0),
    .reg_rdata_o (unused_rdata),
    .band_o      (band),
    .fine_o      (fine),
    .mc_o        (mc),
    .div_d_o     (div_d),
    .div_rst_o   (div_rst),
    .dco_en_o    (dco_en),
    .dcc_en_o    (dcc_en),
    .lock_o      (lock),
    .e_o         (e)
  );

  assign out_o = {band, fine, mc, div_d, div_rst, dco_en, dcc_en, lock, e};

endmodule
