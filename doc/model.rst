==========================================
Real-number model of the rail and its fit
==========================================

1 Design
========

``model/bugle_rail_model.sv`` is a real-number SystemVerilog model of the
whole rail for Icarus Verilog (``iverilog -g2012``). It advances in fixed
steps of 0.25 ns and reads as its equations:

- Each clock edge starts a half period. The comparator samples
  vfb = vrail x ratio(trim) at the edge against vref + OFFSET (plus or minus
  half the hysteresis, by its last decision) and shows the decision on
  pump_req DECISION_DELAY later.
- The branch of that half (A after a rising edge, B after a falling one)
  transfers from PHASE_DELAY after the edge for TRANSFER_WIDTH if pump_req
  and en were high as its window opened. A transferring branch is a source
  of vdd (1 + g1 + g2 + g3) behind the three stage resistances, scaled by the
  transfer share of the half, so that both branches firing every half give
  the pump's continuous characteristic. Each step charges vpump with the
  exact exponential of that source and the reservoir.
- The pi filter, the photodiode's 50 uA of photocurrent, drawn from power-up
  whatever the pin's level, its 0.5 pF, the divider's string current and
  the precharge diode from vdd (PRECHARGE_RESISTANCE from vdd less
  PRECHARGE_DROP, conducting only toward the pin) are integrated between
  steps. The photodiode's own junction is left out: the precharge diode
  keeps the pin above ground once the supply is up. The diode's two values
  are not fitted; they give the pin's rest of 0.37 V before enable in the
  light_start bench at tt.
- ratio(code) = DIVIDER_RATIO - DIVIDER_STEP (code - 16).
- The supply current (internal, not a port) is three times the pumped
  current, plus the bottom plates' charge per transfer and a fixed 15 uA.

The table below gives the ports. The module has exactly these, so that the
logic bench can instantiate it.

=========  =========  ===========  ===========================================
Port       Direction  Type         Function
=========  =========  ===========  ===========================================
vdd        input      real         Supply, volts
clk        input      logic        25 MHz clock
en         input      logic        Enables the pump; low holds both branches
trim[4:0]  input      logic        Divider code, 16 nominal
vrail      output     real         Rail at the pin, volts
vpump      output     real         Pump output before the filter, volts
pump_req   output     logic        Comparator's decision: high while the rail
                                   is below its setpoint
=========  =========  ===========  ===========================================

Every fitted value is a module parameter whose default is the tt fit of
section 3. ``+params=FILE`` overrides any of them from a file of
``NAME value`` lines, read in an initial block; an unknown name or an
unreadable line stops the run. ``model/rail_tb.sv`` drives the model as the
rail bench drives the transistors: supply ramp in 0.1 us, enable at 0.3 us,
code 16, with plusargs for supply, ramp, enable, code and stop time.
``model/startup_tb.sv`` drives it as the startup bench does, through
rail_ctrl (``logic/rail_ctrl.sv``): supply ramp from 0 in 1 us, en_in tied
high, the store at code 16 marked valid, and rst_n low until the ramp's
end, so that rail_ctrl raises the model's en 0.171 us after the ramp.

2 Fit
=====

``model/bench.py`` runs four block decks of ``benches/model/`` at the corner
through the configuration's header and cell netlist, and ``model/fit.py``
turns their waveforms into parameters. A deck that stops, a figure that is
not printed or not finite, and a fit outside its plausible range end the
bench with a non-zero exit. The table below lists the decks.

==============  ==========================================  ============================================
Deck            Circuit and stimulus                        Parameters
==============  ==========================================  ============================================
pump.sp         clk_driver, phase_driver and pump_core,     Per stage: gain and resistance from the
                supply, en and pump_req up in 50 ns,        stage nodes' mean peaks and the output
                vpump held by a source at 0.8, 1.2, 1.6,    against the current (least-squares lines);
                2.0 and 2.3 vdd, 0.3 us each (the first     bottom-plate ratio from the load-free charge
                0.5 us), 1.7 us at reltol 1e-4, largest     that each phase pushes per period over
                step 250 ps                                 8.9 pF x vdd; clock edge to transfer start,
                                                            transfer width, clock edge to comparator
                                                            clock
