Charge meters that summed the saved current
===========================================

The conversion, dac and int1_charge benches took every charge from the current of a 0 V meter,
summed over the saved time points by ``meas tran ... integ``. That sum does not follow the
integration that the simulator itself used, and on a bare capacitor it read high by an amount
that moved with the time steps.

Cause
-----

A private deck stepped a 2 pF kit capacitor (cap_cmim, typical) by 0.9 V with the conversion's
solver setting (trap, reltol 3e-4, 5 ns step limit), once alone and twice with an unrelated
pulse source that moved the time steps. The ``integ`` sum gave 2021.0, 2020.7 and 2024.5 fF,
that is 0.3 to 0.5% high and 0.2% apart between runs. In the conversion at typical and span 1
the six replicas of the kit ratio moved by 0.2 to 0.25% between two runs that differed only in
the sensor resistance (make review-plain and review-rsense), which moved ratio_kit by 0.001 and
error_pct by 0.11% FS with the word nearly unchanged.

The dac bench sums two packets of unequal waveform, so the error did not cancel in their
difference. Its asymmetry at ff, 1.08 V, 85 C and at ff, 1.32 V, -40 C (0.114 and 0.147%, page
"Corner crossings") was this error, not a property of the DAC.

Fix
---

Each meter's current drives a current-controlled current source into 1 F, so that node holds
the charge in coulombs as the simulator integrated it, and the bench reads that node at the
ends of its window. The meter is one subcircuit (benches/charge_meter.sp) that all three benches
include. The meters add no breakpoint and no device to the circuit under test.

Result
------

.. list-table::
   :header-rows: 1

   * - Run
     - Sum of the saved current
     - Charge meter
   * - bare 2 pF capacitor, three step sequences
     - 2021.0, 2020.7, 2024.5 fF
     - 2015.2 fF in all three
   * - int1_charge, typical, span 0, Cx replica (2 pF drawn)
     - 2006.5 fF
     - 2000.0 fF
   * - int1_charge, typical, span 0, error of the y = +1 cycles
     - -22.39 fF
     - -22.37 fF
   * - dac, ff, 1.32 V, -40 C, asym_pct
     - 0.147%
     - 0.0083%
   * - dac, ff, 1.08 V, 85 C, asym_pct
     - 0.114%
     - 0.0080%
   * - dac, typical, slow and fast, asym_pct
     - 0.034, 0.037 and 0.001%
     - 0.0127, 0.0091 and 0.0057%
   * - conversion, typical, 1.2 V, span 1, cx_ff (4 pF drawn)
     - 4028.8 fF
     - 4000.0 fF
   * - conversion, typical, 1.2 V, span 1, ratio_kit and error_pct
     - 0.79496, 1.07% FS
     - 0.79593, 1.12% FS
   * - dac, ff, 1.32 V, -40 C, packet_pct
     - 99.06%
     - 99.995%

int1_charge runs gear with a 0.5 ns step limit. There the sum read 0.32% high on every replica
alike, so the charge errors of the error budget, which are differences of such charges, moved by
less than 0.03 fF. The conversion with the meters gave the same word (7222), the same
extremes of V1 and V2 and the same summing-node minimum as before, so the meters leave the
circuit's solution alone. The conversion runs had integrator 1 extracted and every other block
on its schematic.
