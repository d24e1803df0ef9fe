import os
import re
import sys
from pathlib import Path

import numpy as np

from cdc import bench, logic, waveform
from cdc.word import FRAME_BITS, ratio, word

FULL_SCALE = 2.0  # whole range of r


def frame_start(time, clock, park, vdd, frame=0):
    """Falling CLK edges and the index among them of cycle 0 of a frame.

    Cycle 0 is the last cycle of a run of parked cycles (the enable wait parks the
    loop too). frame counts the conversions to skip, so frame=1 gives the second.
    """
    half = vdd / 2
    falls = waveform.crossings(time, clock, half, "fall")
    parked = waveform.sample(time, park, falls) > half
    starts = [index for index in np.nonzero(parked)[0]
              if index + 1 < len(parked) and not parked[index + 1]]
    if len(starts) <= frame:
        raise ValueError(f"found {len(starts)} park cycles, frame {frame} needs {frame + 1}")
    first = starts[frame] + 1
    last = first + FRAME_BITS
    if last > len(falls):
        raise ValueError(f"frame {frame} is cut off after {len(falls) - first} of {FRAME_BITS} bits")
    if np.any(parked[first:last]):
        raise ValueError(f"frame {frame} is parked again before its last bit")
    return falls, starts[frame]


def levels(time, bit, at, vdd):
    found = waveform.sample(time, bit, at)
    if np.any(np.abs(found - vdd / 2) < 0.2 * vdd):
        raise ValueError("a bit sits near mid-rail at its falling edge")
    return [int(level > vdd / 2) for level in found]


def frame_bits(time, clock, bit, park, vdd, frame=0):
    """Bits of one frame, sampled at the falling CLK edges of cycles 1 to 127."""
    falls, cycle0 = frame_start(time, clock, park, vdd, frame)
    return levels(time, bit, falls[cycle0 + 1:cycle0 + 1 + FRAME_BITS], vdd)


def cycle0_bit(time, clock, bit, park, vdd, frame=0):
    """The bit latched in cycle 0 of a frame, which the previous frame or the wait left.

    The loop must drop it: every input branch is parked in cycle 0.
    """
    falls, cycle0 = frame_start(time, clock, park, vdd, frame)
    return levels(time, bit, falls[cycle0:cycle0 + 1], vdd)[0]


def expected_ratio(sensor_ff, parasitic_ff, offset_ff, reference_ff):
    """r from the kit's capacitances: (Cx + Cp - Coff) / Cref."""
    if reference_ff <= 0:
        raise ValueError(f"reference capacitance must be positive, got {reference_ff}")
    return (sensor_ff + parasitic_ff - offset_ff) / reference_ff


def error_pct(measured, expected):
    return 100.0 * abs(measured - expected) / FULL_SCALE


def read_figures(log_path, names):
    try:
        text = open(log_path).read()
    except OSError as error:
        raise ValueError(f"cannot read {log_path}: {error}") from error
    figures = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.MULTILINE)
        if not found:
            raise ValueError(f"{log_path} has no line '{name} = ...'")
        try:
            figures[name] = float(found[-1])
        except ValueError as error:
            raise ValueError(f"{name} in {log_path} is not a number: {found[-1]}") from error
    return figures


def cpu_seconds(log_path):
    """ngspice's own analysis time, from the rusage lines of the log."""
    text = open(log_path).read()
    found = re.findall(r"^Total (?:analysis|elapsed) time \(seconds\) = (\S+)", text, re.MULTILINE)
    if not found:
        raise ValueError(f"{log_path} has no analysis time")
    return float(found[-1])


DECK = Path(__file__).resolve().parents[1] / "benches" / "conversion.sp"
DECK_FIGURES = ["cx_ff", "cp_ff", "coff_ff", "cref_ff", "v1_max", "v1_min", "v2_max", "v2_min",
                "v1_max_early", "v1_min_early", "v2_max_early", "v2_min_early", "sum1_min",
                "analog_uw", "interface_uw"]
