Integrator 1 still settling at the end of phi2 after the summing-node dip
=========================================================================

With the redrawn op-amp 1 (M3/M4 5 um / 1 um, M6 60 um / 1 um, Cc 20 um x 20 um, Rz 8 um) the
settling bench at slow reads 0.278% at -40 C and 0.153% at 85 C against the 0.1% row. The earlier
op-amp read 0.045% and 0.086% on the same bench.

Cause
-----

Only the cycles with y = +1 miss (span 0: +6.9 fF at -40 C, -3.8 fF at 85 C; span 1: -0.2 and
-3.7 fF), and the error does not scale with the V1 step (142 mV at span 0, 15 mV at span 1), so
it is not linear settling. A probe of the stretched phi2 at slow, -40 C, span 0, y = +1 shows the
sequence:

.. list-table::
   :header-rows: 1

   * - Time after the falling CLK edge, ns
     - V1, V
     - Summing node, mV
     - TOP, mV
   * - 8
     - 0.581
     - +25
     - -57
   * - 12
     - 0.456
     - -103
     - -139
   * - 20
     - 0.491
     - -111
     - -123
   * - 50
     - 0.762
     - +38
     - +37
   * - 90
     - 0.70002
     - +0.04
     - +0.09
   * - 95
     - 0.70015
     - +0.18
     - +0.17
   * - 150 and later
     - 0.70061
     - +0.46
     - +0.47

The array pull-downs take the summing node 111 mV below VSS, V1 follows it down through Cint1,
and op-amp 1 then slews V1 up and overshoots by 62 mV. V1 comes back from that overshoot with a
slow tail, so it is still 0.46 mV (6.4 fF on 14 pF) short when phi2 ends.
At 85 C the off switches leak while their sources sit below VSS, which gives the opposite sign.

Attempts
--------

The phase margins are from opamp1_loop at fast, the settling figures from the settling bench at
slow, both on the schematic.

- Cc 17 um: phase margin in phi1 at fast fell to 33 deg.
- Cc 19 um with Rz 7 um: exactly 55 deg at fast, no margin left.
- A denser first-stage mirror, and M6 at 120 um / 2 um: neither was kept, and their figures were
  not recorded.
- Tail and output currents raised by 1.25 (MT 40 um, M7 240 um): 0.21% at slow, 85 C, and the
  open-loop gain at fast fell to 58.2 dB, below the 60 dB row.

None was kept. The row stays in signoff/pending with its best figure. The remedy lies with the
dip itself (mechanism F4 of the design review): an output stage that sources the array packets
in phi2, so that the summing node no longer leaves VSS, would remove both the overshoot and the
leakage. Slower plate edges alone cannot do it, because the 4.3 pC packet over the output current
of op-amp 1 already takes about 30 ns.
