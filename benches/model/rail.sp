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

* ---------------------------------------------------------------- trim code 16
btrim4   trim4_in  0         v = v(supply)
vtrim3   trim3_in  0         0
vtrim2   trim2_in  0         0
vtrim1   trim1_in  0         0
vtrim0   trim0_in  0         0
rtrim4   trim4_in  trim4     100
rtrim3   trim3_in  trim3     100
rtrim2   trim2_in  trim2     100
rtrim1   trim1_in  trim1     100
rtrim0   trim0_in  trim0     100

* ---------------------------------------------------------------- device under test
xdut vdd 0 clk en vref trim4 trim3 trim2 trim1 trim0 vrail vpump pump_req bugle_rail

* ---------------------------------------------------------------- photodiode load
* Light on from power-up.
iphoto   load      0         dc 50u
.include "${root}/benches/photodiode.inc"

* ---------------------------------------------------------------- analysis
.tran 50p ${stop} 0 250p
.save v(vrail)
.end
