* Vettra TDC
.subckt vettra_tdc vdd vss rst ckr ckp div_d dith0 dith1 ckd therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 lead pend

* retime flip-flop
XRETIME ckp div_d vss vss vdd vdd ckd sky130_fd_sc_hd__dfxtp_1

* reference delay
XMND1 refd1 ckr vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ a line stage with a line stage's load, so the delay follows tau
XMPD1 refd1 ckr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNDL1 vss refd1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ gate load of a tap's D pin
XMPDL1 vdd refd1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMND2 refd2 refd1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ every stage as the first
XMPD2 refd2 refd1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNDL2 vss refd2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as on refd1
XMPDL2 vdd refd2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMND3 refd3 refd2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPD3 refd3 refd2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNDL3 vss refd3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPDL3 vdd refd3 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMND4 refd4 refd3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPD4 refd4 refd3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNDL4 vss refd4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPDL4 vdd refd4 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMND5 refd5 refd4 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPD5 refd5 refd4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMND6 refd6 refd5 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPD6 refd6 refd5 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNDL6 vss refd6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPDL6 vdd refd6 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMND7 refd7 refd6 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPD7 refd7 refd6 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNDL7 vss refd7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPDL7 vdd refd7 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMND8 refd8 refd7 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPD8 refd8 refd7 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNDL8 vss refd8 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ gate load of a next stage, so the dither load on refd7 sees what the one on refd5 sees
XMPDL8 vdd refd8 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* dither loads
* The edge that the TDC measures falls on refd3, refd5 and refd7, where an nfet
* whose source and drain sit at vss stays inverted and adds its channel's
* capacitance. With them at vdd it adds only its overlap, so no series switch
* sets the step.
XMNDT0 dith0b refd3 dith0b vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ a quarter stage
XMNDI0 dith0b dith0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ stiff enough that the channel's charge does not lift dith0b during the edge
XMPDI0 dith0b dith0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ only holds the unit off
XMNDT1A dith1ab refd5 dith1ab vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ two units as dith0's, each with its own driver, so that dith1 is twice dith0
XMNDI1A dith1ab dith1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPDI1A dith1ab dith1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNDT1B dith1bb refd7 dith1bb vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNDI1B dith1bb dith1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPDI1B dith1bb dith1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* clearing pulse
* A kit flip-flop's threshold moves by about 0.3 tau with the state that its
* slave holds from the cycle before. This pulse clocks every tap from the
* rising ckr edge until refd5 falls, before any second edge can reach the
* PFD, so every sample starts from the state of an idle line.
XMNCLA pulse_n refd5 pulse_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ NAND input in place of refd5's D-pin load
XMPCLA pulse_n refd5 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNCLB pulse_s ckr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, as the pulse's width is set by refd5
XMPCLB pulse_n ckr vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNCL1 pulse pulse_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ buffers the NAND, which must stay as small as a D pin
XMPCL1 pulse pulse_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMNCL2 pulse_b pulse vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives both sampling drivers
XMPCL2 pulse_b pulse vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38

* phase-frequency detector
XPFDR refd8 vdd rstb_pfd vss vss vdd vdd up sky130_fd_sc_hd__dfrtp_1
XPFDD ckd vdd rstb_pfd vss vss vdd vdd dn sky130_fd_sc_hd__dfrtp_1

* reset delay
XMNR2 rdel2 sample_fall vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ long channel sets the reset delay
XMPR2 rdel2 sample_fall vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNR3 rdel3 rdel2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPR3 rdel3 rdel2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNR4 rdel4 rdel3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPR4 rdel4 rdel3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNR5 rdel5 rdel4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPR5 rdel5 rdel4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNRST1 rstb_pfd rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ drives both reset pins
XMNRST2 rstb_pfd rdel5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPRST1 rstb_mid rst vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ series pull-up of the NOR
XMPRST2 rstb_pfd rdel5 rstb_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PFD output buffers
XMNUB upb up vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small, because up and dn also drive the arbiter
XMPUB upb up vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMNDB dnb dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPDB dnb dn vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMNUP up_buf upb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPUP up_buf upb vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMNDP dn_buf dnb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPDP dn_buf dnb vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98

