Rows missed at the corner crossings
===================================

The crossings run (``make crossings``, schematic) at first missed three rows besides
int1_settling, which also misses at the locked slow corner. The table is in the page "Corner
crossings", last written by a run of every bench at every crossing on the tree with the resized
op-amp 1, the wider sensor switch and the charge meters.

- opamp1_gain read 58.1 dB at ff, 1.08 V, 85 C, and 60.7 dB at ss, 1.08 V, 85 C, against 60 dB.
  The 1 um mirror of op-amp 1 had a low output resistance hot. With the mirror at 1.5 um and the
  pair at 2 um (note "Op-amp 1 offset spread and gain over mismatch") the crossings read 60.5 and
  67.6 dB, and the phase margin at ff, 1.08 V, 85 C is 58.3 deg.
- dac_symmetry read 0.114% at ff, 1.08 V, 85 C and 0.147% at ff, 1.32 V, -40 C, against 0.1%.
  That was an error of the bench's charge meters, which summed the saved current of each
  summing-node meter (note "Charge meters that summed the saved current"). With the meters
  integrating in the circuit the row reads 0.0080% and 0.0083% there. A probe copy of the bench
  had shown the plate drivers released while the top-plate switches still conduct (the plate of
  the y = +1 array at -8.9 mV and that of the y = -1 array at 0.8907 V when X2 crosses half the
  supply at ff, 1.32 V, -40 C), but the packets it leaves agree within 0.1 fC.
- int1_settling misses at slow and at ss, 85 C (0.48%, the -40 C case of the same run) as it does
  on the locked corners, and now also at ss, 1.08 V, -40 C with bcs passives (0.113%). The
  resized op-amp 1 made it worse (note "Op-amp 1 offset spread and gain over mismatch"), and the
  cause is the summing-node dip (note "Integrator 1 still settling at the end of phi2 after the
  summing-node dip").

int1_settling is listed in signoff/pending.
