Summing node 1 dipped below VSS in phi2
=======================================

With y = +1 the summing node fell to -146 mV, TOP to -192 mV and SENSE to -116 mV at fast
(int1_charge, span 0). At each rise of X2 the summing node first jumped to about +330 mV and V1
was kicked towards VDD.

Cause
-----

X2 joined the sensor to the summing node 1.75 ns before the delayed phase moved the array
plates. The sensor's packet (up to 4 pC) arrived first and was shared with the 4.75 pF of TOP,
then op-amp 1 pulled V1 down hard, and then the array plates pulled up to 4.3 pC out of the
node. The op-amp cannot follow the second step. Its output slews at the tail current over Cc
(about 30 V/us at typical), not at the limit of the output device, so a class-AB output did not
help.

Fix
---

- X2 now rises with P2D (X2 = P2 and P2D and not PARK2) and still falls with P2, so the sensor's
  packet and the array packets reach the summing node together and largely cancel. The
  summing-node switches still open before the bottom plates.
- The reset switch no longer leaks into the node (note "Reset switch leaked into summing node 1"),
  so what is left of the dip costs far less charge.

Slower array pull-downs were tried and rejected, because the plates then did not reach VSS by
the end of phi2. The dip for y = +1 is now -111 mV at the summing node and -146 mV at TOP at
fast. This still misses the -50 mV aim. The remaining dip is the net packet of y = +1 at span 0
(about -2 pC) against the slew rate of op-amp 1.
