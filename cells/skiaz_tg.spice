* skiaz_tg: input or reference switch, closed when on is high
.subckt skiaz_tg a b on onb vdd vss

* short lvt channel: the same w/l as a long device with a tenth of the channel charge,
* because the chain amplifies the injection of the opening edge before the latch strobes
xn a on b vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp a onb b vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* half-size dummies on the far-plate side
xdn b onb b vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdp b on b vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends skiaz_tg
