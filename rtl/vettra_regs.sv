// Vettra register block
module vettra_regs #(
  parameter logic [1:0] Ratio      = 2'd2,
  parameter logic       Standby    = 1'b0,
  parameter logic       DccForce   = 1'b0,
  parameter logic       Hold       = 1'b0,
  parameter logic [4:0] BandPreset = 5'd16,
  parameter logic [6:0] FinePreset = 7'd64,
  parameter logic [4:0] KpMant     = 5'd19,
  parameter logic [2:0] KpExp      = 3'd5,
  parameter logic [2:0] KiShift    = 3'd5
) (
  input  logic       clk_i,
  input  logic       rst_ni,

  // bus
  input  logic [3:0] addr_i,
  input  logic [7:0] wdata_i,
  input  logic       we_i,
  output logic [7:0] rdata_o,

  // fields
  output logic [1:0] ratio_o,
  output logic       standby_o,
  output logic       dcc_force_o,
  output logic       hold_o,
  output logic [4:0] band_o,
  output logic [6:0] fine_o,
  output logic [4:0] kp_mant_o,
  output logic [2:0] kp_exp_o,
  output logic [2:0] ki_shift_o,

  // status
  input  logic       lock_i,
  input  logic [4:0] band_i,
  input  logic [6:0] fine_i
);

  typedef enum logic [3:0] {
    AddrCtrl   = 4'h0,
    AddrBand   = 4'h1,
    AddrFine   = 4'h2,
    AddrKp     = 4'h3,
    AddrKi     = 4'h4,
    AddrStatus = 4'h8,
    AddrBandRd = 4'h9,
    AddrFineRd = 4'hA
  } addr_e;

  logic [1:0] ratio_q;
  logic       standby_q, dcc_force_q, hold_q;
  logic [4:0] band_q;
  logic [6:0] fine_q;
  logic [4:0] kp_mant_q;
  logic [2:0] kp_exp_q, ki_shift_q;
  logic       unused_wdata;

  assign unused_wdata = wdata_i[7];

  // write fields
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      ratio_q     <= Ratio;
      standby_q   <= Standby;
      dcc_force_q <= DccForce;
      hold_q      <= Hold;
      band_q      <= BandPreset;
      fine_q      <= FinePreset;
      kp_mant_q   <= KpMant;
      kp_exp_q    <= KpExp;
      ki_shift_q  <= KiShift;
    end else if (we_i) begin
      case (addr_i)
        AddrCtrl: begin
          ratio_q     <= wdata_i[1:0];
          standby_q   <= wdata_i[2];
          dcc_force_q <= wdata_i[3];
          hold_q      <= wdata_i[4];
        end
        AddrBand: band_q    <= wdata_i[4:0];
        AddrFine: fine_q    <= wdata_i[6:0];
        AddrKp:   kp_mant_q <= wdata_i[4:0];
        AddrKi: begin
          kp_exp_q   <= wdata_i[2:0];
          ki_shift_q <= wdata_i[6:4];
        end
        default: ;
      endcase
    end
  end

  // read back
  always_comb begin
    case (addr_i)
      AddrCtrl:   rdata_o = {3'b0, hold_q, dcc_force_q, standby_q, ratio_q};
      AddrBand:   rdata_o = {3'b0, band_q};
      AddrFine:   rdata_o = {1'b0, fine_q};
      AddrKp:     rdata_o = {3'b0, kp_mant_q};
      AddrKi:     rdata_o = {1'b0, ki_shift_q, 1'b0, kp_exp_q};
      AddrStatus: rdata_o = {7'b0, lock_i};
      AddrBandRd: rdata_o = {3'b0, band_i};
      AddrFineRd: rdata_o = {1'b0, fine_i};
      default:    rdata_o = '0;
    endcase
  end

  assign ratio_o     = ratio_q;
  assign standby_o   = standby_q;
  assign dcc_force_o = dcc_force_q;
  assign hold_o      = hold_q;
  assign band_o      = band_q;
  assign fine_o      = fine_q;
  assign kp_mant_o   = kp_mant_q;
  assign kp_exp_o    = kp_exp_q;
  assign ki_shift_o  = ki_shift_q;

endmodule
