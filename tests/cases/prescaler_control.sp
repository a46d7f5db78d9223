* Vettra prescaler reset, latency and enable
.param per={1/1.05g}
.param r1={20.10*per} r2={50.35*per} r3={80.60*per} r4={110.85*per} off={150*per}
Vdd vdd 0 {vdd}
Vddp vddp 0 {vdd}
Vpd pd 0 0
Xbias vdd 0 pd nbias pbias vettra_bias

* differential drive through 200 ohm
Vckp srcp 0 pulse(0.4 1.4 0 80p 80p {per/2-80p} {per})
Vckn srcn 0 pulse(1.4 0.4 0 80p 80p {per/2-80p} {per})
Rckp srcp ckv_p 200
Rckn srcn ckv_n 200
Cwire_ckv_p ckv_p 0 10f
Cwire_ckv_n ckv_n 0 10f

* rst released at four phases of the input, then held with en = 0
Vrst rst 0 pwl(0 {vdd} {r1-50p} {vdd} {r1+50p} 0 {r1+20*per} 0 {r1+20*per+100p} {vdd}
+ {r2-50p} {vdd} {r2+50p} 0 {r2+20*per} 0 {r2+20*per+100p} {vdd}
+ {r3-50p} {vdd} {r3+50p} 0 {r3+20*per} 0 {r3+20*per+100p} {vdd}
+ {r4-50p} {vdd} {r4+50p} 0 {r4+20*per} 0 {r4+20*per+100p} {vdd})
Ven en 0 pwl(0 {vdd} {off-50p} {vdd} {off+50p} 0)
Vmc mc 0 0

Xdut vddp 0 en rst nbias ckv_p ckv_n mc ckp vettra_prescaler

* retime flip-flop clock pin and wire
Xretime ckp 0 0 0 vdd vdd retq sky130_fd_sc_hd__dfxtp_1
Cwire_ckp ckp 0 10f
Cwire_retq retq 0 2f

.control
set num_threads=1
option method=trap
tran 19p 180n

* ckp while rst holds the core
meas tran hold_high max v(ckp) from=2n to=19n

* first ckp edge after each release, in input periods
meas tran first1 when v(ckp)=0.9 rise=1 from=19.1n
meas tran first2 when v(ckp)=0.9 rise=1 from=47.9n
meas tran first3 when v(ckp)=0.9 rise=1 from=76.7n
meas tran first4 when v(ckp)=0.9 rise=1 from=105.5n
let period = 1 / 1.05e9
let lat1 = first1 / period - 20.10
let lat2 = first2 / period - 50.35
let lat3 = first3 / period - 80.60
let lat4 = first4 / period - 110.85
let latency_max = max(max(lat1, lat2), max(lat3, lat4))
let latency_min = min(min(lat1, lat2), min(lat3, lat4))
let first_edge_spread = latency_max - latency_min

* supply current running and with en = 0
meas tran run_a avg i(vddp) from=25n to=35n
meas tran off_a avg i(vddp) from=155n to=175n
let run_ma = -run_a * 1e3
let off_ua = -off_a * 1e6
echo "hold_high_v = $&hold_high"
echo "latency_min_cycles = $&latency_min"
echo "latency_max_cycles = $&latency_max"
echo "first_edge_spread_cycles = $&first_edge_spread"
echo "run_ma = $&run_ma"
echo "off_ua = $&off_ua"
.endc
.end
