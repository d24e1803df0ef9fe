Logic missing from the co-simulation in some checkouts
======================================================

Cause
-----

ngspice lowercases the path given in the ``sim_args`` of a d_cosim model. The conversion bench
named the compiled logic by its absolute path, so in a checkout whose path holds a capital letter
Icarus could not open it. It printed "Unable to open input file" and "mismatched counts", and the
transient went on with no logic, so PARK1 and PARK2 never moved. With no terminal attached, such
a run can also hang instead of ending.

Fix
---

- The measurement code copies ``build/logic/cdc_logic.vvp`` into each run folder
  (``cdc.logic.place``), and the decks name it ``cdc_logic.vvp`` without a path.
- Before ngspice starts, every ``sim_args`` of a deck is looked up as ngspice will open it, and a
  run whose logic is missing or named with a capital letter fails with "the logic would not load".
  A log that still shows the Icarus messages fails the same way.
- ``tests/test_cosim.py`` runs the logic from a checkout path with capitals, and shows that an
  absolute path with capitals is refused before the run.
