================================================================
Trim bench: supply-scaled logic sources fail the operating point
================================================================

1 Failure
=========

The first trim deck drove the clock, enable and trim inputs from behavioural
sources of the form ``v = v(supply) * v(level)``, so that their high level
would follow the supply step of the crossing runs. Its operating point failed
at tt: dynamic gmin stepping, true gmin stepping and source stepping all
failed, and the transient stopped at its first point with trouble at the
pump's deep n-well diode. The same deck with the same levels from linear
sources converged at once.

2 Cause
=======

The product of two node voltages is the only nonlinear element the deck adds,
and with it the homotopy steps of the operating point do not converge. The
cause inside ngspice was not traced further.

3 Fix
=====

Every logic source is now linear. Static levels are piecewise-linear sources
whose points follow the supply's own points, and the clock is a pulse at the
low supply's level in series with a second pulse, of the supply step's
amplitude, that starts at the first clock period after the step. The operating
point converges by dynamic gmin stepping, as in the rail bench.
