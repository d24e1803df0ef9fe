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
     - 0.09207 us
     - 0.1006 us
     - 0.0545 us
     - 0.1242 us
     - 0.09252 us
     - 0.0847 us
   * - enable_wait_startup (bias_startup, at most 0.78)
     - 0.1847 us
     - 0.1656 us
     - 0.1247 us
     - 0.2042 us
     - 0.1667 us
     - 0.1547 us
   * - opamp1_gain (opamp1_loop, at least 60)
     - 68.67 dB
     - 60.51 dB
     - 69.91 dB
     - 63.04 dB
     - 67.61 dB
     - 66.44 dB
   * - opamp1_pm (opamp1_loop, at least 55)
     - 70.61 deg
     - 58.31 deg
     - 62.19 deg
     - 70.38 deg
     - 62.51 deg
     - 71.86 deg
   * - opamp2_pm (opamp2_loop, at least 45)
     - 61.83 deg
     - 54.46 deg
     - 56.01 deg
     - 62.14 deg
     - 56.55 deg
     - 60.75 deg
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
     - 0.00905 %
     - 0.007983 %
     - 0.008283 %
     - 0.009369 %
     - 0.01272 %
     - 0.005654 %
   * - int1_settling (settling, at most 0.1)
     - 0.4835 %, missed
     - 0.08338 %
     - 0.05164 %
     - 0.4835 %, missed
     - 0.1126 %, missed
     - 0.09084 %

Misses: int1_settling at slow, int1_settling at slow_hot, int1_settling at slow_bcs.

Runs that printed no row: none.
