// Vettra logic unit testbench
`timescale 1ns / 1ps

module vettra_unit_tb;

  int passed = 0;
  int failed = 0;

  task automatic check(input string name, input bit ok, input string detail);
    if (ok) begin
      passed++;
      $display("PASS %s", name);
    end else begin
      failed++;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  function automatic logic [15:0] thermometer(input int stages);
    return 16'((32'd1 << stages) - 1);
  endfunction

  // decode under test
  logic [15:0]       therm;
  logic              lead, pend;
  logic signed [6:0] e_decoded;

  vettra_tdc_decode u_decode (
    .therm_i (therm),
    .lead_i  (lead),
    .pend_i  (pend),
    .e_o     (e_decoded)
  );

  // swallow counter under test
  logic       ckp_test = 1'b0;
  logic       swallow_rst_n;
  logic [1:0] swallow_ratio;
  logic       swallow_mc, swallow_div;

  vettra_swallow u_swallow (
    .clk_i   (ckp_test),
    .rst_ni  (swallow_rst_n),
    .ratio_i (swallow_ratio),
    .mc_o    (swallow_mc),
    .div_o   (swallow_div)
  );

  // search and trim on their own reference clock
  logic ck = 1'b0;
  logic rst_n = 1'b0;

  always #10 ck = !ck;

  logic       search_clear, search_start, search_short;
  logic [4:0] search_low;
  logic [8:0] search_target;
  logic       count_active;
  logic [8:0] count_held;
  logic       window, counting;
  logic [4:0] search_band;
  logic       search_done, fail_fast, fail_slow;
  logic [8:0] last_count;

  vettra_search u_search (
    .clk_i         (ck),
    .rst_ni        (rst_n),
    .clear_i       (search_clear),
    .start_i       (search_start),
    .short_i       (search_short),
    .low_i         (search_low),
    .target_i      (search_target),
    .manual_i      (1'b0),
    .manual_band_i (5'd0),
    .active_i      (count_active),
    .count_i       (count_held),
    .window_o      (window),
    .counting_o    (counting),
    .band_o        (search_band),
    .done_o        (search_done),
    .fail_fast_o   (fail_fast),
    .fail_slow_o   (fail_slow),
    .count_o       (last_count)
  );

  // Stand in for the prescaler-domain counter: active follows the window after a
  // synchroniser's delay, and the count of the band in use is held before it falls.
  int  band_count[32];
  bit  counter_alive = 1'b1;
  int  windows;

  always @(posedge window) begin
    windows++;
    if (counter_alive) begin
      #25 count_active = 1'b1;
    end
  end

  always @(negedge window) begin
    if (counter_alive) begin
      #25 count_held = 9'(band_count[search_band]);
      #5 count_active = 1'b0;
    end
  end

  logic              trim_clear, trim_start, measure_start;
  logic signed [6:0] trim_e;
  logic [5:0]        kick_size;
  logic signed [6:0] kick;
  logic              trim_done, trim_fail, measure_done;
  logic [4:0]        kp_mant;
  logic [2:0]        kp_exp;
  logic [12:0]       gain;
  logic [6:0]        weight;

  vettra_trim u_trim (
    .clk_i          (ck),
    .rst_ni         (rst_n),
    .clear_i        (trim_clear),
    .trim_i         (trim_start),
    .measure_i      (measure_start),
    .e_i            (trim_e),
    .kick_size_i    (kick_size),
    .kick_o         (kick),
    .trim_done_o    (trim_done),
    .trim_fail_o    (trim_fail),
    .measure_done_o (measure_done),
    .kp_mant_o      (kp_mant),
    .kp_exp_o       (kp_exp),
    .gain_o         (gain),
    .weight_o       (weight)
  );

  // Synthetic loop response: a kick k moves the next sample by -A sign(k) and the
  // one after by +A sign(k), so the responses sum to zero as in a PI loop and the
  // trim must read G = A / d exactly.
  int response = 0;
  int sign_last = 0;
  int sign_before = 0;

  always @(negedge ck) begin
    sign_before = sign_last;
    sign_last   = (kick > 0) ? 1 : (kick < 0) ? -1 : 0;
    #1 trim_e = 7'(-response * sign_last + response * sign_before);
  end

  // check the decode
  task automatic test_decode();
    int stages[3] = '{0, 5, 15};
    int expected;
    pend = 1'b0;
    foreach (stages[i]) begin
      for (int sign = 0; sign < 2; sign++) begin
        therm = thermometer(stages[i]);
        lead  = sign[0];
        expected = (sign == 1) ? 2 * stages[i] + 1 : -(2 * stages[i] + 1);
        #1;
        check($sformatf("decode m=%0d lead=%0d", stages[i], sign), int'(e_decoded) == expected,
              $sformatf("e = %0d, expected %0d", e_decoded, expected));
      end
    end
    therm = thermometer(3);
    pend  = 1'b1;
    for (int sign = 0; sign < 2; sign++) begin
      lead = sign[0];
      expected = (sign == 1) ? 33 : -33;
      #1;
      check($sformatf("decode pend lead=%0d", sign), int'(e_decoded) == expected,
            $sformatf("e = %0d, expected %0d", e_decoded, expected));
    end
    therm = 16'hffff;
    pend  = 1'b0;
    lead  = 1'b1;
    #1;
    check("decode m=16 lead=1", int'(e_decoded) == 33, $sformatf("e = %0d", e_decoded));
  endtask

  // Count ckp cycles between divider pulses and the prescaler input cycles they
  // stand for, taking mc as the prescaler would just before each ckp edge.
  task automatic test_swallow(input int ratio);
    int cycles, input_cycles, pulses, period, total;
    bit period_ok, total_ok, width_ok;
    swallow_ratio = 2'(ratio);
    swallow_rst_n = 1'b0;
    #20;
    swallow_rst_n = 1'b1;
    pulses = 0;
    period_ok = 1'b1;
    total_ok = 1'b1;
    width_ok = 1'b1;
    cycles = 0;
    input_cycles = 0;
    for (int edge_count = 0; edge_count < 24; edge_count++) begin
      #4 ckp_test = 1'b1;
      cycles++;
      input_cycles += 10 + int'(swallow_mc);
      #0.5;
      if (swallow_div) begin
        pulses++;
        period = cycles;
        total = input_cycles;
        if (pulses > 1 && period != 2) period_ok = 1'b0;
        if (pulses > 1 && total != 20 + ratio) total_ok = 1'b0;
        cycles = 0;
        input_cycles = 0;
      end
      #0.5 ckp_test = 1'b0;
      #4;
      if (swallow_div && cycles != 0) width_ok = 1'b0;
    end
    check($sformatf("swallow S=%0d ckp cycles per divider cycle", ratio), period_ok && pulses >= 10,
          $sformatf("last period %0d, %0d pulses", period, pulses));
    check($sformatf("swallow S=%0d mc pattern gives N=%0d", ratio, 20 + ratio), total_ok,
          $sformatf("last count %0d", total));
    check($sformatf("swallow S=%0d div_d one ckp cycle wide", ratio), width_ok, "div_d held");
  endtask

  // run one search over a band map and report the band, the outcome and the steps
  task automatic run_search(input int short_search, input int low, input int target,
                            output int band, output int outcome, output int steps);
    int cycles;
    windows = 0;
    search_target = 9'(target);
    search_short  = short_search[0];
    search_low    = 5'(low);
    @(posedge ck);
    search_start = 1'b1;
    @(posedge ck);
    search_start = 1'b0;
    outcome = 0;
    cycles = 0;
    while (outcome == 0 && cycles < 4000) begin
      @(negedge ck);
      #2;
      cycles++;
      if (search_done)    outcome = 1;
      else if (fail_fast) outcome = 2;
      else if (fail_slow) outcome = 3;
    end
    band  = int'(search_band);
    steps = windows;
  endtask

  // fill the band map with count = top - slope x band, saturated as the counter does
  task automatic set_map(input int top, input int slope);
    for (int b = 0; b < 32; b++) begin
      band_count[b] = top - slope * b;
      if (band_count[b] < 0)   band_count[b] = 0;
      if (band_count[b] > 511) band_count[b] = 511;
    end
  endtask

  // check the band search decision
  task automatic test_search();
    int band, outcome, steps;

    // c(20) = 180 and c(21) = 174 bracket 176, and band 21 is nearer
    set_map(300, 6);
    run_search(0, 0, 176, band, outcome, steps);
    check("search chooses the nearer slower band", outcome == 1 && band == 21 && steps == 5,
          $sformatf("outcome %0d band %0d after %0d counts", outcome, band, steps));
    check("search keeps the last count", int'(last_count) == 174 || int'(last_count) == 180,
          $sformatf("last count %0d", last_count));

    // c(20) = 177 and c(21) = 171 bracket 176, and band 20 is nearer
    set_map(297, 6);
    run_search(0, 0, 176, band, outcome, steps);
    check("search chooses the nearer faster band", outcome == 1 && band == 20 && steps == 5,
          $sformatf("outcome %0d band %0d after %0d counts", outcome, band, steps));

    // a count equal to the target wins
    set_map(296, 6);
    run_search(0, 0, 176, band, outcome, steps);
    check("search takes a band at the target", outcome == 1 && band == 20,
          $sformatf("outcome %0d band %0d", outcome, band));

    // the target between bands 0 and 1 needs band 0's count, which the fifth step takes
    set_map(180, 8);
    run_search(0, 0, 176, band, outcome, steps);
    check("search counts band 0 and picks it", outcome == 1 && band == 0 && steps == 5,
          $sformatf("outcome %0d band %0d after %0d counts", outcome, band, steps));
    set_map(180, 5);
    run_search(0, 0, 176, band, outcome, steps);
    check("search picks band 1 next to band 0", outcome == 1 && band == 1 && steps == 5,
          $sformatf("outcome %0d band %0d after %0d counts", outcome, band, steps));

    // every band below the target
    set_map(170, 3);
    run_search(0, 0, 176, band, outcome, steps);
    check("search fails with every band slow", outcome == 3 && band == 0 && steps == 5,
          $sformatf("outcome %0d band %0d after %0d counts", outcome, band, steps));

    // every band above: band 31 is counted in a sixth step
    set_map(420, 6);
    run_search(0, 0, 176, band, outcome, steps);
    check("search fails with every band fast", outcome == 2 && band == 31 && steps == 6,
          $sformatf("outcome %0d band %0d after %0d counts", outcome, band, steps));

    // the target between bands 30 and 31
    set_map(358, 6);
    run_search(0, 0, 176, band, outcome, steps);
    check("search counts band 31 when needed", outcome == 1 && band == 30 && steps == 6,
          $sformatf("outcome %0d band %0d after %0d counts", outcome, band, steps));

    // eight bands from 18 hold the 20/21 bracket, so three counts do
    set_map(300, 6);
    run_search(1, 18, 176, band, outcome, steps);
    check("short search finds the band in three counts", outcome == 1 && band == 21 && steps == 3,
          $sformatf("outcome %0d band %0d after %0d counts", outcome, band, steps));

    // a window that starts at the bracket needs the band below it counted
    set_map(297, 6);
    run_search(1, 21, 176, band, outcome, steps);
    check("short search counts the band below its window", outcome == 1 && band == 20 && steps == 4,
          $sformatf("outcome %0d band %0d after %0d counts", outcome, band, steps));

    // a window that misses falls back to the full search
    set_map(300, 6);
    run_search(1, 4, 176, band, outcome, steps);
    check("short search falls back when the window misses", outcome == 1 && band == 21 && steps == 9,
          $sformatf("outcome %0d band %0d after %0d counts", outcome, band, steps));
    run_search(1, 24, 176, band, outcome, steps);
    check("short search falls back from the slow side", outcome == 1 && band == 21 && steps == 9,
          $sformatf("outcome %0d band %0d after %0d counts", outcome, band, steps));

    // a dead prescaler counts zero
    counter_alive = 1'b0;
    count_active  = 1'b0;
    set_map(300, 6);
    run_search(0, 0, 176, band, outcome, steps);
    check("search fails when the prescaler never answers", outcome == 3,
          $sformatf("outcome %0d band %0d", outcome, band));
    counter_alive = 1'b1;
  endtask

  // nearest M 2^-E to 0.215 / G, by brute force
  task automatic best_gain(input real g, output int mant, output int exp);
    real best, distance;
    best = 1.0e9;
    for (int e = 1; e <= 7; e++) begin
      for (int m = 16; m <= 31; m++) begin
        distance = (m * (2.0 ** -e) * g - 0.215);
        if (distance < 0) distance = -distance;
        if (distance < best) begin
          best = distance;
          mant = m;
          exp  = e;
        end
      end
    end
  endtask

  // run one trim against the synthetic response
  task automatic run_trim(input int amplitude, input int d, output int outcome);
    int cycles;
    response  = amplitude;
    kick_size = 6'(d);
    @(posedge ck);
    trim_start = 1'b1;
    @(posedge ck);
    trim_start = 1'b0;
    outcome = 0;
    cycles = 0;
    while (outcome == 0 && cycles < 400) begin
      @(negedge ck);
      #2;
      cycles++;
      if (trim_done)      outcome = 1;
      else if (trim_fail) outcome = 2;
    end
  endtask

  // check the trim arithmetic and the choice of KP
  task automatic test_trim();
    int cases[8][2] = '{'{4, 8}, '{1, 8}, '{3, 7}, '{5, 9}, '{2, 33}, '{9, 7}, '{1, 20}, '{6, 4}};
    int outcome, mant, exp, expected_gain;
    real g;
    foreach (cases[i]) begin
      run_trim(cases[i][0], cases[i][1], outcome);
      g = real'(cases[i][0]) / real'(cases[i][1]);
      expected_gain = int'($floor(4096.0 * g));
      best_gain(g, mant, exp);
      check($sformatf("trim G = %0d/%0d reads %0d/4096", cases[i][0], cases[i][1], expected_gain),
            outcome == 1 && int'(gain) == expected_gain,
            $sformatf("outcome %0d, G %0d", outcome, gain));
      check($sformatf("trim G = %0d/%0d chooses KP = %0d/2^%0d", cases[i][0], cases[i][1], mant, exp),
            int'(kp_mant) == mant && int'(kp_exp) == exp,
            $sformatf("KP = %0d/2^%0d", kp_mant, kp_exp));
    end

    run_trim(-4, 8, outcome);
    check("trim fails on a negative correlation", outcome == 2, $sformatf("outcome %0d", outcome));
    run_trim(0, 8, outcome);
    check("trim fails on a vanishing correlation", outcome == 2, $sformatf("outcome %0d", outcome));
    run_trim(1, 21, outcome);
    check("trim fails below G = 0.05", outcome == 2, $sformatf("outcome %0d", outcome));
    run_trim(7, 4, outcome);
    check("trim fails above G = 1.5", outcome == 2, $sformatf("outcome %0d", outcome));
  endtask

  // check the lock-gain measurement: G = 0.5 trimmed, 1.0 seen in lock, so w = 0.5
  task automatic test_weight();
    int outcome, cycles;
    run_trim(4, 8, outcome);
    response = 1;
    @(posedge ck);
    measure_start = 1'b1;
    @(posedge ck);
    measure_start = 1'b0;
    cycles = 0;
    while (!measure_done && cycles < 30000) begin
      @(negedge ck);
      #2;
      cycles++;
    end
    $display("lock-gain measurement: w %0d/64 after %0d cycles", weight, cycles);
    check("w measured as 0.5 for a gain twice the trimmed one", measure_done && weight == 7'd32,
          $sformatf("done %b w %0d/64 after %0d cycles", measure_done, weight, cycles));
    check("w measurement stops by its own criterion", cycles < 100 * 189,
          $sformatf("%0d cycles", cycles));
  endtask

  initial begin
    swallow_rst_n = 1'b0;
    swallow_ratio = 2'd0;
    therm = '0;
    lead = 1'b0;
    pend = 1'b0;
    search_clear = 1'b0;
    search_start = 1'b0;
    search_short = 1'b0;
    search_low = '0;
    search_target = 9'd176;
    count_active = 1'b0;
    count_held = '0;
    trim_clear = 1'b0;
    trim_start = 1'b0;
    measure_start = 1'b0;
    trim_e = '0;
    kick_size = 6'd8;
    #35 rst_n = 1'b1;

    $display("vettra_unit_tb: decode");
    test_decode();
    $display("vettra_unit_tb: swallow counter");
    for (int ratio = 0; ratio < 3; ratio++) test_swallow(ratio);
    $display("vettra_unit_tb: band search");
    test_search();
    $display("vettra_unit_tb: trim and KP");
    test_trim();
    $display("vettra_unit_tb: lock-gain measurement");
    test_weight();
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
