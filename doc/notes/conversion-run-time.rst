Conversion run time
===================

One conversion on transistors simulates 28 us (the supply ramp and reset, the 8-cycle enable
wait and one frame of 128 cycles) with the control logic in Icarus. Its CPU budget is 6 minutes
of one core. With gear integration at reltol = 1e-4 and a 2 ns step limit a conversion at
typical and span 0.5 took 896 s. The conversions of the error budget took 1120 to 2006 s, most of
them because they stopped once with "timestep too small" and were run again.

Where the time goes
-------------------

We ran private copies of the conversion bench cut to 3.5 us at typical (span 0.5, schematic)
and counted the accepted timepoints around each CLK edge.

- A frame cycle took about 640 timepoints, and 370 of them were steps under 20 ps. They came in
  three bursts of 50 to 90 steps after each CLK edge, 0 to 1 ns, 2 to 3 ns and 4 to 5 ns after
  it. These are the edges of P2, of P2D and P1, and of P1D after a rising edge, and the mirror
  sequence after a falling one. The rest were the quiet halves of the cycle at the step limit.
- About a quarter of all trial timepoints were rejected by the truncation-error test. A higher
  Newton iteration limit (itl4 = 40) rejected exactly as many, so they are not convergence
  failures.
- Both op-amps replaced by linear transconductors gave the same number of steps at each edge.
- The clock generator replaced by ideal phases with the same edge times and edge rates cut the
  steps at each edge from about 270 to 170 and the CPU time from 128 to 59 s. Among the steps
  under 20 ps, an internal node of the clock generator or one of its outputs was the fastest
  moving node in about half, the comparator in a tenth and the trim arrays in a tenth.
- Each CLK edge brings two breakpoints, the corners of the 1 ns ramp of the bench's clock source.
  The first cuts the step to 100 ps ahead of the burst. The second falls inside the burst, cuts
  the step to under 1 ps and resets the order, which costs about four steps. The bridges and the
  co-simulated logic bring no breakpoint except when PARK1 or PARK2 changes, four times a frame.

The bursts therefore come partly from the switch network's answer to each phase edge, which an
ideal clock keeps, and partly from the sequential stages of the clock generator and its 146
transistors, which are evaluated at every Newton iteration whether they switch or not.

Changes
-------

- The clock generator has 96 transistors instead of 146. Each phase driver now takes the first
  inverter after its NOR, the RC delay hangs on that inverter, the NORs take the delayed phases
  straight from their drivers, and the gating gates drive their finals directly. The RC resistor
  grew from 31 to 35 um to keep the non-overlap gap. On the cut run at typical this gave 7% fewer
  timepoints and 7% fewer Newton iterations, each about 8% cheaper.
- The conversion bench integrates with the trapezoidal method at reltol = 3e-4 and a 5 ns step
  limit. trtol stays at 7. A run that stops with "timestep too small" is run again with gear at
  reltol = 1e-4 and a 2 ns step limit, then also with trtol = 1, and the number of attempts is
  printed.
