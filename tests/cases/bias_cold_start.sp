* Vettra bias start from the zero-current state
Vdd vdd 0 {vdd}
Vpd pd 0 0
Xbias vdd 0 pd nbias pbias vettra_bias

* consumer gates of the DCO, prescaler and corrector mirrors
XL1 l1 nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL2 l2 nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL3 l3 nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vl1 vdd l1 0
Vl2 vdd l2 0
Vl3 vdd l3 0

* the core starts dead
.ic v(nbias)=0 v(pbias)={vdd}

.control
set num_threads=1
save all @m.xbias.xms1.msky130_fd_pr__pfet_01v8[id]
tran 0.1n 2u 0 1n
meas tran final find v(nbias) at=1.9u
meas tran mirror_a find i(vl1) at=1.9u
meas tran branch_a find @m.xbias.xms1.msky130_fd_pr__pfet_01v8[id] at=1.9u
let low = final - 0.5m
let high = final + 0.5m
meas tran last_low when v(nbias)=low cross=last
meas tran last_high when v(nbias)=high cross=last
let settled_ns = max(last_low, last_high) * 1e9
let bias_ua = mirror_a * 1e6
let startup_branch_na = abs(branch_a) * 1e9
echo "settled_ns = $&settled_ns"
echo "bias_ua = $&bias_ua"
echo "startup_branch_na = $&startup_branch_na"
.endc
.end
