Layout of integrator 1
======================

.. image:: cdc_int1_layout.png

The first integrator (cdc_int1) is drawn by one Magic script, layout/cdc_int1.tcl. It places
the kit's devices, Magic's IHP generators for the MOS devices and cap_cmim and the kit's KLayout
PCell for rppd, and draws every wire itself. ``make layout`` writes build/layout/cdc_int1.gds
and the schematic that LVS compares, build/layout/cdc_int1.spice, which is the block's netlists
without their estimated wire loads (the cparasitic instances). ``make layout-png`` redraws the
picture above from the GDS. The block is 377 um by 201 um (75,961 um2).

Floor plan
----------

- Cint1 and Cs1 lie in one row across the top, Cint1 and Cs1 plates alternating (four 48.3 um
  plates and three 43.2 um plates). Both capacitors share one centroid, so the start level
  follows their ratio alone.
- Below the row the Cint1 bottom plates join the V1 bus on Metal5 and their top plates the SUM
  bus on TopMetal1. Above it the Cs1 plates join CS1B and CS1T, which come down the left end
  to the start switches.
- The switch block sits under the left end of the SUM bus and holds the sensor, TOP, start and
  reset switches. Op-amp 1 sits under the right part, with the Miller capacitor at its side.
  Each of them reaches SUM and V1 with one short Metal4 jumper and a via stack.
- The trim arrays lie under the switch block. Their shared top plate TOP (6.45 pF) is one
  TopMetal1 bus along their top edge, over a Metal5 shield on VSS, and reaches the TOP switches
  in the block above through one Metal4 jumper of about 15 um.
- The array logic is placed to the right of the arrays, and the bottom plates reach it through a
  band of Metal3 lines under the arrays.
- Supplies run in Metal4 spines (VSS, VDD, VREF) up the left side and along the right edge, joined
  by Metal3 straps along the bottom.

Matching
--------

- The input pair is drawn as four units of two 5 um by 2 um fingers for each device, in two
  rows of ABBA with a dummy at each end.
- M3 and M4 form one ABBA row of 5 um by 2 um units, with the halves of M6 on either side and
  dummies of the mirror's length at the ends.
- MB, MT, M7 and MBC are 60 units of 4 um by 1 um in two rows. The upper row is the lower one
  reversed, so every device is point-symmetric about the centre. MB and MBC sit in the middle
  and MT is spread along the rows.
- The offset units (63 of 5.42 um) fill 9 by 7 places and the reference units (15 of 3.48 um)
  3 by 5. Unit 0 takes the centre and the other groups point-symmetric pairs, group k on every
  2^k-th pair along the scan. A ring of dummies with both plates on VSS surrounds each array.
  The unit top plates form one TopMetal1 sheet inside the ring, which reaches the TOP bus over
  the ring on TopMetal2. Each bottom plate drops through a Metal5 tab to its group's Metal4
  line under the column.
- The fixed plates of both arrays sit beside their unit arrays with one shared bottom plate
  each. tests/test_layout.py checks the unit counts and group centroids from the GDS.

Routing
-------

The transistors are placed in rows by the script's own block builder. Each row has a channel
of Metal3 tracks below it for the gates and one above it for sources and drains, reached by
Metal2 stubs. Tracks are packed left edge first. A net that reaches more than one channel or the
edge of its block gets one Metal4 jumper. The body taps lie above each source and drain channel
so that those stubs stay short. Devices with two or more fingers have their drains joined by a
Metal1 staple and bring out one drain pin.

SENSE is treated as a quiet net. Both sensor switches have SENSE on their shared middle strip,
the staple of the other terminal reaches out so that its stub stands away from the SENSE stub,
and the SENSE tracks and jumper keep an empty track and column on either side. The first draw
had 16.6 fF at SENSE and this brought it to 9.5 fF (doc/notes/int1-sense-capacitance.rst).

Results
-------

