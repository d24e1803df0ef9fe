Error budget of the reading
===========================

The reading is the charge that integrator 1 takes in each cycle, counted against the ideal packet
(Cx + Cp - Coff - y Cref) VREF from the kit's capacitances at the same corner. We book every error
as a charge per cycle in fF of sensor capacitance, that is the charge divided by VREF.

- A charge e per cycle moves r by e / Cref. With FS = 2 Cref, 1 fF is 0.04% FS at typical.
- An error in the start level acts as x1[0] = (Cls/C3 VREF - Vstart) / VREF and moves r by
  x1[0] / (a1 N / 2), with a1 = Cref / Cint1 and N = 127. We give it in fF too, as the constant
  charge per cycle that moves r as far.
- A charge that comes only with y = +1 counts with the bit density (1 + r) / 2, which is 0.1 at
  span 0.

Measurement
-----------

The charge bench (benches/int1_charge.sp) runs the reset cycle and seven cycles of integrator 1
with fixed bits, the real clock generator and bias, and integrator 2 as the load. Kit capacitances
come from bare replicas stepped by VREF. It prints, for each corner and span:

- the error of the y = -1 and y = +1 cycles from the charge on Cint1 (V1 - V(SUM) at the end of
  each phi2),
- the op-amp offset part, the summing-node voltage at the end of phi2 times every plate that meets
  the node,
- the start level V1 - V(SUM) at the end of the reset cycle,
- the lowest voltage of the summing node, TOP and SENSE in cycles 1 to 7 and in the reset cycle,
- the reading error that these predict (predicted_pct).

One run takes about one minute of one core, against 16 to 27 minutes for a conversion. At fast,
span 0, the bench predicted 0.93% FS where the conversion read 1.19% FS. Before the fixes the gap
was larger (2.60 against 3.60% FS), mostly the leakage of the reset switch, which grows with V1.

Mechanisms
----------

The four mechanisms are mended as follows. Each has a note in doc/notes.

.. list-table::
   :header-rows: 1

   * - Mechanism
     - Cause
     - Fix
   * - Op-amp 1 offset
     - output device M6 at another length and density than the mirror M3/M4
     - M3/M4 5 um / 1 um, M6 twelve of them (60 um / 1 um)
   * - Charge injection and SENSE capacitance
     - PMOS precharge switch opening onto the floating sensor pin, fixed capacitance at SENSE
     - precharge switch 6 um to 4 um; NMOS dummies tried and dropped
   * - Start level
     - Cs1 charged against the op-amp floor while Cint1 was shorted
     - Cs1 joins the summing node only in phi2 of the reset cycle (K2 = P2 and PARK2), its bottom
       plate follows a delayed copy of K2 (S1D)
   * - Plate dips and leakage
     - sensor packet ahead of the array packets, reset switch leaking from V1
     - X2 rises with P2D, reset switches in series with a grounded middle node

Results
-------

All figures are from the schematic at span 0 with nominal codes (OFFSET 29, GAIN 7), from the
charge bench run once at each corner on the circuit before the fixes and once on the present
one. Positive figures read high.

.. list-table::
   :header-rows: 1

   * - Mechanism
     - Corner
     - Before, fF
     - Before, % FS
     - After, fF
     - After, % FS
   * - Op-amp 1 offset
     - typical
     - -0.9
     - -0.03
     - -3.0
     - -0.12
   * -
     - slow
     - -10.8
     - -0.39
     - -3.2
     - -0.12
   * -
     - fast
     - +12.7
     - +0.56
     - -1.0
     - -0.05
   * - Injection, SENSE capacitance and leakage (y = -1 cycles less offset)
     - typical
     - +18.3
     - +0.73
     - +15.2
     - +0.60
   * -
     - slow
     - +14.1
     - +0.51
     - +13.0
     - +0.47
   * -
     - fast
     - +35.3
     - +1.56
     - +18.3
     - +0.81
   * - Start level
     - typical
     - +5.6
     - +0.22
     - +0.2
     - +0.01
   * -
     - slow
     - -1.2
     - -0.04
     - -5.9
     - -0.21
   * -
     - fast
     - +9.6
     - +0.43
     - +3.3
     - +0.15
   * - Extra charge of a y = +1 cycle
     - typical
     - +1.6
     - +0.07
     - +0.9
     - +0.03
   * -
     - slow
     - +1.5
     - +0.05
     - +5.5
     - +0.20
   * -
     - fast
     - +12.3
     - +0.54
     - +4.4
     - +0.19
   * - Predicted reading error
     - typical
     -
     - +0.92
     -
     - +0.50
   * -
     - slow
     -
     - +0.08
     -
     - +0.16
   * -
     - fast
     -
     - +2.60
     -
     - +0.93

The lowest node voltages in cycles 1 to 7 (y = +1, span 0) are listed below in mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Summing node, before
     - TOP, before
     - SENSE, before
     - Summing node, after
     - TOP, after
     - SENSE, after
   * - typical
     - -139
     - -182
     - -127
     - -116
     - -148
     - -105
   * - slow
     - -159
     - -180
     - -155
     - -131
     - -153
     - -126
   * - fast
     - -146
     - -192
     - -116
     - -111
     - -146
     - -98

Conversions (schematic, `signoff sim signoff/cdc.toml conversion` at the corner and span given)
read as follows. The figures before are those of the earlier results table.

