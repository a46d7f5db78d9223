* Vettra swap decks, run and measurement

.control
set num_threads=1
* XSPICE cuts trtol to 1 when it sees A devices. The bridges here sense ramp
* ends or only clock the logic, so the default 7 is kept.
set xtrtol=7
option klu
save v(ckr) v(ckd) v(phase) v(code) v(lock)
if stop < 100e-9
  save v(ckv_p) v(ckv_n) v(dco_en)
end
tran 20p $&stop 0 $&tmax

* first measured pair
meas tran ref_first when v(ckr)=$&half rise=4
meas tran div_first when v(ckd)=$&half rise=1
let first_ps = (div_first - ref_first) * 1e12
echo "first_error_ps = $&first_ps"

* DCO frequency at the preset codes, before the first correction
if stop < 100e-9
  let vd = v(ckv_p) - v(ckv_n)
  meas tran enable_start find v(dco_en) at=0.2n
  meas tran ckv_start when vd=0 rise=3
  meas tran ckv_a when vd=0 rise=1 td=40n
  meas tran ckv_b when vd=0 rise=21 td=40n
  let ckv_hz = 20 / (ckv_b - ckv_a)
  echo "preset_hz = $&ckv_hz"
end

* error and lock flag of every reference cycle, just before the next edge
if stop > 100e-9
  let cycles = floor((stop - ref_first - 19.5e-9) / 20e-9) + 1
  let k = 0
  while k < cycles
    let at = ref_first + k * 20e-9 + 19.5e-9
    meas tran sample find v(phase) at=$&at
    meas tran flag find v(lock) at=$&at
    meas tran fine find v(code) at=$&at
    echo "cycle $&k e $&sample lock $&flag fine $&fine"
    let k = k + 1
  end
end
.endc
