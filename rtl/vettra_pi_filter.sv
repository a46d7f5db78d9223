// Vettra PI loop filter on the falling reference edge
module vettra_pi_filter #(
  parameter int unsigned FracBits   = 16,
  parameter logic [6:0]  FinePreset = 7'd64,
  parameter logic [6:0]  IntPreset  = FinePreset
) (
  input  logic              clk_i,
  input  logic              rst_ni,
  input  logic              run_i,
  input  logic              hold_i,
  input  logic [6:0]        hold_fine_i,
  input  logic signed [6:0] e_i,
  input  logic [4:0]        kp_mant_i,
  input  logic [2:0]        kp_exp_i,
  input  logic [2:0]        ki_shift_i,
  output logic [6:0]        fine_o
);

  // Width holds M e (11 bits signed) scaled by 2^FracBits, plus the integrator
  localparam int unsigned Width = FracBits + 12;
  localparam int unsigned IntWidth = FracBits + 7;
  localparam logic signed [Width-1:0] IntMax = Width'((1 << IntWidth) - 1);

  logic signed [11:0]       product;
  logic signed [Width-1:0]  scaled, prop, step, integ_next, sum;
  logic [IntWidth-1:0]      integ_q, integ_d, integ_clamped;
  logic [6:0]               sum_code;
  logic [6:0]               fine_q, fine_d;

  // gain terms with e counted in whole LSBs
  assign product = signed'({7'b0, kp_mant_i}) * 12'(e_i);
  assign scaled  = Width'(product) <<< FracBits;
  assign prop    = scaled >>> ({1'b0, kp_exp_i} + 4'd1);
  assign step    = prop >>> ki_shift_i;

  // integrate and clamp to the code range
  always_comb begin
    integ_next = signed'(Width'(integ_q)) + step;
    if (integ_next < 0)           integ_next = '0;
    else if (integ_next > IntMax) integ_next = IntMax;
  end

  // round down the sum and saturate
  assign sum      = integ_next + prop;
  assign sum_code = sum[FracBits +: 7];

  always_comb begin
    if (sum < 0)           fine_d = 7'd0;
    else if (sum > IntMax) fine_d = 7'd127;
    else                   fine_d = sum_code;
  end

  // load the manual code while held
  assign integ_clamped = integ_next[IntWidth-1:0];

  always_comb begin
    integ_d = integ_q;
    if (hold_i)     integ_d = {hold_fine_i, {FracBits{1'b0}}};
    else if (run_i) integ_d = integ_clamped;
  end

  always_ff @(negedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      integ_q <= {IntPreset, {FracBits{1'b0}}};
      fine_q  <= FinePreset;
    end else begin
      integ_q <= integ_d;
      if (hold_i)     fine_q <= hold_fine_i;
      else if (run_i) fine_q <= fine_d;
    end
  end

  assign fine_o = fine_q;

endmodule
