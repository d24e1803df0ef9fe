Conversion runs stopped in the reset cycles
===========================================

Cause
-----

During the enable wait every cycle resets both integrators. In phi1 the reset switch shorts
Cint1 while the start capacitor's plate rises by VREF onto the summing node, which drives op-amp
1 hard. With ngspice's default abstol and chgtol, ten of thirteen conversion runs stopped in such a
cycle, about 2 ns after the rising CLK edge, with "timestep too small" at a step of 2.5e-21 s. The
time of the stop was the same for the same circuit whatever the time precision of the logic.

Fix
---

The conversion bench sets abstol = 1e-10 and chgtol = 1e-13, as does every bench that copies it.
These bound the step control and the Newton loop, not the charge that a settled capacitor keeps,
so the reading is not loosened. A tighter reltol (1e-4) also passed the same point but doubled
the run time.
