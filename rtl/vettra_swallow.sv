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
  logic                  div_q;

  // step through the prescaler cycles of one divider cycle
  assign count_d = (count_q == Last) ? '0 : count_q + 1'b1;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      count_q <= '0;
      div_q   <= 1'b0;
    end else begin
      count_q <= count_d;
      div_q   <= (count_q == Last);
    end
  end

  // Decode mc from the count alone, so it is glitch-free while the ratio is static
  // and already right for the prescaler's first cycle after reset.
  assign mc_o  = (32'(count_q) < 32'(ratio_i));
  assign div_o = div_q;

endmodule
