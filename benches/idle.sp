bugle_rail whole circuit under rail_ctrl: regulation with no load
* ============================================================================
* idle.sp -- no load, steady regulation from a transient, 7 us
* ============================================================================

.option method=gear reltol=1e-4 vntol=1e-7 abstol=1e-13 gmin=1e-13 trtol=7 rshunt=1e12
.include spice/bugle_rail.spice

* ---------------------------------------------------------------- supply and inputs
* The supply ramps up in 0.1 us: the pump's floating nodes then start from a
* defined state, and the operating point is the trivial one.
vsupply  supply    0         pwl(0 0 0.1u {vdd})
rsupply  supply    vdd       1
vshape   shape     0         pulse(0 1 10n 1n 1n 19n 40n)
bclock   clock_in  0         v = v(supply)*v(shape)
rclock   clock_in  clk       100
vref     ref_in    0         {vref}
rref     ref_in    vref      100

* ---------------------------------------------------------------- control
* d_cosim starts every input of the logic at 0, so rst_n starts high to give
* its fall an edge.
vreset   reset_level  0      pwl(0 1 20n 1 21n 0 0.1u 0 0.101u 1)
venable  enable_level 0      1
.include benches/control_fixed.inc
.include benches/control.inc

* ---------------------------------------------------------------- device under test
xdut vdd 0 clk en vref trim4 trim3 trim2 trim1 trim0 vrail vpump pump_req bugle_rail

* ---------------------------------------------------------------- photodiode capacitance
* Start the filter near regulation so that the window is steady, not start-up.
cload    vrail     0         0.5p
.ic v(vpump)=2.41 v(vrail)=2.40

* ---------------------------------------------------------------- analysis
.tran 50p 7u 0 250p
.include benches/probes.inc
.save v(vdd) v(clk) v(en) v(trim4) v(trim0) v(vrail) v(vpump) v(pump_req) i(vsupply)

.control
set filetype = binary
run
rusage time accept rejected
write idle.raw
.endc
.end