* start gate
XMPFIRSTA first mx1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98  $ only the arbiter's winning output switches, so the start delay does not depend on the other edge
XMPFIRSTB first mx2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMNFIRSTA1 first mx1 first_s1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ pull-down acts only at reset, so it is small
XMNFIRSTB1 first_s1 mx2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNFIRSTB2 first mx2 first_s2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNFIRSTA2 first_s2 mx1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNF3 start3 first vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMPF3 start3 first vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
XMNDRVS line0 start3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ weaker than the sampling driver, which sets where the first stage counts
XMPDRVS line0 start3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18
XMNLOADS vss line0 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3  $ gate load of eight flip-flop clock pins
XMPLOADS vdd line0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5.12 l=0.15 ad=1.485 as=1.485 pd=10.82 ps=10.82

* pending flag
XMNPB pendb first vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPPB pendb first vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMNPD pend pendb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPPD pend pendb vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98

* stop gate and sampling clocks
XMPSTOPA stopb up_buf vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38  $ falls on the second edge
XMPSTOPB stopb dn_buf vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38
XMNSTOPA1 stopb up_buf stop_s1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ two stacks with swapped inputs, so both inputs see the same delay
XMNSTOPB1 stop_s1 dn_buf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNSTOPB2 stopb dn_buf stop_s2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNSTOPA2 stop_s2 up_buf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNS1 stop1 stopb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPS1 stop1 stopb vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMNS2 stop2 stop1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPS2 stop2 stop1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38
XMNDRVR sample_rise stop2 drv_rs vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ eight clock pins and 10 fF
XMNDRVRC drv_rs pulse_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ opens the pull-down during the clearing pulse
XMPDRVR sample_rise stop2 vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38
XMPDRVRC sample_rise pulse_b vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38  $ raises the clock within the pulse at every corner
XMNS3 stop3 stopb vss vss sky130_fd_pr__nfet_01v8 w=0.49 l=0.15 ad=0.1421 as=0.1421 pd=1.56 ps=1.56  $ slower pair delays the clock of falling taps, whose setup is longer by about one stage, sized for even bins about the lock point
XMPS3 stop3 stopb vdd vdd sky130_fd_pr__pfet_01v8 w=1.07 l=0.15 ad=0.3103 as=0.3103 pd=2.72 ps=2.72
XMNS4 stop4 stop3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPS4 stop4 stop3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMNDRVF sample_fall stop4 drv_fs vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNDRVFC drv_fs pulse_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as on the rising taps' driver
XMPDRVF sample_fall stop4 vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38
XMPDRVFC sample_fall pulse_b vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38  $ as on the rising taps' driver

