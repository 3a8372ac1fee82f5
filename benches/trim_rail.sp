trim rail: whole circuit for the trim search and the crossing runs
* ============================================================================
* trim_rail.sp -- whole rail at a set trim code, for benches/trim.py
* ============================================================================
* benches/trim.py fills in the dollar fields (Python string.Template).
* The header carries the simulator options of signoff/bugle_rail.toml.

.include "${header}"
.include "${netlist}"
.include "${root}/spice/bugle_rail.spice"
.temp ${temperature}

* ---------------------------------------------------------------- start near the set point
* The filter's capacitors start charged, so the rail settles in about a microsecond
* after the supply's ramp. Leave the well supply to the ramp: held at vpump with the
* supply at 0, one mismatch sample stopped at its first time step.
.ic v(vrail)=${vrail_start} v(vpump)=${vpump_start}

* ---------------------------------------------------------------- supply
vsupply     supply    0          ${supply}
rsupply     supply    vdd        1

* ---------------------------------------------------------------- clock, enable, reference
* Logic high follows the supply, as the chip's own logic does: vclock_step adds the
* supply step to the clock's high level from the step on.
vclock      clock_in  clock_low  pulse(0 ${clock_high} 10n 1n 1n 19n 40n)
vclock_step clock_low 0          ${clock_step}
rclock      clock_in  clk        100
venable     enable_in 0          ${enable}
renable     enable_in en         100
vref        ref_in    0          {vref}
rref        ref_in    vref       100

* ---------------------------------------------------------------- trim code
* The search alters these sources' pwl between its steps, with 1 ns edges.
vtrim4      trim4_in  0          ${trim4}
vtrim3      trim3_in  0          ${trim3}
vtrim2      trim2_in  0          ${trim2}
vtrim1      trim1_in  0          ${trim1}
vtrim0      trim0_in  0          ${trim0}
rtrim4      trim4_in  trim4      100
rtrim3      trim3_in  trim3      100
rtrim2      trim2_in  trim2      100
rtrim1      trim1_in  trim1      100
rtrim0      trim0_in  trim0      100

* ---------------------------------------------------------------- device under test
xdut vdd 0 clk en vref trim4 trim3 trim2 trim1 trim0 vrail vpump pump_req bugle_rail

* ---------------------------------------------------------------- photodiode load
* The sink falls linearly to zero below 0.3 V, as a biased photodiode does.
cload       vrail     0          0.5p
vload       vrail     load       0
bload       load      0          i = 50u*min(1, max(v(load), 0)/0.3)

* ---------------------------------------------------------------- analysis
.tran 50p ${stop} 0 ${max_step}
.save v(vrail) v(supply)
.end
