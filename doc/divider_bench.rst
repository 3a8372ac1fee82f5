======================================
Divider block bench: ratio, AC, step
======================================

1 Design
========

The divider is an rppd string of about 860 kOhm (2.8 uA at 2.4 V) from vrail
to vss: a 554 kOhm top arm in four units, 31 tap steps of 1.2 kOhm and a
269 kOhm bottom arm in two units. A 32-to-1 tree of single PMOS switches
(62 devices) passes the selected tap to vfb; every tap sits at 0.75 to
0.85 V, where an NMOS would not conduct. The switches' wells and the sg13_hv
code inverters run from vcode, 10 kOhm and 2 pF from vdd with a 1 MOhm
bleeder, which keeps vdd's spikes past the supply off the sg13_lv switches;
each code node carries a 100 fF MIM. A MIM across each resistor unit and
one across the tap string hold each tap's ratio at high frequency, so that a
code change settles with a short time constant. vfb carries 0.45 pF to vss,
0.15 pF from vrail and 0.12 pF from the pump lead, about 0.75 pF in all to
hold the comparator's kick.

The pump lead is a node held at vrail through 40 kOhm of rppd and driven from
vpump through 1.95 pF. It follows vpump within about 0.1 us, so the
comparator sees each packet as it lands on the reservoir, 240 ns before the
filter passes it to vrail, while the mean still comes from vrail.

The table below gives the ports.

=======  =========  =============================================
Port     Direction  Function
=======  =========  =============================================
vdd      supply     Code supply vcode: code inverters, tap-select wells
vss      supply     Ground
vpump    input      Pump output before the filter, for the pump lead
vrail    input      Rail, divided to vfb
trim4-0  input      Code, 16 nominal; 0 takes the highest tap
vfb      output     Divided rail into the comparator
=======  =========  =============================================

2 Bench
=======

``benches/divider.sp`` drives vrail (2.4 V) and vpump (2.48 V) from sources
and loads vfb with 40 fF for the comparator's input pair. It finds the
setpoint 0.8 V x 2.4 V / v(vfb) at ten codes from operating points. It sweeps
the AC ratio v(vfb) from 1 kHz to 100 MHz at codes 0, 16 and 31 with vrail
and vpump driven together, as the loop sees them below the filter's pole,
and the pump lead alone from vpump with vrail held. A transient with vrail
held then steps trim3 up at 0.5 us from codes 0, 16 and 23, and prints the
time constant of vfb's relaxation to the new tap (the time constant with
which the loop's rail follows a code step) and, for 16 to 24, the rail's
residual 1.5 us after the step, scaled to the setpoint step.

3 Results
=========

The bench is part of the sign-off configuration, where its own rows hold the
setpoint at code 16 to 2.395 to 2.405 V, each step beside code 16 to 8 to
12 mV and the span from code 0 to code 31 to at least 300 mV. The table below
gives its figures from ``signoff sim signoff/bugle_rail.toml divider --corner
CORNER`` run on 2026-12-25 at the three corners (schematic). Low and high are
the lowest and highest AC ratio over the sweep, relative to 1 kHz.

===========================  ============  ============  ============
Figure                       tt            slow_cold     fast_hot
===========================  ============  ============  ============
Setpoint, code 0             2.2488 V      2.2493 V      2.2480 V
Setpoint, code 15            2.3900 V      2.3901 V      2.3898 V
Setpoint, code 16            2.4001 V      2.4002 V      2.3999 V
Setpoint, code 17            2.4102 V      2.4103 V      2.4100 V
Setpoint, code 31            2.5616 V      2.5613 V      2.5621 V
Step, code 15-16             10.05 mV      10.02 mV      10.11 mV
Step, code 16-17             10.14 mV      10.11 mV      10.16 mV
Span, code 0-31              312.8 mV      312.0 mV      314.1 mV
Ratio, code 16, 1 kHz        0.33330       0.33330       0.33318
Ratio, code 16, 1 MHz        0.33457       0.32830       0.32964
Ratio, code 16, 10 MHz       0.33097       0.32380       0.32347
Code 16, low and high        0.993, 1.004  0.969, 1.000  0.971, 1.000
Code 0, low and high         0.948, 1.000  0.925, 1.000  0.928, 1.000
Code 31, low and high        1.000, 1.090  1.000, 1.079  1.000, 1.079
Lead alone, 1 MHz            0.041         0.041         0.031
Lead alone, 10 MHz           0.115         0.119         0.108
Step time constant, 0-8      0.156 us      0.157 us      0.128 us
Step time constant, 16-24    0.155 us      0.159 us      0.125 us
Step time constant, 23-31    0.156 us      0.162 us      0.125 us
Residual 1.5 us after 16-24  0.09 mV       0.10 mV       0.02 mV
===========================  ============  ============  ============

At code 16 the ratio stays within 3.1% of its DC value up to 100 MHz at every
corner, so the divider adds no pole to the loop there. At codes 0 and 31 the
fixed capacitors on vfb pull the ratio above about 1 MHz toward a third,
7.5% low at code 0 and 9% high at code 31. That doublet has the step's time
constant of 0.13 to 0.16 us, so a code step or enable at those codes leaves a
tail that is gone within about 1 us. A code step settles to 0.1 mV within
1.5 us, well inside a trim search step.

The bench was run again at the three corners on 2026-12-25 after the code
inverters moved to vcode (``signoff sim signoff/bugle_rail.toml divider``,
schematic). It met every row, and each figure agrees with the table within
0.1 mV for the setpoints, 0.01 mV for the steps, 0.001 for the ratios and
0.001 us for the time constants.
