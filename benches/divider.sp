bugle_rail divider setpoint over code, its AC ratio and its code step
* ============================================================================
* divider.sp -- divider setpoint over code, AC ratio and code step
* ============================================================================

vdd    vdd    0 {vdd}
vrail  vrail  0 dc 2.4  ac 1
vpump  vpump  0 dc 2.48 ac 1

* ---------------------------------------------------------------- trim code
* vstep adds a 1 ns high edge to trim3 at 0.5 us in the transient only.
vt4    t4_in  0 0
vt3    t3_in  t3_step 0
vstep  t3_step 0 pwl(0 0 0.5u 0 0.501u {vdd})
vt2    t2_in  0 0
vt1    t1_in  0 0
vt0    t0_in  0 0
rt4    t4_in  trim4 100
rt3    t3_in  trim3 100
rt2    t2_in  trim2 100
rt1    t1_in  trim1 100
rt0    t0_in  trim0 100
xdut vdd 0 vpump vrail trim4 trim3 trim2 trim1 trim0 vfb divider

* comparator input pair and its overlap, estimated
cin vfb 0 40f

.control
op
let vh = v(vdd)
set vh = "$&vh"

* ---------------------------------------------------------------- setpoint over code
set codes = ( 0 1 8 15 16 17 23 24 30 31 )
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
  let vfb_at = v(vfb)
  set vfb_$code = "$&vfb_at"
end

* steps either side of code 16, and the whole span
let step_down = 1e3*($vset_16 - $vset_15)
let step_up   = 1e3*($vset_17 - $vset_16)
let span      = 1e3*($vset_31 - $vset_0)
echo "step_down_mv = $&step_down"
echo "step_up_mv = $&step_up"
echo "span_mv = $&span"

* ---------------------------------------------------------------- AC ratio
* vrail and vpump move together, as the loop sees them below the filter's
* pole; the pump lead alone is driven from vpump with vrail held. Points 0,
* 60 and 80 of the sweep are 1 kHz, 1 MHz and 10 MHz.
set ac_codes = ( 0 16 31 )
foreach code $ac_codes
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
  ac dec 20 1k 100meg
  let ratio = mag(v(vfb))
  let r_1k  = ratio[0]
  let r_1m  = ratio[60]
  let r_10m = ratio[80]
  let r_low  = vecmin(ratio)/r_1k
  let r_high = vecmax(ratio)/r_1k
  echo "ratio_{$code}_1k = $&r_1k"
  echo "ratio_{$code}_1m = $&r_1m"
  echo "ratio_{$code}_10m = $&r_10m"
  echo "ratio_{$code}_low = $&r_low"
  echo "ratio_{$code}_high = $&r_high"
end
alter vrail ac = 0
ac dec 20 1k 100meg
let lead = mag(v(vfb))
let lead_1m  = lead[60]
let lead_10m = lead[80]
echo "lead_1m = $&lead_1m"
echo "lead_10m = $&lead_10m"

* ---------------------------------------------------------------- code step
* trim3 rises at 0.5 us with vrail held: vfb then relaxes to the new tap with
* the time constant that the loop's rail follows, so vfb's residual, scaled
* to the setpoint step, is the rail's residual 1.5 us after the step.
set from_codes = ( 0 16 23 )
foreach code $from_codes
  let c = $code
  let b4 = $vh*(floor(c/16) - 2*floor(c/32))
  let b2 = $vh*(floor(c/4) - 2*floor(c/8))
  let b1 = $vh*(floor(c/2) - 2*floor(c/4))
  let b0 = $vh*(c - 2*floor(c/2))
  alter vt4 dc = $&b4
  alter vt2 dc = $&b2
  alter vt1 dc = $&b1
  alter vt0 dc = $&b0
  alter vt3 dc = $vh
  op
  let target = v(vfb)
  set final = "$&target"
  alter vt3 dc = 0
  tran 1n 4.5u
  let final = $final
  let start = v(vfb)[0]
  let left  = abs(v(vfb) - final)/abs(start - final)
  let tau   = 1e6*(vecmax(time*(left gt 0.368)) - 0.5e-6)
  echo "step_tau_{$code}_us = $&tau"
  if c = 16
    let late = 1e3*($vset_24 - $vset_16)*vecmax(left*(time ge 2.0e-6))
    echo "step_residual_mv = $&late"
  end
end
.endc
.end
