* Vettra loop, transistor TDC and reference buffer
* Run by run_swaps.py, which writes swap_setup.spice (models, cells and
* parameters) and builds the logic into the run folder.
.include swap_setup.spice
.include swap_common.spice
.include vettra_dco_behav.spice
.include vettra_prescaler_behav.spice

* bias stand-in for the prescaler stand-in
Vnbias nbias 0 0.6

* blocks
Xrefbuf vdd 0 ref_in ckr vettra_refbuf
Xdco vdd 0 dco_en nbias band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 ckv_p ckv_n vettra_dco_behav
Xprescaler vdd 0 vdd div_rst nbias ckv_p ckv_n mc ckp vettra_prescaler_behav
Xtdc vdd 0 div_rst ckr ckp div_d ckd therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 lead pend vettra_tdc

* TDC outputs
Cwire_lead lead 0 2f
Cwire_pend pend 0 2f

* Tighten the charge tolerance, as the TDC bench does, so that tap capture
* points on fF nodes do not move by tens of ps.
.options chgtol=1e-15

.include swap_measure.spice
.end
