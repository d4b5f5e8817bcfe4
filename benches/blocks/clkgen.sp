skiaz clock generator, fast mode at 50 MHz (speed 1) or low-power mode at 5 MHz (speed 0)

.param period = {speed > 0.5 ? 20n : 200n}
.csparam period = {period}
.csparam speed = {speed}

* supplies
vsup supply 0 {vdd}
rsup supply vdd 1
vbench vddb 0 {vdd}

* clock through the kit's buffer
vclk clksrc 0 pulse(0 {vdd} 1n 150p 150p {period/2-150p} {period})
xclkbuf clksrc 0 0 vddb vddb clk sky130_fd_sc_hd__clkbuf_4

* speed through a source impedance
vspeed speedsrc 0 {speed*vdd}
rspeed speedsrc speed 1k

xdut clk speed in inb lclk lclkb ref refb az1 az1b az2 az2b eq1 eq2 rclk rclkb vdd 0 skiaz_clkgen

* switch gates, dummies and wiring
cin in 0 50f
cinb inb 0 50f
cref ref 0 50f
crefb refb 0 50f
caz1 az1 0 80f
caz1b az1b 0 80f
caz2 az2 0 80f
caz2b az2b 0 80f
ceq1 eq1 0 10f
ceq2 eq2 0 10f
clclkb lclkb 0 5f
crclkb rclkb 0 5f

* latch and register as the next stages, on the bench supply
vlatp latp 0 0.95
vlatn latn 0 0.85
xlatch lclk latp latn lp ln vddb 0 skiaz_latch
vregd regd 0 0
xreg regd rclk regq vddb 0 skiaz_dff

.tran 0.1n {5*period+1n}

.control
save v(xdut.bcb) v(clk) v(in) v(inb) v(lclk) v(ref) v(refb) v(az1) v(az1b) v(az2) v(az2b) v(eq1) v(eq2) v(rclk) v(vddb) vsup#branch
run
* phases for the datasheet's timing diagram
write clkgen.raw v(clk) v(in) v(ref) v(lclk) v(az1) v(az2) v(eq1) v(eq2) v(rclk)
let vh = v(vddb)[0]/2
let vl = v(vddb)[0]/10
let vu = v(vddb)[0]*0.9
let rise_from = 2*period
let fall_from = 2.5*period
let average_to = 5*period

* rising edge of the third cycle
meas tran tr when v(clk)=$&vh rise=1 td=$&rise_from
meas tran t_in_r when v(in)=$&vh fall=1 td=$&rise_from
meas tran t_inb_r when v(inb)=$&vh rise=1 td=$&rise_from
meas tran t_lclk_r when v(lclk)=$&vh rise=1 td=$&rise_from
meas tran t_ref_r when v(ref)=$&vh rise=1 td=$&rise_from
meas tran t_refb_r when v(refb)=$&vh fall=1 td=$&rise_from
meas tran t_lclkf_r when v(lclk)=$&vh fall=1 td=$&rise_from
meas tran t_az1_r when v(az1)=$&vh rise=1 td=$&rise_from
meas tran t_az1b_r when v(az1b)=$&vh fall=1 td=$&rise_from
meas tran t_az2_r when v(az2)=$&vh rise=1 td=$&rise_from
meas tran t_az2b_r when v(az2b)=$&vh fall=1 td=$&rise_from
meas tran t_rclk_r when v(rclk)=$&vh fall=1 td=$&rise_from
meas tran t_boost_r when v(xdut.bcb)=$&vh fall=1 td=$&rise_from
meas tran g_in_r when v(in)=$&vl fall=1 td=$&rise_from
meas tran g_ref_r when v(ref)=$&vl rise=1 td=$&rise_from

* falling edge of the third cycle
meas tran tf when v(clk)=$&vh fall=1 td=$&fall_from
meas tran t_az1_f when v(az1)=$&vh fall=1 td=$&fall_from
meas tran t_az1b_f when v(az1b)=$&vh rise=1 td=$&fall_from
meas tran t_az2_f when v(az2)=$&vh fall=1 td=$&fall_from
meas tran t_az2b_f when v(az2b)=$&vh rise=1 td=$&fall_from
meas tran t_ref_f when v(ref)=$&vh fall=1 td=$&fall_from
meas tran t_refb_f when v(refb)=$&vh rise=1 td=$&fall_from
meas tran t_in_f when v(in)=$&vh rise=1 td=$&fall_from
meas tran t_inb_f when v(inb)=$&vh fall=1 td=$&fall_from
meas tran t_rclk_f when v(rclk)=$&vh rise=1 td=$&fall_from
meas tran g_ref_f when v(ref)=$&vl fall=1 td=$&fall_from
meas tran g_in_f when v(in)=$&vl rise=1 td=$&fall_from

