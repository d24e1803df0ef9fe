# raiment-cdc

raiment-cdc is a capacitance-to-digital converter macro for a low-power microcontroller on IHP
SG13G2. A grounded sensor capacitance Cx is the input branch of a second-order incremental
switched-capacitor delta-sigma modulator. Every conversion of 128 cycles of the 5.12 MHz clock
(25 us) gives a 16-bit word D for the charge ratio

    r = (Cx - Coff) / Cref = (2 D - 8255) / 8001,   one code = 0.31 fF

where Coff comes from a 6-bit offset array (OFFSET, nominal 29) and Cref from a 4-bit reference
array (GAIN, nominal 7), both trimmed once in production. The macro runs from the 1.2 V core rail
(1.08 to 1.32 V) over -40 to 85 C, with a 0.9 V reference VREF.

Both summing nodes sit at VSS and both op-amps have PMOS input pairs biased at ground. Every
branch moves a plate only between VREF and VSS, so every packet is C VREF and the reading is
ratiometric to VREF for any supply. Start capacitors place both integrators near mid-rail in the
reset cycle, and a level-shift capacitor removes the start level from the second integrator.

## Block diagram

```
            VREF (100 Ohm, 30 pF on chip)
              |
 SENSE --o  cdc_int1 ------------- V1 --- cdc_int2 ---- V2 --- cdc_comparator --- BIT
 (Cx to  |  sensor switches,              C3, Cls, C6,          StrongARM + SR latch
  VSS)   |  Cint1 14 pF, Cs1,             Cint2 4 pF, Cs2,           |
         |  cdc_offset_array (OFFSET)     cdc_opamp2                 |
         |  cdc_ref_array + DAC (GAIN)                               |
         |  cdc_opamp1                                               |
         |        ^                     ^                            v
         |        |  P1 P2 P1D P2D R1 S1D X2 G K2                cdc_ctrl --- PARK1 PARK2
         |   cdc_clockgen <------------------------------------- cdc_decim -- DATA[15:0] VALID
         |   cdc_bias (EN, IBP1, IBP2, VTH)               CLK, RST_N, EN, START
```

## Ports

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | core rail, 1.08 to 1.32 V |
| VREF | input | 0.9 V reference, every packet is C VREF |
| SENSE | analog | sensor pin, sensor to VSS |
| CLK | input | 5.12 MHz conversion clock, phi1 while high |
| RST_N | input | asynchronous reset, active low |
| EN | input | bias, op-amps and comparator on; the first conversion starts 8 cycles (1.56 us) later |
| START | input | conversions run back to back while high |
| OFFSET[5:0] | input | offset code, nominal 29 |
| GAIN[3:0] | input | reference code, nominal 7 |
| DATA[15:0] | output | D of the last conversion |
| VALID | output | one-cycle strobe when DATA changes |
| BIT | output | modulator bit stream, for test |

After EN rises or RST_N is released the control waits 8 cycles (1.56 us, RTL parameter WAIT_CYCLES)
before the first conversion. At slow the bias and both op-amp supply currents are within 2% of their
final values 0.185 us after EN (bias_startup, schematic, clean-clone CI run), and the row
enable_wait_startup holds that time to half the wait at every corner.
Cycle 0 of each conversion resets both integrators and parks every input branch. The bit strobed
in cycle 0 is dropped, and cycles 1 to 127 give the 127 decisions of D.

## Results

