Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan.
They worked concrete cases through it and reported the faults below, each with its failing case.
The second part holds the cases of a later review of the plan, checked against the first-cut
circuits. "Not yet covered" means that the fix is in the design but no test or run shows it yet.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - In phi2 of cycle 0 the input branches integrated with the previous frame's bit, and C3
       sampled the shorted V1 while Cls still removed Vstart. Mid-span moved by about 0.8% FS.
     - blocking
     - Cycle 0 parks every input branch: X2 stays low and G grounds the top plates, only Cs1 and
       Cs2 act (R1, S1D, K2), and the cycle-0 bit is dropped.
     - The conversion bench prints the V1 and V2 extremes of cycles 1 to 20 (v1_max_early and
       the like). The RTL testbench checks that the cycle-0 bit is dropped. Not yet covered:
       two back-to-back conversions after frames that end on opposite bits.
   * - R2
     - The plate-swap DAC pulled a plate 0.9 V below ground for y = -1.
     - blocking
     - The top plate of every branch sits at VSS before it reaches a summing node. The bit selects
       which phase drives the bottom plate to VREF (cdc_ref_array, C6 in cdc_int2_net).
     - dac at every corner prints the lowest floating-plate voltage (row dac_plate_min, -0.1 V)
       and the packet symmetry of both bits (row dac_symmetry, 0.1% of Cref VREF). The symmetry
       row is not met and is listed in signoff/pending. The C6 branch has no bench yet.
   * - R3
     - The op-amp gain row was budgeted as loop gain, and a bench with its loop broken at DC leaves
       V1 at a rail.
     - blocking
     - The row is the op-amp's open-loop gain at V1 = Vstart, measured with a Tian probe that keeps
       both loads and a DC servo that holds V1.
     - opamp1_loop at every corner. The same bench with an ideal 60 dB amplifier in place of
       op-amp 1 read 54.93 dB of loop gain in phi2 with beta = 0.5595 (60 + 20 log beta =
       54.96 dB), run once at typical outside CI.
   * - R4
     - Phase margin set in phi1 leaves about 39 deg in phi2.
     - blocking
     - Compensation is checked in both phases at full span with the sensor resistance in the loop,
       and the row takes the worse phase.
     - opamp1_loop, both phases.
   * - R5
     - The conversion bench could not finish inside CI with kit flip-flops for the control.
     - blocking
     - The control runs from its RTL in Icarus through d_cosim, with kit buffers at the analog side.
     - The conversion bench prints its analysis time (cpu_s); the CI time is recorded in the
       README.
   * - R6
     - A one-pass trim from overloaded readings left 2.3 to 9.7% FS.
     - blocking
     - The trim iterates inside abs(r) <= 0.85.
     - Not yet covered: the trim is not built.
   * - R7
     - Post-trim budget used nominal step sizes.
     - major
     - Drift at slow budgeted at 0.15% FS.
     - Not yet covered: the trim is not built.
   * - R8
     - The sensor path's settling was not budgeted.
     - major
     - The SENSE switches stay under 250 Ohm at ss -40 C, and the settling figure is the charge
       still missing at the end of phi2.
     - settling at slow, -40 and 85 C, spans 0 and 1 with a 3 pF base, both bits, prints the
       missing charge in fF. Not yet covered: the reading with twice the sensor resistance.
   * - R9
     - On-chip capacitance at SENSE reads as sensor capacitance.
     - major
     - An NMOS alone to the summing node and a PMOS alone to VREF keep the junctions at SENSE
       small. From the device sizes we estimate 7 to 10 fF with the route; it is not yet
       measured.
     - Not yet covered: the shift for 20 fF added at SENSE.
   * - R10
     - The power row left the decimator out.
     - major
     - A power bench adds the logic as kit cells, fed with the conversion's bits.
     - power at typical prints the analog, interface and logic shares and their sum. Not yet
       covered: the comparison with the OpenROAD power report, which waits for the flow.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - A reset control launched on the rising edge overlaps phi1 of cycle 1 for the clock-to-output
       delay, so the reset switch shorts Cint1 again.
     - blocking
     - PARK1, which gates phi1 signals, is launched on the falling edge and PARK2, which gates phi2
       signals, on the rising edge, so each changes while the phase it gates is low.
     - The RTL testbench checks both park edges against CLK. The conversion bench runs the
       control with a 200 ps clock-to-output delay and kit buffers. Not yet covered: routed
       delays and output constraints, which wait for the flow.
   * - S2
     - Offset and DAC plates falling 0.9 V in phi2 pull summing node 1 below ground before the
       sensor's charge arrives, and off switches leak.
     - major
     - The bottom-plate pull-downs of both arrays have L = 0.5 um, so the negative packets
       ramp over about 10 ns and arrive after the sensor's positive one. The larger dip came
       from the C3 sampling step at the start of phi1 (note "Summing node 1 pulled below VSS at the start of phi1"),
       and a 10 kOhm rppd in series with the C3 switch now slows it.
     - The conversion bench prints sum1_min, the lowest voltage of summing node 1 over the frame,
       at every corner and span.
   * - S3
     - The offset array cannot centre a 1 pF sensor with little parasitic capacitance at wcs.
     - major
     - Open. A wider offset range without a coarser step needs a selectable coarse section,
       which the trim work will add.
     - Listed in signoff/pending (offset_range_low_base).
   * - S4
     - The swing bench was centred on Vstart instead of mid-rail.
     - major
     - The servo holds V1 at VDD/2 - 0.3 V, VDD/2 and VDD/2 + 0.3 V, whatever Vstart is.
       Vstart is 0.6 VREF = 0.54 V, set by Cs1 = 0.6 Cint1 and Cs2 = 0.6 Cint2.
     - opamp1_swing.
