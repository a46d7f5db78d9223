* Vettra behavioural loop
* Run with benches/behavioural/run_loop.sh [RUNDIR], which builds the logic into RUNDIR
* (default /tmp/vettra_loop_behavioural) and runs this deck there.
.param vdd=1.8
.param shift=3.105n
.include vettra_refbuf_behav.spice
.include vettra_dco_behav.spice
.include vettra_prescaler_behav.spice
.include vettra_tdc_behav.spice

* supply and bias stand-in
Vdd vdd 0 {vdd}
Vnbias nbias 0 0.6

* Reference pulses with 200 ps edges through 50 ohm. The logic releases the
* divider on the third edge (45 ns), and the first divider edge then trails the
* fourth edge by 3.32 ns. The edges from the fourth on are moved once by shift,
* so that the first divider edge trails its reference edge by 8.5 TDC LSB.
Vref source 0 pwl(0 0 5n 0 5.2n {vdd} 15n {vdd} 15.2n 0
+ 25n 0 25.2n {vdd} 35n {vdd} 35.2n 0
+ 45n 0 45.2n {vdd} 55n {vdd} 55.2n 0
+ {65n+shift} 0 {65.2n+shift} {vdd} {75n+shift} {vdd} {75.2n+shift} 0 {85n+shift} 0) r={65n+shift}
Rref source ref_in 50
Vrst rst_n 0 pwl(0 0 2n 0 2.2n {vdd})

* analog blocks
Xrefbuf vdd 0 ref_in ckr vettra_refbuf_behav
Xdco vdd 0 dco_en nbias band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 ckv_p ckv_n vettra_dco_behav
Xprescaler vdd 0 vdd div_rst nbias ckv_p ckv_n mc ckp vettra_prescaler_behav
Xtdc vdd 0 div_rst ckr ckp div_d ckd therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 lead pend vettra_tdc_behav

* Set every logic bridge delay on purpose. Inputs are sensed at vdd/2 after 10 ps,
* well under the 25 ps TDC LSB, so the logic sees its clocks where they cross.
* Outputs follow 0.5 ns after the edge that makes them, the clock-to-output of a
* synthesised flip-flop and its buffer, and drive 100 ps edges like the real
* control lines. No bridge times a measured edge, because the TDC stand-in senses
* ckr and ckp itself and makes ckd from them.
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model logic_core d_cosim(simulation="./vettra_cosim.so" delay=0.5n)
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
Ain [rst_n ckr ckp lead pend therm15 therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0]
+ [rst_n_d ckr_d ckp_d lead_d pend_d therm15_d therm14_d therm13_d therm12_d therm11_d therm10_d therm9_d therm8_d therm7_d therm6_d therm5_d therm4_d therm3_d therm2_d therm1_d therm0_d] logic_in
Alogic [rst_n_d ckr_d ckp_d lead_d pend_d therm15_d therm14_d therm13_d therm12_d therm11_d therm10_d therm9_d therm8_d therm7_d therm6_d therm5_d therm4_d therm3_d therm2_d therm1_d therm0_d]
+ [band4_d band3_d band2_d band1_d band0_d fine6_d fine5_d fine4_d fine3_d fine2_d fine1_d fine0_d mc_d div_d_d div_rst_d dco_en_d dcc_en_d lock_d e6_d e5_d e4_d e3_d e2_d e1_d e0_d] logic_core
Aout [band4_d band3_d band2_d band1_d band0_d fine6_d fine5_d fine4_d fine3_d fine2_d fine1_d fine0_d mc_d div_d_d div_rst_d dco_en_d dcc_en_d lock_d e6_d e5_d e4_d e3_d e2_d e1_d e0_d]
+ [band4 band3 band2 band1 band0 fine6 fine5 fine4 fine3 fine2 fine1 fine0 mc div_d div_rst dco_en dcc_en lock e6 e5 e4 e3 e2 e1 e0] logic_out

* phase error and fine code as numbers
Berror phase 0 v = (-64*v(e6) + 32*v(e5) + 16*v(e4) + 8*v(e3) + 4*v(e2) + 2*v(e1) + v(e0)) / {vdd}
Bfine code 0 v = (64*v(fine6) + 32*v(fine5) + 16*v(fine4) + 8*v(fine3) + 4*v(fine2)
+ + 2*v(fine1) + v(fine0)) / {vdd}

.control
set num_threads=1
save v(ckr) v(ckd) v(phase) v(code) v(lock) v(div_rst) v(dco_en) v(band4)
tran 20p 1.5u

* first measured pair
meas tran ref_release when v(ckr)=0.9 rise=3
meas tran release when v(div_rst)=0.9 fall=1
meas tran ref_first when v(ckr)=0.9 rise=4
meas tran div_first when v(ckd)=0.9 rise=1
let first_ps = (div_first - ref_first) * 1e12
let release_ns = (release - ref_release) * 1e9

* error of every reference cycle, taken just before the next edge
let cycles = floor((1.5e-6 - ref_first - 19.5e-9) / 20e-9) + 1
let trace = vector(cycles)
let k = 0
while k < cycles
  let at = ref_first + k * 20e-9 + 19.5e-9
  meas tran sample find v(phase) at=$&at
  let trace[k] = sample
  echo "cycle $&k e $&sample"
  let k = k + 1
end

* lock and the last 20 cycles
meas tran lock_at when v(lock)=0.9 rise=1
meas tran lock_min min v(lock) from=$&lock_at to=1.5u
let lock_cycles = floor((lock_at - ref_first - 10e-9) / 20e-9 + 0.5) + 1
let lock_us = lock_at * 1e6
let tail = trace[cycles-20,cycles-1]
let tail_max = vecmax(abs(tail))
meas tran fine_last find v(code) at=1.5u
let e_first = trace[0]
let e_last = trace[cycles-1]
let lock_held = lock_min gt 0.9
meas tran codes_valid when v(band4)=0.9 rise=1
let codes_valid_ns = codes_valid * 1e9
echo "codes_valid_ns = $&codes_valid_ns"
echo "release_delay_ns = $&release_ns"
echo "first_error_ps = $&first_ps"
echo "e_first = $&e_first"
echo "lock_us = $&lock_us"
echo "lock_cycles = $&lock_cycles"
echo "lock_held = $&lock_held"
echo "tail_max_abs_e = $&tail_max"
echo "e_last = $&e_last"
echo "fine_last = $&fine_last"
.endc
.end
