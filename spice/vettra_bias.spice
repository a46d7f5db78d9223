* Vettra bias reference
.subckt vettra_bias vdd vss pd nbias pbias

* beta-multiplier core
XMN1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ reference diode that consumers mirror, W=4 per 20 uA
XMN2 pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ copies the core current into XMP1
XMP1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ reference diode that consumers mirror, W=8 per 20 uA
XMP2 nbias pbias src src sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ four times XMP1 sets the constant-gm ratio, own well so no body effect
XR1 vdd src vss sky130_fd_pr__res_high_po_0p35 l=8.4  $ 13 squares set 20 uA at tt

* start-up
XMS1 kick pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak pull-up, well under 1 uA
XMS2 kick nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ releases the kick once nbias is up
XMS3 kick pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ holds the kick off in power-down
XMS4 pbias kick nbias vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ pulls current through both diodes when the core is dead

* power-down
XMD1 pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum inverter
XMD2 pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMD3 nbias pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pulls nbias to vss
XMD4 pbias pdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ pulls pbias to vdd

* decoupling
XC1 nbias vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5  $ 2 pF
XC2 pbias vdd sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5  $ 2 pF

* estimated wire loads
Cwire_nbias nbias vss 10f
Cwire_pbias pbias vss 10f
Cwire_src src vss 2f
Cwire_kick kick vss 2f
Cwire_pdb pdb vss 2f
.ends
