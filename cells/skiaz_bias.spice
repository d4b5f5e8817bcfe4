* skiaz_bias: gate bias of the slices' current limits
.subckt skiaz_bias vb vdd vss

* four long nfet fingers with their gate at vdd set about 50 uA at tt, so the reference needs no
* start-up circuit; the current keeps the diode's conductance high, so vb recovers with a time
* constant of about 1 ns at tt when the slices' switching kicks it
xref vb vdd vss vss sky130_fd_pr__nfet_01v8 L=4 W=1.68 nf=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xdiode vb vb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 nf=4 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* holds vb against the kick of the 16 limit drains
xdecap vdd vb vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=8 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends skiaz_bias
