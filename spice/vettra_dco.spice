* Vettra ring DCO
.subckt vettra_dco vdd vss en boost nbias band0 band1 band2 band3 band4
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 aux0 aux1 aux2 aux3 ckv_p ckv_n

* ring stages
XMN1p stage1_p ckv_p tail vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.3 ad=4.06 as=4.06 pd=28.58 ps=28.58  $ twice minimum length for flicker, wide so the tail stays above 0.42 V at ss
XMP1p stage1_p ckv_p head vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ minimum length and wide for the rise, band 0 above 1.25 GHz at ss
XML1p stage1_p stage1_n tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ weak latch holds the sides in antiphase at little cost in speed
XMK1p stage1_p stage1_n head vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1n stage1_n ckv_n tail vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.3 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMP1n stage1_n ckv_n head vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XML1n stage1_n stage1_p tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMK1n stage1_n stage1_p head vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2p stage2_p stage1_p tail vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.3 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMP2p stage2_p stage1_p head vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XML2p stage2_p stage2_n tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMK2p stage2_p stage2_n head vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2n stage2_n stage1_n tail vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.3 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMP2n stage2_n stage1_n head vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XML2n stage2_n stage2_p tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMK2n stage2_n stage2_p head vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN3p ckv_p stage2_p tail vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.3 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMP3p ckv_p stage2_p head vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XML3p ckv_p ckv_n tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMK3p ckv_p ckv_n head vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN3n ckv_n stage2_n tail vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.3 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMP3n ckv_n stage2_n head vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XML3n ckv_n ckv_p tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMK3n ckv_n ckv_p head vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* band capacitors
* A selected bit joins each cap pair's midpoints, which makes a virtual ground
* between the antiphase nodes. Every midpoint rests at vmid through a linear
* resistor, so a band change moves no charge and the ring settles within ns.
XCb0s1p stage1_p mb0s1p sky130_fd_pr__cap_mim_m3_1 w=1.61 l=2.3  $ 7.4 fF unit, 1/31 of the bank
XCb0s1n stage1_n mb0s1n sky130_fd_pr__cap_mim_m3_1 w=1.61 l=2.3
XMSb0s1 mb0s1p band0 mb0s1n vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ series switch, about 10 ps with its pair at 0.8 V
XRHb0s1p mb0s1p vmid vss sky130_fd_pr__res_high_po_0p35 l=20.0  $ 20 kohm, many times the unit's reactance at 1 GHz, so an idle cap floats
XRHb0s1n mb0s1n vmid vss sky130_fd_pr__res_high_po_0p35 l=20.0
XCb1s2p stage2_p mb1s2p sky130_fd_pr__cap_mim_m3_1 w=3.325 l=2.3
XCb1s2n stage2_n mb1s2n sky130_fd_pr__cap_mim_m3_1 w=3.325 l=2.3
XMSb1s2 mb1s2p band1 mb1s2n vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
XRHb1s2p mb1s2p vmid vss sky130_fd_pr__res_high_po_0p35 l=20.0
XRHb1s2n mb1s2n vmid vss sky130_fd_pr__res_high_po_0p35 l=20.0
XCb2s1p stage1_p mb2s1p sky130_fd_pr__cap_mim_m3_1 w=6.755 l=2.3
XCb2s1n stage1_n mb2s1n sky130_fd_pr__cap_mim_m3_1 w=6.755 l=2.3
XMSb2s1 mb2s1p band2 mb2s1n vss sky130_fd_pr__nfet_01v8 w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78
XRHb2s1p mb2s1p vmid vss sky130_fd_pr__res_high_po_0p35 l=20.0
XRHb2s1n mb2s1n vmid vss sky130_fd_pr__res_high_po_0p35 l=20.0
XCb3s1p stage1_p mb3s1p sky130_fd_pr__cap_mim_m3_1 w=5.04 l=2.3  $ bits 3 and 4 spread over the stages
XCb3s1n stage1_n mb3s1n sky130_fd_pr__cap_mim_m3_1 w=5.04 l=2.3
XMSb3s1 mb3s1p band3 mb3s1n vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
XRHb3s1p mb3s1p vmid vss sky130_fd_pr__res_high_po_0p35 l=20.0
XRHb3s1n mb3s1n vmid vss sky130_fd_pr__res_high_po_0p35 l=20.0
XCb3s2p stage2_p mb3s2p sky130_fd_pr__cap_mim_m3_1 w=5.04 l=2.3
XCb3s2n stage2_n mb3s2n sky130_fd_pr__cap_mim_m3_1 w=5.04 l=2.3
XMSb3s2 mb3s2p band3 mb3s2n vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
XRHb3s2p mb3s2p vmid vss sky130_fd_pr__res_high_po_0p35 l=20.0
XRHb3s2n mb3s2n vmid vss sky130_fd_pr__res_high_po_0p35 l=20.0
XCb3s3p ckv_p mb3s3p sky130_fd_pr__cap_mim_m3_1 w=3.325 l=2.3
XCb3s3n ckv_n mb3s3n sky130_fd_pr__cap_mim_m3_1 w=3.325 l=2.3
XMSb3s3 mb3s3p band3 mb3s3n vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
XRHb3s3p mb3s3p vmid vss sky130_fd_pr__res_high_po_0p35 l=20.0
XRHb3s3n mb3s3n vmid vss sky130_fd_pr__res_high_po_0p35 l=20.0
XCb4s1p stage1_p mb4s1p sky130_fd_pr__cap_mim_m3_1 w=8.47 l=2.3
XCb4s1n stage1_n mb4s1n sky130_fd_pr__cap_mim_m3_1 w=8.47 l=2.3
XMSb4s1 mb4s1p band4 mb4s1n vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
XRHb4s1p mb4s1p vmid vss sky130_fd_pr__res_high_po_0p35 l=20.0
XRHb4s1n mb4s1n vmid vss sky130_fd_pr__res_high_po_0p35 l=20.0
XCb4s2p stage2_p mb4s2p sky130_fd_pr__cap_mim_m3_1 w=8.47 l=2.3
XCb4s2n stage2_n mb4s2n sky130_fd_pr__cap_mim_m3_1 w=8.47 l=2.3
XMSb4s2 mb4s2p band4 mb4s2n vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
XRHb4s2p mb4s2p vmid vss sky130_fd_pr__res_high_po_0p35 l=20.0
XRHb4s2n mb4s2n vmid vss sky130_fd_pr__res_high_po_0p35 l=20.0
XCb4s3p ckv_p mb4s3p sky130_fd_pr__cap_mim_m3_1 w=10.185 l=2.3
XCb4s3n ckv_n mb4s3n sky130_fd_pr__cap_mim_m3_1 w=10.185 l=2.3
XMSb4s3 mb4s3p band4 mb4s3n vss sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38
XRHb4s3p mb4s3p vmid vss sky130_fd_pr__res_high_po_0p35 l=20.0
XRHb4s3n mb4s3n vmid vss sky130_fd_pr__res_high_po_0p35 l=20.0

