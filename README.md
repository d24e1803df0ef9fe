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

After EN rises or RST_N is released the control waits 8 cycles (1.56 us, RTL parameter
WAIT_CYCLES) before the first conversion. At slow the bias and both op-amp supply currents are
within 2% of their final values 0.17 us after EN, and the row enable_wait_startup holds that time
to half the wait at every corner.
Cycle 0 of each conversion resets both integrators and parks every input branch. The bit strobed
in cycle 0 is dropped, and cycles 1 to 127 give the 127 decisions of D.

## Results

The figures below come from the last `.ci/run` on a clean clone (commit "Pending list after the
clean-clone run", 8 cores), which passed with SIGNOFF OPEN for signoff/cdc.toml and SIGNOFF PASS
for signoff/cdc_int1.toml. An earlier clean-clone run of the same circuits gave the same figures.
It ran `signoff run signoff/cdc.toml` over the locked corners: typical (tt, 1.2 V, 27 C), slow
(ss, 1.08 V, -40 C, wcs passives) and fast (ff, 1.32 V, 85 C, bcs passives). Integrator 1 is simulated
from its extracted layout (capacitance only). Every other block is the schematic, with estimated
wire loads as cap_cpara. signoff prints "on the schematic" for every row, extracted or not. The
real-number model is not built yet. The worst value over the row's corners is given.

| Row | Limit | Figure | Netlist and run | Status |
|---|---|---|---|---|
| reading_typical, error at spans 0, 0.5, 1 before trim | <= 2 % FS | 1.18 % at span 1 (0.22 and 0.63 at 0 and 0.5) | integrator 1 extracted; conversion, typical | met |
| reading, the same at every corner | <= 2 % FS | 1.18 % at typical, span 1 (slow 0.12 to 0.63, fast 0.12 to 0.87) | integrator 1 extracted; conversion, every corner | met |
| reading_1v0, the same at 1.0 V (stretch) | <= 2 % FS | 1.11 % at fast, span 1 (typical 0.48 to 1.04, slow 0.03 to 0.62) | integrator 1 extracted; conversion at 1.0 V | met |
| opamp1_gain, open-loop gain at Vstart | >= 60 dB | 62.2 dB at fast (65.6 typical, 67.3 slow) | extracted; opamp1_loop | met |
| opamp1_pm, worse of both phases | >= 55 deg | 65.7 deg at fast | extracted; opamp1_loop | met |
| opamp1_gain_mismatch, samples above 55 dB at VDD/2 +- 0.3 V | >= 39 of 40 | not measured: 10 of 40 samples fail their operating point | schematic; opamp1_swing | pending |
| int1_settling, missing charge at the end of phi2 | <= 0.1 % | 0.294 % at slow, -40 C (0.186 % at 85 C) | extracted; settling | missed, pending |
| opamp2_pm | >= 45 deg | 54.6 deg at fast | schematic; opamp2_loop | met |
| bias_startup | <= 5 us | 0.095 us at slow | schematic; bias_startup | met |
| enable_wait_startup (project row) | <= 0.78 us | 0.169 us at slow | schematic; bias_startup | met |
| clock_gap, clock_phase (project rows) | >= 1.5 ns, >= 90 ns | 1.77 ns at fast, 94.1 ns at slow | schematic; clockgen | met |
| comparator_decision, comparator_sign (project rows) | <= 20 ns, every sign right | 0.94 ns at slow, all right | schematic; comparator | met |
| dac_symmetry (project row) | <= 0.1 % | 0.037 % at slow | schematic; dac | met |
| dac_plate_min (project row) | >= -0.1 V | no value: the bench cannot find TOP in the extracted integrator; -0.18 to -0.28 V on the schematic | plates | missed, pending |
| opamp1_offset_spread (project row) | <= 1.5 mV sigma | 2.44 mV, 40 samples at slow | schematic; opamp_offset | missed, pending |
| opamp2_offset_spread (project row) | <= 5 mV sigma | 1.79 mV | schematic; opamp_offset | met |
| offset_array_steps, ref_array_steps (project rows) | within +-0.5 LSB | 0.039 and 0.025 LSB, 40 samples at slow | schematic; array_steps | met |
| logic_reset | 0 | 0 | RTL in Icarus | met |
| power | <= 600 uW | not measured: the whole-frame gate-level logic deck stops; analog share 340.3 uW at typical | schematic; power | pending |
| trim, noise, model_agreement, logic_bench | | not built | | pending |
| flow_violations, flow_setup_slack, flow_hold_slack | | not built | | pending |

The drawn integrator has its own configuration, signoff/cdc_int1.toml, which ends in SIGNOFF PASS:
DRC clean in the kit's KLayout deck, LVS matched (250 devices, 36 ports) and its loop rows met
on the extracted block. The document "Layout of integrator 1" gives its figures beside the
schematic ones. The schematic readings of every corner are the target `make readings-schematic`,
which has not been run on the present tree. The schematic conversions of the error budget read
0.47 to 1.19 % FS (document "Error budget of the reading").

### Run time

That CI run took 54 minutes (53 min 57 s), over the 45-minute ceiling, of which 53 minutes were the rows of
signoff/cdc.toml. It runs 18 conversions (nine of them for the 1.0 V stretch row) and the power bench's own and four
benches of 40 mismatch samples each. Alone on a core a conversion takes 372 to 431 s (typical
388 s, schematic, note "Conversion run time"), still over its 6-minute budget; with eight at once
the conversions of the CI run took 626 to 1214 s each. The run-time note gives what was tried.

### Mismatch

At slow, 1.08 V, -40 C with fixed seeds: op-amp 1 input offset 2.44 mV sigma, op-amp 2 1.79 mV
(40 samples, opamp_offset), worst code steps of the arrays 0.039 and 0.025 LSB (array_steps),
and the comparator's input offset 5.41 mV sigma (from -9.2 to +11.6 mV,
hysteresis under 0.9 mV; 40 samples, `make mismatch`, schematic). The conversions on 8 mismatch
samples of the same target have not been run yet.

## Using it

Two commands do all the set-up on a fresh machine of this project's kind (Debian with the EDA
tools and the IHP PDK under PDK_ROOT):

    make convert SPAN=0.5     # one conversion on transistors at typical; prints D, r and Cx
    make test                 # builds everything, runs pytest and the sign-off

`make convert` takes about 6.5 minutes of one core (388 s at typical, span 0.5, schematic, on a
shared machine). It prints the word, the ratio, the capacitance at SENSE that the ratio implies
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
