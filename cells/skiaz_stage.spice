* skiaz_stage: four inverter slices with an auto-zero short
.subckt skiaz_stage a s y yo az azb en enb vb vdd vss
.include skiaz_slice.spice

* slice 0 always on
x0 a y yo vdd vss vb vdd vss skiaz_slice
x1 a y yo en enb vb vdd vss skiaz_slice
x2 a y yo en enb vb vdd vss skiaz_slice
x3 a y yo en enb vb vdd vss skiaz_slice

* auto-zero short
* s is the short's input side, tied to a one level up; the loop-gain bench breaks the loop there
* standard-vt nfet keeps the off-state leakage low while a is driven far from its trip point in compare
* the trip point sits near 0.73 V, so the nfet carries the short; 20 um keeps every loop's phase
* margin above 80 degrees at ss_cold on the extracted core (stage 2 takes 10 um more in skiaz_half)
xsn s az y vss sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
* long pfet: at l = 0.15 it leaks about 60 nA from a railed output into the stored input
* at ff, 85 C, where l = 0.5 leaks under 1 pA
xsp s azb y vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* half-size dummies on the input side
xdn s azb s vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdp s az s vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends skiaz_stage
