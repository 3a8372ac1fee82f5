bugle_rail divider setpoint over code and its vrail to vfb response
* ============================================================================
* divider.sp -- divider setpoint over code, and AC ratio
* ============================================================================

vdd   vdd   0 {vdd}
vrail vrail 0 dc 2.4 ac 1
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
xdut vdd 0 vrail trim4 trim3 trim2 trim1 trim0 vfb divider

* comparator input and its gate-drain overlap, estimated
cin vfb 0 10f

.control
op
let vh = v(vdd)
set vh = "$&vh"
set codes = ( 0 1 15 16 17 30 31 )
foreach code $codes
  let c = $code
  let b4 = $vh*(floor(c/16) - 2*floor(c/32))
  let b3 = $vh*(floor(c/8) - 2*floor(c/16))
  let b2 = $vh*(floor(c/4) - 2*floor(c/8))
  let b1 = $vh*(floor(c/2) - 2*floor(c/4))
  let b0 = $vh*(c - 2*floor(c/2))
  alter vt4 dc = $&b4
  alter vt3 dc = $&b3
  alter vt2 dc = $&b2
  alter vt1 dc = $&b1
  alter vt0 dc = $&b0
  op
  let vset = 0.8*2.4/v(vfb)
  echo "vset_$code = $&vset"
  set vset_$code = "$&vset"
end

* steps either side of code 16, and the whole span
let step_down = 1e3*($vset_16 - $vset_15)
let step_up   = 1e3*($vset_17 - $vset_16)
let span      = 1e3*($vset_31 - $vset_0)
echo "step_down_mv = $&step_down"
echo "step_up_mv = $&step_up"
echo "span_mv = $&span"

* frequency response at code 16
alter vt4 dc = $vh
alter vt3 dc = 0
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0
ac dec 20 1k 100meg
let ratio = mag(v(vfb))
meas ac r_1k   find ratio at=1k
meas ac r_100k find ratio at=100k
meas ac r_1m   find ratio at=1meg
meas ac r_10m  find ratio at=10meg
meas ac r_min  min ratio
meas ac r_max  max ratio
.endc
.end
