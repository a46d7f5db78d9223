// Vettra logic for d_cosim
module vettra_cosim #(
  parameter int unsigned Ratio      = 2,
  parameter int unsigned TestMode   = 1,
  parameter int unsigned BandPreset = 16,
  parameter int unsigned FinePreset = 64,
  parameter int unsigned IntPreset  = FinePreset,
  parameter int unsigned AuxPreset  = 8,
  parameter int unsigned KpMant     = 19,
  parameter int unsigned KpExp      = 5,
  parameter int unsigned KiShift    = 5
) (
  input  logic [20:0] in_i,
  output logic [15:0] codes_o,
  output logic [20:0] status_o
);

  logic [4:0]        band;
  logic [6:0]        fine;
  logic [3:0]        aux;
  logic              mc, div_d, div_rst, dco_en, dco_boost, dcc_en, lock, cal_fail;
  logic [2:0]        state;
  logic [1:0]        dith;
  logic signed [7:0] e;
  logic [7:0]        unused_rdata;

  // check the overrides
  if (Ratio > 2 || TestMode > 1) begin : gen_bad_mode
    $error("vettra_cosim: Ratio or TestMode out of range");
  end
  if (BandPreset > 31 || FinePreset > 127 || IntPreset > 127 || AuxPreset > 15) begin : gen_bad_codes
    $error("vettra_cosim: BandPreset, FinePreset, IntPreset or AuxPreset out of range");
  end
  if (KpMant < 16 || KpMant > 31 || KpExp < 1 || KpExp > 7 || KiShift > 7) begin : gen_bad_gains
    $error("vettra_cosim: KpMant, KpExp or KiShift out of range");
  end

  // The register bus is tied off, so the parameters alone set the loop. The
  // default is test mode, in which the transistor loop starts near lock from the
  // presets. Integer parameters take plain -G overrides.
  vettra_logic #(
    .Ratio      (2'(Ratio)),
    .TestMode   (1'(TestMode)),
    .BandPreset (5'(BandPreset)),
    .FinePreset (7'(FinePreset)),
    .IntPreset  (7'(IntPreset)),
    .AuxPreset  (4'(AuxPreset)),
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

  // The outputs are two ports because ngspice's Verilator shim reads bit 31 and
  // above of a port wrongly. In this order they make one 37-bit vector.
  assign codes_o  = {band, fine, aux};
  assign status_o = {mc, div_d, div_rst, dco_en, dco_boost, dcc_en, lock, cal_fail, state, dith, e};

endmodule
