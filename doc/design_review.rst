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
       the like). The RTL testbench checks that the cycle-0 bit is dropped. make review-cases
       (typical, span 0.5, extracted integrator 1) runs two frames back to back. With a 2 um
       pull-up on the Cs1 bottom plate the first frame after the enable wait started 17 mV low
       in V1 and read 13 codes above the second. With 8 um both read 4049, 0 codes apart,
       against 2 (note "First conversion after the enable wait starts low").
   * - R2
     - The plate-swap DAC pulled a plate 0.9 V below ground for y = -1.
     - blocking
     - The top plate of every branch sits at VSS before it reaches a summing node. The bit selects
       which phase drives the bottom plate to VREF (cdc_ref_array, C6 in cdc_int2_net).
     - dac at every corner prints the packet symmetry of both bits (row dac_symmetry, 0.1% of
       Cref VREF), which is met. plates measures the lowest voltage of TOP, of every bottom plate
       of both arrays and of C6 in the running modulator (row dac_plate_min, -0.1 V). That row
       is missed at every corner and listed in signoff/pending.
   * - R3
     - The op-amp gain row was budgeted as loop gain, and a bench with its loop broken at DC leaves
       V1 at a rail.
     - blocking
     - The row is the op-amp's open-loop gain at V1 = Vstart with both loads and a DC servo that
       holds V1. Since integrator 1 is drawn, the bench drives current into its summing node and
       into V1 and takes the loop gain from the admittance at both nodes.
     - opamp1_loop at every corner. With a Tian probe the bench and an ideal 60 dB amplifier in
       place of op-amp 1 read 54.93 dB of loop gain in phi2 with beta = 0.5595 (60 + 20 log beta
       = 54.96 dB), run once at typical outside CI. The present bench reads the margin of a known
       two-pole loop within 0.3 deg in both phases (tests/test_bench_control.py).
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
       README. A conversion is still over its CPU budget (F12).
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
     - settling at slow, -40 and 85 C, spans 0 and 1 on the conversion's sensor, both bits,
       prints the missing charge in fF. Twice the sensor resistance (2 kOhm) first moved the
       word at typical, 1.2 V, span 1 from 7222 to 7217 (0.063% FS, make review-plain and
       review-rsense, integrator 1 extracted). The charge was lost in phi1 through the sensor's
       switch from VREF, which went from 2 to 2.5 um fingers (note "Sensor series resistance").
       The word now moves from 7225 to 7223 (0.025% FS) in the same runs, and the charge bench
       (make review-charge, schematic) gives 0.020% FS at typical but 0.21 to 0.24% FS at slow,
       so the case is met at typical and missed at slow, and stays pending.
   * - R9
     - On-chip capacitance at SENSE reads as sensor capacitance.
     - major
     - An NMOS alone to the summing node and a PMOS alone to VREF keep the junctions at SENSE
       small. From the device sizes we estimate 7 to 10 fF with the route; it is not yet
       measured.
     - make review-cases, extracted integrator 1, typical, span 1: 20.06 fF of kit capacitance
       added at SENSE moved the reading by 20.09 fF at 1.2 V (D 7232 to 7296), and by 64 codes
       at 1.0 V as well.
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

Repairs from the review of the first circuit
--------------------------------------------

