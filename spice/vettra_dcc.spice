* Vettra duty-cycle corrector
.subckt vettra_dcc vdd vss en nbias ckv_p ckv_n ck_sense ckc

* local bias
XMB1 local_p nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ the only gate on nbias, 20 uA
XMB2 local_p local_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB3 local_n local_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB4 local_n local_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ replica of the nbias diode, W=4 per 20 uA
XCB1 local_n vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 200 fF holds the tails through the clock edges

* input receiver
XMN1 ip ckv_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ self-biased inverters, no tail current
XMP1 ip ckv_p vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMN2 in ckv_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 in ckv_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMN3 in ip vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ cross-coupled pair averages the two thresholds into the crossing
XMP3 in ip vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN4 ip in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP4 ip in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN5 x ip vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMP5 x ip vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMN6 dummy in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ loads in as x loads ip
XMP6 dummy in vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* first starved inverter
XMP11 xhead pgate vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.25 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ four times the pgate diode
XMP12 a x xhead vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ switches wide enough that the starving devices set the edge
XMN12 a x xfoot vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMN11 xfoot ngate vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.25 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ balances the header at mid-scale
XMN13 y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ restores the slow edges of a
XMP13 y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* second starved inverter
XMP14 yhead pgate vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.25 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ same as the first, so the two shifts add
XMP15 b y yhead vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN15 b y yfoot vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMN14 yfoot ngate vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.25 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMN16 ckc b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives the output buffer and 10 fF
XMP16 ckc b vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98

* starving currents
* Correction range: an input duty from 31 % to 67 % reaches 50 % at every corner (open-loop
* sweep of vctl at 1.10 GHz), which covers the 5 % that ring mismatch in the DCO can give.
XMN20 steer local_n vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ 60 uA steered between header and footer
XMN22 pgate vctl steer vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ low threshold leaves headroom under pgate
XMN23 pcopy mid steer vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN24 pgate local_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 20 uA floor, so no edge stalls at full scale
XMN25 pcopy local_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP20 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ wide, so pgate stays above the steering pair
XMP21 pcopy pcopy vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP22 ngate pcopy vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN26 ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC5 pgate vdd sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ 100 fF against the kick from the header drains
XC6 ngate vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* duty detector
XR1 ck_sense sense1 vss sky130_fd_pr__res_high_po_0p35 l=11.9  $ 13 kohm
XC1 sense1 vss sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3  $ 60 fF, a 2.2 ns lag well inside the loop, with 40 mV of ripple left
XR2 sense1 average vss sky130_fd_pr__res_high_po_0p35 l=11.9
XC2 average vss sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3

* half-supply references
XR3 vdd half vss sky130_fd_pr__res_high_po_0p35 l=99.4  $ 100 kohm, 9 uA
XR4 half vss vss sky130_fd_pr__res_high_po_0p35 l=97.56  $ 0.4955 of the supply, which cancels the detector's 0.45 % reading low at tt
XC3 half vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XR5 vdd mid vss sky130_fd_pr__res_high_po_0p35 l=99.4  $ own divider, so switching en never moves the amplifier's reference
XR6 mid vss vss sky130_fd_pr__res_high_po_0p35 l=99.4
XC7 mid vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

* error amplifier
XMA1 otail local_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 20 uA, so vctl slews at 25 mV/ns
XMA2 omirror plus source_plus vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ low threshold leaves the tail 0.2 V at ss
XMA3 vctl minus source_minus vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR10 source_plus otail vss sky130_fd_pr__res_high_po_0p35 l=11.9  $ 13 kohm degeneration narrows the corner spread of gm to 36-73 uS
XR11 source_minus otail vss sky130_fd_pr__res_high_po_0p35 l=11.9
XMA4 omirror omirror vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ diode sits near vctl, so the drains match
XMA5 vctl omirror vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XC4 vctl vss sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5  $ 0.55 pF, so ss settles in 40 ns and ff keeps its crossing under the detector pole

* input select
* With en = 0 the amplifier follows mid, which holds vctl at mid-scale without saturating the
* amplifier, so enabling the servo neither kicks the references nor starts from a rail.
XMS1 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMS3 plus en average vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, to keep charge injection into average low
XMS4 plus enb average vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS5 plus enb mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS6 plus en mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS7 minus en half vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS8 minus enb half vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS9 minus enb vctl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS10 minus en vctl vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* estimated wire loads
Cwire_ckv_p ckv_p vss 10f
Cwire_ckv_n ckv_n vss 10f
Cwire_ip ip vss 10f
Cwire_in in vss 10f
Cwire_dummy dummy vss 10f
Cwire_x x vss 10f
Cwire_xhead xhead vss 2f
Cwire_xfoot xfoot vss 2f
Cwire_a a vss 10f
Cwire_y y vss 10f
Cwire_yhead yhead vss 2f
Cwire_yfoot yfoot vss 2f
Cwire_b b vss 10f
Cwire_ckc ckc vss 10f
Cwire_steer steer vss 2f
Cwire_pgate pgate vss 2f
Cwire_pcopy pcopy vss 2f
Cwire_ngate ngate vss 2f
Cwire_ck_sense ck_sense vss 10f
Cwire_sense1 sense1 vss 2f
Cwire_average average vss 2f
Cwire_half half vss 2f
Cwire_mid mid vss 2f
Cwire_otail otail vss 2f
Cwire_source_plus source_plus vss 2f
Cwire_source_minus source_minus vss 2f
Cwire_omirror omirror vss 2f
Cwire_plus plus vss 2f
Cwire_minus minus vss 2f
Cwire_vctl vctl vss 2f
Cwire_en en vss 2f
Cwire_enb enb vss 2f
Cwire_nbias nbias vss 2f
Cwire_local_p local_p vss 2f
Cwire_local_n local_n vss 2f
.ends