comparator.sp   Comparator with the divider's source        Decision delay (comparator clock to
                impedance and its load, 20 mV toggles for   pump_req, added to the clock driver's),
                0.2 us, then a sweep up and down through    offset (mean of both thresholds, read at the
                vref over 16 mV either side in 0.5 mV       settled tap) and hysteresis
                steps, 2.79 us, largest step 100 ps
divider.sp      Divider, vrail 2.4 V, operating points at   Ratio at code 16, its fall per code, string
                codes 0, 16 and 31                          resistance
filter.sp       Filter, one side at a time driven at        Series resistance, reservoir and output
                100 kHz with the other held                 capacitance
==============  ==========================================  ============================================

The pump's current is not linear in its output: below about 1.5 vdd it falls
short of the line through the upper levels, by a quarter at 0.8 vdd. One
line through all five levels holds over the whole start-up, at the cost of
a largest residual of 0.18 to 0.35 V at the lowest level, which the bench
prints as pump_fit_residual_mv (``doc/failures/model_early_settling.rst``).
The decks were run in this form for the figures of sections 3 and 4.

3 Model bench
=============

The command bench model of ``signoff/bugle_rail.toml`` fits the blocks,
runs the model in Icarus for 6.3 us under the rail bench's conditions, and
runs its own transient of the whole rail (the rail bench's circuit with
en and the code from bench sources, at the header's reltol 1e-4) in a
libngspice session that stops once the 2% settling time is
known with 0.6 us to spare. Both settling times come from
``measure/rail.py``'s settle_time against the mean of the run's tail (1 us
for the model, 0.4 us for the transistors), from enable. The figure
settle_error_us is the row model_agreement, at most 0.6 us. The bench also
runs the model under the startup bench's conditions for 7 us and prints
the time from the ramp's end to pump_en (startup_enable_us) and the 2%
settling time from the ramp's end against the mean of the last 1 us
(startup_settle_us); no row judges them.

The table below gives the fitted parameters from ``signoff sim
signoff/bugle_rail.toml model --corner CORNER`` of 2026-12-25 (extracted
pump core, other blocks schematic).

============================  =========  ==========  =========
Parameter                     tt         slow_cold   fast_hot
============================  =========  ==========  =========
Stage 1 gain                  1.165      1.050       1.138
Stage 2 gain                  0.905      0.919       0.911
Output stage gain             -0.051     -0.023      -0.096
Open-circuit output           3.622 V    3.358 V     3.897 V
Stage 1 resistance            2016 ohm   1752 ohm    1981 ohm
Stage 2 resistance            1475 ohm   1804 ohm    1834 ohm
Output stage resistance       2219 ohm   3323 ohm    2042 ohm
Largest residual of the line  0.177 V    0.352 V     0.239 V
Stage 1 bottom-plate ratio    0.144      0.142       0.165
Stage 2 bottom-plate ratio    0.166      0.200       0.178
Clock edge to transfer        8.74 ns    12.70 ns    5.70 ns
Transfer width                18.09 ns   15.94 ns    18.75 ns
Clock edge to pump_req        4.32 ns    5.57 ns     3.06 ns
Comparator offset at the tap  -1.00 mV   -0.75 mV    -1.50 mV
Comparator hysteresis         +0.19 mV   -0.31 mV    +0.19 mV
Divider ratio at code 16      0.33332    0.33331     0.33335
Divider ratio step per code   0.0014014  0.0013977   0.0014073
Divider string                850 kOhm   926 kOhm    774 kOhm
Filter series resistance      1482 ohm   1614 ohm    1350 ohm
Reservoir                     80.6 pF    72.5 pF     72.6 pF
Output capacitance            161.1 pF   145.1 pF    145.1 pF
============================  =========  ==========  =========

The split between the stages moves with the pump's start: with the supply
ramped from 0 inside the deck, the first level's stage peaks are still
rising, so the per-stage figures carry about 0.1 in gain and 500 ohm in
resistance of uncertainty, while their sums, which set the model's pump,
moved by 1% at tt against a deck that started from initial conditions.

The hysteresis is within the sweep's 0.5 mV step at every corner, so the
comparator shows none that the sweep can resolve. The offsets agree within
0.25 mV with the balance points of the comparator's block bench (-0.76,
-0.58 and -1.37 mV).

The table below gives the agreement from the same runs. CPU is user seconds
of the whole ``signoff sim`` run under ``/usr/bin/time``, and of its parts
as the bench prints them.

