Op-amp 1 offset moved with the corner
=====================================

Summing node 1 settled at -1.72 mV at fast, +0.15 mV at typical and +1.32 mV at slow
(opamp1_loop, V1 at Vstart, schematic). Every plate that meets the summing node ends phi2 at
that voltage, so the offset moved the reading by up to 13 fF of sensor capacitance a cycle at
fast and by -11 fF at slow.

Cause
-----

The output device M6 (64 um / 0.5 um) had another length and current density than the mirror
M3/M4 (10 um / 2 um) whose drain voltage it must copy. Its Vgs had been matched to the mirror at
typical only. The threshold of a short sg13_lv NMOS moves with the corner far more than that of
a long one, so node X, and with it the input, drifted by about 3 mV over the corners.

Fix
---

- M3 and M4 are now 5 um / 1 um and M6 is twelve of them in parallel (60 um / 1 um). With the
  tail of four bias units and the output of twenty-four, (W/L)6/(W/L)4 = 2 (W/L)7/(W/L)5 holds,
  so V(X) equals V(D1) at every corner.
- L = 1 um rather than 2 um keeps the gate capacitance of M6 at node X small enough for the phase
  margin. With M6 at 120 um / 2 um the margin fell to 35 deg at fast.

The summing node now sits at +0.23, +0.43 and +0.55 mV at fast, typical and slow. The gain at
Vstart is 62.6, 65.7 and 67.3 dB, which meets the 60 dB row but not the 66 dB budget at fast
and typical, because the shorter mirror has less output resistance. The worse phase margin is
60.0 deg at fast.

The shorter mirror also costs bandwidth. At slow the phi2 loop crosses 0 dB at 15.4 MHz instead
of 17.3 MHz, and int1_settling reads 0.121% at -40 C and 0.128% at 85 C, over the 0.1% row.
That row is not met with this op-amp.
