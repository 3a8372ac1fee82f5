bugle_rail clock driver phases, gating and stress into the pump's plates
* ============================================================================
* clk_driver_short_tb.sp -- phase timing, gating and stress
* ============================================================================
* The request rises 1.5 ns after a clock edge, as the comparator's decision
* does, and stays high for three halves of every six, so fired and skipped
* halves alternate on both branches. Each phase drives 9.9 pF of MIM, the
* bottom plates of one stage capacitor and one small pumped node.
* Figures come from the halves that start between 90 and 470 ns.

.param tclock = 40n

* ---------------------------------------------------------------- supply and inputs
vsupply  supply    0         {vdd}
rsupply  supply    vdd       1
vclock   clock_in  0         pulse(0 {vdd} 10n 1n 1n 19n {tclock})
rclock   clock_in  clk       100
venable  enable_in 0         pwl(0 0 40n 0 41n {vdd})
renable  enable_in en        100
vrequest request_in 0        pulse(0 {vdd} 11.5n 0.3n 0.3n 59.7n 120n)
rrequest request_in pump_req 100

* ---------------------------------------------------------------- device under test
xdut     vdd       0         clk       en        pump_req  a1 a2 b1 b2 cmp_clk  clk_driver

* ---------------------------------------------------------------- loads
* plates of 8.9 pF and 1.0 pF; the comparator's clock input
xla1     a1        0         cap_cmim w=81u l=81u
xla2     a2        0         cap_cmim w=81u l=81u
xlb1     b1        0         cap_cmim w=81u l=81u
xlb2     b2        0         cap_cmim w=81u l=81u
ccmp     cmp_clk   0         30f

* ---------------------------------------------------------------- analysis
.option method=gear reltol=1e-4 rshunt=1e12
.tran 5p 500n 0 5p

.control
set filetype = binary
run
write clk_driver_short_tb.raw

let half = 0.5*v(vdd)[0]
let vh   = v(vdd)[0]
meas tran iavg avg i(vsupply) from=90n to=470n
let iavg_ua = -iavg*1e6
echo "iavg_ua = $&iavg_ua"

* ---------------------------------------------------------------- halves
* even halves belong to branch A, odd ones to branch B
let wrong     = 0
let fired     = 0
let delay_max = 0
let gap_min   = 1
let gap_max   = 0
let pulse_min = 1
let pulse_max = 0
let k = 4
while k < 24
  let t0    = 10.5e-9 + 20e-9*k
  let tlook = t0 - 2e-9
  let tend  = t0 + 20e-9
  let tsample = t0 + 3e-9
  let phase = tsample - 11.5e-9 - 120e-9*floor((tsample - 11.5e-9)/120e-9)
  let want  = phase lt 60e-9
  if k - 2*floor(k/2) = 0
    meas tran top max v(a2) from=$&t0 to=$&tend
  else
    meas tran top max v(b2) from=$&t0 to=$&tend
  end
  let got = top gt half
  if got ne want
    let wrong = wrong + 1
  end
  if got
    let fired = fired + 1
    if k - 2*floor(k/2) = 0
      meas tran delay trig v(clk) val=$&half td=$&tlook cross=1 targ v(a1) val=$&half td=$&tlook fall=1
      meas tran gap_start trig v(a1) val=$&half td=$&tlook fall=1 targ v(a2) val=$&half td=$&tlook rise=1
      meas tran gap_end trig v(a2) val=$&half td=$&t0 fall=1 targ v(a1) val=$&half td=$&t0 rise=1
    else
      meas tran delay trig v(clk) val=$&half td=$&tlook cross=1 targ v(b1) val=$&half td=$&tlook fall=1
      meas tran gap_start trig v(b1) val=$&half td=$&tlook fall=1 targ v(b2) val=$&half td=$&tlook rise=1
      meas tran gap_end trig v(b2) val=$&half td=$&t0 fall=1 targ v(b1) val=$&half td=$&t0 rise=1
    end
    if delay > delay_max
      let delay_max = delay
    end
    if gap_start < gap_min
      let gap_min = gap_start
    end
    if gap_end < gap_min
      let gap_min = gap_end
    end
    if gap_start > gap_max
      let gap_max = gap_start
    end
    if gap_end > gap_max
      let gap_max = gap_end
    end
  end
  meas tran pulse trig v(cmp_clk) val=$&half td=$&tlook rise=1 targ v(cmp_clk) val=$&half td=$&tlook fall=1
  if pulse < pulse_min
    let pulse_min = pulse
  end
  if pulse > pulse_max
    let pulse_max = pulse
  end
  let k = k + 1
end

let delay_ns     = delay_max*1e9
let gap_min_ns   = gap_min*1e9
let gap_max_ns   = gap_max*1e9
let pulse_min_ns = pulse_min*1e9
let pulse_max_ns = pulse_max*1e9
echo "fired_halves = $&fired"
echo "wrong_halves = $&wrong"
echo "edge_delay_ns = $&delay_ns"
echo "gap_min_ns = $&gap_min_ns"
echo "gap_max_ns = $&gap_max_ns"
echo "cmp_pulse_min_ns = $&pulse_min_ns"
echo "cmp_pulse_max_ns = $&pulse_max_ns"
.endc
.end