* delay line
XMNL1 line1 line0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ one stage delay into the next stage, a D pin and wire
XMPL1 line1 line0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ equal rise and fall
XMNL2 line2 line1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPL2 line2 line1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNL3 line3 line2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPL3 line3 line2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNL4 line4 line3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPL4 line4 line3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNL5 line5 line4 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPL5 line5 line4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNL6 line6 line5 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPL6 line6 line5 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNL7 line7 line6 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPL7 line7 line6 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNL8 line8 line7 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPL8 line8 line7 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNL9 line9 line8 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPL9 line9 line8 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNL10 line10 line9 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPL10 line10 line9 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNL11 line11 line10 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPL11 line11 line10 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNL12 line12 line11 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPL12 line12 line11 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNL13 line13 line12 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPL13 line13 line12 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNL14 line14 line13 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPL14 line14 line13 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNL15 line15 line14 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPL15 line15 line14 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNL16 line16 line15 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPL16 line16 line15 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNL17 line17 line16 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPL17 line17 line16 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNLCK lead_clock line17 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ same load on line17 as on every tap
XMPLCK lead_clock line17 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sampling flip-flops
XS1 sample_fall line1 vss vss vdd vdd sq1 sky130_fd_sc_hd__dfxtp_1
XS2 sample_rise line2 vss vss vdd vdd therm1 sky130_fd_sc_hd__dfxtp_1
XS3 sample_fall line3 vss vss vdd vdd sq3 sky130_fd_sc_hd__dfxtp_1
XS4 sample_rise line4 vss vss vdd vdd therm3 sky130_fd_sc_hd__dfxtp_1
XS5 sample_fall line5 vss vss vdd vdd sq5 sky130_fd_sc_hd__dfxtp_1
XS6 sample_rise line6 vss vss vdd vdd therm5 sky130_fd_sc_hd__dfxtp_1
XS7 sample_fall line7 vss vss vdd vdd sq7 sky130_fd_sc_hd__dfxtp_1
XS8 sample_rise line8 vss vss vdd vdd therm7 sky130_fd_sc_hd__dfxtp_1
XS9 sample_fall line9 vss vss vdd vdd sq9 sky130_fd_sc_hd__dfxtp_1
XS10 sample_rise line10 vss vss vdd vdd therm9 sky130_fd_sc_hd__dfxtp_1
XS11 sample_fall line11 vss vss vdd vdd sq11 sky130_fd_sc_hd__dfxtp_1
XS12 sample_rise line12 vss vss vdd vdd therm11 sky130_fd_sc_hd__dfxtp_1
XS13 sample_fall line13 vss vss vdd vdd sq13 sky130_fd_sc_hd__dfxtp_1
XS14 sample_rise line14 vss vss vdd vdd therm13 sky130_fd_sc_hd__dfxtp_1
XS15 sample_fall line15 vss vss vdd vdd sq15 sky130_fd_sc_hd__dfxtp_1
XS16 sample_rise line16 vss vss vdd vdd therm15 sky130_fd_sc_hd__dfxtp_1

* polarity of falling taps
XMNT1 therm0 sq1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, drives only the logic
XMPT1 therm0 sq1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNT3 therm2 sq3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPT3 therm2 sq3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNT5 therm4 sq5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPT5 therm4 sq5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNT7 therm6 sq7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPT7 therm6 sq7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNT9 therm8 sq9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPT9 therm8 sq9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNT11 therm10 sq11 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPT11 therm10 sq11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNT13 therm12 sq13 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPT13 therm12 sq13 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNT15 therm14 sq15 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPT15 therm14 sq15 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* arbiter, start of the line and lead flag
XMPMX1A mx1 up vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ cross-coupled NAND pair decides which edge came first and starts the line
XMPMX1B mx1 mx2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNMX1A mx1 up mx1_s vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ on up, not up_buf, so the start path is as long as the stop path
XMNMX1B mx1_s mx2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPMX2A mx2 dn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPMX2B mx2 mx1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNMX2A mx2 dn mx2_s vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNMX2B mx2_s mx1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNLD lead_d mx1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ equal loads on both arbiter outputs
XMPLD lead_d mx1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNLG lag_d mx2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPLG lag_d mx2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XLEAD lead_clock lead_d vss vss vdd vdd lead sky130_fd_sc_hd__dfxtp_1

