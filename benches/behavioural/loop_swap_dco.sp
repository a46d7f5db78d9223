* Vettra loop, transistor DCO and bias
* Run by run_swaps.py, which writes swap_setup.spice (models, cells, parameters
* and the ring's starting state) and builds the logic into the run folder.
.include swap_setup.spice
.include swap_common.spice
.include vettra_refbuf_behav.spice
.include vettra_prescaler_behav.spice
.include vettra_tdc_behav.spice

* blocks
Xbias vdd 0 0 nbias pbias vettra_bias
Xrefbuf vdd 0 ref_in ckr vettra_refbuf_behav
Xdco vdd 0 dco_en nbias band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 ckv_p ckv_n vettra_dco
Xprescaler vdd 0 vdd div_rst nbias ckv_p ckv_n mc ckp vettra_prescaler_behav sense=0
Xtdc vdd 0 div_rst ckr ckp div_d ckd therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 lead pend vettra_tdc_behav

* Load the ring with the input pairs that the stand-in lacks, at the values the
* DCO bench uses for absent next stages.
Cbench_prescaler_p ckv_p 0 15f
Cbench_prescaler_n ckv_n 0 15f
Cbench_dcc_p ckv_p 0 15f
Cbench_dcc_n ckv_n 0 15f
Cwire_ckv_p ckv_p 0 10f
Cwire_ckv_n ckv_n 0 10f
Cwire_nbias nbias 0 5f
Cwire_pbias pbias 0 5f

.include swap_measure.spice
.end
