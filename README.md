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

Every figure below is from the schematic (leaf cells netlisted from xschem, junction areas from
the PDK's device models, estimated wire loads as cap_cpara), simulated in ngspice 45 by
`signoff run signoff/cdc.toml` over the locked corners: typical (tt, 1.2 V, 27 C), slow (ss,
1.08 V, -40 C, wcs passives) and fast (ff, 1.32 V, 85 C, bcs passives). The real-number model
is not built yet. The worst value over the row's corners is given, with the corner. These
figures predate the layout of integrator 1. The sign-off now simulates cdc_int1 from its
extracted layout, whose figures are in the document "Layout of integrator 1".

| Row | Limit | Figure | Run | Status |
|---|---|---|---|---|
| reading_typical, error at spans 0, 0.5, 1 before trim | <= 2 % FS | 1.52 % at span 0 (1.22 and 1.11 at 0.5 and 1) | conversion at typical | met |
| reading, the same at every corner | <= 2 % FS | 3.60 % at fast, span 0 (slow 1.07 to 1.30) | conversion, every corner | missed, pending |
| reading_1v0, the same with a 1.0 V supply (stretch) | <= 2 % FS | 2.69 % at fast, span 0 (typical 0.93 to 1.10, slow 0.98 to 1.20) | conversion, every corner at 1.0 V | missed, stretch |
| opamp1_gain, op-amp 1 open-loop gain at Vstart | >= 60 dB | 67.1 dB at fast | opamp1_loop, every corner | met |
| opamp1_pm, worse phase margin of phi1 and phi2 | >= 55 deg | 68.0 deg at fast | opamp1_loop, every corner | met |
| opamp1_gain_mismatch, samples above 55 dB at VDD/2 +- 0.3 V | >= 39 of 40 | 40 of 40 at slow | opamp1_swing, 40 mismatch samples | met |
| int1_settling, missing charge at the end of phi2 | <= 0.1 % | 0.075 % at slow, -40 C | settling, slow at -40 and 85 C | met |
| opamp2_pm, worse phase margin of integrator 2 | >= 45 deg | 54.6 deg at fast | opamp2_loop, every corner | met |
| bias_startup, bias within 2 % after enable | <= 5 us | 0.09 us at slow | bias_startup, every corner | met |
| power, analog blocks and logic, VREF excluded, mid-span | <= 600 uW | 348.4 uW (analog 340.3, interface buffers 0.08, logic as kit cells 8.05 over frame cycles 0 to 14) | power at typical | met |
| logic_reset, unknown outputs after reset in Icarus | 0 | 0 | logic_reset, RTL | met |
| dac_plate_min, lowest floating plate (project row) | >= -0.1 V | -0.076 V at fast | dac, every corner | met |
| dac_symmetry, Q(+1) + Q(-1) (project row) | <= 0.1 % | 1.04 % at fast | dac, every corner | missed |
| trim, noise, model_agreement, logic_bench | | not built | | pending |
| flow_violations, flow_setup_slack, flow_hold_slack | | not built | | pending |

The figures are those of one `.ci/run` on a clean clone with 8 cores, which took 69 minutes,
over the 45 minutes that we plan for. Each conversion takes 16 to 20 minutes of one core, the
stretch row at 1.0 V adds nine conversions, and runs at fast need a second solver setting (the
figure attempts). In that run the slow reading at span 0 was not read, because the waveform
reader refused the repeated timepoints that ngspice writes at breakpoints. The reader was
mended afterwards and gave 1.30 % FS from the same run's waveform, which is the slow figure in
the table. The logic power is an average over the enable wait's end and the first 15 frame
cycles, so it leaves out most of the accumulators' late activity and is a lower bound.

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
| `make readings-schematic` | every conversion row at every corner on the schematic of integrator 1 | not run yet |
| `make layout-png` | the picture of the drawn integrator | doc/cdc_int1_layout.png |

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
| layout/ | Magic script of the drawn integrator 1 and its own benches |
| sweeps/ | corners of the crossings run |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | pytest tests, test inputs in tests/cases, planted faults in tests/faults |
| layout/ | Magic script of integrator 1, its SENSE bench and the picture script |
| doc/ | design review, datasheet notes and one note for each design failure |
