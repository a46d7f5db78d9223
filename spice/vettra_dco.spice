* Vettra ring DCO
.subckt vettra_dco vdd vss en nbias band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 ckv_p ckv_n

* ring stages
XMN1p stage1_p ckv_p tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ twice minimum length for flicker
XMP1p stage1_p ckv_p head vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ minimum length, since 0.30 left the rise too slow for 1.6 GHz
XML1p stage1_p stage1_n tail vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ latch holds the two sides in antiphase
XMK1p stage1_p stage1_n head vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN1n stage1_n ckv_n tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1n stage1_n ckv_n head vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XML1n stage1_n stage1_p tail vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMK1n stage1_n stage1_p head vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2p stage2_p stage1_p tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2p stage2_p stage1_p head vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XML2p stage2_p stage2_n tail vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMK2p stage2_p stage2_n head vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2n stage2_n stage1_n tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2n stage2_n stage1_n head vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XML2n stage2_n stage2_p tail vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMK2n stage2_n stage2_p head vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN3p ckv_p stage2_p tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP3p ckv_p stage2_p head vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XML3p ckv_p ckv_n tail vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMK3p ckv_p ckv_n head vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN3n ckv_n stage2_n tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP3n ckv_n stage2_n head vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XML3n ckv_n ckv_p tail vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMK3n ckv_n ckv_p head vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* band capacitors, midpoints held at vss when selected
XCb0s1p stage1_p mb0s1p sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3  $ 12 fF unit, 1/31 of the bank
XCb0s1n stage1_n mb0s1n sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
XMSb0s1 mb0s1p band0 mb0s1n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ series switch, about 10 ps with the unit
XMAb0s1p mb0s1p band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ sets the midpoint level
XMAb0s1n mb0s1n band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRb0s1p mb0s1p bandb0 vmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ holds an idle midpoint near 0.8 V, so no junction pumps it
XMRb0s1n mb0s1n bandb0 vmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCb1s2p stage2_p mb1s2p sky130_fd_pr__cap_mim_m3_1 w=4.75 l=2.3
XCb1s2n stage2_n mb1s2n sky130_fd_pr__cap_mim_m3_1 w=4.75 l=2.3
XMSb1s2 mb1s2p band1 mb1s2n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAb1s2p mb1s2p band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMAb1s2n mb1s2n band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRb1s2p mb1s2p bandb1 vmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRb1s2n mb1s2n bandb1 vmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCb2s1p stage1_p mb2s1p sky130_fd_pr__cap_mim_m3_1 w=9.65 l=2.3
XCb2s1n stage1_n mb2s1n sky130_fd_pr__cap_mim_m3_1 w=9.65 l=2.3
XMSb2s1 mb2s1p band2 mb2s1n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMAb2s1p mb2s1p band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMAb2s1n mb2s1n band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRb2s1p mb2s1p bandb2 vmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRb2s1n mb2s1n bandb2 vmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCb3s1p stage1_p mb3s1p sky130_fd_pr__cap_mim_m3_1 w=7.2 l=2.3
XCb3s1n stage1_n mb3s1n sky130_fd_pr__cap_mim_m3_1 w=7.2 l=2.3
XMSb3s1 mb3s1p band3 mb3s1n vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMAb3s1p mb3s1p band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMAb3s1n mb3s1n band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRb3s1p mb3s1p bandb3 vmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRb3s1n mb3s1n bandb3 vmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCb3s2p stage2_p mb3s2p sky130_fd_pr__cap_mim_m3_1 w=7.2 l=2.3
XCb3s2n stage2_n mb3s2n sky130_fd_pr__cap_mim_m3_1 w=7.2 l=2.3
XMSb3s2 mb3s2p band3 mb3s2n vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMAb3s2p mb3s2p band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMAb3s2n mb3s2n band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRb3s2p mb3s2p bandb3 vmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRb3s2n mb3s2n bandb3 vmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCb3s3p ckv_p mb3s3p sky130_fd_pr__cap_mim_m3_1 w=4.75 l=2.3
XCb3s3n ckv_n mb3s3n sky130_fd_pr__cap_mim_m3_1 w=4.75 l=2.3
XMSb3s3 mb3s3p band3 mb3s3n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAb3s3p mb3s3p band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMAb3s3n mb3s3n band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRb3s3p mb3s3p bandb3 vmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRb3s3n mb3s3n bandb3 vmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCb4s1p stage1_p mb4s1p sky130_fd_pr__cap_mim_m3_1 w=12.1 l=2.3
XCb4s1n stage1_n mb4s1n sky130_fd_pr__cap_mim_m3_1 w=12.1 l=2.3
XMSb4s1 mb4s1p band4 mb4s1n vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMAb4s1p mb4s1p band4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMAb4s1n mb4s1n band4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRb4s1p mb4s1p bandb4 vmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRb4s1n mb4s1n bandb4 vmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCb4s2p stage2_p mb4s2p sky130_fd_pr__cap_mim_m3_1 w=12.1 l=2.3
XCb4s2n stage2_n mb4s2n sky130_fd_pr__cap_mim_m3_1 w=12.1 l=2.3
XMSb4s2 mb4s2p band4 mb4s2n vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMAb4s2p mb4s2p band4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMAb4s2n mb4s2n band4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRb4s2p mb4s2p bandb4 vmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRb4s2n mb4s2n bandb4 vmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCb4s3p ckv_p mb4s3p sky130_fd_pr__cap_mim_m3_1 w=14.55 l=2.3
XCb4s3n ckv_n mb4s3n sky130_fd_pr__cap_mim_m3_1 w=14.55 l=2.3
XMSb4s3 mb4s3p band4 mb4s3n vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMAb4s3p mb4s3p band4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMAb4s3n mb4s3n band4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRb4s3p mb4s3p bandb4 vmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRb4s3n mb4s3n bandb4 vmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* band bit inverters
XMV0n bandb0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMV0p bandb0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMV1n bandb1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMV1p bandb1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMV2n bandb2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMV2p bandb2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMV3n bandb3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMV3p bandb3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMV4n bandb4 band4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMV4p bandb4 band4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* local bias
XMB1 pmir nbias bsrc vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 20 uA from the reference
XMB2 bsrc en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ cuts the branch in standby
XMB3 pmir pmir vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB4 pmir en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ parks the mirror off in standby
XMB5 ntail pmir vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ 100 uA into the tail diode
XMB6 ntail ntail vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB7 ntail enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB8 nfine pmir vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=2 ad=1.044 as=1.044 pd=7.78 ps=7.78  $ 9 uA into the fine diode
XMB9 nfine nfine vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ low density keeps the DAC saturated on a low tail
XMB10 nfine enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB11 vmid pmir vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 20 uA sets the idle midpoint level
XMB12 vmid vmid vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCM vmid vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15  $ 0.5 pF holds vmid against the midpoints
XMI1 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI2 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* tail
XMT1 tail ntail vss vss sky130_fd_pr__nfet_01v8 w=125 l=1 ad=36.25 as=36.25 pd=250.58 ps=250.58  $ main ring current
XMH1 head enb vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58  $ drops the top level by about 0.1 V
XMT2 tail en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ shunt keeps the tail low at the fast corner

