// Vettra logic testbench
`timescale 1ns / 1ps

// Behavioural ring, prescaler and TDC around the logic, for sequence checks only
module vettra_logic_plant (
  input  logic        ckr_i,
  input  logic [4:0]  band_i,
  input  logic [6:0]  fine_i,
  input  logic [3:0]  aux_i,
  input  logic        mc_i,
  input  logic        div_d_i,
  input  logic        div_rst_i,
  input  logic        dco_en_i,
  input  logic [1:0]  dith_i,
  output logic        ckp_o,
  output logic [15:0] therm_o,
  output logic        lead_o,
  output logic        pend_o
);

  // band map at fine 64 (period in ns linear in band), fine gain, TDC stage and the
  // prescaler's output delay, from the DCO with steering DACs at tt
  real period_base = 0.7654;
  real period_step = 0.01492;
  real gain_hz     = 0.46e6;
  real tau_ns      = 0.03295;
  real delay_ns    = 1.0;
  real jitter_lsb  = 0.3;
  real drift_hz    = 0.0;
  int  seed        = 7;

  real phase, next_edge, frequency;
  real reference_time, divider_time;
  bit  divider_seen;
  int  cycles_to_edge;

  function automatic real ring_hz();
    real f;
    f = 1.0e9 / (period_base + period_step * band_i);
    return f + gain_hz * (real'(fine_i) - 64.0) + 16.0 * gain_hz * (real'(aux_i) - 8.0) + drift_hz;
  endfunction

  // loop gain of this plant at a frequency
  function automatic real loop_gain(input real f);
    return gain_hz * 20.0e-9 / (f * tau_ns * 1.0e-9);
  endfunction

  // Step the ring's phase every nanosecond and place each prescaler edge by
  // interpolation, delay_ns late. The first prescaler edge comes three ring cycles
  // after div_rst falls, as the prescaler bench measures.
  initial begin
    ckp_o = 1'b0;
    phase = 0.0;
    next_edge = 3.0;
    cycles_to_edge = 10;
    forever begin
      #0.001;
      frequency = ring_hz();
      if (div_rst_i || !dco_en_i) begin
        phase = 0.0;
        next_edge = 3.0;
      end else if (phase + frequency * 1.0e-9 >= next_edge) begin
        ckp_o <= #((next_edge - phase) / frequency * 1.0e9 + delay_ns) 1'b1;
        ckp_o <= #((next_edge - phase) / frequency * 1.0e9 + delay_ns + 2.0) 1'b0;
        phase = phase + frequency * 1.0e-9 - next_edge;
        next_edge = mc_i ? 11.0 : 10.0;
      end else begin
        phase = phase + frequency * 1.0e-9;
      end
      #0.999;
    end
  end

  // the retime flip-flop: the divider edge is the ckp edge that finds div_d high
  always @(posedge ckp_o) begin
    if (div_d_i && !div_rst_i) begin
      divider_time = $realtime;
      divider_seen = 1'b1;
    end
  end

  // The TDC's reference path holds about eight stages and the dither of that edge.
  real offset_stages = 8.0;

  always @(posedge ckr_i) reference_time = $realtime + (offset_stages + 0.25 * real'(dith_i)) * tau_ns;

  // Pair the edges half a reference cycle in, as the PFD and line would, with
  // seeded Gaussian jitter on the measured interval.
  always @(posedge ckr_i) begin
    real interval;
    int  stages;
    #9.0;
    if (div_rst_i) begin
      therm_o = '0;
      lead_o  = 1'b0;
      pend_o  = 1'b0;
      divider_seen = 1'b0;
    end else if (!divider_seen || divider_time < reference_time - 10.0) begin
      therm_o = '0;
      lead_o  = 1'b1;
      pend_o  = 1'b1;
    end else begin
      interval = (divider_time - reference_time) / tau_ns +
                 jitter_lsb * real'($dist_normal(seed, 0, 1000)) / 1000.0;
      stages = int'($floor(interval < 0 ? -interval : interval));
      if (stages > 16) stages = 16;
      therm_o = 16'((32'd1 << stages) - 1);
      lead_o  = (interval >= 0);
      pend_o  = 1'b0;
      divider_seen = 1'b0;
    end
  end

endmodule

module vettra_logic_tb;

  int passed = 0;
  int failed = 0;

  // Checks that fail and stay in as listed misses, each also in signoff/pending.
  // A listed check that passes fails, so that it leaves the list.
  string listed_misses[$] = '{};
  int missed = 0;

  task automatic check(input string name, input bit ok, input string detail);
    bit listed;
    listed = 1'b0;
    foreach (listed_misses[i]) if (listed_misses[i] == name) listed = 1'b1;
    if (ok && listed) begin
      failed++;
      $display("FAIL %s: passes, so it must leave the listed misses", name);
    end else if (ok) begin
      passed++;
      $display("PASS %s", name);
    end else if (listed) begin
      missed++;
      $display("MISS %s: %s (listed)", name, detail);
    end else begin
      failed++;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  function automatic logic [15:0] thermometer(input int stages);
    return 16'((32'd1 << stages) - 1);
  endfunction

  logic ckr = 1'b0;
  logic ckp = 1'b0;

  always #10 ckr = !ckr;
  always #5.05 ckp = !ckp;

  // test-mode logic with the TDC driven directly
  logic              rst_n;
  logic [15:0]       tdc_therm;
  logic              tdc_lead, tdc_pend;
  logic [3:0]        reg_addr;
  logic [7:0]        reg_wdata, reg_rdata;
  logic              reg_we;
  logic [4:0]        band;
  logic [6:0]        fine;
  logic [3:0]        aux;
  logic              mc, div_d, div_rst, dco_en, dco_boost, dcc_en, lock, cal_fail;
  logic [2:0]        state;
  logic [1:0]        dith;
  logic signed [7:0] e;

  vettra_logic #(
    .TestMode   (1'b1),
    .BandPreset (5'd16),
    .FinePreset (7'd64),
    .AuxPreset  (4'd8),
    .KpMant     (5'd19),
    .KpExp      (3'd5),
    .KiShift    (3'd5)
  ) u_test (
    .ckr_i       (ckr),
    .ckp_i       (ckp),
    .rst_ni      (rst_n),
    .therm_i     (tdc_therm),
    .lead_i      (tdc_lead),
    .pend_i      (tdc_pend),
    .reg_addr_i  (reg_addr),
    .reg_wdata_i (reg_wdata),
    .reg_we_i    (reg_we),
    .reg_rdata_o (reg_rdata),
    .band_o      (band),
    .fine_o      (fine),
    .aux_o       (aux),
    .mc_o        (mc),
    .div_d_o     (div_d),
    .div_rst_o   (div_rst),
    .dco_en_o    (dco_en),
    .dco_boost_o (dco_boost),
    .dcc_en_o    (dcc_en),
    .dith_o      (dith),
    .lock_o      (lock),
    .cal_fail_o  (cal_fail),
    .state_o     (state),
    .e_o         (e)
  );

  // sequenced logic around the behavioural plant
  logic              seq_rst_n;
  logic [15:0]       seq_therm;
  logic              seq_lead, seq_pend, seq_ckp;
  logic [3:0]        seq_addr;
  logic [7:0]        seq_wdata, seq_rdata;
  logic              seq_we;
  logic [4:0]        seq_band;
  logic [6:0]        seq_fine;
  logic [3:0]        seq_aux;
  logic              seq_mc, seq_div_d, seq_div_rst, seq_dco_en, seq_boost, seq_dcc_en;
  logic              seq_lock, seq_cal_fail;
  logic [2:0]        seq_state;
  logic [1:0]        seq_dith;
  logic signed [7:0] seq_e;

  vettra_logic #(
    .Ratio (2'd2)
  ) u_seq (
    .ckr_i       (ckr),
    .ckp_i       (seq_ckp),
    .rst_ni      (seq_rst_n),
    .therm_i     (seq_therm),
    .lead_i      (seq_lead),
    .pend_i      (seq_pend),
    .reg_addr_i  (seq_addr),
    .reg_wdata_i (seq_wdata),
    .reg_we_i    (seq_we),
    .reg_rdata_o (seq_rdata),
    .band_o      (seq_band),
    .fine_o      (seq_fine),
    .aux_o       (seq_aux),
    .mc_o        (seq_mc),
    .div_d_o     (seq_div_d),
    .div_rst_o   (seq_div_rst),
    .dco_en_o    (seq_dco_en),
    .dco_boost_o (seq_boost),
    .dcc_en_o    (seq_dcc_en),
    .dith_o      (seq_dith),
    .lock_o      (seq_lock),
    .cal_fail_o  (seq_cal_fail),
    .state_o     (seq_state),
    .e_o         (seq_e)
  );

  vettra_logic_plant u_plant (
    .ckr_i     (ckr),
    .band_i    (seq_band),
    .fine_i    (seq_fine),
    .aux_i     (seq_aux),
    .mc_i      (seq_mc),
    .div_d_i   (seq_div_d),
    .div_rst_i (seq_div_rst),
    .dco_en_i  (seq_dco_en),
    .dith_i    (seq_dith),
    .ckp_o     (seq_ckp),
    .therm_o   (seq_therm),
    .lead_o    (seq_lead),
    .pend_o    (seq_pend)
  );

  // Reduce with XOR because Icarus gets $isunknown wrong on vectors over 32 bits.
  function automatic bit outputs_known();
    return (^{reg_rdata, band, fine, aux, mc, div_d, div_rst, dco_en, dco_boost, dcc_en, dith, lock,
              cal_fail, state, e}) !== 1'bx;
  endfunction

  function automatic bit sequenced_outputs_known();
    return (^{seq_rdata, seq_band, seq_fine, seq_aux, seq_mc, seq_div_d, seq_div_rst, seq_dco_en,
              seq_boost, seq_dcc_en, seq_dith, seq_lock, seq_cal_fail, seq_state, seq_e}) !== 1'bx;
  endfunction

  // Apply one TDC reading and wait for the falling edge that takes it. The dither
  // of that reference edge is kept, since the decode takes it back.
  int dither_used;

  task automatic tdc_cycle(input int stages, input logic ref_first, input logic pending);
    @(posedge ckr);
    #2;
    tdc_therm   = thermometer(stages);
    tdc_lead    = ref_first;
    tdc_pend    = pending;
    dither_used = int'(dith);
    @(negedge ckr);
    #1;
  endtask

  // bus access on the rising reference edge
  task automatic write_test(input logic [3:0] address, input logic [7:0] data);
    @(negedge ckr);
    reg_addr  = address;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge ckr);
    reg_we    = 1'b0;
  endtask

  task automatic read_test(input logic [3:0] address, output logic [7:0] data);
    reg_addr = address;
    #1 data = reg_rdata;
  endtask

  task automatic write_seq(input logic [3:0] address, input logic [7:0] data);
    @(negedge ckr);
    seq_addr  = address;
    seq_wdata = data;
    seq_we    = 1'b1;
    @(negedge ckr);
    seq_we    = 1'b0;
  endtask

  task automatic read_seq(input logic [3:0] address, output logic [7:0] data);
    seq_addr = address;
    #1 data = seq_rdata;
  endtask

  // test mode: reset timing, filter and lock as the transistor loop sees them
  task automatic test_test_mode();
    int cycles;
    logic [7:0] value;
    tdc_therm = '0;
    tdc_lead  = 1'b1;
    tdc_pend  = 1'b0;
    reg_addr  = '0;
    reg_wdata = '0;
    reg_we    = 1'b0;
    rst_n     = 1'b0;
    #1;
    check("test mode outputs known in reset", outputs_known(), "x or z on an output");
    check("test mode presets in reset",
          div_rst && band == 5'd16 && fine == 7'd64 && aux == 4'd8 && !lock && state == 3'd4,
          $sformatf("div_rst %b band %0d fine %0d aux %0d lock %b state %0d",
                    div_rst, band, fine, aux, lock, state));
    #1;
    rst_n = 1'b1;
    repeat (2) @(posedge ckr);
    #1;
    check("test mode div_rst held two edges", div_rst, "released early");
    @(posedge ckr);
    #1;
    check("test mode div_rst released on the third edge", !div_rst, "still high");
    check("test mode outputs known after release", outputs_known(), "x or z on an output");
    check("test mode DCO enabled without boost", dco_en && !dco_boost, "dco_en or boost wrong");

    // the first filter update comes one whole cycle after the release
    @(negedge ckr);
    #1;
    check("test mode filter idle on the first falling edge", fine == 7'd64, $sformatf("fine %0d", fine));
    tdc_cycle(0, 1'b1, 1'b0);
    check("test mode filter step for a lead of 8.5 LSB and the dither", fine == 7'd69 && e == 8'(34 + dither_used),
          $sformatf("fine %0d e %0d, expected 69 and %0d", fine, e, 34 + dither_used));

    // run with small errors about the lock point, eight stages down the line, until lock
    cycles = 1;
    while (!lock && cycles < 40) begin
      tdc_cycle(7 + cycles % 2, 1'b0, 1'b0);
      cycles++;
    end
    check("test mode lock after 32 cycles within +-3", lock && cycles == 33,
          $sformatf("lock %b after %0d cycles", lock, cycles));
    check("test mode dcc_en follows lock", dcc_en, "dcc_en low");
    check("test mode outputs known while running", outputs_known(), "x or z on an output");

    // eight full-scale samples clear the lock but keep the loop in Track
    for (int i = 0; i < 8; i++) tdc_cycle(0, 1'b0, 1'b1);
    check("test mode loss of lock clears lock", !lock && state == 3'd4 && !cal_fail,
          $sformatf("lock %b state %0d cal_fail %b", lock, state, cal_fail));

    // manual codes and gains from the registers
    write_test(4'h1, 8'd9);
    write_test(4'h3, 8'd11);
    write_test(4'h4, {3'd4, 5'd16});
    write_test(4'h5, 8'd2);
    write_test(4'h2, 8'd40);
    #1;
    check("test mode takes manual band, aux and fine", band == 5'd9 && aux == 4'd11 && fine == 7'd40,
          $sformatf("band %0d aux %0d fine %0d", band, aux, fine));
    tdc_cycle(0, 1'b1, 1'b0);
    check("test mode manual gains: KP = 1, KI = 1/4 give 1.25 e",
          int'(fine) == 40 + (5 * (34 + dither_used)) / 16,
          $sformatf("fine %0d, expected %0d (40 and 1.25 times %0d quarter LSBs)", fine,
                    40 + (5 * (34 + dither_used)) / 16, 34 + dither_used));
    read_test(4'hE, value);
    check("read back of KP in use", value == {3'd4, 5'd16}, $sformatf("0x%02h", value));
    read_test(4'hF, value);
    check("read back of the last error", value == 8'(34 + dither_used),
          $sformatf("0x%02h, expected %0d", value, 34 + dither_used));
    read_test(4'h8, value);
    check("status reads Track without lock", value[2:0] == 3'd4 && !value[3] && !value[4],
          $sformatf("0x%02h", value));
    read_test(4'h0, value);
    check("control reads S = 2 and test mode", value == 8'h0a, $sformatf("0x%02h", value));

    // S = 3 is stored as 2
    write_test(4'h0, 8'h0b);
    read_test(4'h0, value);
    check("S = 3 written reads back as 2", value == 8'h0a, $sformatf("0x%02h", value));

    // standby stops the DCO and the divider, and the wake releases on an edge
    write_test(4'h0, 8'h0e);
    @(posedge ckr);
    #1;
    check("standby: dco_en low and divider held", !dco_en && div_rst && !dcc_en,
          $sformatf("dco_en %b div_rst %b dcc_en %b", dco_en, div_rst, dcc_en));
    write_test(4'h0, 8'h0a);
    @(posedge ckr);
    #1;
    check("wake in test mode releases the divider on a rising edge", dco_en && !div_rst,
          $sformatf("dco_en %b div_rst %b", dco_en, div_rst));
    write_test(4'h0, 8'h1a);
    #1;
    check("DCC force", dcc_en, "dcc_en low");
  endtask

  // wait for a condition on the sequenced logic, counting reference cycles
  task automatic wait_state(input int wanted, input int limit, output int cycles);
    cycles = 0;
    while (seq_state != 3'(wanted) && cycles < limit) begin
      @(posedge ckr);
      cycles++;
    end
  endtask

  task automatic wait_lock(input int limit, output int cycles);
    cycles = 0;
    while (!seq_lock && cycles < limit) begin
      @(posedge ckr);
      cycles++;
    end
  endtask

  real true_gain;

  // normal sequence from reset release to lock, with the plant at 1.10 GHz
  task automatic test_sequence();
    int cycles, total, stage;
    int seen[6];
    real measured, kp;
    logic [7:0] low, high, kp_value, weight, status;
    seq_addr  = '0;
    seq_wdata = '0;
    seq_we    = 1'b0;
    seq_rst_n = 1'b0;
    #1;
    check("sequence outputs known in reset", sequenced_outputs_known(), "x or z on an output");
    check("sequence reset: start-up, divider held, aux 8, fine 64",
          seq_state == 3'd0 && seq_div_rst && seq_aux == 4'd8 && seq_fine == 7'd64 && !seq_lock,
          $sformatf("state %0d div_rst %b aux %0d fine %0d", seq_state, seq_div_rst, seq_aux, seq_fine));
    #20;
    seq_rst_n = 1'b1;
    repeat (3) @(posedge ckr);
    #1;
    check("sequence outputs known after release", sequenced_outputs_known(), "x or z on an output");
    check("start-up boosts the DCO", seq_boost && seq_dco_en, $sformatf("boost %b", seq_boost));

    // follow the states to lock
    total = 0;
    foreach (seen[i]) seen[i] = 0;
    while (!seq_lock && total < 2000) begin
      @(posedge ckr);
      total++;
      seen[seq_state]++;
      if (seq_state == 3'd0 && seen[0] == 41) begin
        check("boost ends after 40 cycles", !seq_boost, "boost still high");
      end
    end
    $display("sequence: start-up %0d, search %0d, acquire %0d, trim %0d, track %0d cycles",
             seen[0], seen[1], seen[2], seen[3], seen[4]);
    check("lock from reset release within 1000 cycles (20 us)", seq_lock && total <= 1000,
          $sformatf("lock %b after %0d cycles", seq_lock, total));
    check("every state visited in order", seen[0] >= 45 && seen[1] > 400 && seen[2] > 0 && seen[3] > 200,
          $sformatf("%0d %0d %0d %0d", seen[0], seen[1], seen[2], seen[3]));
    check("search leaves band 9 or 10, which bracket 1.10 GHz", seq_band == 5'd9 || seq_band == 5'd10,
          $sformatf("band %0d", seq_band));
    check("DCC enabled at lock", seq_dcc_en, "dcc_en low");

    // G and KP from the trim against the plant's own G
    true_gain = u_plant.loop_gain(u_plant.ring_hz());
    read_seq(4'hC, low);
    read_seq(4'hD, high);
    measured = real'({high[4:0], low}) / 4096.0;
    read_seq(4'hE, kp_value);
    kp = real'(kp_value[4:0]) * (2.0 ** -real'(kp_value[7:5]));
    $display("sequence: G measured %0.4f, plant %0.4f, KP %0d/2^%0d", measured, true_gain,
             kp_value[4:0], kp_value[7:5]);
    check("trim reads G within 4 % with the divided edge 1 ns late",
          measured > 0.96 * true_gain && measured < 1.04 * true_gain,
          $sformatf("G %0.4f against %0.4f", measured, true_gain));
    check("trimmed KP G within 0.19 to 0.24", kp * true_gain > 0.19 && kp * true_gain < 0.24,
          $sformatf("KP G %0.3f", kp * true_gain));
    read_seq(4'h8, status);
    check("status: Track, lock, calibration valid", status == 8'h2c, $sformatf("0x%02h", status));

    // hold lock with the trimmed gains
    repeat (1000) @(posedge ckr);
    check("lock holds 1000 cycles with the trimmed gains", seq_lock && seq_state == 3'd4,
          $sformatf("state %0d", seq_state));
  endtask

  // Drift the ring by a total change over a number of cycles in Track, and follow
  // aux, the fine code and the lock flag.
  task automatic drift(input real change_hz, input int cycles, inout int aux_low, inout int aux_high,
                       inout int fine_low, inout int fine_high, inout int unlocked);
    real start_hz;
    start_hz = u_plant.drift_hz;
    for (int k = 1; k <= cycles; k++) begin
      @(posedge ckr);
      u_plant.drift_hz = start_hz + change_hz * k / cycles;
      if (!seq_lock) unlocked++;
      if (int'(seq_aux) < aux_low)   aux_low = int'(seq_aux);
      if (int'(seq_aux) > aux_high)  aux_high = int'(seq_aux);
      if (int'(seq_fine) < fine_low)  fine_low = int'(seq_fine);
      if (int'(seq_fine) > fine_high) fine_high = int'(seq_fine);
    end
  endtask

  // A slow drift of half a fine span either way in Track: aux takes what the fine
  // code's window of 80 codes can't, at least three units over the 130 codes.
  task automatic test_drift();
    int aux_start, aux_low, aux_high, fine_low, fine_high, unlocked;
    aux_start = int'(seq_aux);
    aux_low   = aux_start;
    aux_high  = aux_start;
    fine_low  = int'(seq_fine);
    fine_high = int'(seq_fine);
    unlocked  = 0;
    drift(-65.0 * u_plant.gain_hz, 6000, aux_low, aux_high, fine_low, fine_high, unlocked);
    drift(130.0 * u_plant.gain_hz, 12000, aux_low, aux_high, fine_low, fine_high, unlocked);
    drift(-65.0 * u_plant.gain_hz, 6000, aux_low, aux_high, fine_low, fine_high, unlocked);
    $display("drift: aux %0d to %0d from %0d, fine %0d to %0d, %0d cycles unlocked",
             aux_low, aux_high, aux_start, fine_low, fine_high, unlocked);
    check("drift in Track moves aux up and down and keeps lock",
          unlocked == 0 && aux_high > aux_start && aux_low < aux_start && aux_high - aux_low >= 3,
          $sformatf("aux %0d to %0d from %0d, %0d cycles unlocked", aux_low, aux_high, aux_start, unlocked));
    check("drift keeps the fine code within 16 to 111", fine_low >= 16 && fine_high <= 111,
          $sformatf("fine %0d to %0d", fine_low, fine_high));
  endtask

  // ratio change from N = 22 to 20: the short search, then Acquire, Trim and Track
  task automatic test_ratio_change();
    int cycles, seen[6];
    logic [4:0] band_before;
    logic [7:0] status;
    band_before = seq_band;
    write_seq(4'h0, 8'h00);
    cycles = 0;
    foreach (seen[i]) seen[i] = 0;
    @(posedge ckr);
    read_seq(4'h8, status);
    check("ratio change clears lock and the flag", !seq_lock && !status[5],
          $sformatf("status 0x%02h", status));
    while (!seq_lock && cycles < 2000) begin
      @(posedge ckr);
      cycles++;
      seen[seq_state]++;
    end
    $display("ratio change: search %0d, acquire %0d, trim %0d, track %0d cycles, band %0d -> %0d",
             seen[1], seen[2], seen[3], seen[4], band_before, seq_band);
    check("relock after N 22 -> 20 within 750 cycles (15 us)", seq_lock && cycles <= 750,
          $sformatf("lock %b after %0d cycles", seq_lock, cycles));
    check("short search takes three counts", seen[1] < 300, $sformatf("%0d search cycles", seen[1]));
    check("band 15 or 16, which bracket 1.00 GHz", seq_band == 5'd15 || seq_band == 5'd16,
          $sformatf("band %0d", seq_band));
  endtask

  // standby keeps the codes, and the wake goes through Acquire to Track only
  task automatic test_standby();
    int cycles, seen[6];
    logic [4:0] band_kept;
    logic [6:0] fine_kept;
    logic [7:0] kp_kept, kp_now, status;
    realtime enabled_ns, released_ns;
    write_seq(4'h0, 8'h04);
    repeat (5) @(posedge ckr);
    #1;
    check("standby: DCO off, divider held, no lock, DCC off",
          !seq_dco_en && seq_div_rst && !seq_lock && !seq_dcc_en,
          $sformatf("dco_en %b div_rst %b lock %b dcc_en %b", seq_dco_en, seq_div_rst, seq_lock, seq_dcc_en));
    band_kept = seq_band;
    fine_kept = seq_fine;
    read_seq(4'hE, kp_kept);
    repeat (100) @(posedge ckr);
    read_seq(4'hE, kp_now);
    read_seq(4'h8, status);
    check("standby keeps band, fine, gains and flag",
          seq_band == band_kept && seq_fine == fine_kept && kp_now == kp_kept && status[5] &&
          seq_state == 3'd4,
          $sformatf("band %0d/%0d fine %0d/%0d kp 0x%02h/0x%02h status 0x%02h", seq_band, band_kept,
                    seq_fine, fine_kept, kp_now, kp_kept, status));
    // time the divider's release from the DCO's enable
    fork
      begin
        @(posedge seq_dco_en);
        enabled_ns = $realtime;
        @(negedge seq_div_rst);
        released_ns = $realtime;
      end
    join_none
    write_seq(4'h0, 8'h00);
    cycles = 0;
    foreach (seen[i]) seen[i] = 0;
    while (!seq_lock && cycles < 1000) begin
      @(posedge ckr);
      cycles++;
      seen[seq_state]++;
    end
    $display("wake: start-up %0d, search %0d, acquire %0d, trim %0d, track %0d cycles, %s %0.0f ns after en",
             seen[0], seen[1], seen[2], seen[3], seen[4], "divider released", released_ns - enabled_ns);
    check("wake waits 12 cycles in start-up", seen[0] == 12, $sformatf("%0d cycles", seen[0]));
    check("wake releases the divider 0.24 to 0.30 us after en",
          released_ns - enabled_ns >= 240.0 && released_ns - enabled_ns <= 300.0,
          $sformatf("%0.1f ns", released_ns - enabled_ns));
    check("wake relocks through Acquire and Track only", seq_lock && seen[1] == 0 && seen[3] == 0,
          $sformatf("lock %b search %0d trim %0d", seq_lock, seen[1], seen[3]));
    check("wake relock within 100 cycles (2 us)", cycles <= 100, $sformatf("%0d cycles", cycles));
    check("wake keeps the band", seq_band == band_kept, $sformatf("band %0d", seq_band));

    // a ratio written in standby takes effect at the wake through a search
    write_seq(4'h0, 8'h04);
    repeat (10) @(posedge ckr);
    write_seq(4'h0, 8'h06);
    repeat (10) @(posedge ckr);
    read_seq(4'h8, status);
    check("ratio written in standby clears the flag", !status[5], $sformatf("status 0x%02h", status));
    write_seq(4'h0, 8'h02);
    cycles = 0;
    foreach (seen[i]) seen[i] = 0;
    while (!seq_lock && cycles < 1500) begin
      @(posedge ckr);
      cycles++;
      seen[seq_state]++;
    end
    check("wake after a ratio change searches and trims", seq_lock && seen[1] > 0 && seen[3] > 0,
          $sformatf("lock %b search %0d trim %0d", seq_lock, seen[1], seen[3]));
    check("band 9 or 10 for 1.10 GHz again", seq_band == 5'd9 || seq_band == 5'd10,
          $sformatf("band %0d", seq_band));
  endtask

  // A drift of 15 % in standby, beyond what fine and aux cover: Acquire gives
  // up, and the short search's first count moves its window to the drifted band.
  // The plant's detector wraps at half a cycle where the TDC's phase detector
  // does not, so a drift that Acquire can follow is left to the logic bench.
  task automatic test_wake_drift();
    int cycles, seen[6];
    real drift_before;
    logic [4:0] band_before;
    drift_before = u_plant.drift_hz;
    band_before = seq_band;
    write_seq(4'h0, 8'h04);
    repeat (10) @(posedge ckr);
    u_plant.drift_hz = u_plant.drift_hz - 0.15 * u_plant.ring_hz();
    repeat (10) @(posedge ckr);
    write_seq(4'h0, 8'h00);
    cycles = 0;
    foreach (seen[i]) seen[i] = 0;
    while (!seq_lock && cycles < 2000) begin
      @(posedge ckr);
      cycles++;
      seen[seq_state]++;
    end
    $display("wake 15 %% slow: acquire %0d, search %0d, trim %0d cycles, band %0d -> %0d, lock after %0d cycles",
             seen[2], seen[1], seen[3], band_before, seq_band, cycles);
    check("wake 15 % slow fails Acquire, searches in four or five counts and relocks within 1000 cycles",
          seq_lock && seen[1] > 0 && seen[1] < 450 && seen[3] > 0 && cycles <= 1000,
          $sformatf("lock %b search %0d trim %0d after %0d cycles", seq_lock, seen[1], seen[3], cycles));
    u_plant.drift_hz = drift_before;
  endtask

  // Lock from reset with a TDC stage shortened by a factor, counting Acquire's
  // back-offs and the trim's resizes.
  int gain_backoffs, gain_resizes, gain_cycles;

  task automatic lock_scaled(input real factor, output real kp_gain, output real gain_error);
    logic [2:0] exp_before;
    logic [7:0] low, high, kp_value;
    real measured;
    u_plant.tau_ns = 0.03295 / factor;
    gain_backoffs = 0;
    gain_resizes = 0;
    seq_rst_n = 1'b0;
    #30 seq_rst_n = 1'b1;
    gain_cycles = 0;
    exp_before = u_seq.u_sequencer.loop_exp_q;
    while (!seq_lock && !seq_cal_fail && gain_cycles < 1500) begin
      @(negedge ckr);
      #1;
      gain_cycles++;
      if (seq_state == 3'd2 && u_seq.u_sequencer.loop_exp_q == exp_before + 3'd1) gain_backoffs++;
      if (u_seq.u_sequencer.u_trim.resize_q) gain_resizes++;
      exp_before = u_seq.u_sequencer.loop_exp_q;
    end
    true_gain = u_plant.loop_gain(u_plant.ring_hz());
    read_seq(4'hC, low);
    read_seq(4'hD, high);
    measured = real'({high[4:0], low}) / 4096.0;
    read_seq(4'hE, kp_value);
    kp_gain = real'(kp_value[4:0]) * (2.0 ** -real'(kp_value[7:5])) * true_gain;
    gain_error = measured / true_gain - 1.0;
    $display("G x %0.1f: %0d back-offs, %0d resizes, G %0.4f measured, plant %0.4f, KP G %0.4f, lock after %0d cycles",
             factor, gain_backoffs, gain_resizes, measured, true_gain, kp_gain, gain_cycles);
    u_plant.tau_ns = 0.03295;
  endtask

  // The band table expects G near 0.2 in bands 9 and 10. Twice this plant's
  // G (0.51) has the trim size its kick from its first period, and five times
  // (1.27) also has Acquire back off.
  task automatic test_high_gain();
    real kp_gain, gain_error;
    lock_scaled(2.0, kp_gain, gain_error);
    check("G 2.5 times the table's: the trim resizes once and lock comes within 1000 cycles",
          seq_lock && gain_resizes == 1 && gain_cycles <= 1000,
          $sformatf("lock %b, %0d resizes, %0d cycles", seq_lock, gain_resizes, gain_cycles));
    check("G 2.5 times the table's: G within 4 %, KP G within 0.19 to 0.24",
          gain_error < 0.04 && gain_error > -0.04 && kp_gain > 0.19 && kp_gain < 0.24,
          $sformatf("G error %+0.3f, KP G %0.3f", gain_error, kp_gain));
    lock_scaled(5.0, kp_gain, gain_error);
    check("G six times the table's: Acquire backs off and lock comes within 1000 cycles",
          seq_lock && gain_backoffs >= 1 && gain_cycles <= 1000,
          $sformatf("lock %b, %0d back-offs, %0d cycles", seq_lock, gain_backoffs, gain_cycles));
    check("G six times the table's: G within 4 %, KP G within 0.19 to 0.24",
          gain_error < 0.04 && gain_error > -0.04 && kp_gain > 0.19 && kp_gain < 0.24,
          $sformatf("G error %+0.3f, KP G %0.3f", gain_error, kp_gain));
  endtask

  // calibration failures
  task automatic test_failures();
    int cycles;
    logic [7:0] status, gain_low;
    // a ring far too fast in every band: the search fails
    u_plant.period_base = 0.30;
    u_plant.period_step = 0.01;
    seq_rst_n = 1'b0;
    #30 seq_rst_n = 1'b1;
    wait_state(5, 2000, cycles);
    read_seq(4'h8, status);
    check("search failure raises cal_fail", seq_cal_fail && seq_state == 3'd5 && status[7:6] == 2'd1,
          $sformatf("cal_fail %b state %0d status 0x%02h after %0d cycles", seq_cal_fail, seq_state,
                    status, cycles));
    check("search failure holds band 31 and fine 0", seq_band == 5'd31 && seq_fine == 7'd0,
          $sformatf("band %0d fine %0d", seq_band, seq_fine));
    repeat (200) @(posedge ckr);
    check("no lock after cal_fail", !seq_lock && seq_cal_fail, "lock reported");

    // a TDC stage so slow that G = 0.023, below the trim's range
    u_plant.period_base = 0.7654;
    u_plant.period_step = 0.01492;
    u_plant.tau_ns = 0.36;
    seq_rst_n = 1'b0;
    #30 seq_rst_n = 1'b1;
    wait_state(5, 4000, cycles);
    read_seq(4'h8, status);
    read_seq(4'hC, gain_low);
    check("G below 0.05 raises cal_fail at the trim", seq_cal_fail && status[7:6] == 2'd3,
          $sformatf("cal_fail %b status 0x%02h G %0d", seq_cal_fail, status, gain_low));

    // a fine code that can't reach the target half a band step away: Acquire
    // reruns twice, then fails
    u_plant.tau_ns = 0.03295;
    u_plant.gain_hz = 0.02e6;
    u_plant.period_base = 0.7729;
    seq_rst_n = 1'b0;
    #30 seq_rst_n = 1'b1;
    wait_state(5, 6000, cycles);
    read_seq(4'h8, status);
    check("Acquire that never ends fails after two reruns", seq_cal_fail && status[7:6] == 2'd2,
          $sformatf("cal_fail %b status 0x%02h after %0d cycles", seq_cal_fail, status, cycles));
    u_plant.period_base = 0.7654;
    u_plant.gain_hz = 0.46e6;
  endtask

  initial begin
    seq_rst_n = 1'b0;
    $display("vettra_logic_tb: test mode");
    test_test_mode();
    $display("vettra_logic_tb: sequence");
    test_sequence();
    $display("vettra_logic_tb: drift in Track");
    test_drift();
    $display("vettra_logic_tb: ratio change");
    test_ratio_change();
    $display("vettra_logic_tb: standby");
    test_standby();
    $display("vettra_logic_tb: wake after a drift");
    test_wake_drift();
    $display("vettra_logic_tb: calibration failures");
    test_failures();
    $display("vettra_logic_tb: high gain");
    test_high_gain();
    $display("%0d listed misses", missed);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
