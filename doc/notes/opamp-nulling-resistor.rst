Op-amp 1 phase margin in phi1
=============================

With a nulling resistor of 7 kOhm and Cc = 0.6 pF, op-amp 1 had 66 to 86 deg of margin in phi2
but crossed 0 dB a second time near 300 MHz in phi1 at slow, with a negative margin.

Cause
-----

Above the zero of Rz and Cc the loop gain flattens at about beta gm1 Rz. In phi1 the load is
only Cint1 in series with the summing node and C3, so the second pole is far out and this
plateau sits near 0 dB (gm1 = 0.15 mS and Rz = 7 kOhm give about 1). The margin in phi2 alone
does not show it.

Fix
---

- Rz is set to 4.3 kOhm (rppd, 0.5 um by 8 um), which keeps gm1 Rz well below 1 and still
  places the zero close enough to give 57 deg at fast in phi1.
- A smaller Cc for more bandwidth fails the same way, so Cc stays at 0.6 pF and the phi2 loop
  bandwidth is about 20 MHz.
- The loop bench judges the worse of both phases.
