// Vettra TDC model
`timescale 1ns / 1fs

module vettra_model_tdc (
  input  logic        rst_i,
  input  logic        ckr_i,
  input  logic        ckp_i,
  input  logic        div_d_i,
  input  logic [1:0]  dith_i,
  output logic [15:0] therm_o,
  output logic        lead_o,
  output logic        pend_o,
  output real         error_lsb_o
);

  import vettra_fit::*;

  typedef enum int {Idle, ReferenceFirst, DividerFirst} pfd_e;

  // The measured offset puts the edges level when the ckp pin trails the
  // reference pin by TdcFlipS. Delaying the earlier side by that skew lets the
  // arbiter below decide on plain arrival order.
  localparam real SkewS = TdcFlipS - RefbufDelayS;
  localparam real ReferenceDelayNs = (SkewS > 0.0) ? SkewS * 1.0e9 : 0.0;
  localparam real DividerDelayNs = (SkewS < 0.0) ? -SkewS * 1.0e9 : 0.0;

  // Edge jitter from the fit, on with +noise=1: the start path's on the
  // reference side, and the prescaler's, the retime flip-flop's and the stop
  // path's on the divider side. A delay can't be negative, so both sides then
  // wait a common margin of ten times their joint sigma.
  bit  noise_on;
  real margin_ns;
  int  start_seed;
  int  prescaler_seed;
  int  retime_seed;
  int  stop_seed;

  pfd_e        state;
  real         first_s;
  real         ready_s;
  int          pairs;
  logic [31:0] epoch;

  // Outputs are set later through requests that carry the reset epoch, so a
  // change scheduled before rst rose never lands after it.
  logic [32:0] pend_request;
  logic [32:0] lead_request;
  logic [47:0] therm_request;
  logic reference;
  logic divider;
  logic reference_held;
  logic divider_held;

  // stages passed for a time between edges, from the measured bin edges
  function automatic int stages(input real offset_s);
    int count;
    count = 0;
    for (int k = 1; k <= 16; k++) begin
      if (offset_s >= 0.0 && offset_s >= tdc_edge_s(1, k)) count = k;
      if (offset_s < 0.0 && -offset_s >= tdc_edge_s(0, k)) count = k;
    end
    return count;
  endfunction

  function automatic logic [15:0] thermometer(input int count);
    logic [15:0] code;
    code = '0;
    for (int k = 0; k < 16; k++) code[k] = (k < count);
    return code;
  endfunction

  function automatic real now_s();
    return $realtime * 1.0e-9;
  endfunction

  function automatic int plusarg_int(input string format, input int fallback);
    int value;
    if (!$value$plusargs(format, value)) value = fallback;
    return value;
  endfunction

  task automatic add_jitter(inout real delay_ns, input real sigma_s, inout int seed);
    if (noise_on && sigma_s > 0.0) delay_ns += sigma_s * 1.0e9 * real'($dist_normal(seed, 0, 1000000)) * 1.0e-6;
  endtask

  // The dither delay that the logic sets for this edge. dith changes on the
  // falling ckr edge, so it is settled at the rising edge that it delays.
  task automatic add_dither(inout real delay_ns);
    if ($isunknown(dith_i)) begin
      if (rst_i === 1'b0) $fatal(1, "vettra_model_tdc: dith unknown at a reference edge");
    end else begin
      delay_ns += tdc_dither_s(int'(dith_i)) * 1.0e9;
    end
  endtask

  function automatic real at_least_zero(input real value);
    return (value > 0.0) ? value : 0.0;
  endfunction

  initial begin
    noise_on = plusarg_int("noise=%d", 0) == 1;
    start_seed = plusarg_int("tdc_start_seed=%d", 301);
    prescaler_seed = plusarg_int("prescaler_seed=%d", 302);
    retime_seed = plusarg_int("retime_seed=%d", 303);
    stop_seed = plusarg_int("tdc_stop_seed=%d", 304);
    margin_ns = noise_on ? 10.0e9 * $sqrt(TdcStartJitterS * TdcStartJitterS + PrescalerJitterS * PrescalerJitterS
                                          + RetimeJitterS * RetimeJitterS + TdcStopJitterS * TdcStopJitterS) : 0.0;
    state = Idle;
    therm_o = '0;
    lead_o = 1'b0;
    pend_o = 1'b0;
    error_lsb_o = 0.0;
    ready_s = 0.0;
    pairs = 0;
    reference = 1'b0;
    divider = 1'b0;
    reference_held = 1'b1;
    divider_held = 1'b1;
    epoch = '0;
  end

  always @(pend_request) if (pend_request[32:1] == epoch) pend_o = pend_request[0];
  always @(lead_request) if (lead_request[32:1] == epoch) lead_o = lead_request[0];
  always @(therm_request) if (therm_request[47:16] == epoch) therm_o = therm_request[15:0];

  // Align the two paths, and retime div_d on ckp. rst is read at the pins,
  // before the logic's own update on the same edge, so the edge that
  // releases rst is still held, as in the circuit.
  always @(ckr_i) begin
    real delay_ns;
    delay_ns = ReferenceDelayNs + margin_ns;
    if (ckr_i === 1'b1) begin
      add_dither(delay_ns);
      add_jitter(delay_ns, TdcStartJitterS, start_seed);
      delay_ns = at_least_zero(delay_ns);
    end
    reference_held <= #(delay_ns) (rst_i !== 1'b0);
    reference <= #(delay_ns) ckr_i;
  end

  // jitter only the edge that the TDC measures
  always @(posedge ckp_i) begin
    real delay_ns;
    delay_ns = DividerDelayNs + margin_ns;
    if (div_d_i === 1'b1) begin
      add_jitter(delay_ns, PrescalerJitterS, prescaler_seed);
      add_jitter(delay_ns, RetimeJitterS, retime_seed);
      add_jitter(delay_ns, TdcStopJitterS, stop_seed);
      delay_ns = at_least_zero(delay_ns);
    end
    divider_held <= #(delay_ns) (rst_i !== 1'b0);
    divider <= #(delay_ns) div_d_i;
  end

  always @(posedge rst_i) begin
    state = Idle;
    epoch++;
    pend_o = 1'b0;
  end

  task automatic begin_pair(input pfd_e first, input bit leading);
    state = first;
    first_s = now_s();
    pend_request <= #(TdcPendRiseS * 1.0e9) {epoch, 1'b1};
    lead_request <= #(TdcLeadDelayS * 1.0e9) {epoch, leading};
  endtask

  // A positive offset means the reference came first.
  task automatic complete(input real offset);
    error_lsb_o = offset / TdcTauS;
    pairs++;
    therm_request <= #(TdcCodeDelayS * 1.0e9) {epoch, thermometer(stages(offset))};
    pend_request  <= #(TdcPendDelayS * 1.0e9) {epoch, 1'b0};
    state = Idle;
    ready_s = now_s() + TdcResetS;
  endtask

  // reference edge
  always @(posedge reference) begin
    if (!reference_held && rst_i === 1'b0 && now_s() >= ready_s) begin
      case (state)
        Idle:         begin_pair(ReferenceFirst, 1'b1);
        DividerFirst: complete(first_s - now_s());
        default: ;
      endcase
    end
  end

  // divider edge
  always @(posedge divider) begin
    if (!divider_held && rst_i === 1'b0 && now_s() >= ready_s) begin
      case (state)
        Idle:           begin_pair(DividerFirst, 1'b0);
        ReferenceFirst: complete(now_s() - first_s);
        default: ;
      endcase
    end
  end

endmodule
