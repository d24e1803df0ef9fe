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

In the enable wait every cycle is a reset cycle, so the bottom plate of Cs1 (CS1B) is stepped
from VREF to VSS in each phi2 and must return to VREF within the following phi1. Before cycle 0
of any later frame it has sat at VREF for a whole frame. A probe copy of the conversion at
typical, cut to the end of cycle 2 and saving CS1B and CS1T, showed that the single 2/0.13 um
PMOS (xcs1up) brings CS1B only to 0.852 to 0.862 V by the end of each phi1 of the wait, 5% short
of VREF (0.8995 V). CS1T, held at VSS by a 2 um NMOS while CS1B still rises, is left at 7 mV
instead of 0.6 mV. Both shrink the packet that Cs1 delivers in phi2 of cycle 0, and V1 ends cycle
0 at 0.5206 V instead of 0.537 V.

Fix
---

xcs1up is 8/0.13 um in four fingers, so CS1B settles within phi1 also after back-to-back reset
cycles. The NMOS pull-down keeps its 1 um, whose 20 ns fall matches the slew of op-amp 1. The
drawn switch row has the four fingers with CS1B on the two inner strips, and the block stays
clean in DRC and LVS (signoff/cdc_int1.toml).

Result
------

Two conversions back to back at typical, span 0.5, 1.2 V, with integrator 1 extracted
(``make review-frames``) now both read D = 4049, 0 codes apart against 2. Before the fix the
first read 4062. Every first conversion after EN now reads as the later ones, so the readings
of the conversion bench moved by about 13 codes (0.16% FS) at typical.