===============================  =========  ==========  =========
Figure                           tt         slow_cold   fast_hot
===============================  =========  ==========  =========
Model settling (settle_us)       2.073 us   2.784 us    1.640 us
Transistor settling              2.201 us   2.840 us    1.708 us
settle_error_us (limit 0.6 us)   0.128 us   0.056 us    0.068 us
Model output, mean of last 1 us  2.4039 V   2.3987 V    2.4049 V
Transistor output, last 0.4 us   2.3964 V   2.3944 V    2.3987 V
Transistor run stopped at        3.25 us    4.00 us     2.75 us
CPU, block decks                 182 s      186 s       184 s
CPU, Icarus                      0.3 s      0.3 s       0.3 s
CPU, whole-rail transient        227 s      294 s       181 s
CPU, whole run                   410 s      482 s       367 s
===============================  =========  ==========  =========

model_agreement is met at all three corners. The transistors' settling
times agree within 0.03 us with the rail bench's at reltol 1e-4 (2.22, 2.87
and 1.72 us in the sign-off run of the README). The model settles 0.06 to
0.13 us early at every corner: its pump still delivers a little more than
the transistors' below 1.5 vdd. The whole run takes 6.1 to 8.0 CPU-minutes;
the pump deck at reltol 1e-4 is about 130 s of each.


3.1 In the sign-off run
-----------------------

The tables above come from runs made before the clock driver's quiescent
fix, with the transient at reltol 1e-3. The table below gives the figures
that the bench printed in the sign-off run of CI on a clean clone of commit
daee6d1 (2026-12-25), with the transient at reltol 1e-4; the bench prints
the clock path's delays under the names given.

==============================  ===========  ===========  ===========
Figure                          tt           slow_cold    fast_hot
==============================  ===========  ===========  ===========
Stage 1 gain                    1.188        1.108        1.140
Stage 2 gain                    0.885        0.859        0.903
Output stage gain               -0.051       -0.021       -0.093
Stage 1 resistance              2010 ohm     1862 ohm     1918 ohm
Stage 2 resistance              1482 ohm     1600 ohm     1859 ohm
Output stage resistance         2212 ohm     3247 ohm     2074 ohm
Largest residual of the line    178 mV       281 mV       244 mV
Stage 1 bottom-plate ratio      0.145        0.141        0.167
Stage 2 bottom-plate ratio      0.166        0.201        0.178
phase_delay_ns                  6.56 ns      10.23 ns     4.12 ns
transfer_width_ns               17.88 ns     17.41 ns     18.48 ns
decision_delay_ns               2.84 ns      4.36 ns      1.82 ns
Comparator offset at the tap    -1.00 mV     -0.75 mV     -1.50 mV
Comparator hysteresis           +0.19 mV     -0.31 mV     +0.19 mV
Divider ratio at code 16        0.33332      0.33331      0.33335
Divider string                  850 kOhm     926 kOhm     774 kOhm
Filter series resistance        1482 ohm     1614 ohm     1350 ohm
Reservoir                       80.6 pF      72.5 pF      72.6 pF
Output capacitance              161.1 pF     145.1 pF     145.1 pF
Model settling (settle_us)      2.093 us     2.699 us     1.638 us
Transistor settling             2.204 us     2.829 us     1.711 us
settle_error_us (limit 0.6 us)  0.111 us     0.130 us     0.073 us
Model output                    2.4014 V     2.3993 V     2.4050 V
Transistor output               2.3974 V     2.3986 V     2.3993 V
Transistor run stopped at       3.25 us      3.75 us      2.75 us
CPU, block decks                175 s        184 s        193 s
CPU, Icarus                     0.3 s        0.3 s        0.2 s
CPU, whole-rail transient       420 s        558 s        339 s
==============================  ===========  ===========  ===========

model_agreement is met at all three corners in that run. In the sign-off
run of CI on a clean clone of commit 71a6c0a (2026-12-26), with the model's
start-up under rail_ctrl added to the bench, settle_error_us read 0.111,
0.130 and 0.075 us (fast_hot: model 1.636 us against 1.711 us), and the
bench printed the model's start-up from the ramp's end as 2.254, 2.879 and
1.795 us; its block decks took 171 to 179 s and its whole-rail transient
309 to 506 s of CPU.

3.2 With the start-up run
-------------------------

