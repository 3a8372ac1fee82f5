================================================
Light before enable pulls the pin below ground
================================================

1 Failure
=========

With light on the photodiode from power-up, the photocurrent pulled vrail
and vpump below ground until the photodiode's own junction conducted, and
the divider's tap select then read past the sg13_lv rating. The light_start
bench (0.1 us supply ramp, en held low until 0.5 us, photodiode of 50 uA,
0.5 pF and a junction of is=1e-15 with its anode at ground) read 1.4076 V at
tt, across drain and bulk of xdiv.xlo.x0.x0.x0.xp, with the pin held at
-0.622 V before enable. The startup bench with the same load read 1.4064 V
at tt on the same device (``signoff sim signoff/bugle_rail.toml BENCH
--corner tt``, extracted pump core, circuit of commit d98750d, 2026-12-27).

2 Cause
=======

Nothing in the rail sourced current into the pin while the pump rested or
had not yet lifted it, so the photocurrent took it to the junction's forward
voltage below ground. The tap-select PMOS have their wells on vcode, 13 mV
below vdd, and half of their gates at a code pin or at vcode, so a tap a
third of the way down to that negative pin puts them past 1.32 V. The
benches did not show it: their sink fell linearly to zero below 0.3 V and
so stopped drawing at ground.

3 Attempts
==========

The table below gives the light_start bench for each attempt (``signoff
sim``, extracted pump core, 2026-12-27). Each figure is the worst sg13_lv
pair over the run, then the pin's mean over the last 0.1 us before enable.

================================  =================  =================  =================
Attempt                           tt                 slow_cold          fast_hot
================================  =================  =================  =================
none                              1.4076 V, -0.622   -                  -
1: sg13_hv NMOS of 40 um from     1.1995 V, -0.008   1.1602 V, -0.009   1.3291 V, -0.006
vrail to vss, gate at not en
2: sg13_hv NMOS of 40 um from     1.1992 V, 0.373    1.1588 V, 0.259    1.3115 V, 0.552
vdd to vrail, gate and drain at
vdd (precharge diode)
================================  =================  =================  =================

Attempt 1 held the pin 6 to 9 mV below ground with the photocurrent flowing
from vss. At fast_hot that is already too far: the off switch of xtop has
its gate at trim4, at 1.32 V, and its source at a tap 2 mV below ground
(1.3291 V, xdiv.xtop.x0.xp, gate to source, at 0.100 us). It would also
have discharged the charged rail through the clamp at every disable.

4 Fix
=====

Attempt 2 is the fix, the cell precharge. It sources the photocurrent from
vdd and rests the pin one threshold below vdd, at 0.26 to 0.55 V. Once the
pump lifts the pin above vdd the diode's lower terminal is vdd, so it is off
without any drive and leaks nothing that the rows see. Every whole-rail
bench now loads the pin with the photodiode of section 1 (benches/
photodiode.inc), and the light_start bench with its own rows
stress_lv_light_start, stress_hv_light_start and well_forward_light_start
judges the case at every corner in CI.

5 Limit
=======

The supply must ramp in 0.1 us or more. A copy of the light_start bench
with a 10 ns ramp read 1.4171 V at fast_hot (xdiv.xtop.x0.xp, gate to
source, at 0.010 us), since the code pins reach 1.32 V before any device can
lift a pin of 160 pF from -0.53 V, and 1.1627 V at slow_cold.
