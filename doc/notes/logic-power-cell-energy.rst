Logic power from cell energies
==============================

The logic share of the power row is the energy that the kit cells of the synthesized logic
draw from their own supply over cycles 0 to 127 of the first frame, divided by that time. We
sum it from the energy of every input change of every cell instance, taken from short ngspice
runs of the kit's cell netlists, and from the activity of a gate-level run. A whole-frame run
of the logic on transistors would cost more than the conversion, and it stops with "timestep
too small" (note "Logic power run stopped before the end of the frame").

Cell energies
-------------

The power command runs every kit cell that the netlist uses through ``$SIGNOFF_HEADER``, so
the row's corner applies. Cells with the same number of inputs share a deck, and the
flip-flops have one of their own.

- A combinational cell walks its input states in Gray order, and from every state each input
  at 0 rises and falls again. So every input moves both ways from every setting of the
  others, one change every 4 ns.
- The flip-flop (``sg13g2_dfrbpq_1``) meets every CLK and D change in every state of CLK, D
  and Q with RESET_B high. A reset inside the frame has no energy, so the command fails on one.
- Each cell is placed twice, with 2 fF and 20 fF on its output, each copy on a supply of its
  own. Its inputs are driven by kit inverters through one ammeter for each copy.
- The energy of a change is the supply charge over its slot times VDD, less leakage. The two
  loads give the energy at zero load and its slope, which comes out at VDD² (within 2%)
  whenever the output rises.
- The charge that an input takes as it rises gives its capacitance, and the load on a net is
  the sum over the inputs it drives. PARK1, PARK2, BIT_OUT and VALID also carry the input of a
  ``sg13g2_buf_1``, as in the logic deck.
- Leakage is read at the end of a 200 ns hold of the last state. The supply current of a cell
  decays for tens of nanoseconds after a change, and a reading at the end of a 4 ns slot gave
  about twenty times the leakage that the logic deck draws.

The output level after each change is kept too, and the gate-level run must agree with it.
The Liberty files are not read, so the flow's Liberty power report stays an independent check.

Activity
--------

Icarus runs the gate netlist on the kit's Verilog models with the stimulus of the logic deck.
CLK rises at k + 1/2 periods, RST_N is released at 250 ns, EN and START are held high, and bit
k of the conversion's first frame appears 20 ns after rising edge wait + 1 + k. Every input
change of every instance inside the window is looked up with the state of its other inputs and
its output.

The kit's models have no delays, so changes that one edge causes share a time stamp.

- A flip-flop takes its CLK change first and its D change after it.
- A gate with several inputs changing at once takes them in the order that moves its output
  least, because its own delay would swallow such a glitch.

The command fails unless PARK2 falls at wait + 2.5 periods and again 128 periods later in the
gate-level run, and unless the conversion's PARK2 falls on the cycle that its reset and the
wait give.

At typical the power bench gives 9.12 uW for the logic over the first frame at span 0.5, from
25710 input changes. The cell runs and the gate-level run add 46 s of one core to the
conversion.

Cross-check against the logic deck
----------------------------------

``make logic-power-check`` runs the cell energies and the gate-level run against the logic deck
on transistors (``benches/logic_power.sp``, gear at reltol 1e-4) with the same bits. The bits
are a first-order stream of density 0.4, and the run covers the enable wait and eight frame
cycles (3.47 us). At typical it gave:

.. list-table::
   :header-rows: 1

   * - Window
     - Cycles
     - Cell energies (uW)
     - Logic deck (uW)
     - Difference
   * - enable wait
     - 8
     - 6.66
     - 6.71
     - -0.69%
   * - frame cycles 0 to 7
     - 8
     - 7.57
     - 7.62
     - -0.60%

Cycle by cycle they differ by at most 2.7%. The logic deck took 303 s for these 3.47 us, and
the cell energies take about 40 s of one core at typical.

What is left out
----------------

- The charge of the CLK, RST_N and BIT inputs comes from their drivers, as in the logic deck.
- There is no wire capacitance, because the logic is not placed yet.
- Glitches that the real gate delays would let through are not counted. The cross-check
  bounds their share in the cycles that it covers.
- Every instance of a cell leaks as much as the cell does in the last state of its run.