* head, tail and standby
XMH head enb vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.15 ad=34.8 as=34.8 pd=240.6 ps=240.6  $ drops about 40 mV and cuts the ring in standby
XMT tail gtail vss vss sky130_fd_pr__nfet_01v8 w=55 l=0.5 ad=15.95 as=15.95 pd=110.6 ps=110.6  $ 1.25 mA of the ring current, L=0.5 keeps its drain coupling small
XMQ stage1_n en_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ parks the ring off balance in standby so it restarts at once
XME1n enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives the head switch
XME1p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XME2n en_buf enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum inverter
XME2p en_buf enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* local bias, on in standby too
XMB1 pmir nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 20 uA from the reference, twice over so that pmir's large gate load falls quickly at a cold start
XMB1b pmir nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2 pmir pmir vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ every copy has W=8 per 20 uA
XMB2b pmir pmir vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB3 dtail pmir vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58  $ 125 uA into the tail diode
XMB4 dtail dtail vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=0.5 ad=1.595 as=1.595 pd=11.58 ps=11.58  $ one tenth of XMT
XMB5 ddac pmir vdd vdd sky130_fd_pr__pfet_01v8 w=33 l=2 ad=9.57 as=9.57 pd=66.58 ps=66.58  $ 78 uA into the DAC diode at tt
XMB6 ddac ddac vss vss sky130_fd_pr__nfet_01v8 w=175 l=1 nf=25 ad=50.75 as=50.75 pd=350.6 ps=350.6  $ 25 unit fingers are 100 LSB, so an LSB is a hundredth of XMB5 (0.74 uA at tt)
XMB7 vmid pmir vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ 100 uA keeps vmid stiff against the midpoints' charge at band changes
XMB8 vmid vmid vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ vmid near 0.8 V
XCM vmid vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15  $ 0.45 pF
XMB9 vcas pmir vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ 76 uA into the cascode bias at tt
XMB10 vcas vcas vcas_r vss sky130_fd_pr__nfet_01v8 w=22 l=0.3 ad=6.38 as=6.38 pd=44.58 ps=44.58  $ at the density of the DAC cascodes
XRC vcas_r vss vss sky130_fd_pr__res_high_po_0p69 l=5  $ 2.9 kohm leaves 0.2 to 0.26 V across each DAC unit, where the stacked bits track the single ones
XCC vcas vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6  $ 2 pF

