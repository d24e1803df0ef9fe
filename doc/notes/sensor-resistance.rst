Sensor series resistance
========================

A sensor with twice the series resistance (2 kOhm instead of 1 kOhm) must move the full-span
reading by less than 0.05% FS (design review, R8). The conversion at typical, span 1, with
integrator 1 extracted, moved by 5 codes (0.063% FS). A word can move by a few codes for a
change far below one code, so we measured the same case as charge per cycle on the charge bench
of the error budget (``make review-charge``, int1_charge, schematic of integrator 1).

Cause
-----

A private copy of the charge bench saved the sensor's plate behind the resistor. At the end of
phi1 it lay 31 uV below VREF with 1 kOhm and 554 uV below with 2 kOhm (typical, span 1). Its
approach to VREF had a time constant of 8.7 and 12.2 ns, so the PMOS switch from VREF (4/0.13 um,
gate on P1_N) was about 1.1 kOhm at typical, as much as the sensor's own resistance. At the end of
phi2 the plate sat within 0.2 mV of the summing node in both cases. The charge is therefore lost
in phi1, through the switch from VREF. At slow (ss, 1.08 V, -40 C) the switch is weaker still.

Attempts
--------

Each figure is the extra charge lost per cycle with 2 kOhm, both bits alike, and its share of
FS (2 Cref at the corner: 1251 fF at typical, 1375 fF at slow). SENSE capacitance is int1_sense on the extracted block, worst of three corners,
against 10 fF.

.. list-table::
   :header-rows: 1

   * - VREF switch
     - typical
     - slow
     - SENSE capacitance
   * - 2 fingers of 2 um (before)
     - 1.51 fF, 0.060%
     - 10.8 to 11.7 fF, 0.39 to 0.42%
     - 8.9 fF
   * - 2 fingers of 3 um
     - 0.05 fF, 0.002%
     - not run
     - 9.92 fF
   * - 2 fingers of 2.5 um (kept)
     - 0.48 to 0.50 fF, 0.020%
     - 5.7 to 6.6 fF, 0.21 to 0.24%
     - 9.38 fF

The 2.5 um fingers are kept, because 3 um leaves SENSE 0.08 fF inside its limit. At slow the
row is still missed by a factor of four to five. A switch from VREF with the 0.5 kOhm or so that slow
needs would be about four times wider, and its junction alone would take SENSE past 10 fF. The
way out needs a change of the sensor branch (for example a driver of the sensor plate that
is not on SENSE's own budget), which has not been designed.
