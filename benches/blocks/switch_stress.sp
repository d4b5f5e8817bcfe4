skiaz_tg terminal voltages over a decision sequence with far steps at 50 MHz

.param period = 20n
.param half = {period/2}
.param in_width = 1
.param ref_width = 3

* supplies
vsup vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* phases at the switch gates, in from clk fall + 2.0 ns to clk rise + 0.1 ns and ref from clk rise + 1.0 ns
* to clk fall + 1.6 ns, each from an ideal pulse 0.1 ns early to allow for its driver
vinphase in_src 0 pulse({vdd} 0 {half+1.9n} 150p 150p {half-1.9n-150p} {period})
vrefphase ref_src 0 pulse({vdd} 0 0.9n 150p 150p {half+0.6n-150p} {period})
xinpn in_x in_src 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xinpp in_x in_src vdrv vdrv sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xrefpn ref_x ref_src 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xrefpp ref_x ref_src vdrv vdrv sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* drivers as in the clock generator
xin1n in_d in_x 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin1p in_d in_x vdrv vdrv sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xin2n in_x vdrv in_t 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin2p in_x 0 in_t vdrv sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin3n in in_d 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin3p in in_d vdrv vdrv sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin4n inb in_t 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin4p inb in_t vdrv vdrv sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref1n ref_d ref_x 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xref1p ref_d ref_x vdrv vdrv sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xref2n ref_x vdrv ref_t 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xref2p ref_x 0 ref_t vdrv sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xref3n ref ref_d 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref3p ref ref_d vdrv vdrv sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref4n refb ref_t 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref4p refb ref_t vdrv vdrv sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* threshold 0.3 V for four decisions, then 1.4 V, with inp at the far end and near the threshold in turn
* inp changes 2 ns after each rising edge of clk, so every switch closes across a 1.1 V step in both directions
vvref vref_src 0 pwl(0 0.3 {5*period+2n} 0.3 {5*period+3n} 1.4)
vinp inp_src 0 pwl(0 0.3
+ {1*period+2n} 0.3 {1*period+3n} 1.4
+ {2*period+2n} 1.4 {2*period+3n} 0.305
+ {3*period+2n} 0.305 {3*period+3n} 1.4
+ {4*period+2n} 1.4 {4*period+3n} 0.295
+ {5*period+2n} 0.295 {5*period+3n} 0.3
+ {6*period+2n} 0.3 {6*period+3n} 1.395
+ {7*period+2n} 1.395 {7*period+3n} 0.3
+ {8*period+2n} 0.3 {8*period+3n} 1.405)

* pins through the source impedance, the other half's Cc1 on vref
rinp inp_src inp 1k
cinp inp 0 0.5p
rvref vref_src vref 1k
cvref vref 0 0.5p
cother vref 0 300f

* signal half: both switches on the far plate of Cc1
xin inp f in inb vdd 0 skiaz_tg width={in_width}
xref vref f ref refb vdd 0 skiaz_tg width={ref_width}
ccc1 f 0 300f
cwf f 0 8f

.tran 20p {9*period+2n}

.control
save v(inp) v(vref) v(f) v(in) v(inb) v(ref) v(refb) v(vdd)
foreach x xin xref
  save v({$x}.top) v({$x}.gate) v({$x}.link) v({$x}.plate) v({$x}.mid) v({$x}.mid2) v({$x}.late)
  save v({$x}.boot) v({$x}.boot_mid) v({$x}.bootb) v({$x}.boot2) v({$x}.track) v({$x}.track_mid) v({$x}.trackb) v({$x}.trackb_mid)
end
run

* every device's terminal voltages are taken from the raw file by measure.stress
write switch_stress.raw

* the phases themselves, for comparison
let phase_vmax_v = max(max(vecmax(v(in)), vecmax(v(ref))), max(vecmax(v(inb)), vecmax(v(refb))))

echo "phase_vmax_v = $&phase_vmax_v"
.endc
.end
