Capacitance at SENSE in the drawn integrator
============================================

The first draw of cdc_int1 had 16.4 to 16.8 fF at SENSE, measured at mid-reference with both
sensor switches open (int1_sense, extracted, three corners), against the 10 fF that the error
budget allows. The junctions alone give 6.0 to 6.2 fF (the same bench on the schematic without
wire loads).

Cause
-----

- Both sensor switches had SENSE on their two outer strips, as the schematic names it, which
  doubles the drain area of a two-finger device.
- SENSE ran from the switch block to the left edge across the supply spines, and its tracks
  and stubs lay next to those of SUM, VREF and VSS.

Fix
---

- SENSE takes the shared middle strip of both switches (drain and source swap freely in LVS).
- SENSE is a quiet net for the block builder. Its tracks and jumper keep a free track and
  column on either side, the other terminal's staple reaches out so that its stub stands
  0.9 um further off, and the pin sits at the edge of the switch block.
- The body taps moved above the source and drain channels, which shortens every stub.

The result is 9.4 to 9.6 fF as charge from 0 V to VREF over VREF, the figure that the bench
now prints. The planted fault tests/faults/int1_sense_outer_strips.patch
puts SENSE back on the outer strips and gives 11.7 to 12.2 fF.
