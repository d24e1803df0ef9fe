Corner crossings
================

Each block's shortest bench was run once on the schematic at the crossings that the
specification's ranges allow, besides the locked corners. This page is written by
``make crossings`` (scripts/crossings.py), which prints the same figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process, supply, temperature, passives
   * - slow
     - ss, 1.08 V, -40 C, wcs
   * - fast_hot_low
     - ff, 1.08 V, 85 C, bcs
   * - fast_cold
     - ff, 1.32 V, -40 C, bcs
   * - slow_hot
     - ss, 1.08 V, 85 C, wcs
   * - slow_bcs
     - ss, 1.08 V, -40 C, bcs
   * - fast_wcs
     - ff, 1.32 V, 85 C, wcs

A figure is the worst over the bench's cases at that corner. The settling bench runs
at -40 and 85 C at every corner, as its row asks, so its slow and slow_hot figures
are the same case.

.. list-table::
   :header-rows: 1

   * - Row (bench, limit)
     - slow
     - fast_hot_low
     - fast_cold
     - slow_hot
     - slow_bcs
     - fast_wcs
   * - bias_startup (bias_startup, at most 5)
     - 0.09497 us
     - 0.1031 us
     - 0.05564 us
     - 0.1231 us
     - 0.09165 us
     - 0.08715 us
   * - enable_wait_startup (bias_startup, at most 0.78)
     - 0.1692 us
     - 0.1481 us
     - 0.1136 us
     - 0.1881 us
     - 0.1516 us
     - 0.1422 us
   * - opamp1_gain (opamp1_loop, at least 60)
     - 67.34 dB
     - 58.11 dB, missed
     - 68.67 dB
     - 60.7 dB
     - 66.14 dB
     - 64.8 dB
   * - opamp1_pm (opamp1_loop, at least 55)
     - 71.94 deg
     - 65.88 deg
     - 67.41 deg
     - 73.07 deg
     - 66.91 deg
     - 74.27 deg
   * - opamp2_pm (opamp2_loop, at least 45)
     - 62.03 deg
     - 54.46 deg
     - 56.01 deg
     - 62.36 deg
     - 56.55 deg
     - 60.93 deg
   * - comparator_decision (comparator, at most 20)
     - 0.935 ns
     - 0.4157 ns
     - 0.2985 ns
     - 0.769 ns
     - 0.8499 ns
     - 0.3131 ns
   * - comparator_sign (comparator, at least 1)
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - clock_gap (clockgen, at least 1.5)
     - 3.44 ns
     - 2.024 ns
     - 1.76 ns
     - 3.197 ns
     - 2.688 ns
     - 2.367 ns
   * - clock_phase (clockgen, at least 90)
     - 94.06 ns
     - 95.54 ns
     - 95.83 ns
     - 94.32 ns
     - 94.83 ns
     - 95.23 ns
   * - dac_symmetry (dac, at most 0.1)
     - 0.03712 %
     - 0.1142 %, missed
     - 0.1474 %, missed
     - 0.03667 %
     - 0.05739 %
     - 0.007739 %
   * - int1_settling (settling, at most 0.1)
     - 0.2775 %, missed
     - 0.05662 %
     - 0.03111 %
     - 0.2775 %, missed
     - 0.0784 %
     - 0.0616 %

Misses: opamp1_gain at fast_hot_low, dac_symmetry at fast_hot_low, dac_symmetry at fast_cold, int1_settling at slow, int1_settling at slow_hot.

Runs that printed no row: none.
