// Vettra TDC decode
module vettra_tdc_decode (
  input  logic              [15:0] therm_i,
  input  logic                     lead_i,
  input  logic                     pend_i,
  output logic signed       [6:0]  e_o
);

  localparam logic [6:0] FullScale = 7'd33;

  logic [4:0] stages;
  logic [6:0] magnitude;

  // count stages passed
  always_comb begin
    stages = '0;
    for (int i = 0; i < 16; i++) begin
      stages = stages + {4'b0, therm_i[i]};
    end
  end

  // mid-rise code in half LSBs, full scale while an edge is awaited
  assign magnitude = pend_i ? FullScale : {1'b0, stages, 1'b1};
  assign e_o = lead_i ? signed'(magnitude) : -signed'(magnitude);

endmodule
