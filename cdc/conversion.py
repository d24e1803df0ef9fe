import os
import re
import sys
from pathlib import Path

import numpy as np

from cdc import bench, waveform
from cdc.word import FRAME_BITS, ratio, word

FULL_SCALE = 2.0  # whole range of r


def frame_bits(time, clock, bit, park, vdd, frame=0):
    """Bits of one frame, sampled at the falling CLK edges of cycles 1 to 127.

    Cycle 0 is the last cycle of a run of parked cycles (the enable wait parks the
    loop too). frame counts the conversions to skip, so frame=1 reads the second.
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
    levels = waveform.sample(time, bit, falls[first:last])
    if np.any(np.abs(levels - half) < 0.2 * vdd):
        raise ValueError("a bit sits near mid-rail at its falling edge")
    return [int(level > half) for level in levels]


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

# A run that stops with 'timestep too small' stops at the same point whenever it is rerun
# with the same settings, so each retry changes the step control: the XSPICE default trtol
# of 1 first, which is slower, then a looser reltol.
SOLVERS = [{}, {"set xtrtol=7": "* trtol left at 1"},
           {"option method=gear reltol=1e-4": "option method=gear reltol=3e-4"}]


def simulate(folder, header, netlist, span):
    """Run the conversion deck, again with the next solver setting whenever one stops with
    'timestep too small'. Returns the log and the number of attempts."""
    for attempt, changes in enumerate(SOLVERS, 1):
        text = bench.deck(DECK, "conversion of one frame", DECK.parents[1], header, netlist,
                          {"span": span}, changes)
        try:
            return bench.simulate(text, folder, "conversion"), attempt
        except bench.Stopped as error:
            if attempt == len(SOLVERS):
                raise ValueError(f"every solver setting stopped: {error}") from error
            print(f"note: attempt {attempt} stopped ({error}), retrying", file=sys.stderr)


def figures(folder):
    """Figures of a finished conversion run in folder."""
    log = os.path.join(folder, "conversion.log")
    capacitances = read_figures(log, ["vdd_v", "cx_ff", "cp_ff", "coff_ff", "cref_ff"])
    columns = waveform.read_wrdata(os.path.join(folder, "conversion.dat"), ["clk", "bit", "park2"])
    bits = frame_bits(columns["time"], columns["clk"], columns["bit"], columns["park2"],
                      capacitances["vdd_v"])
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
        "cpu_s": cpu_seconds(log),
    })
    return found, bits, capacitances["vdd_v"]


def main(folder, header, netlist, span):
    _, attempts = simulate(folder, header, netlist, span)
    found, _, _ = figures(folder)
    found["attempts"] = attempts
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
             float(os.environ["SIGNOFF_SPAN"]))
    except (KeyError, ValueError) as error:
        print(f"conversion: {error}", file=sys.stderr)
        sys.exit(1)
