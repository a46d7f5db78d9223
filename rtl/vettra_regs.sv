// Vettra register block
module vettra_regs #(
  parameter logic [1:0] Ratio      = 2'd2,
  parameter logic       TestMode   = 1'b0,
  parameter logic [4:0] BandPreset = 5'd16,
  parameter logic [6:0] FinePreset = 7'd64,
  parameter logic [3:0] AuxPreset  = 4'd8,
  parameter logic [4:0] KpMant     = 5'd19,
  parameter logic [2:0] KpExp      = 3'd5,
  parameter logic [2:0] KiShift    = 3'd5
) (
  input  logic        clk_i,
  input  logic        rst_ni,

  // bus
  input  logic [3:0]  addr_i,
  input  logic [7:0]  wdata_i,
  input  logic        we_i,
  output logic [7:0]  rdata_o,

  // fields
  output logic [1:0]  ratio_o,
  output logic        ratio_changed_o,
  output logic        standby_o,
  output logic        test_o,
  output logic        dcc_force_o,
  output logic [4:0]  band_o,
  output logic [6:0]  fine_o,
  output logic        fine_written_o,
  output logic [3:0]  aux_o,
  output logic [4:0]  kp_mant_o,
  output logic [2:0]  kp_exp_o,
  output logic [2:0]  ki_shift_o,

  // status
  input  logic [2:0]  state_i,
  input  logic        lock_i,
  input  logic        cal_fail_i,
  input  logic [1:0]  cause_i,
  input  logic        cal_valid_i,
  input  logic [4:0]  band_i,
  input  logic [6:0]  fine_i,
  input  logic [3:0]  aux_i,
  input  logic [8:0]  count_i,
  input  logic [12:0] gain_i,
  input  logic [4:0]  kp_mant_i,
  input  logic [2:0]  kp_exp_i,
  input  logic [7:0]  error_i
);

  typedef enum logic [3:0] {
    AddrControl = 4'h0,
    AddrBand    = 4'h1,
    AddrFine    = 4'h2,
    AddrAux     = 4'h3,
    AddrKp      = 4'h4,
    AddrKi      = 4'h5,
    AddrCountLo = 4'h6,
    AddrCountHi = 4'h7,
    AddrStatus  = 4'h8,
    AddrBandIn  = 4'h9,
    AddrFineIn  = 4'hA,
    AddrAuxIn   = 4'hB,
    AddrGainLo  = 4'hC,
    AddrGainHi  = 4'hD,
    AddrKpIn    = 4'hE,
    AddrError   = 4'hF
  } addr_e;

  logic [1:0] ratio_q, ratio_written;
  logic       ratio_changed_q, fine_written_q;
  logic       standby_q, test_q, dcc_force_q;
  logic [4:0] band_q;
  logic [6:0] fine_q;
  logic [3:0] aux_q;
  logic [4:0] kp_mant_q;
  logic [2:0] kp_exp_q, ki_shift_q;

  // S = 3 would ask for N = 23, which the divider can't make
  assign ratio_written = (wdata_i[1:0] == 2'd3) ? 2'd2 : wdata_i[1:0];

  // write fields
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      ratio_q         <= Ratio;
      ratio_changed_q <= 1'b0;
      standby_q       <= 1'b0;
      test_q          <= TestMode;
      dcc_force_q     <= 1'b0;
      band_q          <= BandPreset;
      fine_q          <= FinePreset;
      fine_written_q  <= 1'b0;
      aux_q           <= AuxPreset;
      kp_mant_q       <= KpMant;
      kp_exp_q        <= KpExp;
      ki_shift_q      <= KiShift;
    end else begin
      ratio_changed_q <= 1'b0;
      fine_written_q  <= 1'b0;
      if (we_i) begin
        case (addr_i)
          AddrControl: begin
            ratio_q         <= ratio_written;
            ratio_changed_q <= (ratio_written != ratio_q);
            standby_q       <= wdata_i[2];
            test_q          <= wdata_i[3];
            dcc_force_q     <= wdata_i[4];
          end
          AddrBand: band_q <= wdata_i[4:0];
          AddrFine: begin
            fine_q         <= wdata_i[6:0];
            fine_written_q <= 1'b1;
          end
          AddrAux: aux_q <= wdata_i[3:0];
          AddrKp: begin
            kp_mant_q <= wdata_i[4:0];
            kp_exp_q  <= (wdata_i[7:5] == 3'd0) ? 3'd1 : wdata_i[7:5];
          end
          AddrKi:  ki_shift_q <= wdata_i[2:0];
          default: ;
        endcase
      end
    end
  end

  // read back
  logic [7:0] count_low, count_high, gain_low, gain_high;

  assign count_low  = count_i[7:0];
  assign count_high = {7'b0, count_i[8]};
  assign gain_low   = gain_i[7:0];
  assign gain_high  = {3'b0, gain_i[12:8]};

  always_comb begin
    case (addr_i)
      AddrControl: rdata_o = {3'b0, dcc_force_q, test_q, standby_q, ratio_q};
      AddrBand:    rdata_o = {3'b0, band_q};
      AddrFine:    rdata_o = {1'b0, fine_q};
      AddrAux:     rdata_o = {4'b0, aux_q};
      AddrKp:      rdata_o = {kp_exp_q, kp_mant_q};
      AddrKi:      rdata_o = {5'b0, ki_shift_q};
      AddrCountLo: rdata_o = count_low;
      AddrCountHi: rdata_o = count_high;
      AddrStatus:  rdata_o = {cause_i, cal_valid_i, cal_fail_i, lock_i, state_i};
      AddrBandIn:  rdata_o = {3'b0, band_i};
      AddrFineIn:  rdata_o = {1'b0, fine_i};
      AddrAuxIn:   rdata_o = {4'b0, aux_i};
      AddrGainLo:  rdata_o = gain_low;
      AddrGainHi:  rdata_o = gain_high;
      AddrKpIn:    rdata_o = {kp_exp_i, kp_mant_i};
      default:     rdata_o = error_i;
    endcase
  end

  assign ratio_o         = ratio_q;
  assign ratio_changed_o = ratio_changed_q;
  assign standby_o       = standby_q;
  assign test_o          = test_q;
  assign dcc_force_o     = dcc_force_q;
  assign band_o          = band_q;
  assign fine_o          = fine_q;
  assign fine_written_o  = fine_written_q;
  assign aux_o           = aux_q;
  assign kp_mant_o       = kp_mant_q;
  assign kp_exp_o        = kp_exp_q;
  assign ki_shift_o      = ki_shift_q;

endmodule
