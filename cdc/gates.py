import bisect
import itertools
import os
import re
import subprocess
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
MODELS = [KIT / "verilog" / "sg13g2_stdcell.v", KIT / "verilog" / "sg13g2_udp.v"]
NETLIST = Path(__file__).resolve().parents[1] / "build" / "logic" / "cdc_logic_gates.v"
FEMTO = 10 ** 15
PORT_LOAD = ("sg13g2_buf_1", "A")  # next stage on the loaded outputs, as in the logic deck
LOADED_PORTS = ("PARK1", "PARK2", "BIT_OUT", "VALID")
MOST_ORDERS = 4  # simultaneous input changes of one gate whose orders are all tried


# NETLIST

def net_name(text):
    return text.strip().lstrip("\\").strip()


def read_netlist(path=NETLIST):
    """Instances of the synthesized netlist, each a cell and its pins by net."""
    text = Path(path).read_text()
    instances = {}
    for cell, name, body in re.findall(r"(?m)^\s*(sg13g2_\w+)\s+(\S+)\s*\((.*?)\);", text, re.S):
        instances[name] = {"cell": cell, "pins": {pin: net_name(net) for pin, net in
                                                  re.findall(r"\.(\w+)\(([^()]+?)\)", body)}}
    if not instances:
        raise ValueError(f"{path} holds no kit cells")
    return instances


def loads(instances, library):
    """Capacitance on every net: the input pins it drives, as their own charge gives it,
    and the next stage on the loaded outputs."""
    found = {}
    for instance in instances.values():
        cell = library[instance["cell"]]
        for pin, net in instance["pins"].items():
            if pin in cell["inputs"]:
                found[net] = found.get(net, 0.0) + cell["pin_f"][pin]
    cell, pin = PORT_LOAD
    for port in LOADED_PORTS:
        found[port] = found.get(port, 0.0) + library[cell]["pin_f"][pin]
    return found


# GATE-LEVEL RUN

