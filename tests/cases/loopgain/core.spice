* skiaz_core, a hand-written stand-in for the extracted netlist, two halves with both stages
.subckt skiaz_core inp vref y2s y2r in inb ref refb az1 az1b az2 az2b eq1 eq2 en enb vdd vss
X0 y1s az1 a1s vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.15
X1 a1s az1 y1s vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.15
X2 y1s az1 a1s vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.15
X3 a1s az1 y1s vss sky130_fd_pr__nfet_01v8
+ ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=0.15
X4 y1s az1b a1s vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
X5 a1s az1b a1s vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=8.7 ps=63.48 w=5 l=0.15
X6 a1s az1b a1s vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=0 ps=0 w=5 l=0.15
X7 a1s az1 a1s vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=2.32 ps=17.74 w=2 l=0.5
X8 y1s a1s vh1s vdd sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=0.15
X9 y1s a1s vss vss sky130_fd_pr__nfet_01v8 ad=0.6525 pd=4.79 as=1.305 ps=9.58 w=4.5 l=0.15
X10 a1r az1 y1r vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=0.725 ps=5.29 w=10 l=0.15
X11 y1r az1 a1r vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=10 l=0.15
X12 a1r az1b y1r vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
X13 a1r az1b a1r vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=0 ps=0 w=10 l=0.15
X14 y1r a1r vss vss sky130_fd_pr__nfet_01v8 ad=0.6525 pd=4.79 as=1.305 ps=9.58 w=4.5 l=0.15
X15 y2s az2 a2s vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=0.725 ps=5.29 w=20 l=0.15
X16 y2s az2b a2s vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
X17 y2s a2s vss vss sky130_fd_pr__nfet_01v8 ad=0.6525 pd=4.79 as=1.305 ps=9.58 w=4.5 l=0.15
X18 a2r az2 y2r vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=0.725 ps=5.29 w=15 l=0.15
X19 y2r az2 a2r vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=0.15
X20 a2r az2b y2r vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
X21 y2r a2r vss vss sky130_fd_pr__nfet_01v8 ad=0.6525 pd=4.79 as=1.305 ps=9.58 w=4.5 l=0.15
X22 y1s eq1 y1r vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X23 a1s fs sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X24 a1r fr sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X25 a2s y1s sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X26 a2r y1r sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X27 vref ref fs vss sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.15
X28 vref ref fr vss sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.15
Cw0 a1s y1s 9.6e-16
Cw1 a1s az1 8.2e-16
.ends

.subckt skiaz_latch clk inp inn outp outn vdd vss
X0 outp clk vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
.ends
