Layout of integrator 1
======================

.. image:: cdc_int1_layout.png

The first integrator (cdc_int1) is drawn as one block of 358.4 um by 166.1 um (59,515 um2). It
holds op-amp 1, the sensor, reset, start and TOP switches, Cint1 and Cs1, and both trim arrays
with their switch logic. The kit's KLayout deck finds no violation in it, and LVS matches its 250
devices and 36 ports against the schematic without estimated wire loads. Both come from
``signoff run signoff/cdc_int1.toml``, which ends in SIGNOFF PASS. Extracted with capacitance
only, the block meets its loop rows at every corner:

.. list-table::
   :header-rows: 1

   * - Row (run)
     - Limit
     - Schematic, no wire loads
     - Schematic, estimated wire loads
     - Extracted
   * - opamp1_gain (opamp1_loop, every corner)
     - >= 60 dB
     - 62.6 dB (fast)
     - 64.9 dB (fast)
     - 64.7 dB (fast)
   * - opamp1_pm, worse phase (opamp1_loop, every corner)
     - >= 55 deg
     - 69.4 deg (fast, phi2)
     - 62.1 deg (fast, phi1)
     - 59.0 deg (fast, phi1)
   * - sense_capacitance (int1_sense, every corner)
     - <= 10 fF
     - 5.1 fF (slow)
     - not run
     - 9.38 fF (slow)
   * - int1_settling (settling, slow at -40 and 85 C)
     - <= 0.1 %
     - 0.19 % (-40 C)
     - 0.28 % (-40 C)
     - 0.46 % (-40 C), missed

The schematic columns are ``signoff sim`` with ``--schematic``: without wire loads is the
netlist that LVS compares, and with estimated wire loads is the block's own netlists with their
cap_cpara loads, as simulated before the layout existed. The column without wire loads and the
settling figure with wire loads are of op-amp 1 before the resize in the note "Op-amp 1 offset
spread and gain over mismatch", the SENSE figure without wire loads is of the sensor's VREF switch
before its 2.5 um fingers (note "Sensor series resistance"), and their loop figures come from the earlier loop bench with a
Tian probe at the op-amp output. The settling row was already missed on the schematic, and it
stands in the pending list.

One conversion at typical and span 0.5 on the extracted block reads 0.65 % FS against the 2 %
row (conversion, typical, span 0.5, extracted). The other conversions were not run on the
extracted block. ``make readings-schematic`` runs every conversion row at every corner on the
schematic.

Floor plan
----------

- Cint1 and Cs1 lie in one row across the top, Cint1 and Cs1 plates alternating (four 48.3 um
  plates and three 43.2 um plates). Both have the row's centre as centroid, so the start level
  follows their ratio alone.
- Below the row the Cint1 top plates join the SUM bus on TopMetal1 and their bottom plates the
  V1 bus on Metal5. Above it the Cs1 plates join CS1B and CS1T, which come down the left end to
  the switches.
- The switches sit at the left under the buses, next to the SENSE and clock pins. Op-amp 1 sits
  at the right under the buses. Each reaches SUM and V1 with a short Metal4 riser.
- Both trim arrays lie under the buses with their tops level, the reference array at the left.
  Their shared top plate TOP (6.45 pF) is a TopMetal2 bus along their top edge over a Metal5
  shield on VSS. At its left end a TopMetal2 drop of 10 um and a Metal2 track of 17 um take it
  to the TOP switches.
- Each array is a cell with its switch logic at the bottom, a band of Metal3 lines for the
  bottom plates above the logic and the capacitors above the band.
- VSS, VDD and VREF run as Metal4 rails along the bottom edge. The codes and array phases leave
  at the bottom edge, the switch clocks at the left edge.

Matching
--------

- The input pair is one row of 2 um by 5 um fingers, units of two fingers in the order ABBABAAB
  with a dummy finger at each end (gate, source and drain on TAIL). The gates of M1 are
  contacted above the row and those of M2 below it.
- M3 and M4 are one ABBA row of 2.5 um fingers between the two halves of M6.
- MB, MT, M7 and MBC are two rows of 15 drain strips of 4 um by 1 um fingers, with a dummy
  finger at each end tied to VDD. MB and MBC take the middle strip of the two rows, MT is
  spread point-symmetrically over both.
- The offset units (63 of 5.42 um) fill 9 by 7 places and the reference units (15 of 3.48 um)
  3 by 5. Unit 0 takes the centre and the other groups point-symmetric pairs, group k on every
  2^k-th pair along the scan. A ring of dummies with both plates on VSS surrounds each array,
  tied to the shield. tests/test_layout.py checks the unit counts and group centroids in the GDS.
- The fixed plates of each array share one bottom plate beside its unit array.

Wiring
------

The script places the kit's devices and draws every wire itself. A device is one generator cell
whose strips tap Metal2 tracks over or beside its row through Metal1 stubs, and Metal3 risers
join the tracks of different rows. Every track height and riser place is given by hand. The switch logic of
the arrays is a row of slices, one for each bottom plate, with the PMOS above the NMOS and one
gate channel between them. A slice drives its plate to VREF or VSS with UP = NAND(phase, code)
and DN = NAND(other phase, code). The phase logic of the reference DAC is two more slices.

