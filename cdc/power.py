import os
import sys
from pathlib import Path

from cdc import bench, conversion, logic, waveform
from cdc.bench import figure
from cdc.word import FRAME_BITS


def bit_file(columns, vdd, path, cycle0):
    """bits.txt for the logic deck: the conversion's bits, cycle by cycle from cycle 0 of its
    first frame, numbered so that cycle 0 falls on rising edge cycle0 of the logic deck."""
    falls, start = conversion.frame_start(columns["time"], columns["clk"], columns["park2"], vdd)
    levels = waveform.sample(columns["time"], columns["bit"], falls[start:]) > vdd / 2
    lines = [f"{cycle0 + cycle} {int(level)}" for cycle, level in enumerate(levels)]
    Path(path).write_text("\n".join(lines) + "\n")
    return len(lines)


def check_frame(log, wait):
    """The logic deck's frame must start where its enable wait puts it, and last 128 cycles."""
    first = figure(log, "first_cycle1")
    cycles = figure(log, "frame_cycles")
    if abs(first - (wait + 2.5)) > 0.1:
        raise ValueError(f"cycle 1 of the logic deck starts at {first:.3f} periods, "
                         f"expected {wait + 2.5} after a wait of {wait} cycles")
    if abs(cycles - (FRAME_BITS + 1)) > 0.1:
        raise ValueError(f"the logic deck's frame lasts {cycles:.3f} cycles, expected {FRAME_BITS + 1}")


def total(shares):
    if set(shares) != {"analog_uw", "interface_uw", "logic_uw"}:
        raise ValueError(f"power needs the analog, interface and logic shares, got {sorted(shares)}")
    if shares["logic_uw"] <= 0 or shares["analog_uw"] <= 0 or shares["interface_uw"] < 0:
        raise ValueError(f"a share is not positive: {shares}")
    return sum(shares.values())


def main(root, folder, header, netlist):
    wait = logic.wait_cycles()
    _, attempts = conversion.simulate(folder, header, netlist, 0.5)
    found, bits, vdd = conversion.figures(folder)
    columns = waveform.read_wrdata(Path(folder) / "conversion.dat", ["clk", "bit", "park2"])
    bit_file(columns, vdd, Path(folder) / "bits.txt", wait + 1)
    log = bench.simulate(bench.deck(root / "benches" / "logic_power.sp", "power: logic as kit cells",
                                    root, header, netlist, {"wait": wait}), folder, "logic")
    check_frame(log, wait)
    shares = {
        "analog_uw": found["analog_uw"],
        "interface_uw": found["interface_uw"],
        "logic_uw": figure(log, "logic_uw"),
    }
    summed = total(shares)
    for name, value in shares.items():
        print(f"{name} = {value:.2f}")
    print(f"density = {sum(bits) / len(bits):.4f}")
    print(f"attempts = {attempts}")
    print(f"total_uw = {summed:.2f}")


if __name__ == "__main__":
    try:
        main(Path.cwd(), os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    except (KeyError, ValueError) as error:
        print(f"power: {error}", file=sys.stderr)
        sys.exit(1)
