bugle_rail whole circuit: light on the photodiode from power-up, enable late
* ============================================================================
* light_start.sp -- photocurrent from power-up, en held low, then enable
* ============================================================================

.option method=gear reltol=1e-4 vntol=1e-7 abstol=1e-13 gmin=1e-13 trtol=7 rshunt=1e12
.include spice/bugle_rail.spice

* ---------------------------------------------------------------- supply and inputs
vsupply  supply    0         pwl(0 0 0.1u {vdd})
rsupply  supply    vdd       1
vshape   shape     0         pulse(0 1 10n 1n 1n 19n 40n)
bclock   clock_in  0         v = v(supply)*v(shape)
rclock   clock_in  clk       100
venable  enable    0         pwl(0 0 0.5u 0 0.501u 1)
benable  enable_in 0         v = v(supply)*v(enable)
renable  enable_in en        100
vref     ref_in    0         {vref}
rref     ref_in    vref      100

* ---------------------------------------------------------------- code 16 and device
.include benches/code16.inc

* ---------------------------------------------------------------- photodiode load
* Light on from power-up: the pin has 0.4 us at full supply before enable.
iphoto   load      0         dc 50u
.include benches/photodiode.inc

* ---------------------------------------------------------------- analysis
.tran 50p 0.8u 0 250p
.include benches/probes.inc
.save v(vdd) v(en) v(vrail) v(vpump) v(pump_req) i(vsupply) i(vload)

.control
set filetype = binary
run
rusage time accept rejected
write light_start.raw
.endc
.end
