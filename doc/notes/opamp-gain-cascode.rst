Op-amp gain and the output cascode
==================================

The plain two-stage op-amp reached 52 to 54 dB of open-loop gain at slow, against the 66 dB
budget at Vstart.

Cause
-----

The sg13_lv NMOS has a low Early voltage at the currents we use. At 1.25 uA per square and
-40 C we measured an intrinsic gain of 33 at L = 2 um and 41 at L = 4 um with 0.3 to 0.5 V
across the device, against 90 to 180 for a PMOS of the same size. Both stages are loaded by an
NMOS (the mirror M3/M4 and the common-source device M6), so each stage stays near 25 to 28 dB.

Fix
---

- We placed an NMOS cascode (M8) on the common-source device M6. Its gate is biased from a
  5 uA branch through a 26 kOhm rppd onto a diode at the current density of M8, which leaves
  about 0.13 V across M6.
- The second stage is then limited by the PMOS load M7, which is made wide (192 um at L = 1 um)
  so that it keeps its output resistance with 0.24 V across it at 1.08 V.
- The first stage keeps a long-channel mirror (L = 2 um) so that the input pair stays saturated
  at ss, 1.08 V and -40 C.

M6 is made wider than M8 (64 um against 40 um) so that its Vgs matches that of the mirror,
which brings the systematic offset from 2.4 mV to below 1.3 mV. The gain at Vstart is now
69.0 dB at typical, 69.3 dB at slow and 67.2 dB at fast.
