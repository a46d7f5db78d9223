// Vettra search counter in the prescaler clock domain
module vettra_band_count #(
  parameter int unsigned Width = 9
) (
  input  logic             ckp_i,
  input  logic             rst_ni,
  input  logic             window_i,
  output logic             active_o,
  output logic [Width-1:0] count_o
);

  logic             window;
  logic             active_q;
  logic [Width-1:0] count_q;

  vettra_sync #(
    .Width      (1),
    .ResetValue (1'b0)
  ) u_window_sync (
    .clk_i  (ckp_i),
    .rst_ni (rst_ni),
    .d_i    (window_i),
    .q_o    (window)
  );

  // Count the rising edges inside the window and saturate. The count holds once
  // active falls, so the reference side reads it after synchronising active.
  always_ff @(posedge ckp_i or negedge rst_ni) begin
    if (!rst_ni) begin
      active_q <= 1'b0;
      count_q  <= '0;
    end else begin
      active_q <= window;
      if (window && !active_q)     count_q <= Width'(1);
      else if (window && !(&count_q)) count_q <= count_q + 1'b1;
    end
  end

  assign active_o = active_q;
  assign count_o  = count_q;

endmodule
