Time reversal in the Icarus co-simulation
=========================================

Cause
-----

The conversion bench runs the control in Icarus through d_cosim. When ngspice rejects a time step
after the logic has already advanced, the Icarus shim reports "time reversal" for every step back
that is longer than one tick of the design's time precision. With 1 ps precision a full
conversion at typical printed 20 such errors, each of 3 to 6 ps, and the run was voided.

Fix
---

The RTL now has a precision of 10 ps. The logic has no timing finer than the 1 ns edges of its
clock, and steps back of a few ps stay inside one tick, so the shim no longer reports them. The
shim stamps each output change with the logic's own time, which can lag the analog time by up to
one tick, so the d_cosim output delay is 20 ps, longer than a tick.
