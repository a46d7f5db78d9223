// Vettra logic testbench
`timescale 1ns / 1ps

module vettra_logic_tb;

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

  // whole logic under test
  logic              ckr = 1'b0;
  logic              ckp = 1'b0;
  logic              rst_n;
  logic [15:0]       tdc_therm;
  logic              tdc_lead, tdc_pend;
  logic [3:0]        reg_addr;
  logic [7:0]        reg_wdata, reg_rdata;
  logic              reg_we;
  logic [4:0]        band;
  logic [6:0]        fine;
  logic              mc, div_d, div_rst, dco_en, dcc_en, lock;
  logic signed [6:0] e;

  vettra_logic #(
    .BandPreset (5'd16),
    .FinePreset (7'd64),
    .KpMant     (5'd19),
    .KpExp      (3'd5),
    .KiShift    (3'd5)
  ) u_logic (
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
    .mc_o        (mc),
    .div_d_o     (div_d),
    .div_rst_o   (div_rst),
    .dco_en_o    (dco_en),
    .dcc_en_o    (dcc_en),
    .lock_o      (lock),
    .e_o         (e)
  );

  always #10 ckr = !ckr;
  always #5.05 ckp = !ckp;

  function automatic logic [15:0] thermometer(input int stages);
    return 16'((32'd1 << stages) - 1);
  endfunction

  // Reduce with XOR because Icarus gets $isunknown wrong on vectors over 32 bits.
  function automatic bit outputs_known();
    return (^{reg_rdata, band, fine, mc, div_d, div_rst, dco_en, dcc_en, lock, e}) !== 1'bx;
  endfunction

  // apply one TDC reading and wait for the falling edge that takes it
  task automatic tdc_cycle(input int stages, input logic ref_first, input logic pending);
    @(posedge ckr);
    #2;
    tdc_therm = thermometer(stages);
    tdc_lead  = ref_first;
    tdc_pend  = pending;
    @(negedge ckr);
    #1;
  endtask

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

  // check reset, filter and lock on the whole logic
  task automatic test_logic();
    int cycles;
    logic [6:0] fine_before;
    tdc_therm = '0;
    tdc_lead  = 1'b1;
    tdc_pend  = 1'b0;
    reg_addr  = '0;
    reg_wdata = '0;
    reg_we    = 1'b0;
    rst_n     = 1'b0;
    #1;
    check("reset outputs known while in reset", outputs_known(), "x or z on an output");
    check("reset div_rst high and presets out", div_rst && band == 5'd16 && fine == 7'd64 && !lock,
          $sformatf("div_rst %b band %0d fine %0d lock %b", div_rst, band, fine, lock));
    #95;
    rst_n = 1'b1;
    repeat (2) @(posedge ckr);
    #1;
    check("reset div_rst held two edges", div_rst, "released early");
    @(posedge ckr);
    #1;
    check("reset div_rst released on third edge", !div_rst, "still high");
    check("reset outputs known after release", outputs_known(), "x or z on an output");

    // The first filter update comes one whole cycle after the release.
    @(negedge ckr);
    #1;
    check("filter idle on first falling edge", fine == 7'd64, $sformatf("fine %0d", fine));
    fine_before = fine;
    tdc_cycle(8, 1'b1, 1'b0);
    check("filter step for e=+17", fine == 7'd69 && e == 7'sd17,
          $sformatf("fine %0d e %0d, expected 69 and 17", fine, e));

    // run with small errors until lock
    cycles = 1;
    while (!lock && cycles < 40) begin
      tdc_cycle(cycles % 2, cycles[1], 1'b0);
      cycles++;
    end
    check("lock after 32 cycles within +-3", lock && cycles == 33,
          $sformatf("lock %b after %0d cycles", lock, cycles));
    check("dcc_en follows lock", dcc_en, "dcc_en low");
    check("outputs known while running", outputs_known(), "x or z on an output");

    // restart and break the run at cycle 20
    rst_n = 1'b0;
    #1;
    check("lock cleared by reset", !lock, "lock held");
    #30;
    rst_n = 1'b1;
    repeat (3) @(posedge ckr);
    @(negedge ckr);
    for (int i = 0; i < 20; i++) tdc_cycle(1, 1'b0, 1'b0);
    tdc_cycle(2, 1'b0, 1'b0);
    for (int i = 0; i < 31; i++) tdc_cycle(0, 1'b1, 1'b0);
    check("no lock on 31 cycles after a miss", !lock, "lock early");
    tdc_cycle(0, 1'b1, 1'b0);
    check("lock on the 32nd cycle after a miss", lock, "no lock");

    // pend saturates the error
    tdc_cycle(0, 1'b0, 1'b1);
    check("pend gives e=-33", e == -7'sd33, $sformatf("e %0d", e));
  endtask

  initial begin
    swallow_rst_n = 1'b0;
    swallow_ratio = 2'd0;
    therm = '0;
    lead = 1'b0;
    pend = 1'b0;
    $display("vettra_logic_tb: decode");
    test_decode();
    $display("vettra_logic_tb: swallow counter");
    for (int ratio = 0; ratio < 3; ratio++) test_swallow(ratio);
    $display("vettra_logic_tb: reset, filter and lock");
    test_logic();
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "vettra_logic_tb: failures");
    $finish;
  end

endmodule