* mirror gate filters
* The two mirrors' flicker would otherwise reach the ring multiplied by the
* mirror ratios. boost, standby and the first 0.12 us after en rises short
* the resistors, so the gates follow their diodes within tens of ns.
XRT dtail gtail vss sky130_fd_pr__res_xhigh_po_0p35 l=600  $ 4 Mohm and 5 pF, 8 kHz, so the reference's flicker is filtered across the loop's whole suppression band
XCT gtail vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50  $ 5 pF
XST dtail short gtail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ lvt, because the gate sits near 0.9 V
XSTd gtail release gtail vss sky130_fd_pr__nfet_01v8_lvt w=4.75 l=0.15 ad=1.378 as=1.378 pd=10.08 ps=10.08  $ takes back the charge XST releases, a little over half size because more of it lands on this side
XRD ddac gdac vss sky130_fd_pr__res_xhigh_po_0p35 l=600  $ 4 Mohm and 5 pF
XCD gdac vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50  $ 5 pF
XSD ddac short gdac vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSDd gdac release gdac vss sky130_fd_pr__nfet_01v8_lvt w=4.75 l=0.15 ad=1.378 as=1.378 pd=10.08 ps=10.08

* filter short: boost, or en low, or less than about 0.12 us since en rose
* A copy of the bias current charges XCW, so the window holds within about
* 20 % over tt, ss and ff (up to 55 % longer at ss and -40 C), longer than
* the mirror gates take to recover from the kick that the ring's own start
* gives them.
XMB12 late pmir vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=2 ad=0.812 as=0.812 pd=6.18 ps=6.18  $ 7 uA takes late to the inverter's threshold in about 0.12 us
XCW late vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4  $ 1 pF
XMW late enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ clears the timer as soon as en falls
XME3n late_b late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum gates
XME3p late_b late vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XME4a short_b boost vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XME4b short_b late_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XME4c short_b boost nor_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XME4d nor_mid late_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XME5n short short_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XME5p short short_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XME6n release short vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one gate after short, so the dummies close only once the shorts are open
XME6p release short vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* dump for the steered units
XMDP dump_s enb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ off in standby
XMDD dump_s vfollow dump vss sky130_fd_pr__nfet_01v8_lvt w=21 l=0.15 ad=6.09 as=6.09 pd=42.58 ps=42.58  $ follower at seven times the density of XMDR, for the dump's mean current
XMB11 vfollow pmir vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 20 uA through XMDR into the tail
XMDR vfollow vfollow tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ puts vfollow one lvt Vgs above the tail, so the dump tracks the tail at every corner

