bugle_rail whole circuit: loop sign with the output started below its setpoint
* ============================================================================
* polarity_below.sp -- loop sign, output started 100 mV below 2.40 V
* ============================================================================

.option method=gear reltol=1e-4 vntol=1e-7 abstol=1e-13 gmin=1e-13 trtol=7 rshunt=1e12
.include spice/bugle_rail.spice
.include benches/polarity.inc

* ---------------------------------------------------------------- start below the setpoint
* vfb starts 33 mV below vref, past the comparator's kick; the isolation
* wells start at vpump, as in the step bench. At slow_cold the operating
* point with the output forced to 2.25 V does not solve.
.ic v(vrail)=2.30 v(vpump)=2.38 v(xdut.xpump.vwell)=2.38 v(xdut.xpump.vhigh)=2.38

* ---------------------------------------------------------------- photodiode load
iphoto   load      0         dc 50u
.include benches/photodiode.inc

.control
set filetype = binary
run
write polarity_below.raw
.endc
.end
