* Vettra bias start-up and power-down
Vdd vdd 0 pwl(0 0 10u {vdd})
Vpd pd_src 0 pwl(0 0 40u 0 40.1u {vdd} 60u {vdd} 60.1u 0)
Rpd pd_src pd 1k
Xbias vdd 0 pd nbias pbias vettra_bias

* consumer mirrors at a mid-rail drain
XMN1 dn nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vn mid dn 0
XMP1 dp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Vp dp mid 0
Vmid mid 0 0.9

.control
set num_threads=1
tran 50n 100u uic
meas tran nmirror_a find i(vn) at=38u
meas tran pmirror_a find i(vp) at=38u
meas tran supply_a find i(vdd) at=38u
meas tran off_supply_a find i(vdd) at=58u
meas tran off_nbias find v(nbias) at=58u
meas tran off_pbias find v(pbias) at=58u
meas tran again_a find i(vn) at=99u
meas tran up_s when v(nbias)=0.6 rise=1
let bias_ua = -nmirror_a * 1e6
let pbias_ua = pmirror_a * 1e6
let bias_uw = -supply_a * {vdd} * 1e6
let standby_na = -off_supply_a * 1e9
let restart_ua = -again_a * 1e6
let startup_us = up_s * 1e6
let pd_nbias_v = off_nbias
let pd_vdd_minus_pbias_v = {vdd} - off_pbias
echo "bias_ua = $&bias_ua"
echo "pbias_ua = $&pbias_ua"
echo "bias_uw = $&bias_uw"
echo "standby_na = $&standby_na"
echo "restart_ua = $&restart_ua"
echo "startup_us = $&startup_us"
echo "pd_nbias_v = $&pd_nbias_v"
echo "pd_vdd_minus_pbias_v = $&pd_vdd_minus_pbias_v"
.endc
.end
