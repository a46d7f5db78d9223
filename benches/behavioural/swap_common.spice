* Vettra swap decks, common part

* supply
Vdd vdd 0 {vdd}

* Reference pulses with 200 ps edges through 50 ohm. The edges from the fourth on
* are moved once by shift, which the run script sets from a probe run so that
* the first divider edge trails its reference edge by 8.5 TDC LSB.
Vref source 0 pwl(0 0 5n 0 5.2n {vdd} 15n {vdd} 15.2n 0
+ 25n 0 25.2n {vdd} 35n {vdd} 35.2n 0
+ 45n 0 45.2n {vdd} 55n {vdd} 55.2n 0
+ {65n+shift} 0 {65.2n+shift} {vdd} {75n+shift} {vdd} {75.2n+shift} 0 {85n+shift} 0) r={65n+shift}
Rref source ref_in 50
Vrst rst_n 0 pwl(0 0 2n 0 2.2n {vdd})

* logic and its bridges, as in loop_behavioural.sp
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model logic_core d_cosim(simulation="cosim/vettra_cosim.so" delay=0.5n)
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p)
Ain [rst_n ckr ckp lead pend therm15 therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0]
+ [rst_n_d ckr_d ckp_d lead_d pend_d therm15_d therm14_d therm13_d therm12_d therm11_d therm10_d therm9_d therm8_d therm7_d therm6_d therm5_d therm4_d therm3_d therm2_d therm1_d therm0_d] logic_in
Alogic [rst_n_d ckr_d ckp_d lead_d pend_d therm15_d therm14_d therm13_d therm12_d therm11_d therm10_d therm9_d therm8_d therm7_d therm6_d therm5_d therm4_d therm3_d therm2_d therm1_d therm0_d]
+ [band4_d band3_d band2_d band1_d band0_d fine6_d fine5_d fine4_d fine3_d fine2_d fine1_d fine0_d mc_d div_d_d div_rst_d dco_en_d dcc_en_d lock_d e6_d e5_d e4_d e3_d e2_d e1_d e0_d] logic_core
Aout [band4_d band3_d band2_d band1_d band0_d fine6_d fine5_d fine4_d fine3_d fine2_d fine1_d fine0_d mc_d div_d_d div_rst_d dcc_en_d lock_d e6_d e5_d e4_d e3_d e2_d e1_d e0_d]
+ [band4 band3 band2 band1 band0 fine6 fine5 fine4 fine3 fine2 fine1 fine0 mc div_d div_rst dcc_en lock e6 e5 e4 e3 e2 e1 e0] logic_out

* Hold dco_en high for the first nanosecond. The logic's outputs are 0 until
* its first answer, 0.5 ns in, so the operating point would park the transistor
* DCO's fine-DAC mirrors, which then take about 1 us to settle.
Vpower power 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
.model power_sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model power_or d_or(rise_delay=1p fall_delay=1p)
Apower [power] [power_d] power_sense
Ahold [dco_en_d power_d] dco_en_held_d power_or
Aenable [dco_en_held_d] [dco_en] logic_out

* wire loads of the loop nets
Cwire_ckr ckr 0 10f
Cwire_ckp ckp 0 10f
Cwire_ckd ckd 0 10f
Cwire_div_d div_d 0 5f
Cwire_div_rst div_rst 0 5f
Cwire_mc mc 0 5f

* phase error and fine code as numbers
Berror phase 0 v = (-64*v(e6) + 32*v(e5) + 16*v(e4) + 8*v(e3) + 4*v(e2) + 2*v(e1) + v(e0)) / {vdd}
Bfine code 0 v = (64*v(fine6) + 32*v(fine5) + 16*v(fine4) + 8*v(fine3) + 4*v(fine2)
+ + 2*v(fine1) + v(fine0)) / {vdd}
