=============================================
Comparator nodes driven past the 1.32 V limit
=============================================

1 Failure
=========

At fast_hot the StrongARM with a NOR SR latch drove its internal nodes well
outside the rails, and the widest node span reached 1.494 V against the
1.32 V device limit. The run was ``signoff sim benches/blocks/comparator.toml
comparator_tb --corner fast_hot``. The middle nodes of the NOR latch's PMOS
stacks rose 174 mV above vdd. The latch nodes rose 78 mV above vdd, and the
state nodes went 45 mV outside the rails. With the 0.1 ns clock edge that the
clock driver gives, the pair drains rose 190 mV above vdd and the state node
fell 195 mV below ground.

2 Cause
=======

Four mechanisms each left charge on a small node that nothing held.

- The middle node of a stack of two PMOS floats while both devices are off,
  and the gate edges couple straight into it.
- The input pair (0.6 um long) forms its channel as the tail turns on. A fast
  tail edge pulls that channel charge from the reset drains after the reset
  devices have released them.
- At reset the losing latch node rises fast and lifts the winning node above
  the rail through the cross-coupled devices.
- A long keeper or a ratioed pull-down dumps its channel charge onto the state
  node when it turns off.

3 Fix
=====

- An internal clock buffer with a weak pull-up ramps the tail gate over about
  0.4 ns.
- The input pair is 24 um by 0.2 um: the area is the same, but each unit of
  drain capacitance gets half the channel charge.
- An equaliser shorts the latch nodes during reset.
- The output latch drives each node both ways through small devices, with no
  stacks and weak keepers.
- Each small node carries a wire estimate.

Released nodes still move 20 to 40 mV past their rail. To cover that, the
comparator runs from vdd_local, an rppd and cap_cmim filter about 80 mV below
vdd. The same bench then gave a worst terminal pair of 1.276 V at fast_hot and
1.291 V at ff, 1.32 V, -40 C. It decided 0.2 mV in 1.84 ns at slow_cold.