.. list-table::
   :header-rows: 1

   * - Corner, span
     - Before, % FS
     - After, % FS
     - CPU time, s
   * - typical, 0
     - 1.52
     - 0.77
     - 1120
   * - typical, 1
     - 1.11
     - 0.47
     - 1791
   * - slow, 0
     - 1.30
     - 0.97
     - 2006
   * - fast, 0
     - 3.60
     - 1.19
     - 1592
   * - fast, 1
     - 2.75
     - 0.76
     - 1691

The runs at slow and fast each stopped once with "timestep too small" and finished on the second
solver setting, which is why they took longer. The typical run at span 1 stopped once as well.
Span 0.5 was not run, nor span 1 at slow.

Start levels (V1 - V(SUM) at the end of the reset cycle, against 0.537 V for Cls/C3 VREF) were
0.515, 0.542 and 0.494 V at typical, slow and fast, and are now 0.537, 0.559 and 0.522 V.

What is left
------------

- Injection and SENSE capacitance remain the largest term. About 8 to 10 fF is the fixed
  capacitance at SENSE (switch junctions and route), which the specification allows up to
  10 fF and which the offset trim removes. It is estimated from the device sizes and has not been
  measured apart.
- The dips still miss the aim of -50 mV. What is left is the net packet of y = +1 at span 0
  (about -2 pC) against the slew rate of op-amp 1 (tail current over Cc). Three attempts are
  recorded in the note "Summing node 1 dipped below VSS in phi2": a class-AB output (no change),
  slower array pull-downs (worse, the plates did not reach VSS), and X2 with the delayed phase
  (kept).
- At slow the start step ends only with phi2 of the reset cycle, which leaves the start level
  22 mV high. A longer join needs a control that spans phi1 of cycle 1, which the park signals do
  not give.
- The op-amp change costs bandwidth. The phi2 loop of op-amp 1 crosses 0 dB at 15.4 MHz at slow
  instead of 17.3 MHz, and int1_settling at slow now reads 0.121% at -40 C and 0.128% at 85 C
  against the 0.1% row (settling bench at slow). With the landed op-amp and every
  other change the same bench reads 0.056% at 85 C, so the cause is the op-amp. A smaller Cc
  (17 um) gave 33 deg of phase margin in phi1 at fast, and Cc 19 um with Rz 7 um left exactly
  55 deg, so neither was kept.
- The open-loop gain of op-amp 1 at Vstart is 62.6 dB at fast and 65.7 dB at typical, below the
  66 dB budget and above the 60 dB row. The leaky-integrator term of the budget grows from 0.08
  to about 0.12% FS.

Later changes
-------------

Two changes came after the tables above, and the charge bench was not run again at every
corner for them.

- Op-amp 1 was resized for its offset spread (note "Op-amp 1 offset spread and gain over
  mismatch"). Its summing node now ends phi2 0.46 to 0.72 mV higher, which raises the offset
  term, and one conversion at span 1 per corner read 1.28, 0.94 and 1.32% FS at typical, slow
  and fast against 1.18, 0.63 and 0.87% FS before (integrator 1 extracted).
- The sensor's switch from VREF went from 2 to 2.5 um fingers (note "Sensor series resistance").
  At typical, span 1, the error of the y = +1 cycles went from -28.2 to -27.1 fF with the earlier
  op-amp (int1_charge, schematic), and SENSE carries 9.2 to 9.4 fF (int1_sense, extracted).

Offset range
------------

The specification allows a sensor base of 1 to 3 pF with 0 to 1 pF of parasitic capacitance, so
Cbase + Cp runs from 1 to 4 pF. Mid-span is centred when Coff = Cbase + Cp + 1 pF, which needs
Coff from 2.0 to 5.0 pF at every capacitor corner, while the arrays move by +-10% and the sensor
does not.

- With a fixed part Cf and 63 steps of 45 fF, the lowest Coff at wcs is 1.1 Cf and the highest at
  bcs is 0.9 (Cf + 2.835 pF). Covering 2.0 pF needs Cf <= 1.82 pF, and covering 5.0 pF needs
  Cf >= 2.72 pF. No fixed part does both.
- The range needed is 5.56 - 1.82 = 3.74 pF, or 83 steps of 45 fF. Six bits give 63 steps, and
  any 6-bit code with steps of at most 45 fF spans at most 2.835 pF. A larger step anywhere in the
  range breaks the post-trim budget there. So no design with the 6-bit code covers the range
  without a new control bit.
- Today's array (Cf = 2.2 pF) centres Cbase + Cp from 1.42 to 4.54 pF at wcs and from 0.98 to
  3.53 pF at bcs, that is from 1.42 to 3.53 pF at every corner.

The smallest change is a seventh offset bit that switches a coarse section into the array. We
propose a fixed part of 1.75 pF, the 6-bit binary part unchanged (45 fF steps) and a coarse
section of 1.8 pF on the new bit. The two halves then give 1.75 to 4.585 pF and 3.55 to
6.385 pF nominal, which overlap by 1.0 pF. At wcs they start at 1.925 pF and at bcs they reach
5.75 pF, so every Coff from 2.0 to 5.0 pF is reached at every corner, with unit steps of 49.3 fF
at wcs and 40.5 fF at bcs. The change adds a pin and a trim bit.

The design review of this change (section "Review of the seventh offset bit") prefers a 1.71 pF
fixed part with a 30-unit coarse section (1.35 pF), which covers 1.88 to 5.31 pF at every corner
and adds 0.86 pF to TOP. Every pF on TOP lowers the phi2 feedback factor, and int1_settling
already misses, so the bit waits for a faster op-amp 1 and for a trim that searches on the half
and the fine code apart. It is not built.
