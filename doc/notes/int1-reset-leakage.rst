Reset switch leaked into summing node 1
=======================================

At fast every cycle of integrator 1 carried 20 to 30 fF more sensor capacitance than at typical,
on both bits.

Cause
-----

The reset switch of Cint1 is a transmission gate from V1 (0.3 to 1.2 V) to the summing node.
Its NMOS half has L = 0.3 um for a low threshold, and off with 0.5 to 1 V across it at 85 C it
passed 10 to 16 fC a cycle into the summing node (measured with a meter in series, int1_charge
at fast). The dips of the summing node below VSS in phi2 added to it.

Fix
---

The reset is now two transmission gates in series, and an NMOS grounds their middle node while
R1 is low. The gate next to the summing node then has almost no voltage across it. Integrator 2
uses the same switch. At fast the cycle errors fell from 31 and 38 fF to 20 and 25 fF for y = -1
and y = +1.
