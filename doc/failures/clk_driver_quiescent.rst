=============================================
Quiescent current of the reworked clock driver
=============================================

1 Failure
=========

With the reworked clock driver the idle bench read 54.5 uA of supply current
at tt against the limit of 40 uA (``signoff sim signoff/bugle_rail.toml idle
--corner tt``, extracted pump core, pump lead, 2026-12-25; 54.2 uA at reltol
1e-3). The first-cut driver with the same loop read 20.4 uA.

2 Cause
=======

The pump fires once every 1.5 us at no load, so the idle current is what the
blocks draw between fires. The reworked driver adds three loads that run at
every clock edge or all the time: the sg13_hv clock level shifter with its
cross-coupled pull-ups on vlogic and 100 fF kick capacitors on clk_n and
clk_p, the logic on vlogic, and the 100 kOhm bleeder that holds vlogic below
vdd (12 uA).

3 Attempts
==========

The table below gives the attempts so far, each a copy of the circuit run
with ``signoff sim`` at reltol 1e-3 on 2026-12-25.

=======================================================  ==========================================
Change                                                   Result
=======================================================  ==========================================
Bleeder 500 kOhm, kick capacitors on clk_n, clk_p out    rail fast_hot: sg13_lv 1.589 V (xclk),
                                                         efficiency 35.5% against 32.4%; idle tt
                                                         stopped at 0.29 us (timestep too small)
=======================================================  ==========================================

4 Fix
=====

None yet. The row stands unmet on the pending list. The attempt changed two
things at once, so it does not tell which of them raised the stress; the
next attempts change one at a time: a bleeder sized for the logic's leakage
alone, then a level shifter whose pull-ups do not fight the pin's pull-down.