The figures come from ``signoff run signoff/cdc_int1.toml`` (extracted, capacitance only) and
from the same benches on the schematic, once with ``signoff sim --schematic`` (no wire loads)
and once on the block's netlists with their estimated wire loads. The worst corner is given,
with the corner.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Schematic
     - With wire loads
     - Extracted
   * - opamp1_gain, op-amp 1 open-loop DC gain in phi2
     - >= 60 dB
     - 67.1 dB (fast)
     - 67.1 dB (fast)
     - 67.1 dB (fast)
   * - opamp1_pm, phase margin in phi2 at full span
     - >= 55 deg
     - 74.4 deg (fast)
     - 73.3 deg (fast)
     - 71.2 deg (fast)
   * - sense_capacitance, SENSE with both switches open
     - <= 10 fF
     - 6.2 fF (slow)
     - 9.5 fF (slow)
     - 9.6 fF (slow)

Each bench prints more figures at every corner:

.. list-table::
   :header-rows: 1

   * - Figure (extracted)
     - typical
     - slow
     - fast
   * - gain_db
     - 68.8
     - 69.8
     - 67.1
   * - loopgain_db (A beta at 10 kHz)
     - 62.0
     - 61.8
     - 57.7
   * - beta at 100 kHz
     - 0.549
     - 0.551
     - 0.544
   * - ugf_mhz
     - 22.2
     - 17.0
     - 27.9
   * - pm_deg
     - 74.1
     - 75.2
     - 71.2
   * - sense_ff
     - 9.52
     - 9.63
     - 9.40

The loop closes inside the block, so no Tian probe can be placed in it. The loop bench
(layout/int1_loop.sp) excites the block at SENSE, which reaches the summing node through the
closed sensor switch, and at V1. From the two runs it forms the admittance matrix at SUM and V1,
takes out Cint1 (measured on four reference plates at the same corner) and combines
Middlebrook's voltage and current ratios for a break between the op-amp output and Cint1. On
the schematic with wire loads this gives 76.1 deg at typical against 76.2 deg from the Tian
probe of benches/opamp1_loop.sp in phi2, with the same UGF within 0.1 MHz. The off reset switch
stays in the op-amp's share, so below about 50 kHz the bench reports A beta instead. Only phi2
is measured, because in phi1 no path leads from outside the block to the summing node. Phi2 is
the phase with the smaller margin.

The SENSE figure is the charge taken from 0 V to VREF divided by VREF, from five small-signal
points, with every other net at its phi2 level and the sensor switch open.

Cost of extraction
------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Schematic
     - Extracted
   * - devices (MOS, cap_cmim, rppd)
     - 247 (153, 92, 2)
     - 416 (262, 148, 6)
   * - nodes
     - 107
     - 123
   * - wiring capacitors
     - none
     - 1142, 2138 fF in all (cdc_int1.wiring_fF)
   * - wiring at SENSE
     - 3 fF estimated
     - 3.8 fF
   * - wiring at TOP
     - 40 fF estimated
     - 178 fF, of which 88 fF to VSS and 88 fF to the array bottom plates
   * - wiring at SUM
     - 30 fF estimated
     - 132 fF, of which 45 fF to V1
   * - CPU time of the loop bench, one core
     - 1.9 to 3.1 s
     - 4.2 to 5.3 s

The extracted netlist holds the dummies (56 shorted cap_cmim and 14 shorted MOS fingers), the
units of every split device and four nodes between the segments of the 50 um bias resistor. The TOP
coupling to the bottom plates adds about 1.05 fF to each unit, evenly, which the trim takes up.
Times were taken on a shared machine, so they vary by about a factor of 1.5 between runs.

When the sizes change
---------------------

Sizes and counts are the ``size`` and ``switch`` arrays at the top of the script, and the device
lists in ``opamp``, ``switches`` and ``array_logic`` follow the schematic. A change in the
schematic needs the same change there, and LVS shows any that is missed.

- M6 at the mirror's length and density is ``m6_w 120 m6_l 2 m6_units 12`` (5 um fingers). It
  stays in the mirror row, with six units on either side. This builds clean in DRC.
- Dummies or transmission gates on the summing-node and TOP switches are entries in the
  ``switches`` lists. A clock port that a switch starts to use (X2_N, G_N) becomes a pin of the
  switch block by itself and leaves the list of unused ports. A half-size dummy on X2_N builds
  clean in DRC.
- Different pull-downs in the arrays are the ``off_dn``, ``ref_dn`` and fixed entries of
  ``switch``.
- A start capacitor with other controls changes the Cs1 entries of ``switches``. Its plates stay
  in the capacitor row.
- The SENSE figure must be rerun after any change to the sensor switches, because the junctions
  alone take 6 fF of the 10 fF.
