model bench: whole rail from enable until settled
* ============================================================================
* rail.sp -- whole rail, enable step at code 16, for model/bench.py
* ============================================================================
* model/bench.py fills in the dollar fields (Python string.Template) and
* runs the transient in steps, stopping once the settling time is known.
* The circuit is the rail bench's, with the header's simulator options.

.include "${header}"
.include "${netlist}"
.include "${root}/spice/bugle_rail.spice"

* ---------------------------------------------------------------- supply and inputs
vsupply  supply    0         pwl(0 0 0.1u {vdd})
rsupply  supply    vdd       1
vshape   shape     0         pulse(0 1 10n 1n 1n 19n 40n)
bclock   clock_in  0         v = v(supply)*v(shape)
rclock   clock_in  clk       100
venable  enable_in 0         pwl(0 0 0.3u 0 0.301u {vdd})
renable  enable_in en        100
vref     ref_in    0         {vref}
rref     ref_in    vref      100

* ---------------------------------------------------------------- code 16 and device
.include "${root}/benches/code16.inc"

* ---------------------------------------------------------------- photodiode load
* Light on from power-up.
iphoto   load      0         dc 50u
.include "${root}/benches/photodiode.inc"

* ---------------------------------------------------------------- analysis
.tran 50p ${stop} 0 250p
.save v(vrail)
.end
