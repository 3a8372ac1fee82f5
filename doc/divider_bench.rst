================================
Divider block bench: ratio and AC
================================

1 Design
========

The divider is an rppd string of about 860 kOhm (2.8 uA at 2.4 V) from vrail to vss with 32 taps
near one third, a 32-to-1 transmission-gate tree to vfb, 3 pF on vfb to vss and
1.63 pF from vrail to vfb. The compensation capacitor matches the resistive
ratio at code 16, so vfb follows vrail with no pole of its own inside the loop.

2 Bench
=======

``benches/divider.sp`` drives vrail from a source (2.4 V, 1 V AC),
loads vfb with 10 fF for the comparator's input pair, finds the setpoint
0.8 V x 2.4 V / v(vfb) at seven codes from operating points and sweeps the AC
ratio v(vfb)/v(vrail) from 1 kHz to 100 MHz at code 16.

3 Results
=========

The bench is part of the sign-off configuration, where its own rows hold the
setpoint at code 16 to 2.395 to 2.405 V, each step beside code 16 to 8 to
12 mV and the span from code 0 to code 31 to at least 300 mV. The table below
gives the setpoint at each code and the AC ratio, from ``signoff sim
signoff/bugle_rail.toml divider --corner CORNER`` run on 2026-12-25 at the
three corners (schematic).

=================  ========  =========  ========
Figure             tt        slow_cold  fast_hot
=================  ========  =========  ========
Setpoint, code 0   2.2488 V  2.2492 V   2.2480 V
Setpoint, code 15  2.3900 V  2.3901 V   2.3898 V
Setpoint, code 16  2.4001 V  2.4002 V   2.3999 V
Setpoint, code 17  2.4102 V  2.4103 V   2.4101 V
Setpoint, code 31  2.5616 V  2.5613 V   2.5621 V
Step, code 15-16   10.06 mV  10.02 mV   10.11 mV
Step, code 16-17   10.13 mV  10.11 mV   10.17 mV
Span, code 0-31    312.8 mV  312.0 mV   314.1 mV
Ratio at 1 kHz     0.33330   0.33331    0.33317
Ratio at 1 MHz     0.33470   0.33291    0.33185
Ratio at 10 MHz    0.33786   0.33765    0.33423
Lowest ratio       0.33330   0.33289    0.33185
Highest ratio      0.35157   0.35164    0.35014
=================  ========  =========  ========

The ratio stays within 1.4% of its DC value up to 10 MHz at every corner, so
the divider adds no pole below 10 MHz. The highest ratio is reached near
100 MHz, where the 10% excess of the compensation capacitor shows; a fast edge
on vrail reaches vfb slightly larger, never late.
