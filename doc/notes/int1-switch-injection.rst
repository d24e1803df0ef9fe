Charge injection at the sensor pin
==================================

At typical the y = -1 cycles of integrator 1 carried about 15 fF more sensor capacitance than the
kit ratio, on top of the op-amp offset.

Cause
-----

Half-size NMOS dummies on the summing node (X2_N) and on TOP (G_N) raised this error by 1.7 fF
instead of lowering it, so the NMOS switches on those nodes inject little net charge. The
injection that counts comes from the PMOS precharge switch at SENSE. When it opens at the end of
phi1 its channel and overlap charge (holes) stays on the floating pin and is then transferred
with the sensor. With 6 um it was worth about 6 fF. The rest is the fixed capacitance at SENSE
(switch junctions and route), which reads as sensor capacitance.

Fix
---

The precharge switch is narrowed from 6 um to 4 um, which lowers the error by 2.5 fF at typical.
By our estimate (about 0.9 kOhm at ss and -40 C) it still charges 5 pF through the sensor's
1 kOhm to 1e-4 within phi1. No bench measures that precharge yet. The NMOS dummies were not kept.