* fine and auxiliary DACs
* Each unit is a cascoded source that steers between the tail and the dump,
* so neither a code step nor the tail's movement reaches gdac.
* Every unit is built from L=1 fingers 7 um wide at one current density,
* 4 LSB a finger, so all of them fall in one bin of the kit. Keep fine3 to
* fine6 as copies of the 8-LSB cell. The kit shifts threshold at ss and ff
* by an instance's total width, and one wide device per bit left the major
* carries 0.2 to 0.35 LSB off at those corners. The fingers bin by their
* own width only with ngbehavior=hsa, which signoff's init sets.
XMU_fine0_1 u_fine0 gdac stack1_fine0 vss sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ four unit fingers in series carry a quarter of one, 1 LSB
XMU_fine0_2 stack1_fine0 gdac stack2_fine0 vss sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ unit finger of the 1-LSB stack
XMU_fine0_3 stack2_fine0 gdac stack3_fine0 vss sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ unit finger of the 1-LSB stack
XMU_fine0_4 stack3_fine0 gdac vss vss sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ unit finger of the 1-LSB stack
XMC_fine0_1 c_fine0 vcas cascode_fine0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ two cascode fingers in series bring the 1-LSB unit's drain near the others'
XMC_fine0_2 cascode_fine0 vcas u_fine0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ lower finger of the fine0 cascode
XMG_fine0 tail fine0 c_fine0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ steering pair, 0.42 per 8 units, the tail side driven by the code line itself
XMJ_fine0 dump fine0_b c_fine0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI_fine0n fine0_b fine0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ drives the dump switch
XMI_fine0p fine0_b fine0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMU_fine1_1 u_fine1 gdac stack1_fine1 vss sky130_fd_pr__nfet_01v8 w=14 l=1 nf=2 ad=4.06 as=4.06 pd=28.58 ps=28.58  $ four 8-LSB cells in series carry 2 LSB and track fine0 at every corner
XMU_fine1_2 stack1_fine1 gdac stack2_fine1 vss sky130_fd_pr__nfet_01v8 w=14 l=1 nf=2 ad=4.06 as=4.06 pd=28.58 ps=28.58  $ 8-LSB cell of the 2-LSB stack
XMU_fine1_3 stack2_fine1 gdac stack3_fine1 vss sky130_fd_pr__nfet_01v8 w=14 l=1 nf=2 ad=4.06 as=4.06 pd=28.58 ps=28.58  $ 8-LSB cell of the 2-LSB stack
XMU_fine1_4 stack3_fine1 gdac vss vss sky130_fd_pr__nfet_01v8 w=14 l=1 nf=2 ad=4.06 as=4.06 pd=28.58 ps=28.58  $ 8-LSB cell of the 2-LSB stack
XMC_fine1 c_fine1 vcas u_fine1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ cascode holds the unit's drain still, one 0.42 finger per 2 LSB in every bit
XMG_fine1 tail fine1 c_fine1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMJ_fine1 dump fine1_b c_fine1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI_fine1n fine1_b fine1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI_fine1p fine1_b fine1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMU_fine2 u_fine2 gdac vss vss sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ one unit finger, 4 LSB
XMC_fine2 c_fine2 vcas u_fine2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 nf=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2 fingers of 0.42, 2 LSB each
XMG_fine2 tail fine2 c_fine2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMJ_fine2 dump fine2_b c_fine2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI_fine2n fine2_b fine2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI_fine2p fine2_b fine2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMU_fine3 u_fine3 gdac vss vss sky130_fd_pr__nfet_01v8 w=14 l=1 nf=2 ad=4.06 as=4.06 pd=28.58 ps=28.58  $ the 8-LSB cell, two unit fingers
XMC_fine3 c_fine3 vcas u_fine3 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.3 nf=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ 4 fingers of 0.42, 2 LSB each
XMG_fine3 tail fine3 c_fine3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMJ_fine3 dump fine3_b c_fine3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI_fine3n fine3_b fine3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI_fine3p fine3_b fine3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMU_fine4_1 u_fine4 gdac vss vss sky130_fd_pr__nfet_01v8 w=14 l=1 nf=2 ad=4.06 as=4.06 pd=28.58 ps=28.58  $ two copies of the 8-LSB cell rather than one wide device, so the bit shifts with fine3 at ss and ff
XMU_fine4_2 u_fine4 gdac vss vss sky130_fd_pr__nfet_01v8 w=14 l=1 nf=2 ad=4.06 as=4.06 pd=28.58 ps=28.58  $ copy of the 8-LSB cell
XMC_fine4 c_fine4 vcas u_fine4 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.3 nf=8 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  $ 8 fingers of 0.42, 2 LSB each
XMG_fine4 tail fine4 c_fine4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMJ_fine4 dump fine4_b c_fine4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI_fine4n fine4_b fine4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI_fine4p fine4_b fine4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMU_fine5_1 u_fine5 gdac vss vss sky130_fd_pr__nfet_01v8 w=14 l=1 nf=2 ad=4.06 as=4.06 pd=28.58 ps=28.58  $ four copies of the 8-LSB cell
XMU_fine5_2 u_fine5 gdac vss vss sky130_fd_pr__nfet_01v8 w=14 l=1 nf=2 ad=4.06 as=4.06 pd=28.58 ps=28.58  $ copy of the 8-LSB cell
XMU_fine5_3 u_fine5 gdac vss vss sky130_fd_pr__nfet_01v8 w=14 l=1 nf=2 ad=4.06 as=4.06 pd=28.58 ps=28.58  $ copy of the 8-LSB cell
XMU_fine5_4 u_fine5 gdac vss vss sky130_fd_pr__nfet_01v8 w=14 l=1 nf=2 ad=4.06 as=4.06 pd=28.58 ps=28.58  $ copy of the 8-LSB cell
XMC_fine5 c_fine5 vcas u_fine5 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.3 nf=16 ad=1.949 as=1.949 pd=14.02 ps=14.02  $ 16 fingers of 0.42, 2 LSB each
XMG_fine5 tail fine5 c_fine5 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMJ_fine5 dump fine5_b c_fine5 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMI_fine5n fine5_b fine5 vss vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 ad=0.1624 as=0.1624 pd=1.7 ps=1.7
XMI_fine5p fine5_b fine5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.15 ad=0.3248 as=0.3248 pd=2.82 ps=2.82
XMU_fine6_1 u_fine6 gdac vss vss sky130_fd_pr__nfet_01v8 w=14 l=1 nf=2 ad=4.06 as=4.06 pd=28.58 ps=28.58  $ eight copies of the 8-LSB cell
XMU_fine6_2 u_fine6 gdac vss vss sky130_fd_pr__nfet_01v8 w=14 l=1 nf=2 ad=4.06 as=4.06 pd=28.58 ps=28.58  $ copy of the 8-LSB cell
XMU_fine6_3 u_fine6 gdac vss vss sky130_fd_pr__nfet_01v8 w=14 l=1 nf=2 ad=4.06 as=4.06 pd=28.58 ps=28.58  $ copy of the 8-LSB cell
XMU_fine6_4 u_fine6 gdac vss vss sky130_fd_pr__nfet_01v8 w=14 l=1 nf=2 ad=4.06 as=4.06 pd=28.58 ps=28.58  $ copy of the 8-LSB cell
XMU_fine6_5 u_fine6 gdac vss vss sky130_fd_pr__nfet_01v8 w=14 l=1 nf=2 ad=4.06 as=4.06 pd=28.58 ps=28.58  $ copy of the 8-LSB cell
XMU_fine6_6 u_fine6 gdac vss vss sky130_fd_pr__nfet_01v8 w=14 l=1 nf=2 ad=4.06 as=4.06 pd=28.58 ps=28.58  $ copy of the 8-LSB cell
XMU_fine6_7 u_fine6 gdac vss vss sky130_fd_pr__nfet_01v8 w=14 l=1 nf=2 ad=4.06 as=4.06 pd=28.58 ps=28.58  $ copy of the 8-LSB cell
XMU_fine6_8 u_fine6 gdac vss vss sky130_fd_pr__nfet_01v8 w=14 l=1 nf=2 ad=4.06 as=4.06 pd=28.58 ps=28.58  $ copy of the 8-LSB cell
XMC_fine6 c_fine6 vcas u_fine6 vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.3 nf=32 ad=3.898 as=3.898 pd=27.46 ps=27.46  $ 32 fingers of 0.42, 2 LSB each
XMG_fine6 tail fine6 c_fine6 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMJ_fine6 dump fine6_b c_fine6 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMI_fine6n fine6_b fine6 vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=0.15 ad=0.3248 as=0.3248 pd=2.82 ps=2.82
XMI_fine6p fine6_b fine6 vdd vdd sky130_fd_pr__pfet_01v8 w=2.24 l=0.15 ad=0.6496 as=0.6496 pd=5.06 ps=5.06
XMU_aux0 u_aux0 gdac vss vss sky130_fd_pr__nfet_01v8 w=28 l=1 nf=4 ad=8.12 as=8.12 pd=56.58 ps=56.58  $ 16 LSB in unit fingers, one device because an aux unit needs only 3 %
XMC_aux0 c_aux0 vcas u_aux0 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.3 nf=8 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  $ 8 fingers of 0.42, 2 LSB each
XMG_aux0 tail aux0 c_aux0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMJ_aux0 dump aux0_b c_aux0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI_aux0n aux0_b aux0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI_aux0p aux0_b aux0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMU_aux1 u_aux1 gdac vss vss sky130_fd_pr__nfet_01v8 w=56 l=1 nf=8 ad=16.24 as=16.24 pd=112.6 ps=112.6  $ 32 LSB in unit fingers
XMC_aux1 c_aux1 vcas u_aux1 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.3 nf=16 ad=1.949 as=1.949 pd=14.02 ps=14.02  $ 16 fingers of 0.42, 2 LSB each
XMG_aux1 tail aux1 c_aux1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMJ_aux1 dump aux1_b c_aux1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMI_aux1n aux1_b aux1 vss vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 ad=0.1624 as=0.1624 pd=1.7 ps=1.7
XMI_aux1p aux1_b aux1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.15 ad=0.3248 as=0.3248 pd=2.82 ps=2.82
XMU_aux2 u_aux2 gdac vss vss sky130_fd_pr__nfet_01v8 w=112 l=1 nf=16 ad=32.48 as=32.48 pd=224.6 ps=224.6  $ 64 LSB in unit fingers
XMC_aux2 c_aux2 vcas u_aux2 vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.3 nf=32 ad=3.898 as=3.898 pd=27.46 ps=27.46  $ 32 fingers of 0.42, 2 LSB each
XMG_aux2 tail aux2 c_aux2 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMJ_aux2 dump aux2_b c_aux2 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMI_aux2n aux2_b aux2 vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=0.15 ad=0.3248 as=0.3248 pd=2.82 ps=2.82
XMI_aux2p aux2_b aux2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.24 l=0.15 ad=0.6496 as=0.6496 pd=5.06 ps=5.06
XMU_aux3 u_aux3 gdac vss vss sky130_fd_pr__nfet_01v8 w=224 l=1 nf=32 ad=64.96 as=64.96 pd=448.6 ps=448.6  $ 128 LSB in unit fingers
XMC_aux3 c_aux3 vcas u_aux3 vss sky130_fd_pr__nfet_01v8 w=26.88 l=0.3 nf=64 ad=7.795 as=7.795 pd=54.34 ps=54.34  $ 64 fingers of 0.42, 2 LSB each
XMG_aux3 tail aux3 c_aux3 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
XMJ_aux3 dump aux3_b c_aux3 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
XMI_aux3n aux3_b aux3 vss vss sky130_fd_pr__nfet_01v8 w=2.24 l=0.15 ad=0.6496 as=0.6496 pd=5.06 ps=5.06
XMI_aux3p aux3_b aux3 vdd vdd sky130_fd_pr__pfet_01v8 w=4.48 l=0.15 ad=1.299 as=1.299 pd=9.54 ps=9.54

