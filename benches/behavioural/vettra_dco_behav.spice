* Vettra DCO stand-in
.subckt vettra_dco_behav vdd vss en nbias band0 band1 band2 band3 band4
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 ckv_p ckv_n
+ fcenter=1.0972e9 kband=40e6 kfine=0.5e6 phase=0
Rnbias nbias vss 1g

* Set the control to the frequency in GHz above 1 GHz. The defaults put fine 69.6
* at 1.100 GHz in band 16.
Bcontrol control vss v = (fcenter
+ + kband * ((v(band0) + 2*v(band1) + 4*v(band2) + 8*v(band3) + 16*v(band4)) / vdd - 16)
+ + kfine * ((v(fine0) + 2*v(fine1) + 4*v(fine2) + 8*v(fine3) + 16*v(fine4)
+           + 32*v(fine5) + 64*v(fine6)) / vdd - 64)) / 1e9 - 1

* oscillator and enable
.model dco_osc d_osc(cntl_array=[0 1] freq_array=[1e9 2e9] duty_cycle=0.5 init_phase={phase}
+ rise_delay=1p fall_delay=1p)
.model dco_sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model dco_and d_and(rise_delay=1p fall_delay=1p)
.model dco_nand d_nand(rise_delay=1p fall_delay=1p)
.model dco_drive dac_bridge(out_low=0.4 out_high=1.4 t_rise=50p t_fall=50p)
Aosc control osc_d dco_osc
Aen [en] [en_d] dco_sense
Apos [osc_d en_d] pos_d dco_and
Aneg [osc_d en_d] neg_d dco_nand
Adrive [pos_d neg_d] [ckv_p ckv_n] dco_drive
.ends
