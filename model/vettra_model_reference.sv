// Vettra reference model
`timescale 1ns / 1fs

module vettra_model_reference #(
  parameter real PeriodNs    = 20.0,
  parameter real FirstEdgeNs = 5.0
) (
  output logic ref_o,
  output int   edges_o
);

  real step_s;
  int  step_edge;
  real modulation_s;
  real modulation_hz;
  real jitter_s;
  int  jitter_seed;

  // Rising edge k, with the phase step from edge step_edge on, a sine
  // modulation and seeded white jitter. Each edge is drawn once, in order.
  function automatic real edge_ns(input int k);
    real t;
    t = FirstEdgeNs + k * PeriodNs;
    if (k >= step_edge) t += step_s * 1.0e9;
    t += modulation_s * 1.0e9 * $sin(2.0 * 3.141592653589793 * modulation_hz * t * 1.0e-9);
    if (jitter_s > 0.0) t += jitter_s * 1.0e9 * real'($dist_normal(jitter_seed, 0, 1000000)) * 1.0e-6;
    return t;
  endfunction

  initial begin
    real rise;
    if (!$value$plusargs("ref_step_s=%f", step_s)) step_s = 0.0;
    if (!$value$plusargs("ref_step_edge=%d", step_edge)) step_edge = 0;
    if (!$value$plusargs("ref_pm_s=%f", modulation_s)) modulation_s = 0.0;
    if (!$value$plusargs("ref_pm_hz=%f", modulation_hz)) modulation_hz = 0.0;
    if (!$value$plusargs("ref_jitter_s=%f", jitter_s)) jitter_s = 0.0;
    if (!$value$plusargs("ref_jitter_seed=%d", jitter_seed)) jitter_seed = 1;
    ref_o = 1'b0;
    edges_o = 0;

    // draw the edges
    forever begin
      rise = edge_ns(edges_o);
      #(rise - $realtime);
      ref_o = 1'b1;
      edges_o++;
      #(PeriodNs / 2.0);
      ref_o = 1'b0;
    end
  end

endmodule
