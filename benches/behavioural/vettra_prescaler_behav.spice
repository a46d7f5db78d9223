* Vettra prescaler stand-in
.subckt vettra_prescaler_behav vdd vss en rst nbias ckv_p ckv_n mc ckp
+ sense=0.999
Rnbias nbias vss 1g

* Sense the clock at 99.9 % of its 1 V differential swing, so that a rising edge
* registers where the driving ramp ends and carries no time-step jitter. rst is
* sensed near 0 V, so its release registers where its ramp ends. A transistor
* DCO has no ramp end and a swing of its own, so its bench sets sense=0.
.model pre_clock adc_bridge(in_low={sense} in_high={sense} rise_delay=10p fall_delay=10p)
.model pre_sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model pre_release adc_bridge(in_low={0.001*vdd} in_high={0.001*vdd} rise_delay=10p fall_delay=10p)
.model pre_or d_or(rise_delay=1p fall_delay=1p)
.model pre_inv d_inverter(rise_delay=1p fall_delay=1p)
* The state table is read from the folder that ngspice runs in. It takes mc on
* the tenth input edge after a ckp rising edge, and gives the first ckp rising
* edge on the second input edge after rst falls.
.model pre_count d_state(clk_delay=100p reset_delay=100p state_file="prescaler_states.txt" reset_state=11)
.model pre_drive dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

* inputs
Aclock [%vd(ckv_p ckv_n)] [clock_d] pre_clock
Amc [mc en] [mc_d en_d] pre_sense
Arst [rst] [rst_d] pre_release
Aoff en_d off_d pre_inv
Ahold [rst_d off_d] hold_d pre_or

* divide by 10 or 11
Acount [mc_d] clock_d hold_d [ckp_d] pre_count
Adrive [ckp_d] [ckp] pre_drive
.ends
