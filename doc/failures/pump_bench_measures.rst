=========================================
Pump core bench printed no valid figure
=========================================

1 Failure
=========

The first ``pump_core_tb`` deck stopped at 0.31 us with "timestep too small"
on node a2 at slow_cold, and every measure after it failed. The run was
``signoff sim benches/blocks/pump_core.toml pump_core_tb --corner
slow_cold``.

2 Cause
=======

- The control section used ``.param`` names (tsettle, tend, tper) as vectors.
  ngspice keeps parameters out of the vector space, so each ``let`` and every
  ``meas`` window built from them was empty.
- The deck had no ``rshunt`` and started with ``uic``. The reservoir began at
  its precharge while vwell and every pump node began at 0 V, so the output
  switch's p-well stood 0.4 V above its isolation well and the isolation-box
  diodes stalled the step control.
- The PSP model reports the channel current ``ids`` unsigned, so a current
  sign cannot tell forward from reverse conduction.

3 Fix
=====

- ``.csparam`` copies tper, tend and twindow into the control section.
- ``rshunt=1e12``, no ``uic``: the operating point starts from ``.ic`` on the
  reservoir, vwell and vhigh, which is a state the pump can reach.
- The output switch's current takes its direction from the sign of
  v(n2) - v(vpump).
- The terminal-pair check covers every MOS device of both branches and of the
  shared well and reference circuits.
