Rows missed at the corner crossings
===================================

The crossings run (``make crossings``, schematic) met every row at every crossing except the
ones below. The table is in the page "Corner crossings". The clockgen and dac benches were run
again at every crossing after the clock generator went to 96 transistors. The other benches
ran on the 146-transistor clock generator and the schematic of integrator 1, and have not been
run again since.

- opamp1_gain reads 58.1 dB at ff, 1.08 V, 85 C, and 60.7 dB at ss, 1.08 V, 85 C, against 60 dB.
  It meets the row at the locked fast corner (1.32 V). The pair's inputs sit at ground, so the
  drain-source voltage of each PMOS of the pair is its Vsg less the Vgs of the NMOS mirror, and
  both fall when hot. That is our first suspect. It has not been confirmed by an operating-point
  reading, and no fix has been tried.
- dac_symmetry read 0.114% at ff, 1.08 V, 85 C and 0.147% at ff, 1.32 V, -40 C, against 0.1%.
  That was an error of the bench's charge meters, which summed the saved current of each
  summing-node meter (note "Charge meters that summed the saved current"). With the meters
  integrating in the circuit the row reads 0.0080% and 0.0083% there. A probe copy of the bench
  had shown the plate drivers released while the top-plate switches still conduct (the plate of
  the y = +1 array at -8.9 mV and that of the y = -1 array at 0.8907 V when X2 crosses half the
  supply at ff, 1.32 V, -40 C), but the packets it leaves agree within 0.1 fC.
- int1_settling misses at slow, as it does on the locked corners (note "Integrator 1 still
  settling at the end of phi2 after the summing-node dip").

The opamp1_gain miss is listed in signoff/pending.