The table below gives the figures of ``signoff sim signoff/bugle_rail.toml
model --corner CORNER`` of 2026-12-25 with the bench's start-up run
(section 1), beside the startup bench's startup.settle_us from the sign-off
run of section 3.1. Their fits agree with that run's to the printed digits.
CPU is user seconds of the whole ``signoff sim`` run under
``/usr/bin/time``, and of its parts as the bench prints them.

=================================  ===========  ===========  ===========
Figure                             tt           slow_cold    fast_hot
=================================  ===========  ===========  ===========
Model settling (settle_us)         2.093 us     2.699 us     1.636 us
Transistor settling                2.204 us     2.829 us     1.711 us
settle_error_us (limit 0.6 us)     0.111 us     0.130 us     0.075 us
Model pump_en from the ramp's end  0.171 us     0.171 us     0.171 us
Model start-up, from the ramp      2.254 us     2.879 us     1.795 us
startup.settle_us, sign-off run    2.384 us     2.994 us     1.891 us
Model less transistors             -0.130 us    -0.115 us    -0.096 us
CPU, block decks                   186 s        182 s        184 s
CPU, Icarus, both runs             0.5 s        0.5 s        0.5 s
CPU, whole-rail transient          432 s        519 s        305 s
CPU, whole run                     619 s        702 s        490 s
=================================  ===========  ===========  ===========

model_agreement is met at all three corners, and the model's start-up
under the startup bench's conditions is within 0.13 us of the transistors'
at each. The startup bench, rerun on this design at the three corners,
gave the sign-off run's figures to the nanosecond
(``doc/failures/model_ramped_startup.rst``). The start-up run adds about
0.2 s of CPU.

4 Records
=========

4.1 Trim over mismatch
----------------------

``make model_trim`` fits the blocks at tt and over five fixed-seed mismatch
samples (``signoff sim benches/model/blocks.toml model_blocks --corner tt
--samples 5``), takes the sample sigma of the comparator offset and of the
divider ratio, draws 200 instances from normal laws with seed 20261225, and
runs the production trim on each in the model: the binary search of five
measurements at 1.2 V against 2.405 V, then the mean at 1.14 and 1.32 V at
the code found. Each measurement is a 4 us run from enable with the mean of
its last 1 us. The model has no temperature of its own, so the crossings are
over supply at the tt fit only.

