skiaz decision path, StrongARM latch, SR latch and register at 50 MHz

.param period = 20n
.param dv = 0.175

* supplies
vsup supply 0 {vdd}
rsup supply vdd 1
vbench vddb 0 {vdd}

* strobe, 1.4 ns wide as from the clock generator
vstb stbsrc 0 pulse(0 {vdd} 2n 150p 150p 1.25n {period})
xstbbuf stbsrc 0 0 vddb vddb lclk sky130_fd_sc_hd__clkbuf_4

* register clock, rising half a period after the strobe
vrclk rclksrc 0 pulse(0 {vdd} {2n+period/2+0.3n} 150p 150p {period/2-150p} {period})
xrclkbuf rclksrc 0 0 vddb vddb rclk sky130_fd_sc_hd__clkbuf_4

* differential input of 70 x 5 mV, sign alternating every cycle, from stage 2 outputs
vinp inpsrc 0 pulse({cm+dv} {cm-dv} 12n 1n 1n 19n {2*period})
vinn innsrc 0 pulse({cm-dv} {cm+dv} 12n 1n 1n 19n {2*period})
rinp inpsrc inp 5k
rinn innsrc inn 5k
cinp inp 0 10f
cinn inn 0 10f

xlatch lclk inp inn latchp latchn vdd 0 skiaz_latch
xsr latchn latchp out vdd 0 skiaz_srlatch
xreg out rclk q vdd 0 skiaz_dff

* output loads
xoutload out 0 0 vddb vddb outload sky130_fd_sc_hd__inv_2
cout out 0 20f
xqload q 0 0 vddb vddb qload sky130_fd_sc_hd__inv_2
cq q 0 20f

.tran 0.1n 165n

.control
save v(lclk) v(latchp) v(latchn) v(out) v(q) v(vddb)
run
let vh = v(vddb)[0]/2
let out_errors = 0
let q_errors = 0
let latch_delay_ns = 0
let latch_decide_ns = 0

* eight strobes, out is 1 on the even ones
let k = 0
while k < 8
  let t0 = 1.5e-9 + k*20e-9
  let tout = t0 + 8e-9
  let tq = t0 + 18e-9
  let want = 1 - k % 2
  meas tran vout find v(out) at=$&tout
  meas tran vq find v(q) at=$&tq
  if (vout > vh) ne want
    let out_errors = out_errors + 1
  end
  if (vq > vh) ne want
    let q_errors = q_errors + 1
  end
  if k > 0
    meas tran dout trig v(lclk) val=$&vh rise=1 td=$&t0 targ v(out) val=$&vh cross=1 td=$&t0
    if dout > latch_delay_ns*1e-9
      let latch_delay_ns = dout*1e9
    end
  end
  if want
    meas tran dlat trig v(lclk) val=$&vh rise=1 td=$&t0 targ v(latchn) val=$&vh fall=1 td=$&t0
  else
    meas tran dlat trig v(lclk) val=$&vh rise=1 td=$&t0 targ v(latchp) val=$&vh fall=1 td=$&t0
  end
  if dlat > latch_decide_ns*1e-9
    let latch_decide_ns = dlat*1e9
  end
  let k = k + 1
end

echo "latch_decide_ns = $&latch_decide_ns"
echo "latch_delay_ns = $&latch_delay_ns"
echo "out_errors = $&out_errors"
echo "q_errors = $&q_errors"
.endc
.end