# bench parameters that a run may set, besides span
OPTIONS = {"frames": "SIGNOFF_FRAMES", "cextra": "SIGNOFF_CEXTRA", "rsense": "SIGNOFF_RSENSE"}

# A run that stops with 'timestep too small' stops at the same point whenever it is rerun
# with the same settings, so each retry changes the method or the step control: gear at
# reltol 1e-4 with a 2 ns step limit, trtol 7 and the default vntol and abstol, then also
# the XSPICE default trtol of 1. Both are slower.
GEAR = {"set xtrtol=8": "set xtrtol=7",
        "option method=trap reltol=3e-4 vntol=1e-5 abstol=1e-11": "option method=gear reltol=1e-4",
        "tran 5n $&t_stop": "tran 2n $&t_stop"}
SOLVERS = [{}, GEAR, {**GEAR, "set xtrtol=8": "* trtol left at 1"}]


def simulate(folder, header, netlist, span, options=None):
    """Run the conversion deck, again with the next solver setting whenever one stops with
    'timestep too small'. Returns the log and the number of attempts."""
    params = {"span": span, "wait": logic.wait_cycles(), **(options or {})}
    logic.place(folder)
    for attempt, changes in enumerate(SOLVERS, 1):
        text = bench.deck(DECK, "conversion on transistors", DECK.parents[1], header, netlist,
                          params, changes)
        try:
            return bench.simulate(text, folder, "conversion"), attempt
        except bench.Stopped as error:
            if attempt == len(SOLVERS):
                raise ValueError(f"every solver setting stopped: {error}") from error
            print(f"note: attempt {attempt} stopped ({error}), retrying", file=sys.stderr)


def figures(folder, frames=1):
    """Figures of a finished conversion run in folder. With two frames or more, the second
    frame is read too and compared with the first."""
    log = os.path.join(folder, "conversion.log")
    capacitances = read_figures(log, ["vdd_v", "cx_ff", "cp_ff", "coff_ff", "cref_ff"])
    vdd = capacitances["vdd_v"]
    columns = waveform.read_wrdata(os.path.join(folder, "conversion.dat"), ["clk", "bit", "park2"])
    signals = (columns["time"], columns["clk"], columns["bit"], columns["park2"], vdd)
    bits = frame_bits(*signals)
    measured = ratio(bits)
    expected = expected_ratio(capacitances["cx_ff"], capacitances["cp_ff"],
                              capacitances["coff_ff"], capacitances["cref_ff"])
    found = read_figures(log, DECK_FIGURES)
    found.update({
        "word": word(bits),
        "density": sum(bits) / len(bits),
        "ratio": measured,
        "ratio_kit": expected,
        "sensor_ff": measured * capacitances["cref_ff"] + capacitances["coff_ff"],
        "error_pct": error_pct(measured, expected),
        "cycle0_bit": cycle0_bit(*signals),
        "cpu_s": cpu_seconds(log),
    })
    if frames > 1:
        second = frame_bits(*signals, frame=1)
        found.update({
            "word_2": word(second),
            "cycle0_bit_2": cycle0_bit(*signals, frame=1),
            "frames_apart_codes": abs(word(second) - word(bits)),
        })
    return found, bits, vdd


def options_from(environment):
    options = {}
    for name, variable in OPTIONS.items():
        if variable in environment:
            options[name] = environment[variable]
    try:
        frames = float(options.get("frames", 1))
    except ValueError as error:
        raise ValueError(f"frames is a count, got {options['frames']!r}") from error
    if frames not in (1, 2, 3):
        raise ValueError(f"frames is 1, 2 or 3, got {options['frames']!r}")
    frames = int(frames)
    return options, frames


def main(folder, header, netlist, span, options=None, frames=1):
    _, attempts = simulate(folder, header, netlist, span, options)
    found, _, _ = figures(folder, frames)
    found["attempts"] = attempts
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        options, frames = options_from(os.environ)
        main(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
             float(os.environ["SIGNOFF_SPAN"]), options, frames)
    except (KeyError, ValueError) as error:
        print(f"conversion: {error}", file=sys.stderr)
        sys.exit(1)
