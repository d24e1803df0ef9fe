Conversion runs stopped in the reset cycles
===========================================

Cause
-----

During the enable wait every cycle resets both integrators. In phi1 the reset switch shorts
Cint1 while the start capacitor's plate rises by VREF onto the summing node, which drives op-amp
1 hard. In such cycles, about 2 ns after the rising CLK edge, and in some frame cycles just
after the falling edge, ngspice often stopped with
"timestep too small" at a step of 2.5e-21 s. The stop came at the same time for the same circuit
and settings, whatever the time precision of the logic, and it also came with the logic removed
from the deck, so the co-simulation is not its cause.

With the default reltol of 1e-3 and trtol raised back to 7 (xtrtol), ten of thirteen runs
stopped. Looser abstol and chgtol made it worse, and every conversion of a whole sign-off run
stopped. With the XSPICE default of trtol = 1 two of seven runs stopped.

Fix
---

The main cause was the comparator, strobed with no input whenever the integrator was reset (note
"Comparator balanced on its metastable point"), and its threshold now sits 10 mV off the start
level.

The conversion bench keeps trtol at 7 and now runs the trapezoidal method at reltol = 3e-4 with
a 5 ns step limit (note "Conversion run time"). The conversion command reruns a stopped run with
gear at reltol = 1e-4 and a 2 ns step limit, then also with trtol = 1, and prints the number of
attempts as the figure attempts. A run that stops three times fails.
