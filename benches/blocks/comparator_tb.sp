* ============================================================================
* comparator_tb.sp -- decision time, hold, current and stress
* ============================================================================
* The reference input holds 0.8 V through 100 ohm, as in the rail. The
* feedback input alternates +over and -over about 0.8 V, so every decision
* toggles pump_req, through the divider's source impedance.
* One run at zero input for the hold and the balance point, then one each
* for 10, 1 and 0.2 mV about that balance point.
* Figures come from 100 to 300 ns, once the local supply has settled.
* The clock swings to the clock driver's local supply with 0.1 ns edges, as
* its output stage gives into 30 fF at the fast corner.

.param over  = 10m
.param center = 0
.param swing = {vdd - 0.08}

* ---------------------------------------------------------------- supply and clock
vsupply  vsource   0         {vdd}
rsupply  vsource   vddi      1
vground  vss       0         0
vclock   clock_src 0         pulse(0 {swing} 4n 0.1n 0.1n 3n 20n)
rclock   clock_src clk       100

* ---------------------------------------------------------------- inputs
vref     ref_src   0         0.8
rref     ref_src   inp       100

* ---------------------------------------------------------------- feedback input as the divider drives it
* The tap select's 30 kOhm from the tap and about 0.76 pF on vfb, a third of it
* from the rail. The rail moves three times the tap, so the step reaches the
* gate at once and the overdrive is exact at each decision, as with the
* compensated divider; the kick sees the divider's own impedance.
vtap     tap_src   0         pulse({0.8+center-over} {0.8+center+over} 13n 1n 1n 19n 40n)
rtap     tap_src   inn       30k
vrail    rail_src  0         pulse({2.4+3*(center-over)} {2.4+3*(center+over)} 13n 1n 1n 19n 40n)
xcrail   rail_src  inn       cap_cmim w=13u l=13u                $ vrail to vfb
xcfb1    inn       vss       cap_cmim w=13u l=13u                $ vfb to vss, twice the rail's
xcfb2    inn       vss       cap_cmim w=13u l=13u

* ---------------------------------------------------------------- device under test
xdut     vddi      vss       clk       inp       inn       req       comparator

* ---------------------------------------------------------------- load: two gating-latch inputs
* on the clock driver's local supply, as in the rail
vlogic   logic     vss       {swing}
xml1n    load1     req       vss       vss       sg13_lv_nmos w=2u l=0.13u
xml1p    load1     req       logic     logic     sg13_lv_pmos w=4u l=0.13u
xml2n    load2     req       vss       vss       sg13_lv_nmos w=2u l=0.13u
xml2p    load2     req       logic     logic     sg13_lv_pmos w=4u l=0.13u

* ---------------------------------------------------------------- analysis
* Start the output latch in a defined state (a symmetric operating point
* leaves it at mid-rail) and the local supply near its running level.
.ic v(xdut.state)=0 v(xdut.state_bar)={vdd - 0.08} v(xdut.vdd_local)={vdd - 0.08}
.option method=gear reltol=1e-4 rshunt=1e12
.tran 5p 310n 0 5p

.control
save vddi vss clk inp inn req i(vsupply) xdut.vdd_local xdut.clock_bar xdut.evaluate xdut.ref_gate
+ xdut.tail xdut.drain_p xdut.drain_n xdut.latch_p xdut.latch_n xdut.set xdut.clear
+ xdut.set_bar xdut.clear_bar xdut.state xdut.state_bar

* ---------------------------------------------------------------- terminal pairs
* words: device that first shows the pair, then its two nets
set pairs = ( )
set pairs = ( $pairs xm_clock_n clk xdut.clock_bar xm_clock_n vss xdut.clock_bar xm_clock_n vss clk xm_clock_p xdut.clock_bar xdut.vdd_local )
set pairs = ( $pairs xm_clock_p clk xdut.vdd_local xm_eval_n xdut.clock_bar xdut.evaluate xm_eval_n vss xdut.evaluate xm_eval_p xdut.evaluate xdut.vdd_local )
set pairs = ( $pairs xm_tail xdut.evaluate xdut.tail xm_tail vss xdut.tail xm_inp inp xdut.drain_p xm_inp xdut.drain_p xdut.tail )
set pairs = ( $pairs xm_inp vss xdut.drain_p xm_inp inp xdut.tail xm_inp vss inp xm_inn inn xdut.drain_n )
set pairs = ( $pairs xm_inn xdut.drain_n xdut.tail xm_inn vss xdut.drain_n xm_inn inn xdut.tail xm_inn vss inn )
set pairs = ( $pairs xm_latch_np xdut.latch_n xdut.latch_p xm_latch_np xdut.drain_p xdut.latch_p xm_latch_np vss xdut.latch_p xm_latch_np xdut.drain_p xdut.latch_n )
set pairs = ( $pairs xm_latch_np vss xdut.latch_n xm_latch_nn xdut.drain_n xdut.latch_n xm_latch_nn xdut.drain_n xdut.latch_p xm_latch_pp xdut.latch_p xdut.vdd_local )
set pairs = ( $pairs xm_latch_pp xdut.latch_n xdut.vdd_local xm_reset_lp xdut.evaluate xdut.latch_p xm_reset_ln xdut.evaluate xdut.latch_n xm_reset_dp xdut.drain_p xdut.evaluate )
set pairs = ( $pairs xm_reset_dp xdut.drain_p xdut.vdd_local xm_reset_dn xdut.drain_n xdut.evaluate xm_reset_dn xdut.drain_n xdut.vdd_local xm_set_n xdut.latch_p xdut.set )
set pairs = ( $pairs xm_set_n vss xdut.set xm_set_p xdut.set xdut.vdd_local xm_clear_n xdut.clear xdut.latch_n xm_clear_n vss xdut.clear )
set pairs = ( $pairs xm_clear_p xdut.clear xdut.vdd_local xm_set_bn xdut.set xdut.set_bar xm_set_bn vss xdut.set_bar xm_set_bp xdut.set_bar xdut.vdd_local )
set pairs = ( $pairs xm_clear_bn xdut.clear xdut.clear_bar xm_clear_bn vss xdut.clear_bar xm_clear_bp xdut.clear_bar xdut.vdd_local xm_sb_down xdut.set xdut.state_bar )
set pairs = ( $pairs xm_sb_down vss xdut.state_bar xm_sb_up xdut.clear_bar xdut.state_bar xm_sb_up xdut.state_bar xdut.vdd_local xm_st_down xdut.clear xdut.state )
set pairs = ( $pairs xm_st_down vss xdut.state xm_st_up xdut.set_bar xdut.state xm_st_up xdut.state xdut.vdd_local xm_sb_keepn xdut.state xdut.state_bar )
set pairs = ( $pairs xm_out_n req xdut.state_bar xm_out_n vss req xm_out_p req xdut.vdd_local )