The record of 2026-12-25 (``make model_trim MODEL_CORES=1``, after the
start-up fix, 1067 s of CPU in all, of which the five sample fits take
most; the tt fit came from the same day's model_blocks run) fitted all five
samples. The table below gives their fits.

==========  =================  ======================
Sample      Offset at the tap  Divider ratio, code 16
==========  =================  ======================
1           -1.00 mV           0.333118
2           +3.75 mV           0.333503
3           -6.75 mV           0.333030
4           -11.25 mV          0.333245
5           -2.75 mV           0.333773
==========  =================  ======================

The sample sigma of the offset is 5.7 mV, about twice the 3 mV of the
architecture's budget, and that of the divider ratio 0.091%. With five
samples either sigma is known only to about 35%. The table below gives the
record over 200 instances.

==================================  =================
Figure                              Model, tt fit
==================================  =================
Untrimmed error, 3 sigma            53.2 mV
Untrimmed error, range              -47.2 to +47.6 mV
Codes found                         11 to 21
Worst trimmed error, mean           4.64 mV
Worst trimmed error, median         4.57 mV
Worst trimmed error, largest        8.62 mV
Yield against 25 mV                 200 of 200
==================================  =================

The figure ``doc/model_trim_histogram.png`` shows the worst trimmed error of
each instance over 1.14 and 1.32 V. The error is the trim's half step and
the shift of the mean with supply; every instance is trimmed within the
limit, and no instance needs a code outside 0 to 31. The trimmed errors
are about 1 mV lower than in the previous record (mean 5.71 mV, largest
8.77 mV), whose fits were made before the clock driver's last change; the
start-up fix does not touch the trim's runs. The record does not
cover temperature, which the model does not have, or mismatch of the pump
and clock path, which it leaves at the nominal fit.

4.2 Start-up across supply
--------------------------

``make model_startup`` runs the model with the tt fit under the startup
bench's conditions (``model/startup_tb.sv``, section 1) at seven supplies
from 1.14 to 1.32 V, and takes the 2% settling time from the end of the
1 us ramp against the mean of the last 1 us of a 7 us run.

The table below gives the record of ``make model_startup`` of 2026-12-25
(tt fit of ``signoff sim benches/model/blocks.toml model_blocks --corner
tt`` of the same day; 2.2 s of CPU for all seven runs).

==========  ===================  ==================  =================
Supply      pump_en, from ramp   Settling from ramp  Output, last 1 us
==========  ===================  ==================  =================
1.14 V      0.171 us             2.515 us            2.4011 V
1.17 V      0.171 us             2.376 us            2.4019 V
1.20 V      0.171 us             2.254 us            2.4018 V
1.23 V      0.171 us             2.151 us            2.4043 V
1.26 V      0.171 us             2.055 us            2.4043 V
1.29 V      0.171 us             1.970 us            2.4043 V
1.32 V      0.171 us             1.894 us            2.4047 V
==========  ===================  ==================  =================

Every supply settles within the specification's 6 us. At 1.2 V the startup
bench's transistors settle in 2.384 us at tt (sign-off run of section 3.1),
0.130 us later than the model; section 3.2 gives the other corners, each
at its own fit and supply. An earlier form of this record held en high
through the ramp and gave 1.602 us at 1.2 V; in the transistors rail_ctrl
holds the pump off until the power-on reset lets go
(``doc/failures/model_ramped_startup.rst``).

The record's tt fit is taken at 1.2 V, and the model's pump scales with
vdd at that fit. The block decks at 1.14 and 1.32 V (``signoff sim
benches/model/blocks.toml model_blocks --corner tt --at
vdd=1.14,1.32``, 2026-12-25, 356 s of CPU) show that the pump moves little
with supply over the record's span. The table below gives the figures;
its start-up rows are Icarus runs of ``model/startup_tb.sv`` with each fit,
as ``make model_startup`` runs it.

=================================  =========  =========  =========
Figure at tt                       1.14 V     1.20 V     1.32 V
=================================  =========  =========  =========
Sum of the stage resistances       5779 ohm   5704 ohm   5524 ohm
Open-circuit output over vdd       3.011      3.023      3.015
Clock edge to transfer             7.53 ns    6.56 ns    5.22 ns
Start-up, the supply's own fit     2.578 us   2.254 us   1.830 us
Start-up, the 1.2 V fit            2.515 us   2.254 us   1.894 us
=================================  =========  =========  =========

With each supply's own fit the start-up moves by 0.06 us at either end of
the span, so the record's 1.2 V fit is kept.

5 Planted fault
===============

``tests/faults/divider_bottom_length.patch`` types the length of the lower
unit of the divider's bottom arm as 216.1 um instead of 261.1 um, two
digits swapped. Its [[fault]] entry in ``signoff/bugle_rail.toml`` names
the row divider_setpoint. The catch was shown once on a copy of the project
with the patch applied, on 2026-12-25. The table below gives the figures.

===================================  ==========  ============  ===============================================
Figure                               Product     Patched copy  Run
===================================  ==========  ============  ===============================================
divider.vset_16 (row 2.395-2.405 V)  2.4001 V    2.5404 V      signoff sim ... divider --corner tt (schematic)
Fitted DIVIDER_RATIO                 0.33332     0.31491       signoff sim benches/model/blocks.toml
                                                               model_blocks --corner tt
Model output, code 16                2.4039 V    2.5421 V      Icarus, tt fit with the copy's divider values
Model settling                       2.073 us    2.328 us      same
===================================  ==========  ============  ===============================================

On the copy, divider_setpoint is missed (2.5404 V) and the other divider
rows are met; the untrimmed output of 2.54 V lies inside the 2.25 to
2.55 V that the regulate row allows, so that row alone would not catch it.
The product's divider figure is from the README's sign-off run.

6 Limits
========

The model leaves out what the settling and trim records do not need: the
pump lead of the divider, the start-up diodes that charge vpump before
enable, the dependence of packet size on the halves skipped before it,
temperature, and noise. Its pump is fitted at the corner's full supply and
scales with vdd: the drivers' and switches' loss of drive at a low supply
is not in it, so it does not hold for en high while the supply ramps,
which rail_ctrl does not allow. Its ripple is not judged against the transistors.
Every parameter comes from the block decks at the corner; none is tuned to
the whole-rail transient.
