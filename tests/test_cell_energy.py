import itertools

import numpy as np
import pytest

from cdc import cell_energy

VDD = 1.2
SLOT = cell_energy.SLOT


def cell(inputs, flop=False):
    return {"pins": ["Y", *inputs, "VDD", "VSS"], "inputs": inputs, "output": "Y", "flop": flop}


def test_every_pin_moves_both_ways_from_every_setting():
    for count in range(1, 6):
        steps = cell_energy.vectors(cell([f"A{k}" for k in range(count)]))
        moves = set()
        for before, after in zip(steps, steps[1:]):
            changed = [k for k in range(count) if before[k] != after[k]]
            assert len(changed) == 1
            moves.add((before, changed[0]))
        assert moves == {(state, pin) for state in itertools.product((0, 1), repeat=count)
                         for pin in range(count)}


def test_flop_meets_every_clock_and_data_event():
    steps = cell_energy.vectors(cell(["CLK", "D", "RESET_B"], flop=True))
    q, met = 0, set()
    for before, after in zip(steps, steps[1:]):
        (pin,) = [k for k in range(3) if before[k] != after[k]]
        if before[2]:
            met.add((before, q, pin))
        if after[2] == 0:
            q = 0
        elif pin == 0 and after[0] == 1:
            q = before[1]
    wanted = {((clock, data, 1), q, pin) for clock in (0, 1) for data in (0, 1) for q in (0, 1) for pin in (0, 1)}
    assert wanted <= met


def test_pwl_of_an_inverting_driver():
    text = cell_energy.pwl([0, 1, 1, 0]).replace("\n+ ", " ")
    assert text == (f"pwl(0 {{vdd}} {SLOT:.6e} {{vdd}} {SLOT + 50e-12:.6e} 0 "
                    f"{3 * SLOT:.6e} 0 {3 * SLOT + 50e-12:.6e} {{vdd}})")


def test_describe_kit_cells():
    pins = cell_energy.kit_pins()
    found = cell_energy.describe("sg13g2_dfrbpq_1", pins)
    assert found["flop"] and found["inputs"] == ["CLK", "D", "RESET_B"] and found["output"] == "Q"
    assert cell_energy.describe("sg13g2_nand2_1", pins)["inputs"] == ["A", "B"]
    with pytest.raises(ValueError, match="no cell"):
        cell_energy.describe("nokit_inv", pins)
    with pytest.raises(ValueError, match="2 outputs"):
        cell_energy.describe("two", {"two": ["X", "Y", "A", "VDD", "VSS"]})
    with pytest.raises(ValueError, match="clocked"):
        cell_energy.describe("latch", {"latch": ["Q", "CLK", "D", "VDD", "VSS"]})


def test_deck_gives_each_copy_its_own_supply_and_ammeters():
    text = cell_energy.deck({"sg13g2_nand2_1": cell(["A", "B"])}, "/h.spice")
    assert text.splitlines()[1] == ".include /h.spice"
    assert text.count("\nvp0_") == 2 and text.count("\nva0_") == 4 and text.count("sg13g2_inv_1") == 2
    slots = len(cell_energy.vectors(cell(["A", "B"])))
    assert f"tran 10p {slots * SLOT + cell_energy.HOLD:.6e} 0 100p" in text


LEAK = 1e-9   # A
PULSE = 0.5e-9


def inverter_run(loads=cell_energy.LOADS):
    """Currents of an inverter's two copies: 0.5 fC as the output falls, 2 fC and the load's
    charge as it rises, 3 fC into the input as it rises, and leakage throughout."""
    steps = cell_energy.vectors(cell(["A"]))
    time = np.arange(0, len(steps) * SLOT + cell_energy.HOLD + 1e-15, 10e-12)
    table = {"time": time}
    for j, load in enumerate(loads):
        supply = np.full_like(time, -LEAK)
        ammeter = np.zeros_like(time)
        output = np.zeros_like(time)
        for slot, step in enumerate(steps):
            inside = (time >= slot * SLOT) & (time < (slot + 1) * SLOT)
            output[inside] = VDD * (1 - step[0])
            pulse = (time > slot * SLOT + 0.205e-9) & (time < slot * SLOT + 0.205e-9 + PULSE)
            if slot and step[0]:
                supply[pulse] -= 0.5e-15 / PULSE
                ammeter[pulse] += 3e-15 / PULSE
            elif slot:
                supply[pulse] -= (2e-15 + load * VDD) / PULSE
        table.update({f"vp0_{j}#branch": supply, f"y0_{j}": output, f"va0_{j}_0#branch": ammeter})
    return table


def test_known_currents_give_known_energies():
    found = cell_energy.read(inverter_run(), {"inv": cell(["A"])}, VDD)["inv"]
    e0, slope, after = found["events"][((0,), 1, 0)]
    assert after == 0 and e0 == pytest.approx(0.6e-15, rel=1e-3) and slope == pytest.approx(0, abs=1e-3)
    e0, slope, after = found["events"][((1,), 0, 0)]
    assert after == 1 and e0 == pytest.approx(2.4e-15, rel=1e-3) and slope == pytest.approx(VDD ** 2, rel=1e-3)
    assert found["leak_w"] == pytest.approx(LEAK * VDD, rel=1e-6)
    assert found["pin_f"]["A"] == pytest.approx(2.5e-15, rel=1e-3)
    assert found["truth"] == {(0,): 1, (1,): 0}


def test_garbled_cell_runs_fail():
    table = inverter_run()
    del table["va0_1_0#branch"]
    with pytest.raises(ValueError, match="no column"):
        cell_energy.read(table, {"inv": cell(["A"])}, VDD)
    table = inverter_run()
    short = table["time"] < 2 * SLOT
    with pytest.raises(ValueError, match="ended"):
        cell_energy.read({name: column[short] for name, column in table.items()}, {"inv": cell(["A"])}, VDD)
    table = inverter_run()
    table["y0_0"] = VDD - table["y0_0"]
    with pytest.raises(ValueError, match="two"):
        cell_energy.read(table, {"inv": cell(["A"])}, VDD)


def test_groups_keep_flops_apart():
    cells = {"a": cell(["A"]), "b": cell(["A", "B"]), "c": cell(["A", "B"]),
             "f": cell(["CLK", "D", "RESET_B"], flop=True)}
    assert [sorted(group) for group in cell_energy.groups(cells)] == [["a"], ["b", "c"], ["f"]]
