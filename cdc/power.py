import os
import sys
from pathlib import Path

import numpy as np

from cdc import bench, conversion, waveform
from cdc.bench import figure

CYCLE0_OF_LOGIC_DECK = 33  # rising-edge index of cycle 0 in the logic deck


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
    _, attempts = conversion.simulate(folder, header, netlist, 0.5)
    found, bits, vdd = conversion.figures(folder)
    columns = waveform.read_wrdata(Path(folder) / "conversion.dat", ["clk", "bit", "park2"])
    bit_file(columns, vdd, Path(folder) / "bits.txt")
    logic = bench.simulate(bench.deck(root / "benches" / "logic_power.sp", "power: logic as kit cells",
                                      root, header, netlist), folder, "logic")
    shares = {
        "analog_uw": found["analog_uw"],
        "interface_uw": found["interface_uw"],
        "logic_uw": figure(logic, "logic_uw"),
    }
    if shares["logic_uw"] <= 0 or shares["analog_uw"] <= 0:
        raise ValueError(f"a share is not positive: {shares}")
    for name, value in shares.items():
        print(f"{name} = {value:.2f}")
    print(f"density = {sum(bits) / len(bits):.4f}")
    print(f"attempts = {attempts}")
    print(f"total_uw = {sum(shares.values()):.2f}")


if __name__ == "__main__":
    try:
        main(Path.cwd(), os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    except (KeyError, ValueError) as error:
        print(f"power: {error}", file=sys.stderr)
        sys.exit(1)
