// Vettra PI loop filter on the falling reference edge
module vettra_pi_filter #(
  parameter int unsigned FracBits   = 16,
  parameter int unsigned SdBits     = 8,
  parameter logic [6:0]  FinePreset = 7'd64,
  parameter logic [6:0]  IntPreset  = FinePreset
) (
  input  logic              clk_i,
  input  logic              rst_ni,
  input  logic              run_i,
  input  logic              load_i,
  input  logic [6:0]        load_code_i,
  input  logic signed [7:0] e_i,
  input  logic [4:0]        kp_mant_i,
  input  logic [2:0]        kp_exp_i,
  input  logic [2:0]        ki_shift_i,
  input  logic signed [6:0] kick_i,
  input  logic              shift_up_i,
  input  logic              shift_down_i,
  output logic              shifted_o,
  output logic [6:0]        loop_code_o,
  output logic [6:0]        fine_o
);

  // Width holds M e, with e in quarter LSBs, scaled to FracBits
  localparam int unsigned Width    = FracBits + 12;
  localparam int unsigned IntWidth = FracBits + 7;
  localparam logic signed [Width-1:0] IntMax = Width'((1 << IntWidth) - 1);
  localparam logic signed [Width-1:0] Shift  = Width'(16 << FracBits);

  logic signed [13:0]      product;
  logic signed [Width-1:0] prop, step, integ_step, integ_next, sum;
  logic [IntWidth-1:0]     integ_q, integ_d, integ_kept;
  logic [6:0]              code, sum_code;
  logic signed [8:0]       kicked;
  logic [6:0]              kicked_code, fine_q, fine_d, loop_q;
  logic [SdBits:0]         sd_sum;
  logic [SdBits-1:0]       sd_q;
  logic                    in_range, carry;

  // gain terms with e counted in whole LSBs
  assign product = signed'({9'b0, kp_mant_i}) * 14'(e_i);
  assign prop    = (Width'(product) <<< (FracBits - 2)) >>> kp_exp_i;
  assign step    = prop >>> ki_shift_i;

  // integrate and clamp to the code range
  always_comb begin
    integ_step = signed'(Width'(integ_q)) + step;
    if (integ_step < 0)           integ_step = '0;
    else if (integ_step > IntMax) integ_step = IntMax;
  end

  // Move the integrator by 16 codes for an aux step the other way, but only
  // where it stays inside the code range, so the frequency never jumps.
  always_comb begin
    integ_next = integ_step;
    shifted_o  = 1'b0;
    if (run_i && !load_i) begin
      if (shift_up_i && integ_step <= IntMax - Shift) begin
        integ_next = integ_step + Shift;
        shifted_o  = 1'b1;
      end else if (shift_down_i && integ_step >= Shift) begin
        integ_next = integ_step - Shift;
        shifted_o  = 1'b1;
      end
    end
  end

  // round down the sum and saturate
  assign sum      = integ_next + prop;
  assign sum_code = sum[FracBits +: 7];

  always_comb begin
    if (sum < 0)           code = 7'd0;
    else if (sum > IntMax) code = 7'd127;
    else                   code = sum_code;
  end

  // First-order sigma-delta of the sum's top fraction bits. Its carry adds one
  // to the code on the same edge, so the code averages to the sum between two
  // neighbouring codes, and the frequency moves continuously with the sum
  // along the DAC's own steps. A load starts it afresh.
  assign in_range = !(sum < 0) && !(sum > IntMax) && sum_code != 7'd127;
  assign sd_sum   = {1'b0, sd_q} + {1'b0, sum[FracBits-1 -: SdBits]};
  assign carry    = run_i && !load_i && in_range && sd_sum[SdBits];

  // add the carry and the trim kick outside the loop state
  assign kicked      = signed'({2'b0, code}) + 9'(carry) + 9'(kick_i);
  assign kicked_code = kicked[6:0];

  always_comb begin
    if (kicked < 0)            fine_d = 7'd0;
    else if (kicked > 9'sd127) fine_d = 7'd127;
    else                       fine_d = kicked_code;
  end

  assign integ_kept = integ_next[IntWidth-1:0];

  always_comb begin
    integ_d = integ_q;
    if (load_i)     integ_d = {load_code_i, {FracBits{1'b0}}};
    else if (run_i) integ_d = integ_kept;
  end

  always_ff @(negedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      integ_q <= {IntPreset, {FracBits{1'b0}}};
      fine_q  <= FinePreset;
      loop_q  <= FinePreset;
      sd_q    <= '0;
    end else begin
      integ_q <= integ_d;
      if (load_i) begin
        fine_q <= load_code_i;
        loop_q <= load_code_i;
        sd_q   <= '0;
      end else if (run_i) begin
        fine_q <= fine_d;
        loop_q <= code;
        if (in_range) sd_q <= sd_sum[SdBits-1:0];
      end
    end
  end

  // the loop's own code, without the kick, for the rail detectors
  assign loop_code_o = loop_q;
  assign fine_o      = fine_q;

endmodule
