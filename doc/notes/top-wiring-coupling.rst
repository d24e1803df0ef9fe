Wiring between TOP and the array bottom plates
==============================================

With integrator 1 extracted the words move down against the schematic. In the clean-clone CI
run and ``make readings-schematic`` (same circuit, typical, 1.2 V) the word at span 0 is 858
against 957 and at span 1 7204 against 7341, so the extracted block reads about 31 fF lower
at span 0 and lies 0.6% closer between spans 0 and 1 (gain).

We read the extracted netlist of cdc_int1 (opamp1_loop at typical, signoff run of cdc_int1)
and summed the capacitance from TOP to every other net. Besides 57 fF to VSS (the shield) and
2.9 fF to the summing node, TOP couples to the bottom-plate nets of both arrays.

.. list-table::
   :header-rows: 1

   * - Array
     - Coupling from TOP to its bottom-plate nets
     - Largest
   * - offset array (fixed part and six bits)
     - 74 fF
     - 33.7 fF to bit 5, 16.6 fF to bit 4
   * - reference array (five bits)
     - 13 fF
     - 5.1 fF to bit 3

These bottom plates swing between VREF and VSS with their array, so the coupling adds to Coff
and Cref. 13 fF is 1.0% of Cref at typical, which would lower the gain by about as much, and
74 fF of offset capacitance would move the reading down by 3% FS. The conversions show 0.6% of
gain and about 31 fF of offset, so either only part of this coupling is switched with the
packet or other wiring acts the other way. We have not separated the two, and no layout change
has been tried. The coupling scales with the bit weights. A private Magic script placed one kit capacitor
alone and extracted it as the sign-off does, with capacitance only. Besides the device, the
extraction gives a capacitance between its two plates:

.. list-table::
   :header-rows: 1

   * - Plate side
     - Between the plates, extracted
     - Share of the plate
   * - 3.48 um (reference unit)
     - 0.31 fF
     - about 1.7%
   * - 5.42 um (offset unit)
     - 0.50 fF
     - about 1.1%
   * - 19.27 um (fixed plates)
     - 1.90 fF
     - about 0.34%

At nominal codes this adds about 6 fF to Cref (0.5%) and 22 fF to Coff, close to the gain and
offset that the drawn block costs. Over every plate of both arrays the term comes to about 47 of
the 87 fF of coupling, and the rest is wiring. The term grows with the plate's perimeter. The kit's capacitor model already holds a perimeter term of its own
(40 aF per um), and its comment leaves the plate parasitics to the extraction, so we cannot tell
from the kit whether the two overlap. Until that is settled the extracted readings carry it.
Larger reference units would make the term smaller against Cref, and a trim removes what is
left. No layout change has been tried.
