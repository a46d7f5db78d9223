* Vettra top level
.subckt vettra_top vdd vss ref_in rst_n ck_tx lock err7 err6 err5 err4 err3 err2 err1 err0

* analog blocks
Xbias vdd vss vss nbias pbias vettra_bias
Xrefbuf vdd vss ref_in ckr vettra_refbuf
Xdco vdd vss dco_en dco_boost nbias band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6
+ aux0 aux1 aux2 aux3 ckv_p ckv_n vettra_dco
Xprescaler vdd vss dco_en div_rst nbias ckv_p ckv_n mc ckp vettra_prescaler
Xtdc vdd vss div_rst ckr ckp div_d dith0 dith1 ckd therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10
+ therm11 therm12 therm13 therm14 therm15 lead pend vettra_tdc
Xdcc vdd vss dcc_en nbias ckv_p ckv_n ck_tx ckc vettra_dcc
Xoutbuf vdd vss ckc ck_tx vettra_outbuf

* logic inputs
* The bridges only clock the logic, which answers half a reference cycle later,
* so their time-step jitter never reaches an edge that the TDC measures. ckr and
* the retimed divider edge reach the TDC as analog nets.
Ain [rst_n ckr ckp lead pend therm15 therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5
+ therm4 therm3 therm2 therm1 therm0]
+ [d_rst_n d_ckr d_ckp d_lead d_pend d_therm15 d_therm14 d_therm13 d_therm12 d_therm11 d_therm10 d_therm9
+ d_therm8 d_therm7 d_therm6 d_therm5 d_therm4 d_therm3 d_therm2 d_therm1 d_therm0] vettra_adc

* logic, outputs codes_o then status_o
Alogic [d_rst_n d_ckr d_ckp d_lead d_pend d_therm15 d_therm14 d_therm13 d_therm12 d_therm11 d_therm10 d_therm9
+ d_therm8 d_therm7 d_therm6 d_therm5 d_therm4 d_therm3 d_therm2 d_therm1 d_therm0]
+ [d_band4 d_band3 d_band2 d_band1 d_band0 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0
+ d_aux3 d_aux2 d_aux1 d_aux0
+ d_mc d_div_d d_div_rst d_dco_en d_dco_boost d_dcc_en d_lock d_cal_fail d_state2 d_state1 d_state0
+ d_dith1 d_dith0 d_err7 d_err6 d_err5 d_err4 d_err3 d_err2 d_err1 d_err0] vettra_cosim

* logic outputs
Aout [d_band4 d_band3 d_band2 d_band1 d_band0 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0
+ d_aux3 d_aux2 d_aux1 d_aux0 d_mc d_div_d d_div_rst d_dco_en d_dco_boost d_dcc_en d_lock
+ d_dith1 d_dith0 d_err7 d_err6 d_err5 d_err4 d_err3 d_err2 d_err1 d_err0]
+ [band4 band3 band2 band1 band0 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ aux3 aux2 aux1 aux0 mc div_d div_rst dco_en dco_boost dcc_en lock
+ dith1 dith0 err7 err6 err5 err4 err3 err2 err1 err0] vettra_dac

* estimated wire loads
* Every block carries the wire of its own ports, so the top adds a load only
* where no block does, and on ckp and the ring outputs, where the block
* benches add the same 10 fF of routing between blocks.
Cwire_ckp ckp vss 10f
Cwire_ckv_p ckv_p vss 10f
Cwire_ckv_n ckv_n vss 10f
Cwire_dco_boost dco_boost vss 2f
Cwire_band0 band0 vss 2f
Cwire_band1 band1 vss 2f
Cwire_band2 band2 vss 2f
Cwire_band3 band3 vss 2f
Cwire_band4 band4 vss 2f
Cwire_fine0 fine0 vss 2f
Cwire_fine1 fine1 vss 2f
Cwire_fine2 fine2 vss 2f
Cwire_fine3 fine3 vss 2f
Cwire_fine4 fine4 vss 2f
Cwire_fine5 fine5 vss 2f
Cwire_fine6 fine6 vss 2f
Cwire_aux0 aux0 vss 2f
Cwire_aux1 aux1 vss 2f
Cwire_aux2 aux2 vss 2f
Cwire_aux3 aux3 vss 2f
.ends
