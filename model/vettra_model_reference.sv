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

  // Tones of a second phase modulation, each starting in phase at edge
  // tone_edge, at half the amplitude from edge half_edge on. The testbench
  // may set both while it runs, at least one edge ahead, because each edge
  // is drawn half a period early.
  localparam int Tones = 6;
  real tone_s;
  real tone_hz [Tones];
  int  tone_edge;
  int  half_edge;

  // Rising edge k, with the phase step from edge step_edge on, a sine
  // modulation and seeded white jitter. Each edge is drawn once, in order.
  function automatic real edge_ns(input int k);
    real t, amplitude_ns;
    t = FirstEdgeNs + k * PeriodNs;
    if (k >= step_edge) t += step_s * 1.0e9;
    t += modulation_s * 1.0e9 * $sin(2.0 * 3.141592653589793 * modulation_hz * t * 1.0e-9);
    if (jitter_s > 0.0) t += jitter_s * 1.0e9 * real'($dist_normal(jitter_seed, 0, 1000000)) * 1.0e-6;
    if (tone_edge >= 0 && k >= tone_edge) begin
      amplitude_ns = (half_edge >= 0 && k >= half_edge) ? tone_s * 0.5e9 : tone_s * 1.0e9;
      for (int i = 0; i < Tones; i++) begin
        t += amplitude_ns * $sin(2.0 * 3.141592653589793 * tone_hz[i] * (k - tone_edge) * PeriodNs * 1.0e-9);
      end
    end
    return t;
  endfunction

  // Icarus takes only a plain variable as the target of $value$plusargs.
  function automatic real plusarg_real(input string format, input real fallback);
    real value;
    if (!$value$plusargs(format, value)) value = fallback;
    return value;
  endfunction

  initial begin
    real rise;
    if (!$value$plusargs("ref_step_s=%f", step_s)) step_s = 0.0;
    if (!$value$plusargs("ref_step_edge=%d", step_edge)) step_edge = 0;
    if (!$value$plusargs("ref_pm_s=%f", modulation_s)) modulation_s = 0.0;
    if (!$value$plusargs("ref_pm_hz=%f", modulation_hz)) modulation_hz = 0.0;
    if (!$value$plusargs("ref_jitter_s=%f", jitter_s)) jitter_s = 0.0;
    if (!$value$plusargs("ref_jitter_seed=%d", jitter_seed)) jitter_seed = 1;
    if (!$value$plusargs("ref_tone_s=%f", tone_s)) tone_s = 0.0;
    if (!$value$plusargs("ref_tone_edge=%d", tone_edge)) tone_edge = -1;
    if (!$value$plusargs("ref_half_edge=%d", half_edge)) half_edge = -1;
    for (int i = 0; i < Tones; i++) tone_hz[i] = plusarg_real($sformatf("ref_tone%0d_hz=%%f", i), 0.0);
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
