* Vettra top level
.subckt vettra_top vdd vss ref_in rst_n por ck_tx lock err6 err5 err4 err3 err2 err1 err0

* analog blocks
Xbias vdd vss vss nbias pbias vettra_bias
Xrefbuf vdd vss ref_in ckr vettra_refbuf
Xdco vdd vss dco_en nbias band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 ckv_p ckv_n vettra_dco
Xprescaler vdd vss dco_en div_rst nbias ckv_p ckv_n mc ckp vettra_prescaler
Xtdc vdd vss div_rst ckr ckp div_d ckd therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 lead pend vettra_tdc
Xdcc vdd vss dcc_en nbias ckv_p ckv_n ck_tx ckc vettra_dcc
Xoutbuf vdd vss ckc ck_tx vettra_outbuf

* logic inputs
* The bridges read at vdd/2 with 10 ps delay. They only clock the logic, which
* answers half a reference cycle later, so their time-step jitter never reaches
* an edge that the TDC measures.
Ain [rst_n ckr ckp lead pend therm15 therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0]
+ [d_rst_n d_ckr d_ckp d_lead d_pend d_therm15 d_therm14 d_therm13 d_therm12 d_therm11 d_therm10 d_therm9 d_therm8 d_therm7 d_therm6 d_therm5 d_therm4 d_therm3 d_therm2 d_therm1 d_therm0] vettra_adc

* logic
Alogic [d_rst_n d_ckr d_ckp d_lead d_pend d_therm15 d_therm14 d_therm13 d_therm12 d_therm11 d_therm10 d_therm9 d_therm8 d_therm7 d_therm6 d_therm5 d_therm4 d_therm3 d_therm2 d_therm1 d_therm0]
+ [d_band4 d_band3 d_band2 d_band1 d_band0 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0 d_mc d_div_d d_div_rst d_dco_run d_dcc_en d_lock d_err6 d_err5 d_err4 d_err3 d_err2 d_err1 d_err0] vettra_cosim

* power-on hold of dco_en
* The logic's outputs read 0 until its first evaluation, 0.5 ns into the run.
* por holds dco_en high over that time, so the operating point and the first
* steps see the DCO running and its bias mirrors never park.
Apor [por] [d_por] vettra_adc
Aen_or [d_dco_run d_por] d_dco_en vettra_or

* logic outputs
Aout [d_band4 d_band3 d_band2 d_band1 d_band0 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0 d_mc d_div_d d_div_rst d_dco_en d_dcc_en d_lock d_err6 d_err5 d_err4 d_err3 d_err2 d_err1 d_err0]
+ [band4 band3 band2 band1 band0 fine6 fine5 fine4 fine3 fine2 fine1 fine0 mc div_d div_rst dco_en dcc_en lock err6 err5 err4 err3 err2 err1 err0] vettra_dac

* estimated wire loads
Cwire_ckr ckr vss 10f
Cwire_ckp ckp vss 10f
Cwire_ckd ckd vss 10f
Cwire_ckv_p ckv_p vss 10f
Cwire_ckv_n ckv_n vss 10f
Cwire_ckc ckc vss 10f
Cwire_nbias nbias vss 5f
Cwire_pbias pbias vss 5f
Cwire_div_d div_d vss 5f
Cwire_div_rst div_rst vss 5f
Cwire_mc mc vss 5f
Cwire_lead lead vss 2f
Cwire_pend pend vss 2f
.ends
