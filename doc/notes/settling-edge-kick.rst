Settling error read from the clock edge at fast
===============================================

The settling bench compares V1 at the end of a normal phi2 with V1 at the end of a phi2 stretched
to 2 us, whose leakage drift over the second microsecond is taken back to the normal end.

Cause
-----

At fast and 85 C the bench read 1.16% with a 3 pF base, and 1.17% with the conversion's 2 pF base.
The missing charge was about 29 fF in all four cases, with the sign of the step whatever its
size (14 to 146 mV). A settling residue would scale with the step. A probe of the stretched run at span 0 showed the cause:

- V1 settles within 50 ns and then drifts linearly by 3.6 mV/us through off-switch leakage, so
  the back-extrapolation of the drift is right to 0.02 mV.
- Within 0.2 ns of the rising CLK edge V1 falls by about 3 mV. The bench read
  V1 where CLK crosses mid-rail, so each end reading carried about 1 mV of that kick.
- The drift was taken from a reading without the kick (1 us) and one with it (the end), and
  extrapolated back over 1.9 us, so the kick entered the settled value 1.9 times and the normal
  reading once. The difference, 1.86 mV on 14 pF, read as 29 fF.

Fix
---

- Every V1 reading at the end of phi2 is taken 2 ns before the rising CLK edge, and the drift is
  taken over the last microsecond before that reading.
- The bench now uses the conversion's sensor (2 pF base), so the largest rising V1 step
  (+144 mV, span 0 with y = +1) is applied. The row at slow reads 0.045% at -40 C and 0.086% at
  85 C (run ``settling``, slow, schematic).
