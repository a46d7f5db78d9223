// Vettra pulse-swallow counter
module vettra_swallow #(
  parameter int unsigned Cycles = 2
) (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic [1:0] ratio_i,
  output logic       mc_o,
  output logic       div_o
);

  localparam int unsigned CountWidth = (Cycles > 1) ? $clog2(Cycles) : 1;
  localparam logic [CountWidth-1:0] Last = CountWidth'(Cycles - 1);

  logic [CountWidth-1:0] count_q, count_d;
  logic                  div_q, first_q;

  // step through the prescaler cycles of one divider cycle
  assign count_d = (count_q == Last) ? '0 : count_q + 1'b1;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      count_q <= '0;
      div_q   <= 1'b0;
      first_q <= 1'b1;
    end else begin
      count_q <= count_d;
      div_q   <= (count_q == Last);
      if (count_q == Last) first_q <= 1'b0;
    end
  end

  // Decode mc from registers alone, so it is glitch-free while the ratio is static
  // and already right for the prescaler's first cycle after reset. The first
  // divider cycle after reset divides by 10 in every prescaler cycle, because the
  // prescaler's first edge comes three input cycles late and this puts the first
  // measured edge S input cycles nearer the reference.
  assign mc_o  = !first_q && (32'(count_q) < 32'(ratio_i));
  assign div_o = div_q;

endmodule