- The bench's clock inverter takes the clock source through 0.3 ns of RC, and the trapezoidal
  runs use trtol = 8 and converge at vntol = 1e-5 and abstol = 1e-11 (section "Clock input RC
  and tolerances").

The clock generator rows hold on the schematic (run ``clockgen``).

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - gap_ns, 146 transistors
     - 2.22
     - 3.33
     - 1.67
   * - gap_ns, 96 transistors
     - 2.33
     - 3.44
     - 1.77
   * - phase_ns, 146 transistors
     - 95.34
     - 94.14
     - 95.91
   * - phase_ns, 96 transistors
     - 95.24
     - 94.06
     - 95.82
   * - p1d_delay_min_ns, 96 transistors
     - 1.99
     - 2.87
     - 1.54
   * - edge_ns, 96 transistors
     - 0.41
     - 0.57
     - 0.32
   * - power_uw, 96 transistors
     - 32.7
     - 25.2
     - 42.5

The delayed phases come about 0.25 ns later than before, and the slowest output edge is now
P1D_N or P2D_N at 0.57 ns at slow, which the 5 um final drives from the restoring inverter.
dac_symmetry reads 0.034, 0.037 and 0.001% at typical, slow and fast (run ``dac``), against
0.044, 0.053 and 0.001% before. int1_settling at slow (run ``settling``) reads 0.306% at -40 C and
0.159% at 85 C, against 0.278% and 0.153% with 146 transistors on the same tree. Both miss the
0.1% row either way, and the later delayed phases add about 0.7 fF of missing charge at -40 C.
The plate bench was not run.

Solver settings
---------------

Each setting was run once on the conversion bench cut to 12 us at typical, span 0.5, schematic,
which holds the supply ramp, the 8-cycle wait and 47 frame cycles. The bits at the falling CLK
edges and V1 2 ns before each rising edge (the end of phi2) were compared with the bench's
former settings on the same clock generator. V1 is given up to the first bit that differs. CPU
times were taken on a shared machine and carry about 15% of load noise, so the Newton iterations
are the better measure of cost.

.. list-table::
   :header-rows: 1

   * - Clock generator, method, reltol, step limit, trtol
     - CPU (s)
     - Timepoints
     - Newton iterations
     - First differing bit
     - Largest V1 difference (mV)
   * - 146, gear, 1e-4, 2 ns, 7 (former)
     - 452
     - 39199
     - 199088
     - reference
     - reference
   * - 146, gear, 1e-4, 2 ns, 2
     - 586
     - 58370
     - 270956
     - cycle 45
     - 0.024
   * - 146, gear, 1e-3, 2 ns, 7
     - 275
     - 18327
     - 125465
     - cycle 29
     - 0.031
   * - 146, gear, 1e-4, 2 ns, 15
     - stopped at 11.52 us
     -
     -
     - cycle 29
     - 0.010
   * - 146, trap, 1e-4, 2 ns, 7
     - 374
     - 29436
     - 164287
     - cycle 45
     - 0.028
   * - 146, trap, 1e-4, 5 ns, 7
     - 305
     - 27637
     - 160506
     - cycle 45
     - 0.028
   * - 146, trap, 1e-4, 5 ns, 15
     - stopped at 5.96 us
     -
     -
     -
     -
   * - 96, gear, 1e-4, 2 ns, 7 (former)
     - 308
     - 36464
     - 184462
     - reference
     - reference
   * - 96, trap, 1e-4, 5 ns, 7
     - 284
     - 25723
     - 140603
     - cycle 45
     - 0.035
   * - 96, trap, 3e-4, 5 ns, 7 (kept)
     - 228
     - 16811
     - 103102
     - cycle 45
     - 0.049
   * - 96, trap, 1e-3, 5 ns, 7
     - stopped at 1.47 us
     -
     -
     -
     -

Gear at trtol 15 also stopped at fast, at 8.20 us, on the same cut run.

No setting kept every bit of the former one, and neither did the tighter gear run at trtol = 2.
V1 agreed within 0.05 mV in every run, but V2 drifts apart by 0.01 to 0.08 mV in each cycle,
and in frame cycles 29 and 45 of this run V2 passes within about 0.5 and 0.8 mV of the
comparator threshold. The former setting is itself off by about 0.02 mV a cycle in V2 against the tighter
gear run, which flips the bit of cycle 45. We therefore also compared each run with the tighter
one.

.. list-table::
   :header-rows: 1

   * - Against gear, 1e-4, 2 ns, trtol 2 (146 transistors)
     - First differing bit
     - Largest V1 difference (mV)
     - Largest V2 difference (mV)
   * - gear, 1e-4, 2 ns, 7 (former)
     - cycle 45
     - 0.024
     - 0.83
   * - gear, 1e-3, 2 ns, 7
     - cycle 29
     - 0.033
     - 2.84
   * - trap, 1e-4, 2 ns, 7
     - none in 47
     - 0.052
     - 0.36
   * - trap, 1e-4, 5 ns, 7
     - none in 47
     - 0.021
     - 0.18

With 96 transistors, trap at reltol = 3e-4 kept every bit of trap at 1e-4 (V1 within 0.015 mV,
V2 within 0.05 mV). Trapezoidal integration at 1e-4 is thus closer to the tight run than the former gear setting,
at 3e-4 it stays within 0.05 mV of its result at 1e-4, and at 1e-3 it stops.

Stops
-----

The stops with trtol = 15 and with reltol = 1e-3 came after the step had grown to 0.2 to 0.5 ns
on a slow ramp just before a regenerative edge, the restoring inverter after the RC delay of P2D
at typical and the bench's clock inverter at fast. The next step then failed down to the minimum
step. A Newton limit of itl4 = 100 stopped at the same time in both cases.

A conversion at fast, 1.32 V, span 1 with integrator 1 extracted stopped with trap at 8.20 us and
with gear at 10.94 us, 0.37 and 0.30 ns after the clock source began a rising edge. Both are
inside that source's 1 ns ramp, where the bench's clock inverter switches.

Full conversions
----------------

Run ``conversion``, span 0.5, schematic, 96 transistors, trap at reltol = 3e-4 with a 5 ns step
limit, at the corner's supply and at 1.0 V. CPU time is ngspice's analysis time, with three
conversions run at once. The timepoints are the accepted ones.

.. list-table::
   :header-rows: 1

   * - Corner
     - CPU (s)
     - Timepoints
     - Attempts
     - D
     - error_pct (% FS)
   * - typical
     - 388
     - 39585
     - 1
     - 4162
     - 0.56
   * - slow
     - 372
     - 37983
     - 1
     - 4193
     - 0.83
   * - fast
     - 431
     - 39021
     - 1
     - 4181
     - 0.98
   * - typical, 1.0 V
     - 377
     - 37387
     - 1
     - 4146
     - 0.44
   * - slow, 1.0 V
     - 394
     - 38038
     - 1
     - 4183
     - 0.80
   * - fast, 1.0 V
     - 379
     - 36389
     - 1
     - 4149
     - 0.54

Clock input RC and tolerances
-----------------------------

The bench's clock inverter now takes the clock source through 1 kOhm and 0.3 pF. CLK keeps the
kit inverter as its driver, so the modulator sees the same edges, 0.27 ns later. The trapezoidal
runs use trtol = 8 and converge at vntol = 1e-5 and abstol = 1e-11 instead of the defaults of
1e-6 and 1e-12. The retries with gear keep the RC and go back to trtol = 7 and the default
tolerances.

Each setting was run on the 12 us cut run at typical, span 0.5, schematic, and compared with the
former setting as in section "Solver settings" over all 56 cycles after reset (the 8-cycle wait
and 47 frame cycles). The Newton iterations and timepoints do not depend on load. CPU times are
given only for runs that overlapped the reference run (the former setting, 177 s), on a machine
that carried six to eight ngspice runs on eight cores.

.. list-table::
   :header-rows: 1

   * - Setting (trap, reltol 3e-4, 5 ns)
     - CPU (s)
     - Timepoints
     - Newton iterations
     - Bits
     - Largest V1 difference (mV)
     - Largest V2 difference (mV)
   * - trtol 7 (former)
     - 177
     - 17145
     - 104372
     - reference
     - reference
     - reference
   * - RC, trtol 7
     -
     - 17675
     - 99651
     - all equal
     - 0.013
     - 0.12
   * - RC, vntol 1e-5, abstol 1e-11, trtol 7
     - 152
     - 17643
     - 97172
     - all equal
     - 0.020
     - 0.09
   * - RC, vntol 1e-5, abstol 1e-11, trtol 8 (kept)
     - 162
     - 16533
     - 93247
     - all equal
     - 0.012
     - 0.23
   * - RC, vntol 1e-5, abstol 1e-11, trtol 10
     -
     - 14986
     - 88402
     - all equal
     - 0.045
     - 1.44
   * - RC, vntol 1e-5, abstol 1e-11, trtol 7, 10 ns step limit
     - stopped at 6.15 us
     -
     -
     -
     -
     -

The run at trtol 7 started 2.5 minutes after the reference, so its CPU time carries more of the
load difference than its 7% fewer Newton iterations would give. At trtol 10, V2 drifted away from
the reference by about 0.03 mV a cycle, and a whole conversion at typical, span 0.5 with
integrator 1 extracted stopped at 21.59 us, 3.9 ns after a falling edge of the clock source,
among the delayed phases of the clock generator. It was not kept.

Whole conversions, against the former setting on the same tree. CPU time is ngspice's analysis
time, and for three attempts it is their sum. The timepoints are the accepted ones of the last
attempt. The three schematic runs at typical were started together on a machine with little other
load. The extracted runs ran at different loads, so their CPU times compare only roughly.

.. list-table::
   :header-rows: 1

   * - Conversion
     - Setting
     - CPU (s)
     - Timepoints
     - Newton iterations
     - Attempts
     - D
     - error_pct (% FS)
   * - typical, 1.2 V, span 0.5, schematic
     - former
     - 379
     - 40552
     - 247464
     - 1
     - 4144
     - 0.344
   * - typical, 1.2 V, span 0.5, schematic
     - RC, tolerances, trtol 7
     - 361
     - 41735
     - 230572
     - 1
     - 4144
     - 0.370
   * - typical, 1.2 V, span 0.5, schematic
     - kept
     - 345
     - 38997
     - 220653
     - 1
     - 4144
     - 0.370
   * - typical, 1.2 V, span 0.5, integrator 1 extracted
     - former
     - 569
     - 39148
     - 236443
     - 1
     - 4051
     - 0.795
   * - typical, 1.2 V, span 0.5, integrator 1 extracted
     - kept
     - 491
     - 37759
     - 208707
     - 1
     - 4051
     - 0.792
   * - fast, 1.32 V, span 1, integrator 1 extracted
     - former
     - 2290 (169, 416, 1705)
     - 145753
     - 620565
     - 3
     - 7234
     - 0.815
   * - fast, 1.32 V, span 1, integrator 1 extracted
     - kept
     - 500
     - 36898
     - 217425
     - 1
     - 7234
     - 0.819

The kept setting also finished on its first attempt at typical, 1.2 V, span 0 (D = 876,
error_pct 0.51% FS, 535 s), at typical, 1.2 V, span 1 (7222, 1.12%, 525 s) and at slow, 1.08 V,
span 1 (7210, 1.39%, 557 s), with integrator 1 extracted and six to eight runs on the machine.
The former setting was not run at these three points on this tree.

At typical, the kept setting took 9% less CPU time than the former one and 11% fewer Newton
iterations. With integrator 1 extracted every bit equals the former one. On the schematic four
bits of cycles 89 to 92 trade places and the word is the same. The changes of error_pct come from
the kit capacitances alone (next section). At fast the former setting stopped with trap and with
gear and finished only with trtol = 1, while the kept one finished on its first attempt with the
same word.

Kit capacitances
----------------

The runs above were made before the charge meters of note "Charge meters that summed the saved
current" reached this bench. The runs of the former setting read the kit capacitances from the
sum of the saved meter current, and those of the kept setting from integrating capacitors of the
same kind (1 pF instead of 1 F). Their error_pct therefore differ at the same word.

With the sum, the four capacitances read 0.92 to 0.94% high at typical, span 0.5, and ratio_kit
read -0.00275 against -0.00328 from an AC analysis of the same capacitors. At trtol 10 with the
looser tolerances it read -0.00483, which alone moved error_pct by 0.10% FS. With the
integrating capacitors ratio_kit read -0.0032848 at typical, span 0.5 and 0.792902 at fast, span
1, against -0.0032818 and 0.792901 from AC, at trtol 7 and 8 alike. The difference is the
rounding of the printed capacitances.

What is left
------------

- The kept setting takes 345 s for a conversion at typical, span 0.5, schematic, under the 360 s
  budget, with three runs at once on a machine with little other load. The former setting took
  379 s in the same batch.
- These runs were made on the tree before the resized op-amp 1 and the wider sensor VREF switch.
  On the tree with both, only the conversion at fast, 1.32 V, span 1 was run. It finished on its
  first attempt in 539 s with D = 7211 and error_pct 1.11% FS (integrator 1 extracted).
- The kept setting was not run at 1.0 V, nor at span 0 at slow and fast.
- trtol 8 was checked on these conversions only. Like every setting before it, it may stop
  somewhere else, and the retries then cost much more (2290 s for the three attempts of the
  former setting at fast).
