* Vettra reference buffer stand-in
.subckt vettra_refbuf_behav vdd vss ref_in ckr

* Sense ref_in at 99.9 % of vdd, so that a rising edge registers at the breakpoint
* where the source ramp ends and no time step adds jitter. The bridge draws no
* current, so the 50 ohm source resistor passes the pulse unchanged.
.model refbuf_sense adc_bridge(in_low={0.999*vdd} in_high={0.999*vdd} rise_delay=10p fall_delay=10p)
.model refbuf_drive dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
Asense [ref_in] [ref_d] refbuf_sense
Adrive [ref_d] [ckr] refbuf_drive
.ends
