skiaz_tg on-resistance over the input range

vsup vdd 0 {vdd}
vx a 0 0.9
vprobe a b 1m

* switch closed
.include ../../cells/skiaz_tg.spice
xtg a b vdd 0 vdd 0 skiaz_tg

.control
dc vx 0.3 1.4 0.005
let r = 1m/abs(i(vprobe))
let rmax = vecmax(r)
let vsweep = v(a)
let k = 0
let vworst = 0
while k < length(r)
  if r[k] >= rmax
    let vworst = vsweep[k]
  end
  let k = k + 1
end
echo "tg_rmax_ohm = $&rmax"
echo "tg_vworst = $&vworst"
.endc
.end
