Conversion run time
===================

One conversion at typical took 1090 s of one core on the landed bench (gear, reltol = 1e-4, a
32-cycle enable wait, 33 us of transient). The CPU budget is 6 minutes.

Cause
-----

- About half of all timepoints are steps under 20 ps. In a run at typical they come in bursts
  within 6 ns of each CLK edge, about 180 steps at each edge out of 490 in a cycle, where the
  clock generator switches its phases. The rest is mostly the 2 ns step limit.
- The enable wait was a quarter of the simulated time.

Fix
---

- The enable wait is a parameter of the RTL (``WAIT_CYCLES``), now 8 cycles (1.56 us). The bias
  and both op-amp supply currents are within 2% of their final values 0.17 us after the supply
  ramp or EN at slow (``bias_startup``, ``amp_settle_us``), and the row
  ``enable_wait_startup`` holds that to half the wait at every corner.
- RST_N, EN and START reach the logic through 1 kOhm from the bench rail instead of kit
  buffers. CLK, BIT and the park signals keep their kit cells.
- One conversion at typical now takes 896 s with gear (run ``conversion``, span 0.5, schematic).
  This is still over the budget.

Solver settings
---------------

Each setting was compared once with the bench's own (gear, reltol = 1e-4, xtrtol = 7) on a run
cut to 12 us at typical, span 0.5, which holds the 8-cycle wait and 48 frame cycles. The bits
and V1 at the end of each cycle after the reset were compared.

.. list-table::
   :header-rows: 1

   * - Setting
     - CPU (s)
     - Timepoints
     - Bits
     - Largest V1 difference (mV)
   * - gear, reltol = 1e-4, xtrtol = 7
     - 411
     - 39132
     - reference
     - reference
   * - kit buffers kept on RST_N, EN and START
     - 398
     - 39172
     - same
     - 0.013
   * - trap
     - 344
     - 29391
     - same
     - 0.052
   * - trap, step limit 5 ns
     - 332
     - 27315
     - same
     - 0.031
   * - trap, step limit 5 ns, xtrtol = 15
     - 290
     - 20428
     - same
     - 0.024
   * - trap, step limit 5 ns, xtrtol = 40
     - stopped at 1.47 us
     -
     -
     -
   * - trap, step limit 5 ns, xtrtol = 15, reltol = 3e-4
     - stopped at 1.08 us
     -
     -
     -

Every setting that ran kept the bits and V1 well within 0.2 mV. We kept gear, because trap
stopped with "timestep too small" in both full conversions that tried it at typical (span 0.5 at
16.3 us, 2.3 ns after a rising CLK edge, and span 1), and xtrtol = 15 stopped at fast during the
supply ramp. Removing the kit buffers from the static pins gave no measurable gain.

What is left
------------

The remaining factor of 2.5 lies in the bursts at the clock edges. A private copy of the clock
generator with 2 fF on each of its 57 internal nets kept the same number of timepoints (39809)
and time (379 s), so the bursts do not come from its small internal nets alone. Trapezoidal
integration would give a factor of 1.2 once the stop in the frame cycle is understood. The plate
bench stopped with trap at fast too and runs gear.
