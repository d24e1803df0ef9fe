Gated clock outputs stuck near ground
=====================================

Cause
-----

The gating logic in cdc_clockgen named its internal nodes after the outputs in lower case (r1,
x2_n, g_n and so on). SPICE net names are not case-sensitive, so each internal node was the output
port itself, and the logic gate and the output driver fought on the same net. R1, S1D, X2, G and K2
sat between 0.1 and 0.2 V in every cycle.

Fix
---

The gate outputs are now rg, sg, xg, gg and kg with their _n forms, which share no name with a
port. Internal names in every leaf cell should be checked against the port list without regard to
case.