def testbench(bits, cycle0, period_fs, reset_fs, bit_delay_fs, stop_fs):
    """Icarus testbench with the logic deck's stimulus: CLK rises at k + 1/2 periods and falls
    at k + 1, RST_N is released once, EN and START are held high, and bit k follows
    bit_delay after rising edge cycle0 + k."""
    events = [(reset_fs, "RST_N", 1)]
    for k in range(int(stop_fs // period_fs) + 1):
        events += [(period_fs * (2 * k + 1) // 2, "CLK", 1), (period_fs * (k + 1), "CLK", 0)]
    for k, bit in enumerate(bits):
        events.append((period_fs * (2 * (cycle0 + k) + 1) // 2 + bit_delay_fs, "BIT", bit))
    lines = ["`timescale 1fs / 1fs", "module power_bench;",
             "    reg CLK = 0, RST_N = 0, EN = 1, START = 1, BIT = 0;",
             "    wire PARK1, PARK2, BIT_OUT, FRAME_BIT, VALID;", "    wire [15:0] DATA;", "",
             "    cdc_logic gates (.CLK(CLK), .RST_N(RST_N), .EN(EN), .START(START), .BIT(BIT),",
             "        .PARK1(PARK1), .PARK2(PARK2), .BIT_OUT(BIT_OUT), .FRAME_BIT(FRAME_BIT),",
             "        .DATA(DATA), .VALID(VALID));", "", "    initial begin",
             '        $dumpfile("gates.vcd");', "        $dumpvars(1, gates);"]
    now = 0
    for at, port, level in sorted(event for event in events if event[0] <= stop_fs):
        lines.append(f"        #{at - now} {port} = {level};")
        now = at
    lines += [f"        #{stop_fs - now} $finish;", "    end", "endmodule", ""]
    return "\n".join(lines)


def simulate(folder, bench_text, netlist=NETLIST):
    """Compile and run the gate-level netlist on the kit's Verilog models; returns the VCD."""
    folder = Path(folder)
    (folder / "gates_bench.v").write_text(bench_text)
    (folder / "gates.vcd").unlink(missing_ok=True)
    steps = [["iverilog", "-g2012", "-o", "gates.vvp", "gates_bench.v", str(netlist), *map(str, MODELS)],
             ["vvp", "-n", "gates.vvp"]]
    for step in steps:
        result = subprocess.run(step, cwd=folder, capture_output=True, text=True)
        log = result.stdout + result.stderr
        (folder / f"{step[0]}.log").write_text(log)
        problems = [line for line in log.split("\n") if re.search(r"(?i)error|unable|warning", line)]
        if result.returncode != 0 or problems:
            raise ValueError(f"{step[0]} failed on the gate-level netlist: {(problems or [log.strip()])[0]}")
    return read_vcd(folder / "gates.vcd")


def read_vcd(path):
    """Changes of every one-bit net as (time in fs, level), level 0, 1 or None for x and z."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    head, found, body = text.partition("$enddefinitions")
    if not found:
        raise ValueError(f"{path} has no definitions")
    scale = re.search(r"\$timescale\s+1\s*fs\s+\$end", head)
    if not scale:
        raise ValueError(f"{path} is not in femtoseconds")
    codes = {}
    for code, name in re.findall(r"\$var\s+\w+\s+1\s+(\S+)\s+(\\?\S+)\s.*?\$end", head):
        codes.setdefault(code, []).append(net_name(name))
    waves = {name: [] for names in codes.values() for name in names}
    now = 0
    for line in body.split("\n")[1:]:
        line = line.strip()
        if not line or line.startswith("$"):
            continue
        if line[0] == "#":
            now = int(line[1:])
        elif line[0] in "01xXzZ":
            for name in codes.get(line[1:], []):
                waves[name].append((now, int(line[0]) if line[0] in "01" else None))
        elif line[0] not in "bBrR":
            raise ValueError(f"{path} has an unreadable line {line!r}")
    return waves


def level_at(wave, at):
    """Level of a net just before time at."""
    index = bisect.bisect_left(wave, (at,))
    return wave[index - 1][1] if index else None


def falls(wave):
    return [time for (time, value), (_, before) in zip(wave[1:], wave) if before == 1 and value == 0]


# EVENTS

def orders(cell, changed):
    """Orders in which simultaneous input changes of one gate are taken. A flip-flop takes
    its clock first, because the data that moves with it arrives after the edge."""
    if cell["flop"]:
        return [sorted(changed, key=lambda pin: pin != cell["inputs"].index("CLK"))]
    if len(changed) > MOST_ORDERS:
        return [sorted(changed)]
    return [list(order) for order in itertools.permutations(sorted(changed))]


def walk(cell, state, output, order, target):
    """Events of one order of input changes from state, each as (key, level after)."""
    found = []
    for pin in order:
        key = (tuple(state), output, pin)
        if key not in cell["events"]:
            return None
        output = cell["events"][key][2]
        found.append(key)
        state[pin] = target[pin]
    return found, output


def instance_events(name, instance, cell, waves, t_from, t_to):
    """Every input event of an instance in [t_from, t_to), as event keys of its cell.

    Zero-delay models put simultaneous changes at one time. Of their orders, the one with
    the fewest output moves is taken, as a gate's own delay swallows such a glitch.
    """
    nets = [instance["pins"].get(pin) for pin in cell["inputs"]]
    output_net = instance["pins"].get(cell["output"])
    if None in nets or output_net is None:
        raise ValueError(f"{name} ({instance['cell']}) leaves a pin unconnected")
    for net in nets + [output_net]:
        if net not in waves:
            raise ValueError(f"the gate-level run has no net {net} of {name}")
    state = [level_at(waves[net], t_from) for net in nets]
    output = level_at(waves[output_net], t_from)
    times = sorted({time for net in nets for time, _ in waves[net] if t_from <= time < t_to})
    found = []
    for time in times:
        target = [level_at(waves[net], time + 1) for net in nets]
        after = level_at(waves[output_net], time + 1)
        if None in state + target + [output, after]:
            raise ValueError(f"{name} has an unknown level at {time} fs")
        changed = [pin for pin in range(len(nets)) if target[pin] != state[pin]]
        best = None
        for order in orders(cell, changed):
            walked = walk(cell, list(state), output, order, target)
            if walked is None:
                raise ValueError(f"no energy of {instance['cell']} for pin {cell['inputs'][order[0]]} "
                                 f"from inputs {state} and output {output} ({name} at {time} fs)")
            moves = sum(1 for key in walked[0] if cell["events"][key][2] != key[1])
            if walked[1] == after and (best is None or moves < best[0]):
                best = (moves, walked[0])
        if best is None:
            raise ValueError(f"{name} ({instance['cell']}) goes to {after} at {time} fs, which its "
                             f"transistors do not give from inputs {state} to {target}")
        found += best[1]
        state, output = target, after
    return found


def logic_energy(instances, library, waves, t_from, t_to):
    """Energy drawn by the cells over [t_from, t_to), in J: every input event at the load that
    the netlist puts on its output, and every cell's leakage. Returns it with the event count."""
    missing = sorted({instance["cell"] for instance in instances.values()} - set(library))
    if missing:
        raise ValueError(f"no energy table for {', '.join(missing)}")
    capacitance = loads(instances, library)
    energy, count = 0.0, 0
    for name, instance in sorted(instances.items()):
        cell = library[instance["cell"]]
        load = capacitance.get(instance["pins"].get(cell["output"]), 0.0)
        for key in instance_events(name, instance, cell, waves, t_from, t_to):
            e0, slope, _ = cell["events"][key]
            energy += e0 + slope * load
            count += 1
        energy += cell["leak_w"] * (t_to - t_from) / FEMTO
    return energy, count