compose overs values 0 10m 1m 0.2m
let vmax_all  = 0
let over_all  = -1
let under_all = -1
let local_v   = 0
set worst_device = none
let run = 0
while run < 4
  let od = overs[run]
  alterparam over = $&od
  reset
  run
  let clock_half = 0.5*(vddi[0] - 0.08)
  meas tran local_mean avg v(xdut.vdd_local) from=100n to=300n
  let half = 0.5*local_mean

  * ------------------------------------------------------------ hold at zero input
  * distance of pump_req from mid-rail after each pulse and before the next
  if run = 0
    let hold = 1
    let k = 5
    while k < 15
      let tsample = 20e-9*k + 9e-9
      meas tran req_after find v(req) at=$&tsample
      let tsample = 20e-9*k + 23.5e-9
      meas tran req_before find v(req) at=$&tsample
      let dist = abs(req_after - half)
      if dist < hold
        let hold = dist
      end
      let dist = abs(req_before - half)
      if dist < hold
        let hold = dist
      end
      let k = k + 1
    end
    let hold_share = hold/half
    echo "hold_share = $&hold_share"
  end

  * ------------------------------------------------------------ balance point
  * The feedback gate recovers from each kick more slowly than the reference
  * gate behind its 20 kOhm, so it sits apart just before each decision. Step
  * the feedback input about that balance point, so the overdrive is exact.
  if run = 0
    let apart = 0
    let k = 5
    while k < 15
      let tsample = 20e-9*k + 3.9e-9
      meas tran gate_ref find v(xdut.ref_gate) at=$&tsample
      meas tran gate_fb find v(inn) at=$&tsample
      let apart = apart + (gate_ref - gate_fb)/10
      let k = k + 1
    end
    let balance_mv = apart*1e3
    echo "balance_mv = $&balance_mv"
    alterparam center = $&apart
  end

  * ------------------------------------------------------------ decision time, k = 5 to 14
  if run > 0
    let worst = 0
    let k = 5
    while k < 15
      let tstart = 20e-9*k + 2e-9
      meas tran td trig v(clk) val=$&clock_half td=$&tstart rise=1 targ v(req) val=$&half td=$&tstart cross=1
      if td > worst
        let worst = td
      end
      let k = k + 1
    end
    let worst_ns = worst*1e9
  end
  if run = 1
    echo "tdec_10mv_ns = $&worst_ns"
  end
  if run = 2
    echo "tdec_1mv_ns = $&worst_ns"
    meas tran iavg avg i(vsupply) from=100n to=300n
    let iavg_ua = -iavg*1e6
    let local_v = local_mean
    echo "iavg_ua = $&iavg_ua"
    echo "vdd_local_v = $&local_v"
  end
  if run = 3
    echo "tdec_0p2mv_ns = $&worst_ns"
  end

  * ------------------------------------------------------------ stress
  let settled = time gt 100e-9
  let slot = 0
  foreach word $pairs
    if slot = 0
      set device = $word
    end
    if slot = 1
      let first = v($word)
    end
    if slot = 2
      let span = vecmax(abs(first - v($word))*settled)
      if span > vmax_all
        let vmax_all = span
        set worst_device = $device
      end
    end
    let slot = slot + 1
    if slot = 3
      let slot = 0
    end
  end
  let hi = v(xdut.vdd_local)
  let lo = v(vss)
  foreach n xdut.clock_bar xdut.evaluate xdut.tail xdut.drain_p xdut.drain_n xdut.latch_p xdut.latch_n xdut.set xdut.clear xdut.set_bar xdut.clear_bar xdut.state xdut.state_bar req
    let hi = (hi + v($n) + abs(hi - v($n)))/2
    let lo = (lo + v($n) - abs(lo - v($n)))/2
  end
  let over_local = vecmax((hi - v(xdut.vdd_local))*settled)*1000
  let under_vss = vecmax(-lo*settled)*1000
  if over_local > over_all
    let over_all = over_local
  end
  if under_vss > under_all
    let under_all = under_vss
  end
  let run = run + 1
end
echo "vmax_lv_v = $&vmax_all"
echo "worst pair: $worst_device"
echo "over_local_mv = $&over_all"
echo "under_vss_mv = $&under_all"
.endc
.end
