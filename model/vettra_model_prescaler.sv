// Vettra prescaler model
`timescale 1ns / 1fs

module vettra_model_prescaler (
  input  logic en_i,
  input  logic rst_i,
  input  logic ckv_i,
  input  logic mc_i,
  output logic ckp_o
);

  import vettra_fit::*;

  // the third rising input edge after rst falls raises ckp
  localparam int Latency = 3;
  localparam int HighEdges = 5;
  localparam real TopPeriodS = 1.0 / PrescalerTopHz;

  int          count;
  int          length;
  bit          started;
  real         last_edge_s;
  int          misdivisions;
  logic [31:0] epoch;
  logic [32:0] request;

  initial begin
    ckp_o = 1'b0;
    count = 0;
    started = 1'b0;
    length = 10;
    last_edge_s = -1.0;
    misdivisions = 0;
    epoch = '0;
  end

  // An output edge still on its way when rst rises is dropped.
  always @(request) if (request[32:1] == epoch) ckp_o = request[0];

  always @(posedge rst_i) begin
    count = 0;
    started = 1'b0;
    epoch++;
    ckp_o = 1'b0;
  end

  // count input edges, sampling mc on the edge that raises ckp
  always @(posedge ckv_i) begin
    real now;
    bit skip;
    now = $realtime * 1.0e-9;

    // Above its measured top the divider drops every other input edge, so the
    // count reads low as in a current-mode latch that no longer toggles.
    skip = 1'b0;
    if (last_edge_s > 0.0 && now - last_edge_s < TopPeriodS) begin
      misdivisions++;
      skip = (misdivisions % 2) == 1;
    end
    last_edge_s = now;

    if (en_i === 1'b1 && rst_i === 1'b0 && !skip) begin
      count++;
      if (!started && count == Latency) begin
        started = 1'b1;
        count = 0;
        length = mc_i ? 11 : 10;
        request <= #(PrescalerDelayS * 1.0e9) {epoch, 1'b1};
      end else if (started && count == HighEdges) begin
        request <= #(PrescalerDelayS * 1.0e9) {epoch, 1'b0};
      end else if (started && count == length) begin
        count = 0;
        length = mc_i ? 11 : 10;
        request <= #(PrescalerDelayS * 1.0e9) {epoch, 1'b1};
      end
    end
  end

endmodule