* fine current DAC
XMF0 f0 nfine vss vss sky130_fd_pr__nfet_01v8 w=8.4 l=2 ad=2.436 as=2.436 pd=17.38 ps=17.38
XMG0 dac fine0 f0 vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMF1 f1 nfine vss vss sky130_fd_pr__nfet_01v8 w=16.8 l=2 ad=4.872 as=4.872 pd=34.18 ps=34.18
XMG1 dac fine1 f1 vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
XMF2 f2 nfine vss vss sky130_fd_pr__nfet_01v8 w=33.6 l=2 ad=9.744 as=9.744 pd=67.78 ps=67.78
XMG2 dac fine2 f2 vss sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38
XMF3 f3 nfine vss vss sky130_fd_pr__nfet_01v8 w=67.2 l=2 ad=19.488 as=19.488 pd=134.98 ps=134.98
XMG3 dac fine3 f3 vss sky130_fd_pr__nfet_01v8 w=16.8 l=0.15 ad=4.872 as=4.872 pd=34.18 ps=34.18
XMF4 f4 nfine vss vss sky130_fd_pr__nfet_01v8 w=134.4 l=2 ad=38.976 as=38.976 pd=269.38 ps=269.38
XMG4 dac fine4 f4 vss sky130_fd_pr__nfet_01v8 w=33.6 l=0.15 ad=9.744 as=9.744 pd=67.78 ps=67.78
XMF5 f5 nfine vss vss sky130_fd_pr__nfet_01v8 w=268.8 l=2 ad=77.952 as=77.952 pd=538.18 ps=538.18
XMG5 dac fine5 f5 vss sky130_fd_pr__nfet_01v8 w=67.2 l=0.15 ad=19.488 as=19.488 pd=134.98 ps=134.98
XMF6 f6 nfine vss vss sky130_fd_pr__nfet_01v8 w=537.6 l=2 ad=155.904 as=155.904 pd=1075.78 ps=1075.78
XMG6 dac fine6 f6 vss sky130_fd_pr__nfet_01v8 w=134.4 l=0.15 ad=38.976 as=38.976 pd=269.38 ps=269.38
XMG7 tail en dac vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ cuts the DAC in standby

* estimated wire loads
Cwire_stage1_p stage1_p vss 10f
Cwire_stage1_n stage1_n vss 10f
Cwire_stage2_p stage2_p vss 10f
Cwire_stage2_n stage2_n vss 10f
Cwire_ckv_p ckv_p vss 10f
Cwire_ckv_n ckv_n vss 10f
Cwire_bandb0 bandb0 vss 2f
Cwire_bandb1 bandb1 vss 2f
Cwire_bandb2 bandb2 vss 2f
Cwire_bandb3 bandb3 vss 2f
Cwire_bandb4 bandb4 vss 2f
Cwire_vmid vmid vss 2f
Cwire_head head vss 2f
Cwire_tail tail vss 2f
Cwire_ntail ntail vss 2f
Cwire_nfine nfine vss 2f
Cwire_pmir pmir vss 2f
Cwire_dac dac vss 2f
Cwire_enb enb vss 2f
Cwire_bsrc bsrc vss 2f
Cwire_f0 f0 vss 2f
Cwire_f1 f1 vss 2f
Cwire_f2 f2 vss 2f
Cwire_f3 f3 vss 2f
Cwire_f4 f4 vss 2f
Cwire_f5 f5 vss 2f
Cwire_f6 f6 vss 2f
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
.ends