Three nets are kept short:

- SENSE takes the shared middle strip of both sensor switches. Its track keeps an empty track on
  either side and runs 13 um to the pin. With the 2 um fingers of the VREF switch its wiring
  added 4.0 fF to the 5.1 fF that the schematic read, and with 2.5 um fingers SENSE reads
  9.18 to 9.38 fF extracted.
- TOP reaches the summing node through one switch, drawn in one diffusion with the sensor
  switch. Its bus runs over the shield, so 57 fF of its 149 fF of wiring goes to VSS and most of
  the rest to the bottom plates of its own arrays.
- SUM has 109 fF of wiring, of which 32 fF go to VSS, 28 fF to V1 (in parallel with Cint1) and
  20 fF to CS1T.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Ports
     - Layer and edge
   * - VSS, VDD, VREF
     - Metal4 rails along the bottom edge, labelled at the left end
   * - SENSE, P1_N, X2, G, K2, K2_N, S1D_N, R1, R1_N
     - Metal2 at the left edge
   * - P1, P2, P2_N, X2_N, G_N, S1D
     - Metal2 at the left edge, used by no switch
   * - P1D, P1D_N, P2D, P2D_N, BIT, BIT_N, OFFSET5 to OFFSET0, GAIN3 to GAIN0
     - Metal3 at the bottom edge
   * - V1
     - Metal5, right end of the V1 bus
   * - IBP
     - Metal4 at the right edge

SUM and TOP are labelled in the top cell, so benches can probe them in the extracted netlist as
xint.sum and xint.xnet.top.

Loop bench on the drawn block
-----------------------------

The loop of op-amp 1 closes inside the block, so opamp1_loop drives a current into the summing
node by its name in the netlist (xint.sum) and then into V1. The two runs give the admittance
matrix of everything at SUM and V1. Taking Cint1 out of it (four reference plates at the same
corner) leaves the op-amp with its loads, and Middlebrook's voltage and current ratios at a
break between the op-amp output and Cint1 give the loop gain. Both clock phases are measured.
On the same schematic with wire loads, the earlier bench with a Tian probe read 70.8 and 75.6
deg at typical (phi2, phi1) and this one 70.8 and 75.0 deg, and 68.4 and 66.1 deg against 68.3
and 65.5 deg at fast. The off switches at the summing node stay in the op-amp's share, so below
about 50 kHz the bench gives A beta, and the DC figure is the open-loop gain A.

.. list-table:: opamp1_loop on the extracted block (signoff run of cdc_int1)
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - gain_db
     - 67.3
     - 68.7
     - 64.7
   * - pm_phi2_deg
     - 68.9
     - 70.6
     - 65.8
   * - pm_phi1_deg
     - 68.0
     - 74.3
     - 59.0
   * - ugf_phi2_mhz
     - 17.7
     - 13.8
     - 21.7
   * - ugf_phi1_mhz
     - 38.6
     - 29.4
     - 47.0
   * - beta_phi2 at 100 kHz
     - 0.543
     - 0.546
     - 0.540

Settling at slow, extracted, reads 0.46 % at -40 C and 0.18 % at 85 C (settling, slow). The
largest error is the rising step of span 0 with y = +1 at -40 C and the step of span 1 with
y = +1 at 85 C.

Planted fault
-------------

tests/faults/int1_sense_outer_strips.patch draws both sensor switches with SENSE on their two
outer strips. Drain and source swap freely, so DRC and LVS stay clean, but SENSE gets about twice
the drain diffusion. sense_capacitance then reads 10.9 to 11.3 fF against 8.7 to 8.9 fF
(int1_sense, every corner, extracted), and the faults check of cdc_int1 catches it. Run by
itself at slow, the same deck read 11.26 fF with the patch and 8.87 fF without it.

Cost of extraction
------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Schematic
     - Extracted
   * - MOS, cap_cmim, rppd
     - 154, 92, 2
     - 289, 148, 3
   * - wiring capacitors
     - none
     - 949, 1675 fF in all (cdc_int1.wiring_fF)
   * - ngspice time of settling at slow, -40 C, one core
     - 150 s
     - 199 s
   * - ngspice time of one conversion at typical, one core
     - not measured here
     - 1286 s

The extracted netlist keeps the dummies (56 shorted cap_cmim on VSS and six shorted MOS
fingers), every finger as a device, and RC as two halves of 25 um in series.

When the sizes change
---------------------

Plate sides and counts are the ``size`` array and the large-plate lists at the top of the
script. Transistor sizes are written in the rows of ``opamp``, ``switches`` and the slices, as
in the schematic. A change in the schematic needs the same change there, and LVS shows any
that is missed.

- A seventh offset bit with a coarse section is one more entry in the offset array's list of
  large plates (its bottom-plate net, side and count), which adds its plates beside the fixed
  part and its band line, and one more ``bit_slice`` call with the new code bit in
  ``offset_array``. The fixed part's side in the same list sets 1.75 pF.
- The switches are one table in ``switches``: kind, place, finger width and length, strips and
  gate. Where an NMOS and a PMOS share an x, the NMOS strip's track must lie below the PMOS
  strip's.
- The SENSE figure must be rerun after any change to the sensor switches, because the junctions
  take more than half of the 10 fF.
