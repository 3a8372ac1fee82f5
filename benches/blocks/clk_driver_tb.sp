clk_driver block bench: phase timing, non-overlap and stress
* ============================================================================
* clk_driver_tb.sp -- clock driver and phase driver into pump capacitors
* ============================================================================
* pump_req toggles 1.5 ns after every third clock edge, as the comparator's
* output would, so three halves fire and three rest.

* ---------------------------------------------------------------- supply and inputs
vsupply  supply    0         {vdd}
rsupply  supply    vdd       1
vclock   clock_in  0         pulse(0 {vdd} 10n 1n 1n 19n 40n)
rclock   clock_in  clk       100
venable  enable_in 0         pwl(0 0 40n 0 41n {vdd})
renable  enable_in en        100
vrequest req_in    0         pulse(0 {vdd - 0.08} 52n 0.3n 0.3n 59.7n 120n)
rrequest req_in    pump_req  100

* ---------------------------------------------------------------- device under test
xclk   vdd 0 clk_n en_n pump_req a1_low a2_low b1_low b2_low
+      a1_drive a2_drive b1_drive b2_drive cmp_clk vlogic        clk_driver
xphase vdd 0 vlogic clk en clk_n en_n a1_drive a2_drive b1_drive b2_drive
+      a1 a2 b1 b2 a1_low a2_low b1_low b2_low                   phase_driver

* ---------------------------------------------------------------- loads
* Bottom plates of two 4.45 pF MIM halves and the wiring; the comparator clock.
cl_a1  a1  0  9.9p
cl_a2  a2  0  9.9p
cl_b1  b1  0  9.9p
cl_b2  b2  0  9.9p
cl_cmp cmp_clk 0 30f

* ---------------------------------------------------------------- analysis
.option method=gear reltol=1e-4 rshunt=1e12
.tran 5p 300n 0 5p
.save all

.control
set filetype = binary
run
rusage time accept rejected
write clk_driver_tb.raw

* ---------------------------------------------------------------- local supply
meas tran vlogic_v avg v(vlogic) from=60n to=300n
meas tran iavg avg i(vsupply) from=60n to=300n
let supply_ua = -iavg*1e6
echo "supply_ua = $&supply_ua"

* ---------------------------------------------------------------- timing
* half: each phase's 50% point; gaps between the two phases of a branch
let half = 0.5*v(vdd)[0]
let gap_min = 1
let start_max = 0
let k = 0
while k < 2
  let ta = 50n + 120n*k
  let tb = 70n + 120n*k
  meas tran a_start trig v(clk) val=$&half td=$&ta rise=1 targ v(a1) val=$&half td=$&ta fall=1
  meas tran a_open trig v(a1) val=$&half td=$&ta fall=1 targ v(a2) val=$&half td=$&ta rise=1
  meas tran a_close trig v(a2) val=$&half td=$&ta fall=1 targ v(a1) val=$&half td=$&ta rise=1
  meas tran b_start trig v(clk) val=$&half td=$&tb fall=1 targ v(b1) val=$&half td=$&tb fall=1
  meas tran b_open trig v(b1) val=$&half td=$&tb fall=1 targ v(b2) val=$&half td=$&tb rise=1
  meas tran b_close trig v(b2) val=$&half td=$&tb fall=1 targ v(b1) val=$&half td=$&tb rise=1
  foreach g a_open a_close b_open b_close
    if $g < gap_min
      let gap_min = $g
    end
  end
  foreach d a_start b_start
    if $d > start_max
      let start_max = $d
    end
  end
  let k = k + 1
end
let gap_ns = gap_min*1e9
let start_ns = start_max*1e9
echo "gap_ns = $&gap_ns"
echo "start_ns = $&start_ns"

* ---------------------------------------------------------------- skipped halves
* a2 and b2 must stay low in the halves with pump_req low.
meas tran a2_idle max v(a2) from=125n to=170n
meas tran b2_idle max v(b2) from=105n to=190n
let skip_v = max(a2_idle, b2_idle)
echo "skip_v = $&skip_v"
.endc
.end
