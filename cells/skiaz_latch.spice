* skiaz StrongARM latch
.subckt skiaz_latch clk inp inn outp outn vdd vss

* tail
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* input pair
* 2 um^2 each keeps the latch offset small against the chain gain, and the short length keeps it fast at 0.6 V common mode
xinp dn inp tail vss sky130_fd_pr__nfet_01v8_lvt L=0.25 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinn dp inn tail vss sky130_fd_pr__nfet_01v8_lvt L=0.25 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cross-coupled pair
xnn outn outp dn vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnp outp outn dp vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpn outn outp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp outp outn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset
* the drains of the input pair are precharged too, so no charge is left from the last decision
xrn outn clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp outp clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdn dn clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdp dp clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads
cwoutp outp vss 3f
cwoutn outn vss 3f
cwdn dn vss 1f
cwdp dp vss 1f
cwtail tail vss 1f
.ends skiaz_latch