The figures below come from the last `.ci/run` on a clean clone (commit "README: the sensor
that the reading figures hold for", 8 cores). It gave the same figures as the run before it on
commit "One charge-meter subcircuit for the conversion, dac and charge benches instead of
nineteen copies", and both passed with
SIGNOFF OPEN for signoff/cdc.toml and SIGNOFF PASS for signoff/cdc_int1.toml. It ran
`signoff run signoff/cdc.toml` over the locked corners: typical (tt, 1.2 V, 27 C), slow (ss,
1.08 V, -40 C, wcs passives) and fast (ff, 1.32 V, 85 C, bcs passives). Integrator 1 is simulated
from its extracted layout (capacitance only). Every other block is the schematic, with estimated
wire loads as cap_cpara. signoff prints "on the schematic" for every row, extracted or not. The
real-number model is not built yet. The worst value over the row's corners is given.

The figures hold for the conversion bench's sensor, with 1 kOhm (rppd) in series and 0.5 pF at
the pin. Its Cx is 2 pF + 2 pF x span of kit MIM capacitance and moves with the capacitor corner
as the arrays do. Spans 0, 0.5 and 1 therefore sit at r = -0.8, 0 and +0.8 at every corner. The
reading depends steeply on the series resistance, because the sensor plate recharges from VREF
through it in phi1. At slow, 2 kOhm moves the full-span reading by 0.21 to 0.24 % FS (charge
bench, `make review-charge`, schematic), and a 3 kOhm sensor fails the reading row (one
conversion at span 1, integrator 1 extracted).

| Row | Limit | Figure | Netlist and run | Status |
|---|---|---|---|---|
| reading_typical, error at spans 0, 0.5, 1 before trim | <= 2 % FS | 1.35 % at span 1 (0.74 and 1.02 at 0 and 0.5) | integrator 1 extracted; conversion, typical | met |
| reading, the same at every corner | <= 2 % FS | 1.54 % at slow, span 1 (slow 0.93 to 1.54, fast 0.37 to 1.11) | integrator 1 extracted; conversion, every corner | met, above the 1.5 % aim, pending |
| reading_1v0, the same at 1.0 V (stretch) | <= 2 % FS | 1.48 % at typical, span 1 (slow 0.41 to 1.06, fast 0.64 to 1.48) | integrator 1 extracted; conversion at 1.0 V | met |
| opamp1_gain, open-loop gain at Vstart | >= 60 dB | 64.7 dB at fast (67.3 typical, 68.7 slow) | extracted; opamp1_loop | met |
| opamp1_pm, worse of both phases | >= 55 deg | 59.0 deg at fast (68.0 typical, 70.6 slow) | extracted; opamp1_loop | met |
| opamp1_gain_mismatch, samples above 55 dB at VDD/2 +- 0.3 V | >= 39 of 40 | 40 of 40 | schematic; opamp1_swing, slow | met |
| int1_settling, missing charge at the end of phi2 | <= 0.1 % | 0.483 % at slow, -40 C (0.185 % at 85 C) | extracted; settling | missed, pending |
| opamp2_pm | >= 45 deg | 54.6 deg at fast | schematic; opamp2_loop | met |
| bias_startup | <= 5 us | 0.092 us at slow | schematic; bias_startup | met |
| enable_wait_startup (project row) | <= 0.78 us | 0.185 us at slow | schematic; bias_startup | met |
| clock_gap, clock_phase (project rows) | >= 1.5 ns, >= 90 ns | 1.77 ns at fast, 94.1 ns at slow | schematic; clockgen | met |
| comparator_decision, comparator_sign (project rows) | <= 20 ns, every sign right | 0.94 ns at slow, all right | schematic; comparator | met |
| dac_symmetry (project row) | <= 0.1 % | 0.013 % at typical | schematic; dac | met |
| dac_plate_min (project row) | >= -0.1 V | -0.157 V at TOP, slow (typical -0.150, fast -0.145) | integrator 1 extracted; plates | missed, pending |
| opamp1_offset_spread (project row) | <= 1.5 mV sigma | 1.15 mV, 40 samples at slow | schematic; opamp_offset | met |
| opamp2_offset_spread (project row) | <= 5 mV sigma | 1.79 mV | schematic; opamp_offset | met |
| offset_array_steps, ref_array_steps (project rows) | within +-0.5 LSB | 0.039 and 0.025 LSB, 40 samples at slow | schematic; array_steps | met |
| logic_reset | 0 | 0 | RTL in Icarus | met |
| power | <= 600 uW | 387.9 uW (analog 378.7, logic 9.1) | integrator 1 extracted; power, typical | met |
| trim, noise, model_agreement, logic_bench | | not built | | pending |
| flow_violations, flow_setup_slack, flow_hold_slack | | not built | | pending |

At slow and span 1 the reading is low by 0.031 in r. The two words at spans 0 and 1 lie 6349
codes apart against 6399 from the kit ratio, so most of it is gain, about 0.8 % low, and the
gain trim removes it. The same difference is 0.76 % low at typical.

The drawn integrator has its own configuration, signoff/cdc_int1.toml, which ends in SIGNOFF PASS:
DRC clean in the kit's KLayout deck, LVS matched (250 devices, 36 ports), its loop rows met on
the extracted block and 9.38 fF at SENSE against 10 fF. The document "Layout of integrator 1"
gives its figures beside the schematic ones.

### Readings on the schematic

`make readings-schematic` ran the nine conversions of the reading row with integrator 1 from its
schematic (commit "Merge the conversion solver setting: RC before the bench clock inverter,
trtol 8, looser vntol and abstol", the same circuit as the CI run). Error before trim in % FS,
against the extracted figures of the CI run:

| Corner | Span 0 | Span 0.5 | Span 1 | Extracted, spans 0 / 0.5 / 1 |
|---|---|---|---|---|
| typical, 1.2 V | 0.50 | 0.46 | 0.37 | 0.74 / 1.02 / 1.35 |
| slow, 1.08 V | 0.15 | 0.07 | 0.03 | 0.93 / 1.22 / 1.54 |
| fast, 1.32 V | 1.00 | 0.97 | 0.84 | 0.37 / 0.70 / 1.11 |

On the schematic the words at spans 0 and 1 lie 0.16 % (typical) and 0.23 % (slow) closer
than the kit ratio gives, and 0.76 and 0.78 % with integrator 1 extracted. The drawn block
therefore costs about 0.6 % of gain, which the gain trim removes. Which of its wire
capacitances does so has not been traced.

### Run time

That CI run took 52 minutes (51 min 39 s) on 8 cores, over the 45-minute ceiling. The run
before it, on the same circuits and benches, took 34 min 6 s. It runs 18 conversions (nine of
them for the 1.0 V stretch row), the power bench's own conversion, the plate bench and four
benches of 40 mismatch samples each. Every conversion finished on the first solver setting, in
722 to 1053 s of CPU each with eight at once, against 540 to 620 s in the run before. Why the
same conversions took longer has not been traced. A conversion at typical, span 0.5, schematic,
took 345 s of one core in an earlier measurement (three at once on a lightly loaded machine,
note "Conversion run time"), inside its 6-minute budget.

### Mismatch

At slow, 1.08 V, -40 C with fixed seeds (CI run above): op-amp 1 input offset 1.15 mV sigma,
op-amp 2 1.79 mV (40 samples, opamp_offset), worst code steps of the arrays 0.039 and 0.025 LSB
(array_steps). `make mismatch` (commit "Merge the conversion solver setting: RC before the bench
clock inverter, trtol 8, looser vntol and abstol") gave the comparator's input offset as 5.41 mV
sigma (from -9.2 to +11.6 mV, hysteresis under 0.9 mV, 40 samples, schematic) and ran the
conversion on 8 mismatch samples at slow, 1.08 V, integrator 1 extracted:

| Span | Word, nominal | Words of 8 samples | Sigma | Error before trim |
|---|---|---|---|---|
| 0 | 849 | 797 to 891 | 33 codes (0.42 % FS) | 0.48 to 1.74 % FS |
| 1 | 7198 | 7139 to 7250 | 39 codes (0.48 % FS) | 1.02 to 2.53 % FS |

The difference of the two words is 6339 to 6359 codes in every sample, against 6399 from the
kit ratio, so the spread is offset (op-amp 1's input offset times the plates on the summing
node), which the offset trim removes. Two samples read more than 2 % FS at span 1 before trim.

## Using it

Two commands do all the set-up on a fresh machine of this project's kind (Debian with the EDA
tools and the IHP PDK under PDK_ROOT):

    make convert SPAN=0.5     # one conversion on transistors at typical; prints D, r and Cx
    make test                 # builds everything, runs pytest and the sign-off

`make convert` takes about 6 minutes of one core (345 s at typical, span 0.5, schematic, on a
lightly loaded machine). It prints the word, the ratio, the capacitance at SENSE that the ratio implies
(sensor_ff, parasitic included) and the ratio computed from the PDK's capacitances at that
corner (ratio_kit).

Longer runs are make targets outside CI. Their last results are in the documents named.

| Target | Runs | Results |
|---|---|---|
| `make crossings` | each block's shortest bench at six corner crossings | doc/crossings.rst |
| `make mismatch` | comparator offset over 40 samples, conversions on 8 samples at slow | this README, Mismatch |
| `make review-cases` | two frames back to back, twice the sensor resistance, 20 fF more at SENSE | design review, R1, R8, R9 |
| `make readings-schematic` | every conversion row at every corner on the schematic of integrator 1 | this README, Results |
| `make review-charge` | charge per cycle with the sensor's series resistance at 1 and 2 kOhm, typical and slow | design review, R8 |
| `make logic-power-check` | logic power from cell energies against the logic deck on transistors, nine cycles | note "Logic power from cell energies" |
| `make layout-png` | the picture of the drawn integrator | doc/cdc_int1_layout.png |
| `make sheet-png` | the picture of op-amp 1's sheet | doc/cdc_opamp1.png |

## Sign-off

The sign-off tool `signoff` is required. It is installed on this project's machines and is not
part of the repository. It judges every figure against signoff/cdc.limits.toml, a copy of the
locked limits, and the drawn integrator against signoff/cdc_int1.toml. Only a last line of
SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed nothing but the items of
signoff/pending, which lists every row not met or not built yet with its reason and best figure.
`make test` prints that list at the end.

CI runs `.ci/run`, which installs the packages it uses and calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells (op-amps, comparator, clock generator, bias, switch, trim arrays) |
| spice/ | hand-written levels above: integrator networks, integrators, modulator |
| rtl/ | control, decimator and their top level in SystemVerilog |
| benches/ | ngspice decks of every row |
| cdc/ | measurement code in Python (word, conversion, power, logic testbench) |
| scripts/ | Yosys synthesis of the logic to sg13g2 standard cells, the crossings run |
| sweeps/ | corners of the crossings run, and the charge bench's configuration |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | pytest tests, test inputs in tests/cases, planted faults in tests/faults |
| layout/ | Magic script of integrator 1, its SENSE bench and the picture script |
| doc/ | design review, datasheet notes and one note for each design failure |
