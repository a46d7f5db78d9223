// Vettra lock detector on the falling reference edge
module vettra_lock #(
  parameter int unsigned Cycles = 32,
  parameter int unsigned Window = 7
) (
  input  logic              clk_i,
  input  logic              rst_ni,
  input  logic              clear_i,
  input  logic              valid_i,
  input  logic signed [7:0] e_i,
  output logic              lock_o
);

  localparam int unsigned CountWidth = $clog2(Cycles + 1);
  localparam logic [CountWidth-1:0] CountMax = CountWidth'(Cycles);
  localparam logic signed [7:0] Upper = 8'(Window);
  localparam logic signed [7:0] Lower = -8'(Window);

  logic [CountWidth-1:0] count_q, count_d;
  logic                  lock_q, lock_d;
  logic                  near;

  assign near = (e_i <= Upper) && (e_i >= Lower);

  // count consecutive cycles near zero
  always_comb begin
    count_d = count_q;
    lock_d  = lock_q;
    if (clear_i) begin
      count_d = '0;
      lock_d  = 1'b0;
    end else if (valid_i) begin
      if (!near)                   count_d = '0;
      else if (count_q != CountMax) count_d = count_q + 1'b1;
      if (near && count_q == CountMax - 1'b1) lock_d = 1'b1;
    end
  end

  always_ff @(negedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      count_q <= '0;
      lock_q  <= 1'b0;
    end else begin
      count_q <= count_d;
      lock_q  <= lock_d;
    end
  end

  assign lock_o = lock_q;

endmodule
