=========================================
Clock driver past the 1.32 V device limit
=========================================

1 Failure
=========

In the whole-rail bench the worst sg13_lv terminal pair was 1.75 V at tt,
1.65 V at slow_cold and 1.94 V at fast_hot (``signoff sim
signoff/bugle_rail.toml rail --corner CORNER``, schematic, 2026-12-24). The
device that set it was each time one of the clock driver's sense-delay
inverters (xm98, xm110, xm130: drain to source, 0.15 um by 1 um NMOS), and the
delay line and the enable hold device (1.4 um and 8 um long) came next. A run
at ff, 1.32 V and -40 C outside CI gave 1.93 V on the same device.

2 Cause
=======

A long device leaves its channel charge on a light node when it turns off,
and its large gate-drain capacitance kicks that node past the rail when its
input moves. The first cut used long channels for every delay, and stacked
gates whose released middle nodes were kicked below ground.

3 Attempts
==========

Attempt 1 is the committed first cut: unmet, figures above.

Attempt 2, a rework on the clock driver's block bench, put the logic on a
local supply about 80 mV below vdd, made every delay a minimum inverter into
a MIM capacitor and every gate a pass gate driven from full inverters. It
reached 1.22 V at tt and 1.34 V at fast_hot on that bench, with the bottom-plate
drivers' own pairs still at the supply. In the whole rail, its operating point
did not converge at slow_cold or at fast_hot, with a 1e12 or a 1e10 ohm node
shunt, so it was not taken in.

Attempt 3 is the committed driver. Its logic runs from vlogic (2.6 kOhm of
rppd from vdd, 5.6 pF of MIM and a 100 kOhm bleeder, which holds vlogic
33 mV below vdd before the clock runs) and uses static gates only, without
a latch: the comparator's decision holds from shortly after one clock edge
to the next, so each branch's window is the clock and its 2 ns delayed copy
gated by pump_req and en. Every delay is an inverter into a MIM, and every
node between stacked devices carries a 25 fF MIM, which keeps the released
nodes from being kicked below ground. The stages that see vdd, a pin or a
phase are sg13_hv devices in phase_driver: the level shifters of clk and en,
the pre-drivers, the bottom-plate stages and the phase sense NMOS. The
driver has 102 PSP devices in place of 145. The whole rail's operating
point with vdd up did not converge with it either
(Whole-rail operating point does not solve), so the rail and idle benches ramp their
supply before enable.


The clock driver's block bench (benches/blocks/clk_driver.toml: both cells
into 9.9 pF per phase, pump_req toggling 1.5 ns after every third clock edge,
5 ps steps) gave the figures in the table below (``signoff sim
benches/blocks/clk_driver.toml clk_driver_tb``, 2026-12-25). The gap is the
shortest time between the 50% points of the two phases of a branch, the start
the longest time from a clock edge to the first phase's 50% point.

=================  =======  ========  ============  ============  =======  ===============
Corner             Gap      Start     sg13_lv pair  sg13_hv pair  vlogic   Run folder
=================  =======  ========  ============  ============  =======  ===============
tt                 2.06 ns  9.06 ns   1.185 V       1.266 V       1.058 V  blk13_tt
slow_cold          3.44 ns  11.97 ns  1.127 V       1.266 V       1.011 V  blk12_slow_cold
fast_hot           1.05 ns  6.04 ns   1.306 V       1.377 V       1.170 V  blk12_fast_hot
ff, 1.32 V, -40 C  1.11 ns  4.67 ns   1.306 V       1.393 V       1.185 V  blk13_ffm40
=================  =======  ========  ============  ============  =======  ===============

The sg13_lv figure is set by the clock level shifter's pull-up (xphase.xmc5,
gate to source) at the first clock edge, when vlogic has only the bleeder's
drop. vlogic is the mean from 60 to 300 ns; its drop of 0.13 to 0.15 V at
tt and fast_hot comes from the bench's firing rate of one half in two, and
is smaller in the rail. No branch fired in a half with pump_req low.

