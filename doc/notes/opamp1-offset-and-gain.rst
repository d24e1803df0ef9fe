Op-amp 1 offset spread and gain over mismatch
=============================================

With the mirror M3/M4 at 5 um / 1 um, op-amp 1 had an input offset of 2.44 mV sigma over 40
mismatch samples at slow against the 1.5 mV row (opamp_offset, schematic). With M3/M4 at
10 um / 2 um it had read 1.27 mV. The gain row over mismatch gave no value, because 10 of the 40
samples of opamp1_swing at slow found no operating point, and sample 31 read -36 dB at
VDD/2 - 0.3 V. At the crossing corner ff, 1.08 V, 85 C the open-loop gain was 58.1 dB against
60 dB (opamp1_loop, schematic).

Cause
-----

- The threshold mismatch of the mirror is referred to the input by gm3/gm1. The 5 um / 1 um
  mirror has a quarter of the area of the 10 um / 2 um one, and the input pair ran on a 20 uA
  tail.
- The swing bench held V1 at each level with a servo on the summing node. Around 68 dB of gain
  the servo left Newton and gmin stepping without a point in a quarter of the samples, and the
  transient fallback then opened the servo. Sample 31 is such a case, not a low gain.
- At ff, 1.08 V, 85 C the first stage is short of gain, because the 1 um mirror has a low
  output resistance.

Fix
---

- The tail is eight bias units (MT 64 um / 1 um, 40 uA) and the input pair 80 um / 2 um.
- M3/M4 are 16 um / 1.5 um, and M6 is 96 um / 1.5 um, so M6 runs at the length and current
  density of the mirror and (W/L)6/(W/L)4 = 2 (W/L)7/(W/L)5 still holds.
- Cc is 30 um square (1.35 pF) for the doubled gm1. Rz is halved to 4 um (2.2 kOhm), which keeps
  the plateau gm1 Rz of the phi1 loop about where it was (note "Op-amp 1 phase margin in phi1").
- opamp1_swing sweeps the summing node open loop, each point starting from the last, and takes
  the gain from the slope of V1. An inductor passes the swept level to the node at DC.

The layout of integrator 1 follows the new sizes, with Cc placed below the resistors. DRC, LVS
(250 devices, 36 ports) and extraction pass (signoff run of cdc_int1). The planted fault with
Cc at 21 um square still fails opamp1_pm, at 17.5 deg at fast (opamp1_loop, extracted).

Results
-------

The earlier op-amp is the circuit before this change, run on the same benches. Its gain over
mismatch is from the earlier bench with the servo.

.. list-table::
   :header-rows: 1

   * - Row (bench, corner, netlist)
     - Limit
     - Earlier op-amp
     - Present op-amp
   * - opamp1_offset_spread (opamp_offset, slow, 40 samples, schematic)
     - <= 1.5 mV
     - 2.44 mV (mean +0.89 mV)
     - 1.15 mV (mean +0.61 mV)
   * - opamp1_gain_mismatch (opamp1_swing, slow, 40 samples, schematic)
     - >= 39 of 40
     - no value
     - 40 of 40, least gain 62.0 dB
   * - opamp1_gain (opamp1_loop, typical, slow, fast, extracted)
     - >= 60 dB
     - 65.6, 67.3, 62.2 dB
     - 67.3, 68.7, 64.7 dB
   * - opamp1_pm, worse phase (opamp1_loop, typical, slow, fast, extracted)
     - >= 55 deg
     - 70.8, 72.0, 65.7 deg
     - 68.0, 70.6, 59.0 deg
   * - opamp1_gain at ff, 1.08 V, 85 C (opamp1_loop, schematic)
     - >= 60 dB
     - 58.1 dB
     - 60.8 dB
   * - the same, extracted
     - >= 60 dB
     - 57.5 dB
     - 60.5 dB
   * - int1_settling (settling, slow, -40 and 85 C, extracted)
     - <= 0.1 %
     - 0.294 and 0.186 %
     - 0.459 and 0.183 %

The old servo bench run on the present op-amp again lost the operating point in 8 of 40 samples
and read -25 dB at sample 31. Where it converged, it agreed with the swept bench to 0.01 dB
(62.57 and 62.56 dB at sample 1, 62.03 dB at sample 21).

