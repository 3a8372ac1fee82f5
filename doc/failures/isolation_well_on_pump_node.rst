=====================================================
Isolation wells on pump nodes stall the first transfer
=====================================================

1 Failure
=========

With each isolation well on a channel terminal of its own switch (the first
stage node n1 for MS2, n2 for the auxiliary switch), the whole rail stopped
3 ns after enable with "timestep too small". A cold-start run of the pump core
alone from pulse sources through 60 ohm stopped the same way, with n1, then n2,
held at exactly -0.255 V.

2 Cause
=======

Before the first transfer n1 is charged only to about vdd minus a threshold
through its start-up device. When a1 falls, n1 is driven about 0.4 V below
ground. A well on n1 then sits below the substrate, which forward-biases the
deep n-well junction and injects into the substrate, and ngspice cannot find a
solution at that point. The same junction would conduct on silicon.

3 Fix
=====

Every isolation well now sits on one node, vwell, that is never below vdd. A
weak PMOS gated by vpump holds vwell at vdd with no diode drop until the
output passes vdd; after that a PMOS gated by vdd connects it to vhigh, the
peak of the two storage nodes taken through PMOS diodes. Every p-well is at or
below the lower channel terminal of its switch, and so below vwell. The
cold-start run then completed, with n1 down to -0.81 V on its n+ to p-well
junction only.

A fixed vwell needed ngspice's shunt option (rshunt = 1e12 ohm on every node)
to find an operating point, because the p-wells and vhigh have no DC path but
the isolation-box diodes. The shunt adds at most a few nanoamperes in all.

4 Later stall in regulation
===========================

With the wells on vwell, the rail bench at tt stopped at 5.31 us and at
fast_hot at 9.15 us, again with "timestep too small" and an isolation-box
diode named, in a quiet part of the period. Rerunning the tt case to 5.5 us
with other simulator settings showed that method=trap and maxord=2 stop at the
same point, while vntol = 1e-7 V with abstol = 1e-13 A, or gmin = 1e-13, pass
it. The benches use the tighter tolerances. The p-well of the first stage
floats about 40 mV above vdd at that moment, because neither well switch
conducts while n1 equals vdd.
