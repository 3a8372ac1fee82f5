bugle_rail whole circuit: loop sign with the output started above its setpoint
* ============================================================================
* polarity_above.sp -- loop sign, output started 50 mV above 2.40 V
* ============================================================================

.option method=gear reltol=1e-4 vntol=1e-7 abstol=1e-13 gmin=1e-13 trtol=7 rshunt=1e12
.include spice/bugle_rail.spice
.include benches/polarity.inc

* ---------------------------------------------------------------- start above the setpoint
* vfb starts 17 mV above vref; with no load the output stays there. The
* isolation wells start at vpump, as in the step bench. At slow_cold the
* operating point with the output forced to 2.50 V does not solve.
.ic v(vrail)=2.45 v(vpump)=2.53 v(xdut.xpump.vwell)=2.53 v(xdut.xpump.vhigh)=2.53

* ---------------------------------------------------------------- photodiode load
* No light.
iphoto   load      0         dc 0
.include benches/photodiode.inc

.control
set filetype = binary
run
write polarity_above.raw
.endc
.end
