Benches that judged less than the circuit
=========================================

Several benches passed a figure that the circuit in the modulator would not give.

Cause
-----

- The DAC bench held the top plate with an ideal 0 V meter and left out the offset array that
  shares it, so its lowest plate voltage (-0.076 V at fast) was that of a stand-in. In the
  running modulator the shared top plate reaches -0.22 V at typical.
- Its packet window ended at the rising CLK edge, before X2 opened the top plates, so the charge
  of the opening switches was left out of one bit's packet and the symmetry read 0.5 to 1.04%.
- The bias start-up bench only asked for a final current above zero. With the start-up device
  removed the bias stayed at 10 pA at slow and the row still passed. Its loads were small diodes
  instead of the op-amps' bias devices.
- The logic power was averaged over cycles 33 to 48 of the logic deck, the end of the enable
  wait and the first 15 frame cycles, which leaves out most of the accumulators' activity.
- The op-amp 1 loop and swing benches left out the C3 branch of integrator 2, which hangs on V1
  in phi1.
- The settling bench used a 3 pF base, so the largest rising V1 step of the conversion (+144 mV
  at span 0 with y = +1) was never applied.

Fix
---

- The plate minima are measured in the running modulator (``benches/plates.sp``, spans 0 and 1,
  both bits from the loop's own comparator): the shared top plate, every bottom plate of both
  arrays and the C6 plate of integrator 2.
- The packet window closes 20 ns after X2 falls.
- Both bias outputs must end within 0.55 to 1.65 times the 6.8 uA that they give at typical into
  the op-amps' bias diodes. The op-amps are held at their operating point by a servo, and the
  bench also prints the start-up of their supply currents, which sets the enable wait.
- The logic power is averaged over cycles 0 to 127 of the first frame, and the power command
  fails unless that frame starts on the cycle that the RTL's wait gives and lasts 128 cycles,
  both in the gate-level run of the logic and in the conversion (note "Logic power from cell
  energies").
- The op-amp 1 benches carry ``cdc_int2_net`` on V1, and the settling bench the conversion's
  sensor.
