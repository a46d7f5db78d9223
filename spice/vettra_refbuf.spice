* Vettra reference buffer
.subckt vettra_refbuf vdd vss ref_in ckr

* Schmitt input
XMPS1 schmitt_p ref_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ equal rise and fall with the n stack
XMPS2 schmitt ref_in schmitt_p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNS2 schmitt ref_in schmitt_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNS1 schmitt_n ref_in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF schmitt_p schmitt vss vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ feedback sets about 0.2 V of hysteresis
XMNF schmitt_n schmitt vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output inverter
XMNO ckr schmitt vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ two clock pins, the logic and 10 fF in under 50 ps
XMPO ckr schmitt vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38

* estimated wire loads
Cwire_ref_in ref_in vss 10f
Cwire_schmitt schmitt vss 2f
Cwire_schmitt_p schmitt_p vss 2f
Cwire_schmitt_n schmitt_n vss 2f
Cwire_ckr ckr vss 10f
.ends
