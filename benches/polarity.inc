* ============================================================================
* polarity.inc -- loop-sign benches: sources, code 16, analysis
* ============================================================================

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

* ---------------------------------------------------------------- analysis
.tran 50p 0.5u 0 250p
.save v(vdd) v(vrail) v(vpump) v(pump_req) v(xdut.a2) v(xdut.b2)
