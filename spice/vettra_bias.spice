* Vettra bias reference
.subckt vettra_bias vdd vss pd nbias pbias

* beta-multiplier core
XMN1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ reference diode that consumers mirror, W=4 per 20 uA
XMN2 pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ copies the core current into XMP1
XMP1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ reference diode that consumers mirror, W=8 per 20 uA
XMP2 nbias pbias src src sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ four times XMP1 sets the constant-gm ratio, own well so no body effect
XR1 vdd src vss sky130_fd_pr__res_high_po_0p35 l=8.4  $ 13 squares set 20 uA at tt

* start-up
* kick sits high while the core is dead and pulls pbias down until the
* pfets conduct. XMS1 is fed from src, which drops by the core current
* across XR1, so at the operating point it is 0.2 V or more below threshold.
* nbias and pbias carry no decoupling on purpose. The consumers' enables kick
* nbias by a few mV, and without extra capacitance the core restores it in
* tens of ns, before the DCO's mirror filters take hold again.
XMS1 kick nbias src vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ long, so a few nA at the fast hot corner once running
XMS2 kick nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak, so kick holds until nbias is near its final value
XMS3 pbias kick inject vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ tens of uA out of pbias, nbias within 0.5 mV in 0.1 us
XMS4 inject pdb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ opens the injector in power-down

* power-down
XMD1 pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum inverter
XMD2 pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMD3 nbias pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pulls nbias to vss
XMD4 pbias pdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ pulls pbias to vdd

* estimated wire loads
Cwire_nbias nbias vss 10f
Cwire_pbias pbias vss 10f
Cwire_src src vss 2f
Cwire_kick kick vss 2f
Cwire_inject inject vss 2f
Cwire_pdb pdb vss 2f
.ends
