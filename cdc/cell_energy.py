import os
import re
from pathlib import Path

import numpy as np

from cdc import bench, waveform

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
CELLS = KIT / "spice" / "sg13g2_stdcell.spice"
OUTPUT_PINS = {"X", "Y", "Z", "Q", "Q_N", "GCLK", "L_HI", "L_LO"}
SUPPLY_PINS = {"VDD", "VSS"}
FLOP_PINS = ("CLK", "D", "RESET_B")

SLOT = 4e-9             # one input change per slot
EDGE = 50e-12           # of the sources ahead of the kit inverters that drive the inputs
LOADS = (2e-15, 20e-15)
HOLD = 200e-9           # last state held, for leakage
QUIET = 20e-9           # end of the hold, where only leakage flows

# Pins toggled after the reset, chosen so that every CLK and D event with RESET_B high
# is met in every state of CLK, D and Q, some of them twice.
FLOP_TOGGLES = "R C D C C C C D C D D C C D D C D D D C C D D C"


def kit_pins(path=CELLS):
    """Pin order of every kit subcircuit."""
    pins = {}
    for name, rest in re.findall(r"(?mi)^\.subckt\s+(\S+)\s+(.*)$", Path(path).read_text()):
        pins[name] = rest.split()
    return pins


def describe(cell, pins):
    """Inputs and the single output of a kit cell, and whether it is a flip-flop."""
    if cell not in pins:
        raise ValueError(f"the kit has no cell {cell}")
    outputs = [pin for pin in pins[cell] if pin in OUTPUT_PINS]
    inputs = [pin for pin in pins[cell] if pin not in OUTPUT_PINS | SUPPLY_PINS]
    if len(outputs) != 1:
        raise ValueError(f"{cell} has {len(outputs)} outputs, the energy table takes one")
    flop = "CLK" in inputs
    if flop and sorted(inputs) != sorted(FLOP_PINS):
        raise ValueError(f"{cell} is clocked with pins {inputs}, only {FLOP_PINS} are characterized")
    return {"pins": pins[cell], "inputs": inputs, "output": outputs[0], "flop": flop}


# STIMULUS

def vectors(cell):
    """Input vectors, one per slot, that differ by one pin from slot to slot.

    A combinational cell walks its states in Gray order, and from each state every pin at 0
    goes up and back, so each pin moves both ways from every setting of the others.
    """
    inputs = cell["inputs"]
    if cell["flop"]:
        state = {"CLK": 0, "D": 0, "RESET_B": 0}
        found = [tuple(state[pin] for pin in inputs)]
        names = {"R": "RESET_B", "C": "CLK", "D": "D"}
        for letter in FLOP_TOGGLES.split():
            state[names[letter]] ^= 1
            found.append(tuple(state[pin] for pin in inputs))
        return found
    count = len(inputs)
    found = [(0,) * count]
    for index in range(2 ** count):
        gray = index ^ (index >> 1)
        state = tuple((gray >> bit) & 1 for bit in range(count))
        if state != found[-1]:
            found.append(state)
        for bit in range(count):
            if not state[bit]:
                found.append(state[:bit] + (1,) + state[bit + 1:])
                found.append(state)
    return found


def pwl(levels):
    """Source ahead of an inverting driver, so that the pin takes levels slot by slot."""
    volts = ["{vdd}", "0"]
    points = [f"0 {volts[levels[0]]}"]
    for slot, (before, after) in enumerate(zip(levels, levels[1:]), 1):
        if before != after:
            at = slot * SLOT
            points.append(f"{at:.6e} {volts[before]} {at + EDGE:.6e} {volts[after]}")
    return "pwl(" + "\n+ ".join(points) + ")"


def deck(cells, header):
    """One deck for a group of cells, each at both loads on its own supply, the inputs of
    both copies driven by one kit inverter each, through an ammeter each."""
    lines = [f"cell energies: {', '.join(cells)}", f".include {header}",
             f".include {CELLS}", ".csparam vdd_v={vdd}", "vdrive drive 0 {vdd}"]
    saved, slots = [], 0
    for k, (name, cell) in enumerate(cells.items()):
        steps = vectors(cell)
        slots = max(slots, len(steps))
        lines.append(f"* {name.upper()}")
        for p, pin in enumerate(cell["inputs"]):
            lines.append(f"v{k}_{p} s{k}_{p} 0 {pwl([step[p] for step in steps])}")
            lines.append(f"xd{k}_{p} a{k}_{p} s{k}_{p} drive 0 sg13g2_inv_1")
        for j, load in enumerate(LOADS):
            nets = {"VDD": f"p{k}_{j}", "VSS": "0", cell["output"]: f"y{k}_{j}"}
            lines.append(f"vp{k}_{j} p{k}_{j} 0 {{vdd}}")
            for p, pin in enumerate(cell["inputs"]):
                nets[pin] = f"i{k}_{j}_{p}"
                lines.append(f"va{k}_{j}_{p} a{k}_{p} i{k}_{j}_{p} 0")
                saved.append(f"va{k}_{j}_{p}#branch")
            lines.append(f"x{k}_{j} {' '.join(nets[pin] for pin in cell['pins'])} {name}")
            lines.append(f"cl{k}_{j} y{k}_{j} 0 {load:.4e}")
            saved += [f"vp{k}_{j}#branch", f"y{k}_{j}"]
    save = "\n".join(f"save {name}" for name in saved)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "option klu method=gear reltol=1e-4", save, f"tran 10p {slots * SLOT + HOLD:.6e} 0 100p",
              'echo "vdd_v = $&vdd_v"', f"wrdata cells.dat {' '.join(saved)}", "rusage time",
              ".endc", ".end", ""]
    return "\n".join(lines)