* three whole cycles
meas tran iavg avg vsup#branch from=$&rise_from to=$&average_to

let in_open_ns = (t_in_r - tr)*1e9
let lclk_rise_ns = (t_lclk_r - tr)*1e9
let ref_close_ns = (t_ref_r - tr)*1e9
let lclk_fall_ns = (t_lclkf_r - tr)*1e9
let az1_close_ns = (t_az1_r - tr)*1e9
let az2_close_ns = (t_az2_r - tr)*1e9
let rclk_fall_ns = (t_rclk_r - tr)*1e9
let boost_close_ns = (t_boost_r - tr)*1e9
let boost_to_az1_ns = (t_az1_r - t_boost_r)*1e9
let ref_to_az1_ns = (t_az1_r - t_ref_r)*1e9
let az1_open_ns = (t_az1_f - tf)*1e9
let az2_open_ns = (t_az2_f - tf)*1e9
let ref_open_ns = (t_ref_f - tf)*1e9
let in_close_ns = (t_in_f - tf)*1e9
let rclk_rise_ns = (t_rclk_f - tf)*1e9

* in and ref apart, at a tenth of the supply
let gap_rise = (g_ref_r - g_in_r)*1e9
let gap_fall = (g_in_f - g_ref_f)*1e9
let ref_in_gap_ns = gap_rise
if gap_fall < ref_in_gap_ns
  let ref_in_gap_ns = gap_fall
end

* order of the phase edges
let order_errors = 0
if lclk_rise_ns <= in_open_ns
  let order_errors = order_errors + 1
end
if ref_close_ns <= lclk_rise_ns
  let order_errors = order_errors + 1
end
if lclk_fall_ns <= ref_close_ns
  let order_errors = order_errors + 1
end
if az1_close_ns <= lclk_fall_ns
  let order_errors = order_errors + 1
end
if az2_close_ns <= az1_close_ns
  let order_errors = order_errors + 1
end
if az2_open_ns <= az1_open_ns
  let order_errors = order_errors + 1
end
if ref_open_ns <= az2_open_ns
  let order_errors = order_errors + 1
end
if in_close_ns <= ref_open_ns
  let order_errors = order_errors + 1
end

* largest skew between a phase and its complement
let skews = abs(vector(8))
let skews[0] = abs(t_inb_r - t_in_r)
let skews[1] = abs(t_inb_f - t_in_f)
let skews[2] = abs(t_refb_r - t_ref_r)
let skews[3] = abs(t_refb_f - t_ref_f)
let skews[4] = abs(t_az1b_r - t_az1_r)
let skews[5] = abs(t_az1b_f - t_az1_f)
let skews[6] = abs(t_az2b_r - t_az2_r)
let skews[7] = abs(t_az2b_f - t_az2_f)
let skew_ns = maximum(skews)*1e9

echo "in_open_ns = $&in_open_ns"
echo "lclk_rise_ns = $&lclk_rise_ns"
echo "ref_close_ns = $&ref_close_ns"
echo "lclk_fall_ns = $&lclk_fall_ns"
echo "az1_close_ns = $&az1_close_ns"
echo "az2_close_ns = $&az2_close_ns"
echo "rclk_fall_ns = $&rclk_fall_ns"
echo "boost_close_ns = $&boost_close_ns"
echo "boost_to_az1_ns = $&boost_to_az1_ns"
echo "ref_to_az1_ns = $&ref_to_az1_ns"
echo "az1_open_ns = $&az1_open_ns"
echo "az2_open_ns = $&az2_open_ns"
echo "ref_open_ns = $&ref_open_ns"
echo "in_close_ns = $&in_close_ns"
echo "rclk_rise_ns = $&rclk_rise_ns"
echo "ref_in_gap_ns = $&ref_in_gap_ns"
echo "skew_ns = $&skew_ns"
echo "order_errors = $&order_errors"
if speed > 0.5
  let clkgen_idd_ma = -iavg*1e3
  echo "clkgen_idd_ma = $&clkgen_idd_ma"
else
  let clkgen_idd_ua = -iavg*1e6
  echo "clkgen_idd_ua = $&clkgen_idd_ua"
end
.endc
.end
