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
  logic [1:0]        dither;
  logic signed [7:0] e_decoded;

  vettra_tdc_decode u_decode (
    .therm_i  (therm),
    .lead_i   (lead),
    .pend_i   (pend),
    .dither_i (dither),
    .e_o      (e_decoded)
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
  logic [5:0] search_offset;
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
    .offset_i      (search_offset),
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

  logic              trim_clear, trim_start;
  logic signed [6:0] trim_e;
  logic [5:0]        kick_size;
  logic [4:0]        loop_mant;
  logic [2:0]        loop_exp;
  logic signed [6:0] kick;
  logic              trim_done, trim_fail;
  logic              resize;
  logic [5:0]        resize_kick;
  logic [4:0]        resize_mant;
  logic [2:0]        resize_exp;
  logic [4:0]        kp_mant;
  logic [2:0]        kp_exp;
  logic [12:0]       gain;

  vettra_trim u_trim (
    .clk_i          (ck),
    .rst_ni         (rst_n),
    .clear_i        (trim_clear),
    .trim_i         (trim_start),
    .e_i            (trim_e),
    .kick_size_i    (kick_size),
    .loop_kp_mant_i (loop_mant),
    .loop_kp_exp_i  (loop_exp),
    .kick_o           (kick),
    .resize_o         (resize),
    .resize_kick_o    (resize_kick),
    .resize_kp_mant_o (resize_mant),
    .resize_kp_exp_o  (resize_exp),
    .trim_done_o    (trim_done),
    .trim_fail_o    (trim_fail),
    .kp_mant_o      (kp_mant),
    .kp_exp_o       (kp_exp),
    .gain_o         (gain)
  );

  // The sequencer takes a resized kick and loop gain from the trim.
  bit resize_follow = 1'b0;
  int resizes = 0;

  always @(negedge ck) begin
    if (resize) begin
      resizes++;
      if (resize_follow) begin
        kick_size <= resize_kick;
        loop_mant <= resize_mant;
        loop_exp  <= resize_exp;
      end
    end
  end

  // Synthetic loop response: a kick moves the next sample by -first sign(kick),
  // the one after by -second sign(kick) and the third by +(first + second)
  // sign(kick), so the responses sum to zero as in a PI loop. Over whole periods
  // the trim then reads its lag-1 and lag-2 correlations as -192 first and
  // -192 second exactly.
  int first_tap = 0;
  int second_tap = 0;
  int sign_1 = 0;
  int sign_2 = 0;
  int sign_3 = 0;

  always @(negedge ck) begin
    sign_3 = sign_2;
    sign_2 = sign_1;
    sign_1 = (kick > 0) ? 1 : (kick < 0) ? -1 : 0;
    #1 trim_e = 7'(-first_tap * sign_1 - second_tap * sign_2 + (first_tap + second_tap) * sign_3);
  end

  // PI filter and aux recentring under test
  logic              filter_run, filter_load, shift_up, shift_down, shifted;
  logic [6:0]        filter_load_code, filter_fine, filter_loop;
  logic signed [7:0] filter_e;
  logic [4:0]        filter_mant;
  logic [2:0]        filter_exp, filter_shift;
  logic              aux_enable, aux_centre, aux_manual;
  logic [3:0]        aux_manual_code, aux_code;

  vettra_pi_filter u_filter (
    .clk_i        (ck),
    .rst_ni       (rst_n),
    .run_i        (filter_run),
    .load_i       (filter_load),
    .load_code_i  (filter_load_code),
    .e_i          (filter_e),
    .kp_mant_i    (filter_mant),
    .kp_exp_i     (filter_exp),
    .ki_shift_i   (filter_shift),
    .kick_i       (7'sd0),
    .shift_up_i   (shift_up),
    .shift_down_i (shift_down),
    .shifted_o    (shifted),
    .loop_code_o  (filter_loop),
    .fine_o       (filter_fine)
  );

  vettra_aux u_aux (
    .clk_i        (ck),
    .rst_ni       (rst_n),
    .enable_i     (aux_enable),
    .centre_i     (aux_centre),
    .manual_i     (aux_manual),
    .manual_aux_i (aux_manual_code),
    .fine_i       (filter_fine),
    .shifted_i    (shifted),
    .raise_o      (shift_down),
    .lower_o      (shift_up),
    .aux_o        (aux_code)
  );

  // check the decode, in quarter LSBs with the lock offset and the dither taken back
  task automatic check_code(input int stages, input bit leading, input bit waiting, input int dither_code,
                            input int expected);
    therm  = (stages == 16) ? 16'hffff : thermometer(stages);
    lead   = leading;
    pend   = waiting;
    dither = 2'(dither_code);
    #1;
    check($sformatf("decode m=%0d lead=%0d pend=%0d dither=%0d", stages, leading, waiting, dither_code),
          int'(e_decoded) == expected, $sformatf("e = %0d, expected %0d", e_decoded, expected));
  endtask

  task automatic test_decode();
    check_code(0, 1'b1, 1'b0, 0, 34);
    check_code(0, 1'b0, 1'b0, 0, 30);
    check_code(7, 1'b0, 1'b0, 0, 2);
    check_code(8, 1'b0, 1'b0, 0, -2);
    check_code(8, 1'b0, 1'b0, 1, -1);
    check_code(8, 1'b0, 1'b0, 3, 1);
    check_code(15, 1'b0, 1'b0, 2, -28);
    check_code(7, 1'b1, 1'b0, 3, 65);
    check_code(8, 1'b1, 1'b0, 0, 66);
    check_code(9, 1'b1, 1'b0, 2, 66);
    check_code(16, 1'b0, 1'b0, 1, -66);
    check_code(16, 1'b1, 1'b0, 0, 66);
    check_code(3, 1'b1, 1'b1, 2, 66);
    check_code(3, 1'b0, 1'b1, 3, -66);
    pend   = 1'b0;
    dither = 2'd0;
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

  // The first divider cycle after reset divides by 10 in both prescaler cycles,
  // so the retimed edge (ckp edge 3) comes 20 input cycles after ckp edge 1.
  task automatic test_swallow_start(input int ratio);
    bit first_ok, second_ok, third_ok;
    swallow_ratio = 2'(ratio);
    swallow_rst_n = 1'b0;
    #20;
    swallow_rst_n = 1'b1;
    #1;
    first_ok = !swallow_mc && !swallow_div;
    #3 ckp_test = 1'b1;
    #1;
    second_ok = !swallow_mc && !swallow_div;
    #4 ckp_test = 1'b0;
    #4 ckp_test = 1'b1;
    #1;
    third_ok = swallow_div && (swallow_mc == (ratio > 0));
    #4 ckp_test = 1'b0;
    check($sformatf("swallow S=%0d divides the first two prescaler cycles by 10", ratio),
          first_ok && second_ok && third_ok,
          $sformatf("mc low before edges 1 and 2: %b %b, div_d after edge 2 with mc = %0d: %b",
                    first_ok, second_ok, ratio > 0, third_ok));
  endtask

  // run one search over a band map and report the band, the outcome and the steps
  task automatic run_search(input int short_search, input int target,
                            output int band, output int outcome, output int steps);
    int cycles;
    windows = 0;
    search_target = 9'(target);
    search_short  = short_search[0];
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

  // fill the band map as the period model has it, count = scale / (band + 52),
  // with the count rounded and saturated
  task automatic set_period_map(input real scale);
    for (int b = 0; b < 32; b++) begin
      band_count[b] = int'(scale / real'(b + 52));
      if (band_count[b] > 511) band_count[b] = 511;
    end
  endtask

  // check the band search decision
  task automatic test_search();
    int band, outcome, steps;

    // c(20) = 180 and c(21) = 174 bracket 176, and band 21 is nearer
    set_map(300, 6);
    run_search(0, 176, band, outcome, steps);
    check("search chooses the nearer slower band", outcome == 1 && band == 21 && steps == 5,
          $sformatf("outcome %0d band %0d after %0d counts", outcome, band, steps));
    check("search keeps the last count", int'(last_count) == 174 || int'(last_count) == 180,
          $sformatf("last count %0d", last_count));

    // c(20) = 177 and c(21) = 171 bracket 176, and band 20 is nearer
    set_map(297, 6);
    run_search(0, 176, band, outcome, steps);
    check("search chooses the nearer faster band", outcome == 1 && band == 20 && steps == 5,
          $sformatf("outcome %0d band %0d after %0d counts", outcome, band, steps));

    // a count equal to the target wins
    set_map(296, 6);
    run_search(0, 176, band, outcome, steps);
    check("search takes a band at the target", outcome == 1 && band == 20,
          $sformatf("outcome %0d band %0d", outcome, band));

    // the target between bands 0 and 1 needs band 0's count, which the fifth step takes
    set_map(180, 8);
    run_search(0, 176, band, outcome, steps);
    check("search counts band 0 and picks it", outcome == 1 && band == 0 && steps == 5,
          $sformatf("outcome %0d band %0d after %0d counts", outcome, band, steps));
    set_map(180, 5);
    run_search(0, 176, band, outcome, steps);
    check("search picks band 1 next to band 0", outcome == 1 && band == 1 && steps == 5,
          $sformatf("outcome %0d band %0d after %0d counts", outcome, band, steps));

    // every band below the target
    set_map(170, 3);
    run_search(0, 176, band, outcome, steps);
    check("search fails with every band slow", outcome == 3 && band == 0 && steps == 5,
          $sformatf("outcome %0d band %0d after %0d counts", outcome, band, steps));

    // every band above: band 31 is counted in a sixth step
    set_map(420, 6);
    run_search(0, 176, band, outcome, steps);
    check("search fails with every band fast", outcome == 2 && band == 31 && steps == 6,
          $sformatf("outcome %0d band %0d after %0d counts", outcome, band, steps));

    // the target between bands 30 and 31
    set_map(358, 6);
    run_search(0, 176, band, outcome, steps);
    check("search counts band 31 when needed", outcome == 1 && band == 30 && steps == 6,
          $sformatf("outcome %0d band %0d after %0d counts", outcome, band, steps));

    // A short search opens eight bands around the band that the last count
    // predicts. On the period model, c(20) = 177 and c(21) = 174 bracket 176.
    search_offset = 6'd52;
    set_period_map(12730.0);
    run_search(0, 176, band, outcome, steps);
    check("period map: full search keeps band 20", outcome == 1 && band == 20 && steps == 5,
          $sformatf("outcome %0d band %0d after %0d counts", outcome, band, steps));
    run_search(1, 176, band, outcome, steps);
    check("short search from the last count takes three counts", outcome == 1 && band == 20 && steps == 3,
          $sformatf("outcome %0d band %0d after %0d counts", outcome, band, steps));

    // a new target: c(27) = 161 and c(28) = 159 bracket 160, and the tie keeps 27
    run_search(1, 160, band, outcome, steps);
    check("short search after a ratio change takes three counts", outcome == 1 && band == 27 && steps == 3,
          $sformatf("outcome %0d band %0d after %0d counts", outcome, band, steps));

    // The ring slows by 15 %, so the window around band 27 misses the target,
    // now between bands 15 and 16. The first count moves the window once.
    set_period_map(0.85 * 12730.0);
    run_search(1, 160, band, outcome, steps);
    check("short search moves a window that its first count shows wrong", outcome == 1 && band == 16 &&
          steps <= 5, $sformatf("outcome %0d band %0d after %0d counts", outcome, band, steps));

    // On a map far from the period model the first count of band 15 predicts
    // band 36, the window moves to 24 to 31, and the bracket 23/24 needs band 23
    // counted beside it.
    set_map(300, 6);
    run_search(1, 160, band, outcome, steps);
    check("short search counts the band beside a moved window", outcome == 1 && band == 23 && steps == 5,
          $sformatf("outcome %0d band %0d after %0d counts", outcome, band, steps));

    // a dead prescaler counts zero
    counter_alive = 1'b0;
    count_active  = 1'b0;
    set_map(300, 6);
    run_search(0, 176, band, outcome, steps);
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

  // run one trim against the synthetic response, with the loop at KP = M 2^-E, KI = KP / 8
  task automatic run_trim(input int first, input int second, input int d, input int mant, input int exp,
                          output int outcome, output int cycles);
    first_tap  = first;
    second_tap = second;
    kick_size  = 6'(d);
    loop_mant  = 5'(mant);
    loop_exp   = 3'(exp);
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

  // The taps are -h0 and -h1 in half LSB, so with h0 = G d (1/2 - t_d / T) and
  // h1 = G d - (KP + KI) h0^2 / d in LSB the trim must read
  // G = h1 / d + (KP + KI) (h0 / d)^2, here t_d / T = 1/2 - h0 / (G d).
  task automatic check_trim(input string name, input int first, input int second, input int d,
                            input int mant, input int exp);
    int outcome, cycles, kp_mant_best, kp_exp_best;
    longint tap, numerator, expected;
    real h0, h1, loop_gain, g, delay;
    run_trim(first, second, d, mant, exp, outcome, cycles);
    h0 = first / 2.0;
    h1 = second / 2.0;
    loop_gain = mant * (2.0 ** -exp) * 1.125;
    g = h1 / d + loop_gain * (h0 / d) * (h0 / d);
    delay = 0.5 - h0 / (g * d);
    tap = 192 * first;
    numerator = 384 * d * 192 * second + ((9 * mant * tap * tap) >>> (exp + 3));
    expected = numerator / (36 * d * d);
    best_gain(real'(numerator) / real'(36 * d * d * 4096), kp_mant_best, kp_exp_best);
    $display("trim %s: G %0.4f, t_d/T %+0.3f, lag-1 alone reads %0.4f", name, g, delay, 2.0 * h0 / d);
    check($sformatf("trim %s reads G = %0d/4096", name, expected),
          outcome == 1 && longint'(gain) == expected &&
          (expected - 4096.0 * g) < 1.0 && (expected - 4096.0 * g) > -1.0,
          $sformatf("outcome %0d, G %0d, real %0.2f", outcome, gain, 4096.0 * g));
    check($sformatf("trim %s chooses KP = %0d/2^%0d", name, kp_mant_best, kp_exp_best),
          int'(kp_mant) == kp_mant_best && int'(kp_exp) == kp_exp_best,
          $sformatf("KP = %0d/2^%0d", kp_mant, kp_exp));
  endtask

  // Start the trim and count the cycles in which it kicks
  task automatic run_held_trim(output int held, output int cycles);
    @(posedge ck);
    trim_start = 1'b1;
    @(posedge ck);
    trim_start = 1'b0;
    held = 0;
    cycles = 0;
    while (!trim_done && !trim_fail && cycles < 400) begin
      if (kick != 0) held++;
      @(negedge ck);
      #2;
      cycles++;
    end
  endtask

  task automatic check_trim_fails(input string name, input int first, input int second, input int d,
                                  input int mant, input int exp);
    int outcome, cycles;
    run_trim(first, second, d, mant, exp, outcome, cycles);
    check($sformatf("trim fails %s", name), outcome == 2, $sformatf("outcome %0d", outcome));
  endtask

  // check the trim arithmetic, the choice of KP and the kicks
  task automatic test_trim();
    int outcome, cycles, held;

    // known answers with the divided edge late (t_d > 0) and early (t_d < 0)
    check_trim("G 0.47, t_d/T +0.10", 3, 7, 8, 29, 5);
    check_trim("G 0.07, t_d/T +0.03", 2, 4, 30, 28, 3);
    check_trim("G 1.08, t_d/T +0.04", 4, 8, 4, 18, 6);
    check_trim("G 0.68, t_d/T +0.13", 4, 8, 8, 20, 3);
    check_trim("G 0.44, t_d/T -0.07", 4, 6, 8, 29, 5);
    check_trim("G 0.31, t_d/T -0.30", 4, 4, 8, 29, 5);
    check_trim("G 0.0498, in range with the measurement's allowance", 1, 2, 21, 28, 3);
    check_trim("G 1.53, in range with the measurement's allowance", 3, 5, 2, 28, 6);

    // 20 cycles of settling and three periods, then one kick for the last lag-2 sample
    first_tap  = 3;
    second_tap = 7;
    kick_size  = 6'd8;
    run_held_trim(held, cycles);
    check("trim kicks for 210 cycles and ends within 230",
          held == 210 && trim_done && cycles <= 230,
          $sformatf("held %0d, done %b after %0d", held, trim_done, cycles));

    check_trim_fails("on a negative lag-1 correlation", -4, 8, 8, 29, 5);
    check_trim_fails("on a vanishing lag-1 correlation", 0, 8, 8, 29, 5);
    check_trim_fails("on a negative numerator", 4, -6, 8, 29, 5);
    check_trim_fails("below G = 0.048", 1, 2, 24, 28, 3);
    check_trim_fails("above G = 1.56", 4, 6, 2, 18, 6);
    check_trim_fails("with the lag-1 G at 2", 10, 2, 5, 18, 6);
  endtask

  // A first period reading 5/2 LSB on a kick of 8 sizes the kick to 3, with
  // KP = 23 x 3 / 128 as 17/2^5, and the whole run repeats with them.
  task automatic test_resize();
    int outcome, cycles, held, expected;
    longint tap, numerator;
    resizes = 0;
    resize_follow = 1'b1;
    first_tap  = 5;
    second_tap = 2;
    kick_size  = 6'd8;
    loop_mant  = 5'd29;
    loop_exp   = 3'd5;
    run_held_trim(held, cycles);
    resize_follow = 1'b0;
    check("trim resizes once, to d = 3 and KP = 17/2^5",
          resizes == 1 && kick_size == 6'd3 && loop_mant == 5'd17 && loop_exp == 3'd5,
          $sformatf("%0d resizes, d %0d KP %0d/2^%0d", resizes, kick_size, loop_mant, loop_exp));
    tap = 192 * 5;
    numerator = 384 * 3 * 192 * 2 + ((9 * 17 * tap * tap) >>> 8);
    expected = int'(numerator / (36 * 9));
    check($sformatf("resized trim reads G = %0d/4096 with the new kick and gain", expected),
          trim_done && int'(gain) == expected, $sformatf("done %b G %0d", trim_done, gain));
    check("resized trim kicks through the first period and the whole second run, and ends within 300 cycles",
          held == 66 + 210 && cycles <= 300,
          $sformatf("held %0d, %0d cycles", held, cycles));

    // a first period within half to twice the target keeps the kick
    resizes = 0;
    run_trim(4, 8, 8, 29, 5, outcome, cycles);
    check("trim keeps a kick that reads within the window", resizes == 0 && outcome == 1,
          $sformatf("%0d resizes, outcome %0d", resizes, outcome));
  endtask

  // step the filter by one falling edge with error e
  task automatic filter_edge(input int e);
    filter_e = 8'(e);
    @(negedge ck);
    #2;
  endtask

  task automatic filter_load_to(input int code);
    filter_load      = 1'b1;
    filter_load_code = 7'(code);
    filter_edge(1);
    filter_load      = 1'b0;
  endtask

  // run the filter at KP = 1 and KI = KP / 8, with aux tracking or not
  task automatic filter_start(input bit tracking);
    filter_run   = 1'b1;
    filter_mant  = 5'd16;
    filter_exp   = 3'd4;
    filter_shift = 3'd3;
    aux_enable   = tracking;
    aux_manual   = 1'b0;
  endtask

  // With KP = 1 and KI = KP / 8, full scale (66 quarter LSBs, 16.5 LSB) moves
  // the code by 18.56. With KP = 1/8 and KI = KP / 128, a standing error of one
  // quarter LSB adds 2^-12 of a code a cycle, so the loop's own code, without
  // the sigma-delta's carry, steps after 3968 cycles, which needs twelve
  // fraction bits in the integrator.
  task automatic test_quarter_steps();
    int edges;
    filter_start(1'b0);
    filter_load_to(64);
    filter_edge(66);
    check("full scale up moves the code by 18", filter_fine == 7'd82,
          $sformatf("fine %0d, expected 82", filter_fine));
    filter_load_to(64);
    filter_edge(-66);
    check("full scale down moves the code by 19", filter_fine == 7'd45,
          $sformatf("fine %0d, expected 45", filter_fine));
    filter_exp   = 3'd7;
    filter_shift = 3'd7;
    filter_load_to(64);
    filter_edge(0);
    for (edges = 1; edges < 3968; edges++) filter_edge(1);
    check("a quarter-LSB error holds the code for 3967 cycles", filter_loop == 7'd64,
          $sformatf("loop code %0d, expected 64", filter_loop));
    filter_edge(1);
    check("a quarter-LSB error steps the code on cycle 3968", filter_loop == 7'd65,
          $sformatf("loop code %0d, expected 65", filter_loop));
    filter_run = 1'b0;
  endtask

  // The sigma-delta's carry adds one to the code on the edge that forms it, so
  // over 256 cycles of a sum held at c + f the code is c + 1 on 256 f of them.
  // No carry passes 127, and none comes while the filter loads or stops.
  task automatic test_sigma_delta();
    int raised, above;
    filter_start(1'b0);
    // one edge at 1 LSB (4 quarter LSBs) leaves the integrator at 64 + 1/8
    filter_load_to(64);
    filter_edge(4);
    raised = 0;
    above  = 0;
    for (int k = 0; k < 256; k++) begin
      filter_edge(0);
      if (filter_fine == 7'd65) raised++;
      else if (filter_fine != 7'd64) above++;
    end
    check("sigma-delta: at 64 + 1/8 the code is 65 on 32 of 256 cycles and 64 on the rest",
          raised == 32 && above == 0 && filter_loop == 7'd64,
          $sformatf("65 on %0d cycles, other codes on %0d, loop code %0d", raised, above, filter_loop));
    filter_load_to(126);
    for (int k = 0; k < 64; k++) filter_edge(2);
    check("sigma-delta: no carry takes the code past 127", filter_fine == 7'd127 && filter_loop == 7'd127,
          $sformatf("fine %0d, loop code %0d", filter_fine, filter_loop));
    filter_load_to(40);
    filter_edge(3);
    filter_run = 1'b0;
    for (int k = 0; k < 16; k++) filter_edge(3);
    check("sigma-delta: a stopped filter holds its code", filter_fine == 7'd40,
          $sformatf("fine %0d, expected 40", filter_fine));
  endtask

  // check that aux takes over the fine code's excursions, in both directions and at its limits
  task automatic test_recentre();
    int previous;
    filter_start(1'b1);
    aux_centre   = 1'b0;

    // fine 110 is above 103: aux up, code down 16 in the same edge
    filter_load_to(110);
    check("recentring starts from aux 8", aux_code == 4'd8, $sformatf("aux %0d", aux_code));
    filter_edge(1);
    check("fine above 103 raises aux and lowers the code by 16", aux_code == 4'd9 && filter_fine == 7'd94,
          $sformatf("aux %0d fine %0d, expected 9 and 94", aux_code, filter_fine));
    filter_edge(1);
    check("a recentred code stays put", aux_code == 4'd9 && filter_fine == 7'd94,
          $sformatf("aux %0d fine %0d", aux_code, filter_fine));

    // fine 20 is below 24: aux down, code up 16
    filter_load_to(20);
    filter_edge(-1);
    check("fine below 24 lowers aux and raises the code by 16", aux_code == 4'd8 && filter_fine == 7'd35,
          $sformatf("aux %0d fine %0d, expected 8 and 35", aux_code, filter_fine));

    // the codes at the window's edges stay
    filter_load_to(103);
    filter_edge(1);
    filter_load_to(24);
    filter_edge(-1);
    check("fine 24 and 103 leave aux alone", aux_code == 4'd8, $sformatf("aux %0d", aux_code));

    // at aux 15 a high code stays where it is
    aux_manual      = 1'b1;
    aux_manual_code = 4'd15;
    filter_edge(1);
    aux_manual = 1'b0;
    filter_load_to(110);
    previous = int'(filter_fine);
    filter_edge(1);
    check("aux 15 is the upper limit", aux_code == 4'd15 && int'(filter_fine) == previous && !shifted,
          $sformatf("aux %0d fine %0d from %0d", aux_code, filter_fine, previous));

    // at aux 0 a low code stays where it is
    aux_manual      = 1'b1;
    aux_manual_code = 4'd0;
    filter_edge(1);
    aux_manual = 1'b0;
    filter_load_to(10);
    previous = int'(filter_fine);
    filter_edge(1);
    check("aux 0 is the lower limit", aux_code == 4'd0 && int'(filter_fine) == previous && !shifted,
          $sformatf("aux %0d fine %0d from %0d", aux_code, filter_fine, previous));

    // a step that would clamp the integrator is refused, and aux stays
    aux_manual      = 1'b1;
    aux_manual_code = 4'd8;
    filter_edge(1);
    aux_manual   = 1'b0;
    filter_mant  = 5'd31;
    filter_exp   = 3'd1;
    filter_shift = 3'd7;
    filter_load_to(120);
    filter_edge(-33);
    filter_edge(-33);
    check("no step where the integrator has no room", aux_code == 4'd8 && filter_fine == 7'd0,
          $sformatf("aux %0d fine %0d", aux_code, filter_fine));
    filter_mant  = 5'd16;
    filter_exp   = 3'd4;
    filter_shift = 3'd3;

    // nothing moves outside Acquire and Track, and the search recentres
    aux_enable = 1'b0;
    filter_load_to(110);
    filter_edge(1);
    check("no recentring while disabled", aux_code == 4'd8 && filter_fine == 7'd110,
          $sformatf("aux %0d fine %0d", aux_code, filter_fine));
    aux_enable = 1'b1;
    filter_edge(1);
    aux_centre = 1'b1;
    filter_edge(1);
    aux_centre = 1'b0;
    check("the search start puts aux back to 8", aux_code == 4'd8, $sformatf("aux %0d", aux_code));
    filter_run = 1'b0;
  endtask

  initial begin
    swallow_rst_n = 1'b0;
    swallow_ratio = 2'd0;
    therm = '0;
    lead = 1'b0;
    pend = 1'b0;
    dither = 2'd0;
    search_clear = 1'b0;
    search_start = 1'b0;
    search_short = 1'b0;
    search_offset = 6'd52;
    search_target = 9'd176;
    count_active = 1'b0;
    count_held = '0;
    trim_clear = 1'b0;
    trim_start = 1'b0;
    trim_e = '0;
    kick_size = 6'd8;
    loop_mant = 5'd29;
    loop_exp = 3'd5;
    filter_run = 1'b0;
    filter_load = 1'b0;
    filter_load_code = 7'd64;
    filter_e = '0;
    filter_mant = 5'd16;
    filter_exp = 3'd4;
    filter_shift = 3'd3;
    aux_enable = 1'b0;
    aux_centre = 1'b0;
    aux_manual = 1'b0;
    aux_manual_code = 4'd8;
    #35 rst_n = 1'b1;

    $display("vettra_unit_tb: decode");
    test_decode();
    $display("vettra_unit_tb: swallow counter");
    for (int ratio = 0; ratio < 3; ratio++) test_swallow(ratio);
    for (int ratio = 0; ratio < 3; ratio++) test_swallow_start(ratio);
    $display("vettra_unit_tb: band search");
    test_search();
    $display("vettra_unit_tb: trim and KP");
    test_trim();
    $display("vettra_unit_tb: kick sizing");
    test_resize();
    $display("vettra_unit_tb: aux recentring");
    test_recentre();
    $display("vettra_unit_tb: quarter-LSB steps in the filter");
    test_quarter_steps();
    $display("vettra_unit_tb: the fine code's sigma-delta");
    test_sigma_delta();
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
