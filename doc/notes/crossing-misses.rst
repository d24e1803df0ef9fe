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
  there. An asymmetry that stays constant acts as an offset of the reading, which the offset
  trim removes, so the reading rows are not at risk from it alone.

  A probe copy of the dac bench at ff, 1.32 V, -40 C saved the bottom plate of the largest
  group in each array. When X2 crosses half the supply on its fall, the plate of the y = +1
  array is still at -8.9 mV and that of the y = -1 array at 0.8907 V, and 1.6 ns later they
  reach -20 mV and 0.936 V. The plate drivers are released (P2D falls) while the top-plate
  switches still conduct, and the feedthrough of the NMOS and PMOS drivers, unequal in size,
  reaches the summing-node meter. A window 40 ns longer gave the same 0.147%, and ideal
  top-plate switches gave 0.40%, so the packet itself is not unsettled and the switch charge of
  X2 partly cancels the kick. The fix is a later release of the plate drivers against the fall
  of X2 (a longer P2-to-P2D delay in the clock generator, within the clock_phase row at slow) or
  a sharper fall of X2. Neither has been tried yet.
- int1_settling misses at slow, as it does on the locked corners (note "Integrator 1 still
  settling at the end of phi2 after the summing-node dip").

Both new misses are listed in signoff/pending.
