import re

import pytest

from cdc import gates

V2 = 1.44  # J per F at 1.2 V


def inverter(rise_out=2e-15, fall_out=1e-15, leak=0.0):
    events = {((0,), 1, 0): (fall_out, 0.0, 0), ((1,), 0, 0): (rise_out, V2, 1)}
    return {"inputs": ["A"], "output": "Y", "flop": False, "events": events, "leak_w": leak,
            "pin_f": {"A": 2e-15}}


def nand():
    events = {}
    for a in (0, 1):
        for b in (0, 1):
            before = 1 - (a & b)
            for pin in (0, 1):
                state = [a, b]
                state[pin] ^= 1
                after = 1 - (state[0] & state[1])
                energy = (10 + 4 * a + 2 * b + pin) * 1e-15
                events[((a, b), before, pin)] = (energy, V2 if after > before else 0.0, after)
    return {"inputs": ["A", "B"], "output": "Y", "flop": False, "events": events, "leak_w": 0.0,
            "pin_f": {"A": 1e-15, "B": 1e-15}}


def flop():
    events = {}
    for clock in (0, 1):
        for data in (0, 1):
            for q in (0, 1):
                for pin in (0, 1):
                    after = data if pin == 0 and clock == 0 else q
                    energy = (100 + 10 * pin + 4 * clock + 2 * data + q) * 1e-15
                    events[((clock, data, 1), q, pin)] = (energy, V2 if after > q else 0.0, after)
    return {"inputs": ["CLK", "D", "RESET_B"], "output": "Q", "flop": True, "events": events,
            "leak_w": 0.0, "pin_f": {"CLK": 1e-15, "D": 1e-15, "RESET_B": 1e-15}}


def library(**cells):
    return {"sg13g2_buf_1": {**inverter(), "pin_f": {"A": 3e-15}}, **cells}


def test_known_toggles_give_a_known_energy():
    instances = {"u1": {"cell": "inv", "pins": {"A": "IN", "Y": "n1"}},
                 "u2": {"cell": "inv", "pins": {"A": "n1", "Y": "PARK1"}}}
    rises, drops = [100, 300], [200, 400]
    waves = {"IN": [(0, 0)] + sorted([(t, 1) for t in rises] + [(t, 0) for t in drops]),
             "n1": [(0, 1)] + sorted([(t, 0) for t in rises] + [(t, 1) for t in drops]),
             "PARK1": [(0, 0)] + sorted([(t, 1) for t in rises] + [(t, 0) for t in drops])}
    found, count = gates.logic_energy(instances, library(inv=inverter(leak=1e-3)), waves, 50, 450)
    # u1 charges n1 (the 2 fF pin of u2) twice, u2 charges PARK1 (3 fF of the next stage) twice
    first = 2 * 1e-15 + 2 * (2e-15 + V2 * 2e-15)
    second = 2 * 1e-15 + 2 * (2e-15 + V2 * 3e-15)
    leak = 2 * 1e-3 * 400e-15
    assert count == 8
    assert found == pytest.approx(first + second + leak, rel=1e-12)
    found, count = gates.logic_energy(instances, library(inv=inverter()), waves, 150, 250)
    assert count == 2 and found == pytest.approx(2e-15 + V2 * 2e-15 + 2e-15 + V2 * 3e-15)


def test_simultaneous_inputs_are_taken_without_a_glitch():
    instances = {"u1": {"cell": "nand", "pins": {"A": "a", "B": "b", "Y": "y"}}}
    waves = {"a": [(0, 0), (100, 1)], "b": [(0, 1), (100, 0)], "y": [(0, 1)]}
    found, count = gates.logic_energy(instances, library(nand=nand()), waves, 1, 200)
    # B falls first, from inputs 0 1, then A rises from 0 0; Y stays high
    assert count == 2 and found == pytest.approx((10 + 2 + 1) * 1e-15 + 10e-15)


def test_a_flop_takes_its_clock_before_the_data():
    instances = {"f1": {"cell": "dff", "pins": {"CLK": "clk", "D": "d", "RESET_B": "r", "Q": "q"}}}
    waves = {"clk": [(0, 0), (100, 1)], "d": [(0, 1), (100, 0)], "r": [(0, 1)], "q": [(0, 0), (100, 1)]}
    found, count = gates.logic_energy(instances, library(dff=flop()), waves, 1, 200)
    # CLK rises with D = 1 and Q = 0, then D falls with CLK = 1 and Q = 1
    assert count == 2 and found == pytest.approx(102e-15 + 115e-15)


