* skiaz_half: input switches, two coupling capacitors and two stages
* y1o and y2o are the other half's stage outputs, which drive the cross loads; f, a1 and a2 are
* ports so that benches probe them by the same name in the schematic and the extracted core
.subckt skiaz_half sig vref f a1 a2 y1 y2 y1o y2o in inb ref refb az1 az1b az2 az2b en enb vb vdd vss
.include skiaz_tg.spice
.include skiaz_stage.spice

* input and reference switches
xin sig f in inb vdd vss skiaz_tg
xref vref f ref refb vdd vss skiaz_tg width=3

* cc1, 6 x 50 fF, bottom plate on f
xcc1a a1 f sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xcc1b a1 f sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xcc1c a1 f sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xcc1d a1 f sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xcc1e a1 f sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xcc1f a1 f sky130_fd_pr__cap_mim_m3_1 W=5 L=5

xstage1 a1 a1 y1 y1o az1 az1b en enb vb vdd vss skiaz_stage

* cc2, 4 x 50 fF, bottom plate on y1
xcc2a a2 y1 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xcc2b a2 y1 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xcc2c a2 y1 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xcc2d a2 y1 sky130_fd_pr__cap_mim_m3_1 W=5 L=5

xstage2 a2 a2 y2 y2o az2 az2b en enb vb vdd vss skiaz_stage

* two more fingers widen stage 2's short to 30 um, with a third dummy finger, so its gm*R stays well under 1 at
* ss_cold in fast mode. At 20 um the short's push on y2 and the inverter's pull nearly cancel, and y2
* swings back past its end value after a small step.
xsn2 a2 az2 y2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdn2 a2 az2b a2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

.ends skiaz_half
