bugle_rail whole circuit: photocurrent steps from a regulated start
* ============================================================================
* step.sp -- photocurrent steps 50 to 5 to 50 uA at the pin
* ============================================================================

.option method=gear reltol=1e-4 vntol=1e-7 abstol=1e-13 gmin=1e-13 trtol=7 rshunt=1e12
.include spice/bugle_rail.spice

* ---------------------------------------------------------------- supply and inputs
* The supply ramps up in 0.1 us, so that the operating point is the
* unpowered circuit; en, the clock and the code follow it.
vsupply  supply    0         pwl(0 0 0.1u {vdd})
rsupply  supply    vdd       1
vshape   shape     0         pulse(0 1 10n 1n 1n 19n 40n)
bclock   clock_in  0         v = v(supply)*v(shape)
rclock   clock_in  clk       100
benable  enable_in 0         v = v(supply)
renable  enable_in en        100
vref     ref_in    0         {vref}
rref     ref_in    vref      100

* ---------------------------------------------------------------- code 16 and device
.include benches/code16.inc

* ---------------------------------------------------------------- start near regulation
* Start the isolation wells at vpump too: left to the operating point they
* float low and every p-well junction forward-biases.
.ic v(vrail)=2.40 v(vpump)=2.48 v(xdut.xpump.vwell)=2.48 v(xdut.xpump.vhigh)=2.48

* ---------------------------------------------------------------- photodiode load
* Photocurrent 50 uA, down to 5 uA at 2.2 us, back at 2.5 us. The first
* 1.8 us ramp the supply and settle the pump's own nodes; at slow_cold
* 1.2 us left the rail 4 mV short.
iphoto   load      0         pwl(0 50u 2.2u 50u 2.201u 5u 2.5u 5u 2.501u 50u)
.include benches/photodiode.inc

* ---------------------------------------------------------------- analysis
.tran 50p 3.2u 0 250p
.save v(vrail) v(vpump)

.control
run
meas tran vout_v     avg v(vrail) from=1.8u to=2.2u
meas tran light_max  max v(vrail) from=2.2u to=2.5u
meas tran dark_min   min v(vrail) from=2.5u to=3.2u
meas tran vend       avg v(vrail) from=2.8u to=3.2u
let rise_mv     = 1e3*(light_max - vout_v)
let dip_mv      = 1e3*(vout_v - dark_min)
let recovery_mv = 1e3*(vend - vout_v)
echo "rise_mv = $&rise_mv"
echo "dip_mv = $&dip_mv"
echo "recovery_mv = $&recovery_mv"
.endc
.end
