trim rail: whole circuit for the trim search and the crossing runs
* ============================================================================
* trim_rail.sp -- whole rail under rail_ctrl, for benches/trim.py
* ============================================================================
* benches/trim.py fills in the dollar fields (Python string.Template).
* The header carries the simulator options of signoff/bugle_rail.toml.

.include "${header}"
.include "${netlist}"
.include "${root}/spice/bugle_rail.spice"
.temp ${temperature}

* ---------------------------------------------------------------- start
* The search starts with the filter's capacitors charged, and settles in about
* a microsecond after the supply's ramp. Leave the well supply to the ramp:
* held at vpump with the supply at 0, one mismatch sample stopped at its first
* time step. Each crossing run starts from every node of the circuit as the
* search left it.
${start}

* ---------------------------------------------------------------- supply
vsupply     supply    0          ${supply}
rsupply     supply    vdd        1

* ---------------------------------------------------------------- clock and reference
* Logic high follows the supply, as the chip's own logic does: vclock_step adds the
* supply step to the clock's high level from the step on.
vclock      clock_in  clock_low  pulse(0 ${clock_high} 10n 1n 1n 19n 40n)
vclock_step clock_low 0          ${clock_step}
rclock      clock_in  clk        100
vref        ref_in    0          {vref}
rref        ref_in    vref       100

* ---------------------------------------------------------------- control
* en_in is tied high. d_cosim starts every input of the logic at 0, so rst_n
* starts high to give its fall an edge; rail_ctrl reloads the store and
* raises en about 0.17 us in. The search alters the serial load's pwl to
* shift each code in, with 1 ns edges on the falling clock edges.
vreset      reset_level  0       pwl(0 1 2n 1 3n 0 5n 0 6n 1)
venable     enable_level 0       1
vload_level load_level   0       pwl(0 0 1 0)
vdata_level data_level   0       pwl(0 0 1 0)
vstore4     store4_level 0       ${store4}
vstore3     store3_level 0       ${store3}
vstore2     store2_level 0       ${store2}
vstore1     store1_level 0       ${store1}
vstore0     store0_level 0       ${store0}
vvalid      valid_level  0       ${valid}
.include "${control}"

* ---------------------------------------------------------------- device under test
xdut vdd 0 clk en vref trim4 trim3 trim2 trim1 trim0 vrail vpump pump_req bugle_rail

* ---------------------------------------------------------------- photodiode load
iphoto      load      0          dc 50u
.include "${root}/benches/photodiode.inc"

* ---------------------------------------------------------------- analysis
.tran 50p ${stop} 0 ${max_step}
.save v(vrail) v(supply) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.end
