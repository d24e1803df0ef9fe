import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from cdc import conversion, waveform

CYCLE0_OF_LOGIC_DECK = 33  # rising-edge index of cycle 0 in the logic deck


def deck(source, title, root, header, netlist, params=None):
    """A bench deck made runnable outside signoff: its title, the corner's header and cells,
    the project and kit paths filled in, and parameters overridden."""
    text = Path(source).read_text()
    body = text.split("\n", 1)[1]
    body = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(root), body)
    body = os.path.expandvars(body)
    for name, value in (params or {}).items():
        body, count = re.subn(rf"(?m)^\.param {name}=\S+$", f".param {name}={value}", body)
        if count != 1:
            raise ValueError(f"{source} has no single line '.param {name}=...'")
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def simulate(text, folder, name):
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"(?m)^Error|simulation interrupted|Transient op failed", log, re.I):
        raise ValueError(f"ngspice failed on {name}.sp, see {name}.log")
    return log


def figure(log, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", log)
    if not found:
        raise ValueError(f"no figure {name} in the log")
    return float(found[-1])


def bit_file(columns, vdd, path):
    """bits.txt for the logic deck: the conversion's bits, cycle by cycle from its cycle 0,
    placed so that cycle 0 falls on the logic deck's own cycle 0."""
    half = vdd / 2
    falls = waveform.crossings(columns["time"], columns["clk"], half, "fall")
    parked = waveform.sample(columns["time"], columns["park2"], falls) > half
    starts = [index for index in np.nonzero(parked)[0] if index + 1 < len(parked) and not parked[index + 1]]
    if not starts:
        raise ValueError("the conversion never left its park cycle")
    levels = waveform.sample(columns["time"], columns["bit"], falls[starts[0]:]) > half
    lines = [f"{CYCLE0_OF_LOGIC_DECK + cycle} {int(level)}" for cycle, level in enumerate(levels)]
    Path(path).write_text("\n".join(lines) + "\n")
    return len(lines)


def main(root, folder, header, netlist):
    analog = simulate(deck(root / "benches" / "conversion.sp", "power: conversion at mid-span",
                           root, header, netlist, {"span": 0.5}), folder, "conversion")
    vdd = figure(analog, "vdd_v")
    columns = waveform.read_wrdata(Path(folder) / "conversion.dat", ["clk", "bit", "park2"])
    bits = conversion.frame_bits(columns["time"], columns["clk"], columns["bit"], columns["park2"], vdd)
    bit_file(columns, vdd, Path(folder) / "bits.txt")
    logic = simulate(deck(root / "benches" / "logic_power.sp", "power: logic as kit cells",
                          root, header, netlist), folder, "logic")
    shares = {
        "analog_uw": figure(analog, "analog_uw"),
        "interface_uw": figure(analog, "interface_uw"),
        "logic_uw": figure(logic, "logic_uw"),
    }
    if shares["logic_uw"] <= 0 or shares["analog_uw"] <= 0:
        raise ValueError(f"a share is not positive: {shares}")
    for name, value in shares.items():
        print(f"{name} = {value:.2f}")
    print(f"density = {sum(bits) / len(bits):.4f}")
    print(f"total_uw = {sum(shares.values()):.2f}")


if __name__ == "__main__":
    try:
        main(Path.cwd(), os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    except (KeyError, ValueError) as error:
        print(f"power: {error}", file=sys.stderr)
        sys.exit(1)
