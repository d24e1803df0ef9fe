Summing node 1 pulled below VSS at the start of phi1
====================================================

Cause
-----

At the start of phi1 the empty C3 of integrator 2 (bottom plate at VSS since phi2) was switched
straight onto V1. Op-amp 1 could not hold V1 through a step that fast, V1 fell by about 0.3 V,
and Cint1 carried the step onto summing node 1, which floats in phi1. For about 5 ns the node
sat 240 to 320 mV below VSS, so every off NMOS switch on it (sensor, top plate, start capacitor
and reset) conducted into it. The conversion bench at typical read the same extra charge in
every cycle, 28 to 33 fF of sensor capacitance, whatever the bit, and the mid-span reading
was 1.63% FS high.

Fix
---

A 10 kOhm rppd in series with the C3 sampling switch slows the step to about 11 ns, which op-amp
1 follows. C3 still settles to its sample within phi1. Narrow bottom-plate pull-downs in both
trim arrays (L = 0.5 um) also keep the arrays' negative packets slower than the sensor's positive
one in phi2.