The first circuit was reviewed against its own measurements. Each case below was measured on the
schematic before the repair.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - Op-amp 1's systematic offset moved with the corner (summing node -1.68 mV at fast,
       +1.2 mV at slow), because the output device ran at another length and current density
       than the mirror it copies. +16.6 fF a cycle at fast.
     - major
     - M6 is made of devices of the mirror's length and width, so it copies the mirror at
       every corner. First M3/M4 5 um / 1 um with M6 twelve of them, now M3/M4 16 um / 1.5 um
       with M6 six of them (96 um / 1.5 um), for the offset spread (note "Op-amp 1 offset
       spread and gain over mismatch").
     - int1_charge at every corner prints the offset part. With the 5 um / 1 um mirror it was
       -3.0, -3.2 and -1.0 fF at typical, slow and fast (table in the error budget). With the
       present sizes the summing node ends phi2 0.46 to 0.72 mV higher, as the note gives.
   * - F2
     - Switch injection and the fixed capacitance at SENSE added +18 fF at typical and +29 fF
       at fast.
     - major
     - Half-size NMOS dummies on the summing node and TOP made it worse by 1.7 fF and were not
       kept. The injection comes from the PMOS precharge switch, narrowed from 6 to 4 um.
     - int1_charge. The term is +15.2, +13.0 and +18.3 fF at typical, slow and fast, most of it
       fixed capacitance at SENSE that the offset trim removes.
   * - F3
     - The start level followed op-amp 1's output floor in reset (V1 started at 0.541, 0.515 and
       0.492 V at slow, typical and fast).
     - major
     - Cs1 waits at VSS and joins the summing node only in phi2 of cycle 0 (K2), and its bottom
       plate steps with a delayed copy (S1D).
     - int1_charge prints the start level, now 0.559, 0.537 and 0.522 V against 0.537 V. The
       slow figure is 22 mV high, because the join ends with phi2 of the reset cycle.
   * - F4
     - Array pull-downs took the summing node to -145 mV, TOP to -190 mV and SENSE to -117 mV at
       fast for y = +1, and off switches conducted at 85 C.
     - major
     - X2 rises with the delayed phase, so the sensor's packet and the array packets arrive
       together, and the reset switches are two gates with a grounded middle node. Not met:
       the dip is still -111 mV at the summing node and -146 mV at TOP.
     - int1_charge prints the lowest voltages. dac_plate_min and int1_settling stay in
       signoff/pending with their attempts (notes "Summing node 1 dipped below VSS in phi2" and
       "Integrator 1 still settling at the end of phi2 after the summing-node dip").
   * - F5
     - dac_plate_min judged a stand-in with an ideal meter at TOP and no offset array.
     - major
     - The minima are measured in the running modulator.
     - plates, spans 0 and 1, both bits, every corner. On the schematic the row was missed
       (-0.18 to -0.195 V at TOP, -0.26 to -0.28 V at C6). The bench now names its probes as the
       netlist does, so it also reads the extracted integrator 1 (tests/test_plates.py). With
       four times wider C6 switches, typical reads -0.156 V at TOP and -0.099 V at C6 (note
       "Plates below VSS in the running modulator"). The row is pending.
   * - F6
     - dac_symmetry ended its window before X2 opened.
     - minor
     - The window closes 20 ns after X2 falls.
     - dac at every corner. The row is met (0.0127, 0.0091 and 0.0057% at typical, slow and fast,
       schematic). The bench now reads each packet from a charge meter that integrates in the
       circuit (note "Charge meters that summed the saved current").
   * - F7
     - bias_startup passed a dead bias (10 pA at slow with the start-up device removed).
     - major
     - Both outputs must end within 0.55 to 1.65 times their design current, loaded by the real
       op-amps.
     - bias_startup at every corner, and the fault bias_no_startup (start-up device removed),
       which must fail bias_startup.
   * - F8
     - The logic power was averaged over cycles 33 to 48, partly inside the enable wait.
     - major
     - Analog and logic are averaged over cycles 0 to 127 of one frame, and the run fails unless
       that frame starts where the RTL's wait puts it.
     - power at typical. The whole-frame logic run on transistors stopped with "timestep too
       small", so the logic share is now summed from kit cell energies over a gate-level run of
       the frame (note "Logic power from cell energies"). Over the enable wait and eight frame
       cycles it is within 0.7% of the transistor logic deck (make logic-power-check).
       tests/test_power.py, test_gates.py and test_cell_energy.py check the arithmetic.
   * - F9
     - The settling bench used a 3 pF base and never applied the largest V1 step, and read
       1.16% at fast 85 C.
     - major
     - The bench uses the conversion's sensor. The 1.16% was a 3 mV kick at the CLK edge read
       into the extrapolation, and V1 is now read 2 ns before the edge.
     - settling at slow; note "Settling error read from the clock edge at fast".
   * - F10
     - A checkout path with a capital letter ran the conversion with no logic and no error.
     - blocking
     - The compiled logic is copied into each run folder and named without a path. A run whose
       logic would not load fails.
     - tests/test_cosim.py.
   * - F11
     - m= on the bias mirrors gave each group one mismatch draw.
     - major
     - The mirror devices are repeated.
     - The bias sheet, and the mismatch rows at slow.
   * - F12
     - One conversion took 16.6 minutes of one core and CI 69 minutes.
     - major
     - The enable wait is an RTL parameter (8 cycles), static pins are driven through
       resistors, and solver settings are compared on a shortened run (note "Conversion run
       time").
     - The conversion prints cpu_s. The CI time is in the README (29 and 34 minutes in two
       clean-clone runs, every conversion on the first solver setting).
   * - F13
     - The conversion, dac and charge benches summed the saved meter current ('meas integ'),
       which read a bare capacitor 0.3 to 0.5% high and moved with the time steps. It made
       the DAC asymmetry at two crossings (0.114 and 0.147%) and moved ratio_kit between runs.
     - major
     - Each meter's current is copied into 1 F, and the bench reads the charge from that node
       (note "Charge meters that summed the saved current").
     - dac at every corner and crossing (0.006 to 0.013%), and cx_ff of the conversion equal to
       the drawn 4000 fF at typical.

Review of the seventh offset bit
--------------------------------

The offset array cannot centre every sensor base of 1 to 3 pF with 0 to 1 pF of parasitic
capacitance with six bits (error budget of the reading, section "Offset range"). A seventh bit
that switches a coarse section into the array was reviewed against the specification before
it is built, by arithmetic on the kit's capacitor model and the project's own figures. The
review found the range claim sound and preferred a 1.71 pF fixed part with a 30-unit coarse
section. It also found that the change cannot land before op-amp 1 gains loop bandwidth (O4),
and before the trim searches on the half and the fine code (O12, O13). The bit is therefore not
built, and offset_range_low_base stays in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Case
     - Severity
     - What must cover it
     - Finding
   * - O1
     - The range must hold at wcs and bcs with unit mismatch and the fixed part's tolerance. With a
       40-unit coarse section the halves give 1.924 to 5.032 and 3.897 to 7.006 pF at wcs, 1.576 to
       4.129 and 3.197 to 5.750 pF at bcs, and overlap at every corner. The unit is 49.3 fF at wcs
       and 40.5 fF at bcs, not 45 fF.
     - major
     - Analysis with the kit's unit value; array_steps printing both ends of both halves at slow
       and fast.
     - Holds. The low end binds, with under 2 steps of margin at wcs.
   * - O2
     - The specification names a 6-bit offset trim and gives no range for the parasitic
       capacitance.
     - major
     - The supported Cbase + Cp range stated as the project's own figure, and the seventh bit
       recorded as a departure with its arithmetic (O24).
     - Open until the bit is built.
   * - O3
     - The proposed parts are not sized to the need: 1.35 pF more on TOP at every code, 0.75 pF of
       it for high-end margin only.
     - major
     - Analysis.
     - Size it as a 38-unit fixed part (1.71 pF) and a 30-unit coarse section (1.35 pF): 1.880 to
       5.309 pF at every corner, TOP +0.86 pF.
   * - O4
     - The phi2 feedback factor falls from 0.5595 to 0.531 with the added TOP and to 0.502 with the
       largest sensor, so int1_settling, which already misses, gets worse by an estimated 40 to
       100%.
     - blocking
     - Settling at slow, -40 and 85 C with the largest sensor on the upper half, after a rework of
       op-amp 1 for about 10% more loop bandwidth.
     - Blocks the build until op-amp 1 is reworked.
   * - O5
     - The TOP switch pole moves down by 1.21 times, and the phi2 margin hardly moves.
     - minor
     - opamp1_loop at every corner with the largest sensor on the upper half.
     - Low risk, measure after O4.
   * - O6
     - The op-amp offset term grows from 0.44 to 0.50% FS per mV, the reading budget from 1.28 to
       about 1.35% FS.
     - minor
     - The error budget and the conversion's replica counts.
     - Acceptable.
   * - O7
     - After trim the offset drift uses 0.15 to 0.17% FS against 0.15% left, and the cmim
       temperature coefficient adds up to 0.048% FS.
     - major
     - A revised post-trim budget and the trim on the model at Cbase + Cp of 1 and 4 pF.
     - Open at the largest sensor.
   * - O8
     - The word's weights are unchanged, and two codes in the overlap agree within about 2 codes of
       D.
     - minor
     - The datasheet gives the Coff formula and the rule that picks the half.
     - No conflict.
   * - O9
     - kT/C and op-amp noise grow by about 12%.
     - minor
     - The noise row on the model, once at the largest sensor.
     - No risk to the row.
   * - O10
     - The gross packets grow (arrays x1.32, sensor up to 6 pF), and V1 already reaches Vstart -
       0.29 V.
     - major
     - The charge bench at slow and fast with the largest sensor, spans 0 and 1, both bits.
     - Not shown yet.
   * - O11
     - The y = +1 pull-down current grows to about 400 to 500 uA against about 420 uA that op-amp 1
       supplies, on top of a plate dip that already misses.
     - major
     - The plate and charge benches at fast and slow with the largest sensor on the upper half.
     - Open.
   * - O12
     - OFFSET[6:0] read as one number is not monotonic, so a search on it oscillates at the seam.
     - major
     - The trim searches on (half, fine code) and crosses halves at their ends, with unit tests at
       the edges.
     - Required with the trim.
   * - O13
     - A sensor far from the nominal code starts saturated, and the trim does not say how it moves
       from there.
     - major
     - A bisection on the sign of saturated readings, unit tests from 1 and 4 pF sensors, and a
       conversion after an overloaded frame.
     - Required with the trim.
   * - O14
     - The seam step depends on the coarse section matching 30 or 40 units.
     - minor
     - A row for the coarse section against its unit count over 40 samples at slow, and extraction.
     - Acceptable if built from units.
   * - O15
     - OFFSET[6] reaches every level from the array to the top and every bench.
     - minor
     - make netlists, the array count test and a check that no bench leaves the pin floating.
     - Before the core is drawn.
   * - O16
     - A write of OFFSET in mid-frame corrupts that frame.
     - minor
     - The datasheet and the trim drop the first word after a write.
     - No RTL change.
   * - O17
     - The model needs Coff(half, code), the whole TOP and the y = +1 charge on the upper half.
     - major
     - One transistor-against-model comparison with OFFSET[6] high.
     - Required with the model.
   * - O18
     - Every locked bench runs with OFFSET[6] low, so a miswired coarse section passes.
     - major
     - The O14 row, trim cases at 1 and 4 pF and a planted fault in the coarse driver.
     - Required.
   * - O19
     - The test engineer needs the code layout, the half rule, the overload start and the word
       drop.
     - minor
     - The datasheet's trim section.
     - Workable after O12 and O13.
   * - O20
     - The charge bench counts the op-amp offset only on selected plates, though every plate on TOP
       takes it.
     - minor
     - Count the whole TOP.
     - A bench defect, to be mended with the change.
   * - O21
     - The offset array's MIM area grows by 540 um2 with the sizing of O3.
     - minor
     - The core's area.
     - Acceptable.
   * - O22
     - Power grows by under 1 uW.
     - minor
     - The power row.
     - No effect.
   * - O23
     - CI is over its time budget.
     - minor
     - The new transistor cases as make targets, only the array row in CI.
     - Keep them out of CI.
   * - O24
     - A 6-bit array re-centred at 1.75 pF covers 0.92 to 3.13 pF but not a 3 pF base with 0.5 pF
       of parasitic.
     - major
     - Analysis.
     - Rejected.
   * - O25
     - A larger reference array would widen the range but gives 0.44 fF a code against the
       specification's 0.3 fF steps.
     - major
     - Analysis.
     - Rejected.
   * - O26
     - A plain 7-bit binary array puts 7.4 pF on TOP.
     - major
     - Analysis.
     - Rejected.
