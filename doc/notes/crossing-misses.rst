Rows missed at the corner crossings
===================================

The crossings run (``make crossings``, schematic) met every row at every crossing except the
three below. The table is in the page "Corner crossings". The clockgen and dac benches were run
again at every crossing after the clock generator went to 96 transistors. The other benches
ran on the 146-transistor clock generator and the schematic of integrator 1, and have not been
run again since.

- opamp1_gain reads 58.1 dB at ff, 1.08 V, 85 C, and 60.7 dB at ss, 1.08 V, 85 C, against 60 dB.
  It meets the row at the locked fast corner (1.32 V). The pair's inputs sit at ground, so the
  drain-source voltage of each PMOS of the pair is its Vsg less the Vgs of the NMOS mirror, and
  both fall when hot. That is our first suspect. It has not been confirmed by an operating-point
  reading, and no fix has been tried.
- dac_symmetry reads 0.114% at ff, 1.08 V, 85 C and 0.147% at ff, 1.32 V, -40 C, against 0.1%,
  while the locked fast corner reads 0.0013%. The two bits' packets differ by about 1.5 fC
  there. The cause has not been analysed. An asymmetry that stays constant acts as an offset of
  the reading, which the offset trim removes, so the reading rows are not at risk from it alone.
- int1_settling misses at slow, as it does on the locked corners (note "Integrator 1 still
  settling at the end of phi2 after the summing-node dip").

Both new misses are listed in signoff/pending.
