* Vettra output buffer
.subckt vettra_outbuf vdd vss ckc ck_tx

* first stage
XMN1 mid ckc vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ a quarter of the output stage
XMP1 mid ckc vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98  $ equal rise and fall delay into the output stage

* output stage
XMN2 ck_tx mid vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58  $ 90 ps fall into 130 fF
XMP2 ck_tx mid vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58  $ rise matched to the fall, so the RC detector reads the crossing duty

* estimated wire loads
Cwire_ckc ckc vss 10f
Cwire_mid mid vss 10f
Cwire_ck_tx ck_tx vss 10f
.ends
