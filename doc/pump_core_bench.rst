=======================================
Pump core block bench: output and drive
=======================================

1 Design
========

The pump core has two identical branches that run in antiphase. Each branch
is a two-stage NCP2 pump (stage capacitors of 8.9 pF on n1 and n2, switches
MS1 and MS2 whose gates come from the next stage) followed by the modified
PGI-1 output stage of High Efficiency MOS Charge Pumps Based on
Exponential-Gain Structure With Pumping Gain Increase Circuits, Section II.A.
In that stage the auxiliary node na (1.0 pF on x1) is charged from n2 through
MSA and drives the gate of MS2 at rest. The storage node ns (1.0 pF on x2) is
charged from na through the PMOS diode MDC, and mpo passes it to the output
switch's gate go in the transfer. mno ties go to n2 at rest. Every NMOS is an
isolated sg13_hv_nmos whose p-well follows the lower terminal of its switch,
and every isolation well sits on vwell.

The clock driver breaks before it makes, so both phases of a branch are low
for 1 to 3 ns at each end of a transfer. A switch that is on when such a gap
starts keeps its gate-source voltage while its drain-source voltage reverses.
Two pull-downs stop that:

- xmf2 pulls the gate of MS2 to n1 as x1 falls. Its gate is on vpump, which
  stands about 1.9 V above n1 in the gap and 0.8 to 0.9 V above it at rest.
- xmfo pulls go to n2 as x2 falls. Its gate is on vref, a node held about one
  PMOS threshold above vpump by a PMOS clamp fed with about 1 uA from vwell.

The well switch that ties each p-well to the lower terminal of its switch's
conduction window is gated by that switch's own gate, so the p-well does not
float while the switch carries less than a threshold.

2 Ports
=======

The block's ports are listed below.

=======  =========  ===============================================
Port     Direction  Function
=======  =========  ===============================================
vdd      supply     1.14 to 1.32 V core supply
vss      supply     ground, substrate
a1, a2   input      branch A phases: x1 (n1, na) and x2 (n2, ns)
b1, b2   input      branch B phases, antiphase to branch A
vpump    output     pumped output onto the filter's 80 pF reservoir
=======  =========  ===============================================

At rest a branch holds its first phase high and its second low. A transfer
is the first phase low and the second high.

3 Bench
=======

``benches/pump.sp`` clocks both branches on every half period
of 40 ns from pulse sources through 60 ohm with 1 ns edges. Each end of a
transfer has 2 ns between the 50% points of the two phases, with both phases
low. The supply is fed through 1 ohm. vpump carries 80 pF of cap_cmim and a
54 uA sink. The reservoir, vwell and vhigh start from 2.5 times vdd, and the
run lasts 3 us. Figures come from the last 0.5 us, where vpump has settled
to within 2 mV.

- vpump_v is the mean of vpump.
- reverse_share is the charge that flows from vpump back into n2 through the
  output switch of branch A, over the charge it passes forward. The current
  comes from the model's channel current, signed by v(n2) - v(vpump).
- overdrive_ms1_v, overdrive_ms2_v and overdrive_out_v are the least gate
  voltage over the lower channel terminal, less the threshold of a reference
  switch (bulk on source, 50 mV across it), while the phases hold each
  switch's conduction window.
- vmax_hv_v is the largest spread of the four terminals of any MOS device of
  either branch or of the well and reference circuits.
- efficiency is the energy into the reservoir over the energy from the
  supply and the four phase sources.

4 Results
=========

The table below gives the figures of ``signoff sim
benches/blocks/pump_core.toml pump --corner CORNER``, run on
2026-12-24 at each corner on the schematic.

=======================  ==========  ==========  ==========
Figure                   slow_cold   tt          fast_hot
=======================  ==========  ==========  ==========
vpump_v                  2.916 V     3.070 V     3.302 V
reverse_share            0.037       0.030       0.028
overdrive_ms1_v          1.050 V     1.220 V     1.476 V
overdrive_ms2_v          0.413 V     -0.532 V    -0.448 V
overdrive_out_v          0.413 V     0.316 V     0.327 V
vmax_hv_v (xmwh)         2.478 V     2.537 V     2.622 V
efficiency               0.568       0.476       0.444
Forward packet           1.12 pC     1.10 pC     1.10 pC
Reference threshold      0.736 V     0.639 V     0.540 V
=======================  ==========  ==========  ==========

The core delivers 2.916 V into 54 uA at slow_cold, 0.166 V above the
2.75 V that the output needs there, and every terminal pair stays at or
below 2.62 V at fast_hot. The worst pair at every corner is vwell to vdd on the
well selector xmwh. The first cut gave 2.18 V at slow_cold on this bench.

The gap between the two phases was varied at slow_cold with the same deck
run directly in ngspice, with only the phase sources moved, on 2026-12-24.
The table below gives the result.

=========================  ==========  =============  ===============
Gap between 50% points     vpump_v     reverse_share  overdrive_out_v
=========================  ==========  =============  ===============
1 ns                       2.880 V     0.037          0.441 V
2 ns (bench)               2.916 V     0.037          0.413 V
3 ns                       2.922 V     0.037          0.225 V
=========================  ==========  =============  ===============

5 Open items
============

- At tt and fast_hot the MS2 overdrive is negative. The open-loop bench lets
  vpump rise to 3.07 V and 3.30 V, so vpump - n1 at rest exceeds the
  threshold and xmf2 pulls g2 down late in the rest half, after n1 and n2
  have shared. The charge it takes from na through mp2 ends in n1, and at
  fast_hot the share ends 0.09 V short. In regulation vpump is about 2.5 V,
  within 0.3 V of n1 at rest, so xmf2 is expected to stay off there. A gate one PMOS threshold below
  vpump, and a series device gated by g1, each cost 0.25 V or more at
  slow_cold.
- The reverse share at slow_cold (0.037) leaves 0.013 to the 0.05 target.
- vref charges through about 1 uA into 1 pF, so by estimate it lags vwell by
  about 0.6 us at start-up, and the reverse share is higher until then. The
  whole-rail start-up bench at tt settled in 1.85 us with this core.
- The whole-rail bench at fast_hot (trim code 16, the other blocks as they
  stood on 2026-12-24) regulated at 2.366 V and settled in 1.65 us with this
  core, but its ripple was 17.3 mV against the specification's 10 mV. With
  the first-cut core the same bench gave 8.6 mV and 2.49 us. The stronger core
  lifts vpump by about 50 mV per fired packet in regulation (about 4 pC),
  against 1.1 pC per packet under continuous clocking. With 6.9 pF stages the
  ripple was 11.0 mV, and with 6.9 pF stages and a 4 um output switch
  15.5 mV, so the ripple follows the loop's burst pattern more than the packet
  size alone. Those runs swapped only the core in copies of the run folder and
  took their figures from the waveform with the project's measure code,
  because the probe list did not yet save the core's new net vref.
- The bench covers continuous clocking only. Pulse skipping, start-up and
  the stress over start-up belong to the whole-rail benches.
