Plates below VSS in the running modulator
=========================================

The row dac_plate_min asks that no capacitor plate of either integrator fall below -0.1 V. The
plates bench runs the modulator for 24 cycles at spans 0 and 1 and prints the lowest voltage of
the shared top plate of integrator 1 (TOP), of the bottom plates of both trim arrays and of the
C6 bottom plate of integrator 2.

.. list-table:: Lowest plate voltages at typical, integrator 1 extracted (plates)
   :header-rows: 1

   * - Plate
     - Before, V
     - C6 switches four times wider, V
   * - TOP
     - -0.156
     - -0.156
   * - offset array bottom plates
     - -0.131
     - -0.131
   * - reference array bottom plates
     - -0.085
     - -0.085
   * - C6 bottom plate
     - -0.266
     - -0.099

C6 shares its top plate with C3 and Cls. Its bottom plate was held by series pairs of 0.3 um
NMOS and 0.6 um PMOS, and it followed the top plate down when C3 dropped V1 to VSS in phi2.
With 1.2 um and 2.4 um it stays within 0.1 V of VSS at typical.

TOP and the offset plates follow the dip of summing node 1 after a y = +1 packet (note "Summing
node 1 dipped below VSS in phi2"), and they need op-amp 1 to answer that packet faster or the
array plates to move more slowly without missing the end of phi2. Neither has been changed
here, so the row stays in signoff/pending.