The supply current of op-amp 1 with its bias diodes (idd_ua of opamp1_loop) rises by the four
extra tail units.

.. list-table::
   :header-rows: 1

   * - Corner
     - Earlier op-amp
     - Present op-amp
   * - typical
     - 207.5 uA
     - 235.3 uA
   * - slow
     - 122.0 uA
     - 138.4 uA
   * - fast
     - 316.7 uA
     - 359.2 uA

Settling
--------

Settling at slow, -40 C, is worse than before. The largest error is again the rising step of
span 0 with y = +1, 11.5 fF against 7.4 fF before (extracted) and 7.8 against 5.5 fF on
the schematic. We probed the settling deck at this step on the schematic. The summing node dips
to -122 mV, and V1 overshoots by 75 mV against 61 mV before. At 90 ns into phi2, V1 is still
0.35 mV below its final value on the way back from the overshoot. The phi2 loop crosses 0 dB at
13.8 MHz at slow against 15.2 MHz before.

We tried Cc and Rz on the extracted block. Settling is span 0, y = +1 alone at slow, -40 C, and
the margins are the worse phase of opamp1_loop at slow and fast.

.. list-table::
   :header-rows: 1

   * - Cc side, Rz length
     - Missing charge
     - PM slow
     - PM fast
   * - 30 um, 4 um (kept)
     - +11.5 fF
     - 70.6 deg
     - 59.0 deg
   * - 26 um, 4 um
     - +27.5 fF
     - 60.2 deg
     - 41.9 deg
   * - 30 um, 3 um
     - +23.2 fF
     - 67.6 deg
     - 56.0 deg
   * - 30 um, 8 um
     - -30.6 fF
     - 7.2 deg
     - 3.2 deg
   * - 26 um, 8 um
     - +2.5 fF
     - 9.5 deg
     - 4.0 deg
   * - 24 um, 6 um
     - +11.8 fF
     - 44.1 deg
     - 23.9 deg
   * - 34 um, 4 um
     - -22.9 fF
     - 77.6 deg
     - 72.2 deg
   * - 34 um, 5 um
     - -34.2 fF
     - 81.0 deg
     - 73.4 deg
   * - 38 um, 5 um
     - -54.4 fF
     - 86.8 deg
     - 84.1 deg

The sign of the error follows where the recovery from the overshoot stands at the reading, so
no pair of values mends it, and a larger Rz breaks the phi1 margin. The cause is the dip itself
(design review, F4), and the row stays open.

Reading
-------

The reading before trim is worse at every corner, and still within the 2% FS row. One conversion
at span 1 was run at each corner (conversion, integrator 1 extracted).

.. list-table::
   :header-rows: 1

   * - Corner
     - Earlier op-amp
     - Present op-amp
     - Analog power, earlier and present
   * - typical, 1.2 V
     - 1.18% FS
     - 1.28% FS
     - 347 and 380 uW
   * - slow, 1.08 V
     - 0.63% FS
     - 0.94% FS
     - 190 and 207 uW
   * - fast, 1.32 V
     - 0.87% FS
     - 1.32% FS
     - 576 and 632 uW

The charge bench at span 0 gives the same trend (int1_charge, extracted). Most of the change is
the op-amp offset, because the summing node at the end of phi2 now sits 0.46 to 0.72 mV higher.

.. list-table::
   :header-rows: 1

   * - Corner
     - Summing node, earlier and present
     - Offset term, earlier and present
     - Error of a y = +1 cycle, earlier and present
     - Predicted reading, earlier and present
   * - typical
     - -0.25 and +0.34 mV
     - +2.0 and -2.8 fF
     - -22.4 and -29.0 fF
     - -0.53 and -0.77% FS
   * - slow
     - -0.26 and +0.20 mV
     - +2.3 and -1.8 fF
     - -19.8 and -24.6 fF
     - -0.74 and -0.95% FS
   * - fast
     - -0.51 and +0.21 mV
     - +3.7 and -1.5 fF
     - -13.0 and -21.0 fF
     - -0.21 and -0.51% FS

The offset trim removes this part. What remains is 0.7 to 2.7 fF a cycle.