In the whole rail the clock driver's worst sg13_lv pair is 1.163 V at tt,
1.121 V at slow_cold and 1.278 V at fast_hot (pump_req to the bulk of the
request gate), and 1.298 V at ff, 1.32 V and -40 C (a stacked node of the b2
phase gate), and the sg13_lv rows are now set by other blocks (see the bench
cost record, section 5). The rework costs elsewhere. The start is longer than
the first cut's 3.7 ns at slow_cold on the same load, because the sg13_hv
stages are slower, and the sg13_hv gates and the bleeder draw 60 to 70 uA more
from the supply at 50 uA of load. The table below compares the rail bench of
the first cut with the rework (reltol 1e-4 for the first cut, 1e-3 for the
rework; same runs as the bench cost record).

==============  =============  ==========  ===================  ================
Figure          tt, first cut  tt, rework  fast_hot, first cut  fast_hot, rework
==============  =============  ==========  ===================  ================
efficiency      48.2 %         37.1 %      43.5 %               32.8 %
supply current  207.9 uA       269.5 uA    209.4 uA             277.5 uA
ripple          14.5 mV        18.0 mV     16.1 mV              16.0 mV
settling        2.12 us        2.19 us     1.69 us              1.72 us
vout            2.3988 V       2.3983 V    2.3995 V             2.4003 V
==============  =============  ==========  ===================  ================

At slow_cold the rework reads 38.4 % efficiency, 18.5 mV of ripple and
2.75 us of settling; the first cut was not rerun there.


4 Stack nodes at the high supply
================================

The rail bench at tt with the supply at 1.32 V (``signoff sim
signoff/bugle_rail.toml rail --corner tt --at vdd=1.32``, the supply sweep
of 2026-12-26 on commit 835efb0) read 1.3224 V across xclk.xm61, drain to
source, against 1.32 V; the sign-off corners read at most 1.3117 V
(fast_hot). xm61 is the upper NMOS of the b2 phase gate. With b_go and
b1_low low, both devices of the stack are off and their middle node
b2_stack is left where the falling gates pushed it: -28 mV, held between
edges, while the gate's output sits at vlogic, 1.294 V. Every stack node of
the phase and window gates sat 17 to 30 mV below ground at that supply, and
26 mV below at fast_hot, each loaded by a 25 fF MIM.

Attempt 1 (commit 5daa570, reverted) put 50 fF on each of those eight
nodes. The table below gives the rail bench with it (``signoff sim``,
2026-12-26, four runs at once) beside the sign-off run of CI on 835efb0 and
the supply sweep.

=====================  =================  =================  =================  =================
Figure                 tt, 1.32 V         tt                 slow_cold          fast_hot
=====================  =================  =================  =================  =================
sg13_lv pair           1.3224 / 1.3130 V  1.2036 / 1.1985 V  1.1564 / 1.1543 V  1.3117 / 1.3070 V
ripple                 7.71 / 7.96 mV     4.45 / 4.69 mV     3.90 / 4.24 mV     6.17 / 7.59 mV
efficiency             37.69 / 37.57 %    39.09 / 38.96 %    39.40 / 38.86 %    34.30 / 34.95 %
=====================  =================  =================  =================  =================

The clock driver then set no sg13_lv figure at these points; the divider's
tap select did, 1.3130 V at tt and 1.32 V. But in the sign-off run of CI on
a clean clone of 5daa570 (2026-12-26) the rail bench at slow_cold stopped
at 3.41 us and the step bench at slow_cold at 1.57 us, each with timestep
too small at the first stage's isolation-box diode (failure note Loose
tolerances stall at the isolation-box diode), where the ``signoff sim`` run
above had run through. The change was reverted, and the miss at tt and
1.32 V is on the pending list. A next attempt should keep the stack nodes
from being released: order each stack so that the device whose gate falls
last sits next to ground, or hold the node with a keeper to ground.
