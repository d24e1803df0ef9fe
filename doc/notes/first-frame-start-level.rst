First conversion after the enable wait starts low
=================================================

Two conversions run back to back at typical, span 0.5, with integrator 1 extracted
(``make review-cases``, case frames) read D = 4062 and then 4049 at 1.2 V, and 11 codes apart at
1.0 V. The design review asks for 2 codes (R1).

What was measured
-----------------

A copy of that run saved V1, V2 and the summing node. V1 two nanoseconds before the end of each
phi2:

.. list-table::
   :header-rows: 1

   * - Cycle
     - First frame, V
     - Second frame, V
   * - two cycles before cycle 0
     - 0.52016 (enable wait)
     - 0.55547 (previous frame)
   * - cycle 0 (start level)
     - 0.52017
     - 0.53728
   * - cycle 1
     - 0.60131
     - 0.61835

V1 sits at 0.0514 V at the end of phi1 of cycle 0 in both frames, so Cint1 is reset equally. The
start level set in phi2 differs by 17 mV. The second frame's start (0.537 V) is the design value
Cls/C3 VREF, and every cycle of the enable wait gives the first frame's lower value. The summing
node is within 0.25 mV of VSS at every reading.

Cause
-----

Not yet confirmed. In the enable wait every cycle is a reset cycle, so the bottom plate of Cs1 is
stepped from VREF to VSS in each phi2 and must return to VREF within the following phi1. Before
the cycle 0 of any later frame it has sat at VREF for a whole frame. A plate that does not come
all the way back within phi1 gives a smaller step and a lower start level, which fits the sign
and the size (3% of the step). The plate voltage was not saved in this run.

What is left
------------

The first conversion after EN or a reset reads about 0.16% FS away from the following ones. A
fix is either a stronger return of the Cs1 plate or a wait whose last cycle is preceded by a
cycle with K2 low. Neither was tried. The case stays in signoff/pending.
