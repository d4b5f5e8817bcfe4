skiaz auto-zero loops in fast mode, small charge steps at each stage input

* 0.5 fC through each 2 fF capacitor moves a kicked input by about 1 mV; the figure rises with
* larger steps, which leave the small-signal range at ss_cold
.param kick = 0.25

* supplies
vsup supply 0 {vdd}
rsup supply vdd 1
vbench vddb 0 {vdd}

* one rising edge through the kit's buffer, then clk stays high and every short stays closed
vclk clksrc 0 pwl(0 0 1n 0 1.15n {vdd})
xclkbuf clksrc 0 0 vddb vddb clk sky130_fd_sc_hd__clkbuf_4

* threshold and input through the source impedance
vvref vref_src 0 {vref}
rvref vref_src vref 1k
cvref vref 0 0.5p
vinp inp_src 0 {vref}
rinp inp_src inp 1k
cinp inp 0 0.5p

vspeed speed 0 {vdd}

.include ../cells/skiaz.spice
xdut vdd 0 clk speed inp vref out q skiaz

* output loads
xoutload out 0 0 vddb vddb outload sky130_fd_sc_hd__inv_2
cout out 0 20f
xqload q 0 0 vddb vddb qload sky130_fd_sc_hd__inv_2
cq q 0 20f

* steps, 20 ns apart: stage 1 differential, stage 2 differential, stage 1 and stage 2 common mode
vk1s k1s 0 pwl(0 0 40n 0 40.1n {kick} 80n {kick} 80.1n {2*kick})
vk1r k1r 0 pwl(0 0 40n 0 40.1n {-kick} 80n {-kick} 80.1n 0)
vk2s k2s 0 pwl(0 0 60n 0 60.1n {kick} 100n {kick} 100.1n {2*kick})
vk2r k2r 0 pwl(0 0 60n 0 60.1n {-kick} 100n {-kick} 100.1n 0)
ck1s k1s xdut.xcore.a1s 2f
ck1r k1r xdut.xcore.a1r 2f
ck2s k2s xdut.xcore.a2s 2f
ck2r k2r xdut.xcore.a2r 2f

* swings are read to 0.2 % of x1, under 2 uV, far below the default tolerances
.options klu reltol=1e-5 vntol=1n
.tran 0.1n 120n

.control
save v(xdut.az1) v(xdut.az2) v(xdut.xcore.y1s) v(xdut.xcore.y1r) v(xdut.y2s) v(xdut.y2r)
run
let az1 = v(xdut.az1)
let az2 = v(xdut.az2)
let y1s = v(xdut.xcore.y1s)
let y1r = v(xdut.xcore.y1r)
let y2s = v(xdut.y2s)
let y2r = v(xdut.y2r)
write loopstep_fast.raw az1 az2 y1s y1r y2s y2r
shell python3 $ROOT/scripts/cpu_seconds.py
.endc

.end
