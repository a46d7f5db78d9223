// Vettra TDC decode
module vettra_tdc_decode (
  input  logic              [15:0] therm_i,
  input  logic                     lead_i,
  input  logic                     pend_i,
  input  logic              [1:0]  dither_i,
  output logic signed       [7:0]  e_o
);

  // The TDC delays the reference by about eight stages before its PFD, so the
  // loop locks with the divider edge eight stages ahead, among the line's own
  // stages. Eight LSB (32 quarter LSBs) come back off the code for it.
  localparam logic signed [8:0] LockOffset = 9'sd32;
  localparam logic signed [8:0] FullScale  = 9'sd66;

  logic [4:0]        stages;
  logic [6:0]        magnitude;
  logic signed [8:0] signed_code, code;

  // count stages passed
  always_comb begin
    stages = '0;
    for (int i = 0; i < 16; i++) begin
      stages = stages + {4'b0, therm_i[i]};
    end
  end

  // mid-rise code in quarter LSBs, with the lock offset and the dither taken back
  assign magnitude   = {stages, 2'b10};
  assign signed_code = lead_i ? signed'({2'b0, magnitude}) : -signed'({2'b0, magnitude});
  assign code        = signed_code + LockOffset + signed'({7'b0, dither_i});

  // Full scale beyond the line, with the sign of lead. On the divider-first
  // side the line ends eight stages past the lock point, where the code is
  // at most -30, so -66 there means beyond the line and nothing else.
  always_comb begin
    if (pend_i || stages == 5'd16) e_o = lead_i ? 8'(FullScale) : -8'(FullScale);
    else if (code > FullScale)     e_o = 8'(FullScale);
    else                           e_o = 8'(code);
  end

endmodule
