Start level followed the op-amp floor
=====================================

V1 started the frame at 0.541, 0.515 and 0.492 V at slow, typical and fast, instead of
0.6 VREF = 0.54 V, which moved the reading by up to 0.47% FS.

Cause
-----

K2 joined the top plate of Cs1 to summing node 1 for the whole reset cycle. While R1 shorted
Cint1 in phi1, the summing node sat at the output floor of op-amp 1 (25 to 55 mV), and Cs1
charged against that floor. The start charge was Cs1 (VREF - floor) rather than Cs1 VREF.

Fix
---

- K2 is now phi2 and PARK2, so the top plate of Cs1 waits at VSS while Cint1 is shorted and joins
  the summing node only in phi2 of the reset cycle.
- S1D is a copy of K2 delayed by about 2 ns through an RC. The bottom plate of Cs1 falls from
  VREF to VSS after the join and returns to VREF after the top plate has left, whichever of
  phi2 and PARK2 ends the join. Cs2 uses the same two signals.
- The unused inverter on PARK1 was removed, so the clock generator has 144 transistors.

With the charge on Cint1 read at the end of the reset cycle, V1 - V(SUM) is now 0.559, 0.537 and
0.522 V at slow, typical and fast against 0.537 V for Cls/C3 VREF (int1_charge, schematic). What
is left at slow is the settling of the start step, which ends only at the end of phi2, and at
fast the charge that off switches pass while the summing node dips during that step.
