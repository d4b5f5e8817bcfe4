* skiaz_slice: one inverter slice with enable header and footer
.subckt skiaz_slice a y en enb vdd vss

* header and footer wide enough to drop under 50 mV at the trip point
xhd vp enb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xft vn en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* l = 0.18 doubles the gain of a minimum-length inverter, w sets about 62 uA at the trip point
xmp y a vp vdd sky130_fd_pr__pfet_01v8 L=0.18 W=12 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmn y a vn vss sky130_fd_pr__nfet_01v8 L=0.18 W=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
.ends skiaz_slice
