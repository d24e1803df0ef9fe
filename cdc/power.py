import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from cdc import bench, cell_energy, conversion, gates, logic, waveform
from cdc.word import FRAME_BITS

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "logic_power.sp"
PERIOD = 195.3125e-9
PERIOD_FS = 195_312_500
RESET_FS = 250_000_000     # RST_N released, as in the logic deck
BIT_DELAY_FS = 20_000_000  # after the rising CLK edge, as from the comparator
BIT_EDGE = 100e-12
CHECK_DENSITY = 0.4        # bit stream of the cross-check
SHARES = ("analog_uw", "interface_uw", "logic_uw")
FRAME_CYCLES = FRAME_BITS + 1


# BITS

def bit_levels(columns, vdd):
    """The conversion's bits, cycle by cycle from cycle 0 of its first frame."""
    falls, start = conversion.frame_start(columns["time"], columns["clk"], columns["park2"], vdd)
    levels = waveform.sample(columns["time"], columns["bit"], falls[start:]) > vdd / 2
    return [int(level) for level in levels]


def check_bits(levels, count=FRAME_CYCLES):
    if not isinstance(levels, list) or any(isinstance(level, bool) or level not in (0, 1) for level in levels):
        raise ValueError(f"the bits must be a list of 0 and 1, got {levels!r}")
    if len(levels) < count:
        raise ValueError(f"{len(levels)} bits, the logic needs {count}")
    return levels


def steady_bits(count, density=CHECK_DENSITY):
    """A first-order bit stream of the given density."""
    return [math.floor((k + 1) * density) - math.floor(k * density) for k in range(count)]


def bit_source(levels, cycle0):
    """PWL source of the bits for the logic deck. Bit k appears BIT_DELAY_FS after rising CLK
    edge cycle0 + k, at cycle0 + k + 0.5 periods."""
    check_bits(levels, 1)
    volts = {0: "0", 1: "{vdd}"}
    lines, level = ["0 0"], 0
    for index, bit in enumerate(levels):
        if bit != level:
            at = (cycle0 + index + 0.5) * PERIOD + BIT_DELAY_FS / gates.FEMTO
            lines.append(f"{at:.9e} {volts[level]} {at + BIT_EDGE:.9e} {volts[bit]}")
            level = bit
    return "vbits bit_src 0 pwl(" + "\n+ ".join(lines) + ")\n"


# FRAME

def frame_window(wait):
    """Cycles 0 to 127 of the first frame, in fs: cycle 0 starts on rising edge wait + 1."""
    start = PERIOD_FS * (2 * wait + 3) // 2
    return start, start + FRAME_CYCLES * PERIOD_FS


def check_frame(first_fall, next_fall, wait):
    """PARK2 must fall at the start of cycle 1 where the enable wait puts it, and again a
    frame later."""
    first = first_fall / PERIOD
    cycles = (next_fall - first_fall) / PERIOD
    if abs(first - (wait + 2.5)) > 0.1:
        raise ValueError(f"cycle 1 of the gate-level logic starts at {first:.3f} periods, "
                         f"expected {wait + 2.5} after a wait of {wait} cycles")
    if abs(cycles - FRAME_CYCLES) > 0.1:
        raise ValueError(f"the gate-level frame lasts {cycles:.3f} cycles, expected {FRAME_CYCLES}")
    return first, cycles


