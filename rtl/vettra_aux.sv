// Vettra aux DAC recentring
module vettra_aux #(
  parameter logic [3:0] ResetAux = 4'd8,
  parameter logic [6:0] FineLow  = 7'd24,
  parameter logic [6:0] FineHigh = 7'd103
) (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       enable_i,
  input  logic       centre_i,
  input  logic       manual_i,
  input  logic [3:0] manual_aux_i,
  input  logic [6:0] fine_i,
  input  logic       shifted_i,
  output logic       raise_o,
  output logic       lower_o,
  output logic [3:0] aux_o
);

  logic [3:0] aux_q;

  // ask the filter for a 16-code step the other way
  assign raise_o = enable_i && (fine_i > FineHigh) && (aux_q != 4'd15);
  assign lower_o = enable_i && (fine_i < FineLow) && (aux_q != 4'd0);

  // The filter refuses a step that would clamp its integrator, and aux then stays.
  always_ff @(negedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      aux_q <= ResetAux;
    end else if (manual_i) begin
      aux_q <= manual_aux_i;
    end else if (centre_i) begin
      aux_q <= 4'd8;
    end else if (shifted_i && raise_o) begin
      aux_q <= aux_q + 1'b1;
    end else if (shifted_i && lower_o) begin
      aux_q <= aux_q - 1'b1;
    end
  end

  assign aux_o = aux_q;

endmodule
