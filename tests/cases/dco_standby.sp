* Vettra DCO enable and standby
Vdd vdd 0 {vdd}
Vdd_dco vdd_dco 0 {vdd}
Vpd pd 0 0
Xbias vdd 0 pd nbias pbias vettra_bias
Ven en_src 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 60n 0 60.1n {vdd})
Ren en_src en 1k
Vb4 band4 0 {vdd}
Vb0 band0 0 0
Vb1 band1 0 0
Vb2 band2 0 0
Vb3 band3 0 0
Vf6 fine6 0 {vdd}
Vf0 fine0 0 0
Vf1 fine1 0 0
Vf2 fine2 0 0
Vf3 fine3 0 0
Vf4 fine4 0 0
Vf5 fine5 0 0
Vboost boost 0 0
Va0 aux0 0 0
Va1 aux1 0 0
Va2 aux2 0 0
Va3 aux3 0 {vdd}
Xdco vdd_dco 0 en boost nbias band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6
+ aux0 aux1 aux2 aux3 ckv_p ckv_n vettra_dco
Cbench_load_p ckv_p 0 30f
Cbench_load_n ckv_n 0 30f
Cwire_ckv_p ckv_p 0 10f
Cwire_ckv_n ckv_n 0 10f
.ic v(xdco.stage1_p)=0 v(xdco.stage1_n)={vdd} v(xdco.stage2_p)={vdd} v(xdco.stage2_n)=0

.control
set num_threads=1
tran 10p 100n 0 10p
let vd = v(ckv_p) - v(ckv_n)
meas tran run_a avg i(vdd_dco) from=10n to=20n
meas tran off_a avg i(vdd_dco) from=50n to=60n
meas tran off_swing_v pp vd from=50n to=60n
meas tran t_wake when vd=0 rise=1 from=60.1n
meas tran t_a when vd=0 rise=5 from=60.1n
meas tran t_b when vd=0 rise=10 from=60.1n
let run_ma = -run_a * 1e3
let standby_na = -off_a * 1e9
let wake_ns = (t_wake - 60.1e-9) * 1e9
let wake_ghz = 5 / (t_b - t_a) / 1e9
echo "run_ma = $&run_ma"
echo "standby_na = $&standby_na"
echo "off_swing_v = $&off_swing_v"
echo "wake_ns = $&wake_ns"
echo "wake_ghz = $&wake_ghz"
.endc
.end
