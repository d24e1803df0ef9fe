Capacitance at SENSE in the drawn integrator
============================================

The first draw of cdc_int1 had 16.4 to 16.8 fF at SENSE, measured at mid-reference with both
sensor switches open (int1_sense, extracted, three corners), against the 10 fF that the error
budget allows. The junctions alone gave 6.0 to 6.2 fF (the same bench on the schematic without
wire loads).

Cause
-----

- Both sensor switches had SENSE on their two outer strips, as the schematic names it, which
  puts about twice the drain diffusion on SENSE.
- SENSE ran from the switch block to the left edge across the supply spines, and its tracks
  and stubs lay next to those of SUM, VREF and VSS.

Fix
---

- SENSE takes the shared middle strip of both switches (drain and source swap freely in LVS).
- The switches sit at the left edge, and the SENSE track keeps an empty track on either side
  on its 13 um to the pin.

In the redrawn block SENSE reads 8.7 to 8.9 fF (int1_sense, extracted, three corners), of which
5.0 to 5.1 fF is on the schematic without wire loads. The planted fault
tests/faults/int1_sense_outer_strips.patch puts SENSE back on the outer strips and gives 10.9
to 11.3 fF.

The sensor's VREF switch later went from 2 to 2.5 um fingers for a sensor with twice the series
resistance (note "Sensor series resistance"). SENSE then reads 9.18 to 9.38 fF (int1_sense,
extracted, three corners) and the planted fault is still caught.
