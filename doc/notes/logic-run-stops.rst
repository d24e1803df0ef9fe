Logic power run stopped before the end of the frame
===================================================

The logic deck (``benches/logic_power.sp``) had to run to cycle 139 to cover cycles 0 to 127 of
the first frame, 27 us. At typical it stopped with "timestep too small" at node clk after
0.7 to 14.6 us, so the power row stood in signoff/pending.

Cause
-----

- The bits came from an XSPICE file source with ``amplstep``. It steps its output between
  two time points and sets no breakpoint, and its presence cuts trtol to 1 for the whole deck.
  One run stopped 1.9 ns before such a step, and the same run with a PWL source got past it.
- The run still stopped, now always at a CLK edge while CLK was halfway between the rails.
  With ``set ngdebug`` ngspice reports that node clk is NaN, and it stays NaN for every
  smaller step down to 6e-21 s. Node clk is merely the first free node of the matrix. With
  every node held at the voltages of the last accepted step, no device gives a NaN.
- We read this as follows. When Newton fails to converge, ngspice cuts the step and starts
  again from the last iterate, not from the last accepted solution. The kit's PSP devices
  (OSDI) take their terminal voltages from that vector, while the built-in SPICE models
  predict theirs from the accepted states. Once an iteration at a CLK edge has run away to
  NaN, every later attempt starts from NaN.
- The stop came with KLU and with Sparse, with gear and with the trapezoidal method, with
  ``itl4 = 100``, and with the induced gate noise of the PSP model switched off in a copy of
  the model card. Each setting moved it to another edge (0.7, 1.5, 5.6 and 6.6 us). The step
  sequence through an edge is set by the breakpoints of the CLK source, so restarting with the
  same setting a cycle earlier stopped at the same edge again.

Fix
---

- The power row no longer takes the logic share from this deck. It sums the energies of the
  kit cells over a gate-level run of the frame (note "Logic power from cell energies"), which
  costs under a minute of one core besides the conversion. The whole frame on transistors
  would cost more than the conversion even where it ran through, and a run restarted in
  segments after each stop would still cost that much.
- The deck stays as the reference for that method over the enable wait and eight frame cycles
  (``make logic-power-check``). The bits are a PWL source with 100 ps edges. With gear at
  reltol 1e-4 it runs through those 3.47 us. With gear at the default reltol it stopped at
  1.47 us, and with ``rshunt = 1e12`` added at 0.29 us.
