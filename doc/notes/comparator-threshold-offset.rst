Comparator balanced on its metastable point
===========================================

Cause
-----

Both the start level of integrator 2 and the comparator threshold VTH were exactly 0.6 VREF. In
every cycle of the enable wait, and whenever x2 returned to zero, the comparator was strobed with
no input at all. The latch then regenerated from its metastable point, and ngspice stopped with
"timestep too small" in many conversion runs, some 2 ns after the rising CLK edge and some just
after the falling edge.

Fix
---

The lower three units of the VTH divider are 0.955 of a unit, so VTH is 0.589 VREF (0.530 V),
10 mV under the start level. A reset integrator now gives a clean 0, and the offset of 0.011 VREF
in x2 is absorbed by the loop like any comparator offset. The same deck that stopped at 1.66 us
ran to its end with this divider, and also with the comparator taken out.