# READING

def integral(time, value):
    """Running integral of value over time, by trapezoids."""
    steps = np.diff(time) * (value[1:] + value[:-1]) / 2
    return np.concatenate([[0.0], np.cumsum(steps)])


def read(table, cells, vdd):
    """Energy of every input event of every cell at both loads, the output level after it,
    leakage and the charge that each input takes as it rises."""
    found = {}
    time = table["time"]
    for k, (name, cell) in enumerate(cells.items()):
        steps = vectors(cell)
        edges = [slot * SLOT for slot in range(len(steps) + 1)]
        end = edges[-1] + HOLD
        if time[-1] < end * (1 - 1e-9):
            raise ValueError(f"the cell run ended at {time[-1]:.4e} s, before {end:.4e} s")
        events, leaks, truth = {}, [], {}
        charges = {pin: [] for pin in cell["inputs"]}
        for j, load in enumerate(LOADS):
            columns = [f"vp{k}_{j}#branch", f"y{k}_{j}"]
            columns += [f"va{k}_{j}_{p}#branch" for p in range(len(cell["inputs"]))]
            for column in columns:
                if column not in table:
                    raise ValueError(f"the cell run wrote no column {column}")

            # A cell's supply current decays for tens of ns after an event, so leakage is
            # taken at the end of the hold, not at the end of a slot.
            drawn = integral(time, -table[f"vp{k}_{j}#branch"])
            leak = (np.interp(end, time, drawn) - np.interp(end - QUIET, time, drawn)) / QUIET * vdd
            leaks.append(leak)
            at = np.interp(edges, time, drawn)
            ends = np.array(edges[1:])
            outputs = [int(level > vdd / 2) for level in
                       waveform.sample(time, table[f"y{k}_{j}"], ends - SLOT / 4)]

            for slot, step in enumerate(steps):
                if not cell["flop"] and truth.setdefault(step, outputs[slot]) != outputs[slot]:
                    raise ValueError(f"{name} gives two output levels for inputs {step}")
                if slot == 0:
                    continue
                before = steps[slot - 1]
                (pin,) = [p for p in range(len(step)) if step[p] != before[p]]
                energy = (at[slot + 1] - at[slot]) * vdd - leak * SLOT
                entry = events.setdefault((before, outputs[slot - 1], pin),
                                          {"after": outputs[slot], "energy": {}})
                if entry["after"] != outputs[slot]:
                    raise ValueError(f"{name} ends at two levels after the same event from {before}")
                entry["energy"].setdefault(load, []).append(energy)
                if step[pin]:
                    ammeter = integral(time, table[f"va{k}_{j}_{pin}#branch"])
                    charge = np.interp(edges[slot + 1], time, ammeter) - np.interp(edges[slot], time, ammeter)
                    charges[cell["inputs"][pin]].append(float(charge))
        found[name] = summarize(cell, events, leaks, charges, truth, vdd)
    return found


def summarize(cell, events, leaks, charges, truth, vdd):
    """Per event, energy at zero load and its slope against load, from the two loads."""
    low, high = LOADS
    table = {}
    for key, entry in events.items():
        if set(entry["energy"]) != set(LOADS):
            raise ValueError(f"event {key} was not met at both loads")
        e0, e1 = np.mean(entry["energy"][low]), np.mean(entry["energy"][high])
        slope = (e1 - e0) / (high - low)
        table[key] = (float(e0 - slope * low), float(slope), entry["after"])
    pins = {}
    for pin, found in charges.items():
        if not found:
            raise ValueError(f"pin {pin} never rose in the cell run")
        pins[pin] = float(np.mean(found)) / vdd
    return {**cell, "events": table, "truth": truth, "leak_w": float(np.mean(leaks)), "pin_f": pins}


def groups(cells):
    """Cells that share a deck: flip-flops together, the rest by their number of inputs."""
    found = {}
    for name, cell in sorted(cells.items()):
        found.setdefault("flop" if cell["flop"] else len(cell["inputs"]), {})[name] = cell
    return [found[key] for key in sorted(found, key=str)]


def characterize(names, folder, header):
    """Energy tables of the kit cells named, from ngspice runs at the header's corner."""
    pins = kit_pins()
    cells = {name: describe(name, pins) for name in sorted(set(names))}
    library = {}
    for index, group in enumerate(groups(cells)):
        (Path(folder) / "cells.dat").unlink(missing_ok=True)
        log = bench.simulate(deck(group, header), folder, f"cells{index}")
        vdd = bench.figure(log, "vdd_v")
        table = waveform.read_table(Path(folder) / "cells.dat")
        library.update(read(table, group, vdd))
    return library