def test_unknown_events_levels_and_nets_fail():
    instances = {"u1": {"cell": "inv", "pins": {"A": "a", "Y": "y"}}}
    with pytest.raises(ValueError, match="do not give"):
        gates.logic_energy(instances, library(inv=inverter()), {"a": [(0, 0), (10, 1)], "y": [(0, 1)]}, 1, 20)
    with pytest.raises(ValueError, match="unknown level"):
        gates.logic_energy(instances, library(inv=inverter()), {"a": [(0, 0), (10, None)], "y": [(0, 1)]}, 1, 20)
    with pytest.raises(ValueError, match="no net"):
        gates.logic_energy(instances, library(inv=inverter()), {"a": [(0, 0)]}, 1, 20)
    with pytest.raises(ValueError, match="no energy table"):
        gates.logic_energy(instances, library(), {"a": [(0, 0)], "y": [(0, 1)]}, 1, 20)
    cell = inverter()
    del cell["events"][((0,), 1, 0)]
    with pytest.raises(ValueError, match="no energy"):
        gates.logic_energy(instances, library(inv=cell), {"a": [(0, 0), (10, 1)], "y": [(0, 1), (10, 0)]}, 1, 20)
    flop_only = {"f1": {"cell": "dff", "pins": {"CLK": "clk", "D": "d", "RESET_B": "r", "Q": "q"}}}
    waves = {"clk": [(0, 0)], "d": [(0, 0)], "r": [(0, 1), (10, 0)], "q": [(0, 0)]}
    with pytest.raises(ValueError, match="no energy"):
        gates.logic_energy(flop_only, library(dff=flop()), waves, 1, 20)


VCD = """$date today $end
$timescale 1fs $end
$scope module gates $end
$var wire 1 ! CLK $end
$var wire 1 " \\ctrl.VALID  $end
$var wire 1 " n7 $end
$var wire 16 # DATA [15:0] $end
$upscope $end
$enddefinitions $end
#0
$dumpvars
0!
x"
b0000000000000000 #
$end
#100
1!
1"
#250
0!
"""


def test_read_vcd(tmp_path):
    path = tmp_path / "run.vcd"
    path.write_text(VCD)
    waves = gates.read_vcd(path)
    assert waves["CLK"] == [(0, 0), (100, 1), (250, 0)]
    assert waves["ctrl.VALID"] == waves["n7"] == [(0, None), (100, 1)]
    assert "DATA" not in waves
    assert gates.level_at(waves["CLK"], 100) == 0 and gates.level_at(waves["CLK"], 101) == 1
    assert gates.level_at(waves["CLK"], 0) is None
    assert gates.falls(waves["CLK"]) == [250]


def test_garbled_vcd_fails(tmp_path):
    path = tmp_path / "run.vcd"
    path.write_text(VCD.replace("#250", "?250"))
    with pytest.raises(ValueError, match="unreadable"):
        gates.read_vcd(path)
    path.write_text(VCD.replace("1fs", "1ps"))
    with pytest.raises(ValueError, match="femtoseconds"):
        gates.read_vcd(path)
    path.write_text(VCD.split("$enddefinitions")[0])
    with pytest.raises(ValueError, match="definitions"):
        gates.read_vcd(path)
    with pytest.raises(ValueError):
        gates.read_vcd(tmp_path / "missing.vcd")


def test_testbench_stimulus():
    text = gates.testbench([1, 1, 0], 9, 1000, 250, 20, 12_000)
    delays = [(int(delay), port, int(level)) for delay, port, level in
              re.findall(r"#(\d+) (\w+) = (\d);", text)]
    times, now = [], 0
    for delay, port, level in delays:
        now += delay
        times.append((now, port, level))
    assert times[:3] == [(250, "RST_N", 1), (500, "CLK", 1), (1000, "CLK", 0)]
    assert (9520, "BIT", 1) in times and (10520, "BIT", 1) in times and (11520, "BIT", 0) in times
    assert max(at for at, _, _ in times) <= 12_000


def test_loads_of_the_netlist():
    instances = {"u1": {"cell": "inv", "pins": {"A": "IN", "Y": "n1"}},
                 "u2": {"cell": "inv", "pins": {"A": "n1", "Y": "PARK2"}},
                 "u3": {"cell": "inv", "pins": {"A": "n1", "Y": "n2"}}}
    found = gates.loads(instances, library(inv=inverter()))
    assert found["n1"] == pytest.approx(4e-15)
    assert found["PARK2"] == pytest.approx(3e-15)
    assert "n2" not in found


def test_netlist_of_the_logic():
    instances = gates.read_netlist()
    assert len(instances) > 200
    cells = {instance["cell"] for instance in instances.values()}
    assert "sg13g2_dfrbpq_1" in cells
    assert any(instance["pins"].get("Y") == "PARK1" for instance in instances.values())
