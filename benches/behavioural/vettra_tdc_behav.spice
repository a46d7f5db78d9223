* Vettra TDC stand-in
.subckt vettra_tdc_behav vdd vss rst ckr ckp div_d ckd therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 lead pend
+ tau=25p retime=300p settle=800p clock=0.999
.model tdc_edge adc_bridge(in_low={0.999*vdd} in_high={0.999*vdd} rise_delay=10p fall_delay=10p)
.model tdc_clock adc_bridge(in_low={clock*vdd} in_high={clock*vdd} rise_delay=10p fall_delay=10p)
.model tdc_sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model tdc_one d_pullup(load=0)
.model tdc_retime d_dff(clk_delay={retime} set_delay=100p reset_delay=100p ic=0)
.model tdc_pfd d_dff(clk_delay=50p set_delay=50p reset_delay=50p ic=0)
.model tdc_sample d_dff(clk_delay={settle} set_delay=100p reset_delay=100p ic=0)
.model tdc_and d_and(rise_delay=1p fall_delay=1p)
.model tdc_or d_or(rise_delay=1p fall_delay=1p)
.model tdc_xor d_xor(rise_delay={settle} fall_delay={settle})
.model tdc_stage d_buffer(rise_delay={tau} fall_delay={tau})
.model tdc_reset d_buffer(rise_delay=250p fall_delay=250p)
.model tdc_fast dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.model tdc_drive dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

* Sense ckr, ckp and ckd at 99.9 % of vdd, so that each rising edge registers
* where its ramp ends and carries no time-step jitter. ckd is sensed back from
* its own port, so the detector sees the offset that the port pins show. A
* transistor prescaler's ckp only creeps towards vdd, so its bench senses it at
* half supply with clock=0.5.
Aedges [ckr ckd] [ckr_d ckd_sense_d] tdc_edge
Ackp [ckp] [ckp_d] tdc_clock
Asense [div_d rst] [div_d_d rst_d] tdc_sense
Aone one_d tdc_one

* retime flip-flop
Aretime div_d_d ckp_d NULL NULL ckd_d NULL tdc_retime
Ackd [ckd_d] [ckd] tdc_fast

* Build the detector with a delayed reset. Gates of 1 ps keep the start and
* stop paths matched.
Aupref one_d ckr_d NULL clear_d upref_d NULL tdc_pfd
Aupdiv one_d ckd_sense_d NULL clear_d updiv_d NULL tdc_pfd
Astart [upref_d updiv_d] start_d tdc_or
Astop [upref_d updiv_d] stop_d tdc_and
Adelay stop_d late_d tdc_reset
Aclear [late_d rst_d] clear_d tdc_or

* delay line sampled on the second edge
Astage0 start_d tap0_d tdc_stage
Astage1 tap0_d tap1_d tdc_stage
Astage2 tap1_d tap2_d tdc_stage
Astage3 tap2_d tap3_d tdc_stage
Astage4 tap3_d tap4_d tdc_stage
Astage5 tap4_d tap5_d tdc_stage
Astage6 tap5_d tap6_d tdc_stage
Astage7 tap6_d tap7_d tdc_stage
Astage8 tap7_d tap8_d tdc_stage
Astage9 tap8_d tap9_d tdc_stage
Astage10 tap9_d tap10_d tdc_stage
Astage11 tap10_d tap11_d tdc_stage
Astage12 tap11_d tap12_d tdc_stage
Astage13 tap12_d tap13_d tdc_stage
Astage14 tap13_d tap14_d tdc_stage
Astage15 tap14_d tap15_d tdc_stage
Asample0 tap0_d stop_d NULL NULL therm0_d NULL tdc_sample
Asample1 tap1_d stop_d NULL NULL therm1_d NULL tdc_sample
Asample2 tap2_d stop_d NULL NULL therm2_d NULL tdc_sample
Asample3 tap3_d stop_d NULL NULL therm3_d NULL tdc_sample
Asample4 tap4_d stop_d NULL NULL therm4_d NULL tdc_sample
Asample5 tap5_d stop_d NULL NULL therm5_d NULL tdc_sample
Asample6 tap6_d stop_d NULL NULL therm6_d NULL tdc_sample
Asample7 tap7_d stop_d NULL NULL therm7_d NULL tdc_sample
Asample8 tap8_d stop_d NULL NULL therm8_d NULL tdc_sample
Asample9 tap9_d stop_d NULL NULL therm9_d NULL tdc_sample
Asample10 tap10_d stop_d NULL NULL therm10_d NULL tdc_sample
Asample11 tap11_d stop_d NULL NULL therm11_d NULL tdc_sample
Asample12 tap12_d stop_d NULL NULL therm12_d NULL tdc_sample
Asample13 tap13_d stop_d NULL NULL therm13_d NULL tdc_sample
Asample14 tap14_d stop_d NULL NULL therm14_d NULL tdc_sample
Asample15 tap15_d stop_d NULL NULL therm15_d NULL tdc_sample

* sign and pending flag
Alead upref_d start_d NULL NULL lead_d NULL tdc_sample
Apend [upref_d updiv_d] pend_d tdc_xor
Aout [therm0_d therm1_d therm2_d therm3_d therm4_d therm5_d therm6_d therm7_d therm8_d therm9_d therm10_d therm11_d therm12_d therm13_d therm14_d therm15_d lead_d pend_d]
+ [therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 lead pend] tdc_drive
.ends