* estimated wire loads
Cwire_stage1_p stage1_p vss 10f
Cwire_stage1_n stage1_n vss 10f
Cwire_stage2_p stage2_p vss 10f
Cwire_stage2_n stage2_n vss 10f
Cwire_mb0s1p mb0s1p vss 2f
Cwire_mb0s1n mb0s1n vss 2f
Cwire_mb1s2p mb1s2p vss 2f
Cwire_mb1s2n mb1s2n vss 2f
Cwire_mb2s1p mb2s1p vss 2f
Cwire_mb2s1n mb2s1n vss 2f
Cwire_mb3s1p mb3s1p vss 2f
Cwire_mb3s1n mb3s1n vss 2f
Cwire_mb3s2p mb3s2p vss 2f
Cwire_mb3s2n mb3s2n vss 2f
Cwire_mb3s3p mb3s3p vss 2f
Cwire_mb3s3n mb3s3n vss 2f
Cwire_mb4s1p mb4s1p vss 2f
Cwire_mb4s1n mb4s1n vss 2f
Cwire_mb4s2p mb4s2p vss 2f
Cwire_mb4s2n mb4s2n vss 2f
Cwire_mb4s3p mb4s3p vss 2f
Cwire_mb4s3n mb4s3n vss 2f
Cwire_head head vss 2f
Cwire_tail tail vss 2f
Cwire_enb enb vss 2f
Cwire_en_buf en_buf vss 2f
Cwire_pmir pmir vss 2f
Cwire_dtail dtail vss 2f
Cwire_ddac ddac vss 2f
Cwire_vmid vmid vss 2f
Cwire_vcas vcas vss 2f
Cwire_vcas_r vcas_r vss 2f
Cwire_gtail gtail vss 2f
Cwire_gdac gdac vss 2f
Cwire_late late vss 2f
Cwire_late_b late_b vss 2f
Cwire_short_b short_b vss 2f
Cwire_nor_mid nor_mid vss 2f
Cwire_short short vss 2f
Cwire_release release vss 2f
Cwire_dump_s dump_s vss 2f
Cwire_dump dump vss 2f
Cwire_vfollow vfollow vss 2f
Cwire_u_fine0 u_fine0 vss 2f
Cwire_c_fine0 c_fine0 vss 2f
Cwire_fine0_b fine0_b vss 2f
Cwire_u_fine1 u_fine1 vss 2f
Cwire_c_fine1 c_fine1 vss 2f
Cwire_fine1_b fine1_b vss 2f
Cwire_u_fine2 u_fine2 vss 2f
Cwire_c_fine2 c_fine2 vss 2f
Cwire_fine2_b fine2_b vss 2f
Cwire_u_fine3 u_fine3 vss 2f
Cwire_c_fine3 c_fine3 vss 2f
Cwire_fine3_b fine3_b vss 2f
Cwire_u_fine4 u_fine4 vss 2f
Cwire_c_fine4 c_fine4 vss 2f
Cwire_fine4_b fine4_b vss 2f
Cwire_u_fine5 u_fine5 vss 2f
Cwire_c_fine5 c_fine5 vss 2f
Cwire_fine5_b fine5_b vss 2f
Cwire_u_fine6 u_fine6 vss 2f
Cwire_c_fine6 c_fine6 vss 2f
Cwire_fine6_b fine6_b vss 2f
Cwire_u_aux0 u_aux0 vss 2f
Cwire_c_aux0 c_aux0 vss 2f
Cwire_aux0_b aux0_b vss 2f
Cwire_u_aux1 u_aux1 vss 2f
Cwire_c_aux1 c_aux1 vss 2f
Cwire_aux1_b aux1_b vss 2f
Cwire_u_aux2 u_aux2 vss 2f
Cwire_c_aux2 c_aux2 vss 2f
Cwire_aux2_b aux2_b vss 2f
Cwire_u_aux3 u_aux3 vss 2f
Cwire_c_aux3 c_aux3 vss 2f
Cwire_aux3_b aux3_b vss 2f
Cwire_stack1_fine0 stack1_fine0 vss 2f
Cwire_stack2_fine0 stack2_fine0 vss 2f
Cwire_stack3_fine0 stack3_fine0 vss 2f
Cwire_stack1_fine1 stack1_fine1 vss 2f
Cwire_stack2_fine1 stack2_fine1 vss 2f
Cwire_stack3_fine1 stack3_fine1 vss 2f
Cwire_cascode_fine0 cascode_fine0 vss 2f
Cwire_ckv_p ckv_p vss 10f
Cwire_ckv_n ckv_n vss 10f
.ends