* estimated wire loads
Cwire_ckd ckd vss 10f
Cwire_sample_rise sample_rise vss 10f
Cwire_sample_fall sample_fall vss 10f
Cwire_lead_clock lead_clock vss 10f
Cwire_therm0 therm0 vss 5f
Cwire_therm1 therm1 vss 5f
Cwire_therm2 therm2 vss 5f
Cwire_therm3 therm3 vss 5f
Cwire_therm4 therm4 vss 5f
Cwire_therm5 therm5 vss 5f
Cwire_therm6 therm6 vss 5f
Cwire_therm7 therm7 vss 5f
Cwire_therm8 therm8 vss 5f
Cwire_therm9 therm9 vss 5f
Cwire_therm10 therm10 vss 5f
Cwire_therm11 therm11 vss 5f
Cwire_therm12 therm12 vss 5f
Cwire_therm13 therm13 vss 5f
Cwire_therm14 therm14 vss 5f
Cwire_therm15 therm15 vss 5f
Cwire_lead lead vss 5f
Cwire_pend pend vss 5f
Cwire_rst rst vss 2f
Cwire_div_d div_d vss 2f
Cwire_dith0 dith0 vss 2f
Cwire_dith1 dith1 vss 2f
Cwire_refd1 refd1 vss 2f
Cwire_refd2 refd2 vss 2f
Cwire_refd3 refd3 vss 2f
Cwire_refd4 refd4 vss 2f
Cwire_refd5 refd5 vss 2f
Cwire_refd6 refd6 vss 2f
Cwire_refd7 refd7 vss 2f
Cwire_refd8 refd8 vss 2f
Cwire_dith0b dith0b vss 2f
Cwire_dith1ab dith1ab vss 2f
Cwire_dith1bb dith1bb vss 2f
Cwire_pulse_n pulse_n vss 2f
Cwire_pulse_s pulse_s vss 2f
Cwire_pulse pulse vss 2f
Cwire_pulse_b pulse_b vss 2f
Cwire_drv_rs drv_rs vss 2f
Cwire_drv_fs drv_fs vss 2f
Cwire_up up vss 2f
Cwire_dn dn vss 2f
Cwire_upb upb vss 2f
Cwire_dnb dnb vss 2f
Cwire_first first vss 2f
Cwire_stopb stopb vss 2f
Cwire_stop1 stop1 vss 2f
Cwire_stop2 stop2 vss 2f
Cwire_stop3 stop3 vss 2f
Cwire_stop4 stop4 vss 2f
Cwire_start3 start3 vss 2f
Cwire_up_buf up_buf vss 2f
Cwire_dn_buf dn_buf vss 2f
Cwire_pendb pendb vss 2f
Cwire_rstb_pfd rstb_pfd vss 2f
Cwire_rstb_mid rstb_mid vss 2f
Cwire_mx1 mx1 vss 2f
Cwire_mx2 mx2 vss 2f
Cwire_mx1_s mx1_s vss 2f
Cwire_mx2_s mx2_s vss 2f
Cwire_lead_d lead_d vss 2f
Cwire_lag_d lag_d vss 2f
Cwire_first_s1 first_s1 vss 2f
Cwire_first_s2 first_s2 vss 2f
Cwire_stop_s1 stop_s1 vss 2f
Cwire_stop_s2 stop_s2 vss 2f
Cwire_rdel2 rdel2 vss 2f
Cwire_rdel3 rdel3 vss 2f
Cwire_rdel4 rdel4 vss 2f
Cwire_rdel5 rdel5 vss 2f
Cwire_line0 line0 vss 2f
Cwire_line1 line1 vss 2f
Cwire_line2 line2 vss 2f
Cwire_line3 line3 vss 2f
Cwire_line4 line4 vss 2f
Cwire_line5 line5 vss 2f
Cwire_line6 line6 vss 2f
Cwire_line7 line7 vss 2f
Cwire_line8 line8 vss 2f
Cwire_line9 line9 vss 2f
Cwire_line10 line10 vss 2f
Cwire_line11 line11 vss 2f
Cwire_line12 line12 vss 2f
Cwire_line13 line13 vss 2f
Cwire_line14 line14 vss 2f
Cwire_line15 line15 vss 2f
Cwire_line16 line16 vss 2f
Cwire_line17 line17 vss 2f
Cwire_sq1 sq1 vss 2f
Cwire_sq3 sq3 vss 2f
Cwire_sq5 sq5 vss 2f
Cwire_sq7 sq7 vss 2f
Cwire_sq9 sq9 vss 2f
Cwire_sq11 sq11 vss 2f
Cwire_sq13 sq13 vss 2f
Cwire_sq15 sq15 vss 2f
.ends
