* skiaz_slice: one inverter slice with its common-mode loads, enable and current limit
.subckt skiaz_slice a y yo en enb vb vdd vss

* enable header and footer, wide enough to drop under 20 mV at the trip point
xhd vh enb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=24 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xft vn en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* current limit, 14 times one finger of skiaz_bias's diode: about 65 uA at tt and ff, in triode
* at ss_cold where the inverter alone sets about 10 uA; minimum length keeps the 16 gates on vb
* quick to charge at start-up
xlim vp vb vh vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* minimum length and wide, for gm at ss_cold where both devices sit near threshold at 1.62 V
xmp y a vp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=24 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmn y a vn vss sky130_fd_pr__nfet_01v8 L=0.15 W=9 nf=2 ad=2.61 as=2.61 pd=18.58 ps=18.58

* self-shorted load, an eighth of the main inverter at its length so the ratio holds over corners
xsp y y vp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsn y y vn vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.12 nf=1 ad=0.325 as=0.325 pd=2.82 ps=2.82

* cross load from the other half, 0.7 of the self-shorted one so a stage pair never regenerates
xcp y yo vp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.1 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
xcn y yo vn vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18

* a gated slice ties its rail nodes to y, so no floating node drags a while it swings far
xpy vp enb y vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xny vn enb y vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends skiaz_slice