def spice_number(text):
    found = re.fullmatch(r"(?i)([-+0-9.e]+)(meg|[fpnumk])?", text)
    if not found:
        raise ValueError(f"cannot read the number {text!r}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(found.group(1)) * scale.get((found.group(2) or "").lower(), 1.0)


def conversion_reset(deck=conversion.DECK):
    """Time at which the conversion deck releases RST_N."""
    found = re.findall(r"(?m)^vrst rst_src 0 pwl\(0 0 (\S+) 0 (\S+) \{vdd\}\)", Path(deck).read_text())
    if len(found) != 1:
        raise ValueError(f"{deck} has no single reset source of the form the power command reads")
    return (spice_number(found[0][0]) + spice_number(found[0][1])) / 2


def check_conversion_frame(columns, vdd, wait, reset):
    """In the conversion too, cycle 1 of the first frame must start where the wait puts it."""
    falls = waveform.crossings(columns["time"], columns["park2"], vdd / 2, "fall")
    if not len(falls):
        raise ValueError("PARK2 never falls in the conversion")
    edge = math.ceil(reset / PERIOD - 0.5)
    expected = edge + wait + 1.5
    found = falls[0] / PERIOD
    if abs(found - expected) > 0.1:
        raise ValueError(f"cycle 1 of the conversion starts at {found:.3f} periods, expected "
                         f"{expected} after a reset at {reset * 1e6:.3f} us and a wait of {wait} cycles")
    return found


# LOGIC FROM CELL ENERGIES

def gate_run(folder, levels, wait, stop_fs):
    cycle0 = wait + 1
    text = gates.testbench(levels, cycle0, PERIOD_FS, RESET_FS, BIT_DELAY_FS, stop_fs)
    return gates.simulate(folder, text)


def logic_power(energy, t_from, t_to):
    if t_to <= t_from:
        raise ValueError(f"empty averaging window {t_from} to {t_to} fs")
    return energy / ((t_to - t_from) / gates.FEMTO) * 1e6


def frame_logic(folder, library, levels, wait):
    """Logic power over cycles 0 to 127 of the first frame, from the gate-level run."""
    t_from, t_to = frame_window(wait)
    waves = gate_run(folder, check_bits(levels), wait, t_to + 2 * PERIOD_FS)
    park = gates.falls(waves.get("PARK2", []))
    if len(park) < 2:
        raise ValueError(f"PARK2 falls {len(park)} times in the gate-level run, a frame needs two")
    first, cycles = check_frame(park[0] / gates.FEMTO, park[1] / gates.FEMTO, wait)
    energy, count = gates.logic_energy(gates.read_netlist(), library, waves, t_from, t_to)
    return {"logic_uw": logic_power(energy, t_from, t_to), "logic_events": count,
            "first_cycle1": first, "frame_cycles": cycles}


def total(shares):
    if set(shares) != set(SHARES):
        raise ValueError(f"power needs the analog, interface and logic shares, got {sorted(shares)}")
    for name, value in shares.items():
        if not isinstance(value, float) or not math.isfinite(value):
            raise ValueError(f"share {name} is not a number: {value!r}")
    if shares["logic_uw"] <= 0 or shares["analog_uw"] <= 0 or shares["interface_uw"] < 0:
        raise ValueError(f"a share is not positive: {shares}")
    return sum(shares.values())


def characterize(folder, header):
    names = {instance["cell"] for instance in gates.read_netlist().values()}
    return cell_energy.characterize(names | {gates.PORT_LOAD[0]}, folder, header)


def main(root, folder, header, netlist):
    wait = logic.wait_cycles()
    _, attempts = conversion.simulate(folder, header, netlist, 0.5)
    found, bits, vdd = conversion.figures(folder)
    columns = waveform.read_wrdata(Path(folder) / "conversion.dat", ["clk", "bit", "park2"])
    check_conversion_frame(columns, vdd, wait, conversion_reset())
    library = characterize(folder, header)
    frame = frame_logic(folder, library, bit_levels(columns, vdd), wait)
    shares = {"analog_uw": found["analog_uw"], "interface_uw": found["interface_uw"],
              "logic_uw": frame["logic_uw"]}
    summed = total(shares)
    for name, value in shares.items():
        print(f"{name} = {value:.2f}")
    print(f"density = {sum(bits) / len(bits):.4f}")
    print(f"attempts = {attempts}")
    print(f"first_cycle1 = {frame['first_cycle1']:.4f}")
    print(f"frame_cycles = {frame['frame_cycles']:.4f}")
    print(f"logic_events = {frame['logic_events']}")
    print(f"total_uw = {summed:.2f}")


# CROSS-CHECK ON THE LOGIC DECK

def deck_energy(time, current, vdd, t_from, t_to):
    """Energy that the logic's supply delivers over [t_from, t_to], in J."""
    if t_from < time[0] or t_to > time[-1] or t_to <= t_from:
        raise ValueError(f"the logic deck does not cover {t_from:.4e} to {t_to:.4e} s")
    inside = (time > t_from) & (time < t_to)
    at = np.concatenate([[t_from], time[inside], [t_to]])
    return -float(np.trapezoid(np.interp(at, time, current), at)) * vdd


def covered(windows, stop_fs):
    """The windows cut at the last rising CLK edge before stop_fs; empty ones are dropped."""
    edge = (2 * ((stop_fs - PERIOD_FS // 2) // PERIOD_FS) + 1) * PERIOD_FS // 2
    found = {}
    for name, (t_from, t_to) in windows.items():
        if min(t_to, edge) > t_from:
            found[name] = (t_from, min(t_to, edge))
    return found


def cross_check(root, folder, header, netlist, cycles):
    """The cell-energy method against the transistor-level logic deck, fed with the same
    bits, over the enable wait and the first cycles of a frame, or as much of them as the
    deck covers before it stops."""
    wait = logic.wait_cycles()
    if not 1 <= cycles <= FRAME_CYCLES:
        raise ValueError(f"deck_cycles must lie between 1 and {FRAME_CYCLES}, got {cycles}")
    levels = steady_bits(cycles + 1)
    frame_from, _ = frame_window(wait)
    windows = {"wait": (PERIOD_FS * 3 // 2, frame_from),
               "frame": (frame_from, frame_from + cycles * PERIOD_FS)}
    stop_fs = windows["frame"][1] + PERIOD_FS // 4

    library = characterize(folder, header)
    waves = gate_run(folder, levels, wait, stop_fs)

    (Path(folder) / "bits.spice").write_text(bit_source(levels, wait + 1))
    (Path(folder) / "logic.dat").unlink(missing_ok=True)
    text = bench.deck(DECK, "power: logic as kit cells", root, header, netlist,
                      {"stop": f"{stop_fs / gates.FEMTO:.9e}"})
    try:
        log = bench.simulate(text, folder, "logic")
    except bench.Stopped as error:
        print(f"note: {error}", file=sys.stderr)
        log = (Path(folder) / "logic.log").read_text()
    vdd = bench.figure(log, "vdd_v")
    table = waveform.read_table(Path(folder) / "logic.dat")
    reached = round(table["time"][-1] * gates.FEMTO)
    windows = covered(windows, min(reached, stop_fs))
    if not windows:
        raise ValueError(f"the logic deck stopped at {reached / gates.FEMTO * 1e6:.3f} us, before a whole cycle")
    print(f"deck_stop_us = {reached / gates.FEMTO * 1e6:.4f}")

    instances = gates.read_netlist()

    def energies(t_from, t_to):
        cells, count = gates.logic_energy(instances, library, waves, t_from, t_to)
        deck = deck_energy(table["time"], table["vlogic#branch"], vdd, t_from / gates.FEMTO, t_to / gates.FEMTO)
        return cells, deck, count

    differences = []
    for name, (t_from, t_to) in windows.items():
        cells, deck, count = energies(t_from, t_to)
        print(f"{name}_cycles = {(t_to - t_from) / PERIOD_FS:g}")
        print(f"{name}_cells_uw = {logic_power(cells, t_from, t_to):.4f}")
        print(f"{name}_deck_uw = {logic_power(deck, t_from, t_to):.4f}")
        print(f"{name}_events = {count}")
        print(f"{name}_difference_pct = {100 * (cells - deck) / deck:.3f}")
        for start in range(t_from, t_to, PERIOD_FS):
            cells, deck, _ = energies(start, start + PERIOD_FS)
            differences.append(100 * (cells - deck) / deck)
    print(f"worst_cycle_difference_pct = {max(differences, key=abs):.3f}")


if __name__ == "__main__":
    try:
        arguments = (Path.cwd(), os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        if "SIGNOFF_DECK_CYCLES" in os.environ:
            cross_check(*arguments, int(float(os.environ["SIGNOFF_DECK_CYCLES"])))
        else:
            main(*arguments)
    except (KeyError, OSError, ValueError) as error:
        print(f"power: {error}", file=sys.stderr)
        sys.exit(1)
