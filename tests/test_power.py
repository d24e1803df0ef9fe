import re

import numpy as np
import pytest

from cdc import conversion, power, waveform
from test_conversion import VDD, synthetic_run

PERIOD = power.PERIOD


def test_bit_levels_start_at_cycle0_of_the_frame():
    bits = [1, 0, 0] * 42 + [1]
    time, clock, level, park = synthetic_run(bits, park_cycles=tuple(range(9)))
    levels = power.bit_levels({"time": time, "clk": clock, "bit": level, "park2": park}, VDD)
    assert len(levels) >= 128 and levels[1:128] == bits


def test_bit_levels_without_a_frame_fail():
    time, clock, level, park = synthetic_run([1] * 127)
    with pytest.raises(ValueError):
        power.bit_levels({"time": time, "clk": clock, "bit": level, "park2": park * 0}, VDD)


def test_garbled_or_short_bits_fail():
    for levels in ([], [0, 2, 1], [True, False], None, (0, 1)):
        with pytest.raises(ValueError):
            power.check_bits(levels, 1)
    with pytest.raises(ValueError, match="needs 128"):
        power.check_bits([0, 1] * 60)
    assert power.check_bits([0, 1] * 64) == [0, 1] * 64


def test_steady_bits_have_their_density():
    bits = power.steady_bits(100, 0.4)
    assert sum(bits) == 40 and set(bits) == {0, 1}
    assert bits[:5] == [0, 0, 1, 0, 1]


def pwl_points(text):
    body = re.search(r"pwl\((.*)\)", text.replace("\n+", " "), re.S).group(1).split()
    return [(float(at), value) for at, value in zip(body[0::2], body[1::2])]


def test_bit_source_of_the_logic_deck():
    points = pwl_points(power.bit_source([1, 1, 0, 1], 9))
    first = 9.5 * PERIOD + 20e-9
    assert points[0] == (0.0, "0")
    assert points[1] == (pytest.approx(first), "0")
    assert points[2] == (pytest.approx(first + 100e-12), "{vdd}")
    assert points[3] == (pytest.approx(first + 2 * PERIOD), "{vdd}")
    assert points[4] == (pytest.approx(first + 2 * PERIOD + 100e-12), "0")
    assert points[5][0] == pytest.approx(first + 3 * PERIOD) and points[6][1] == "{vdd}"
    assert len(points) == 7


def test_frame_window_follows_the_wait():
    t_from, t_to = power.frame_window(8)
    assert t_from == 9.5 * power.PERIOD_FS
    assert t_to - t_from == 128 * power.PERIOD_FS


def test_frame_where_the_wait_puts_it():
    assert power.check_frame(10.5 * PERIOD, 138.5 * PERIOD, 8) == (pytest.approx(10.5), pytest.approx(128))
    with pytest.raises(ValueError, match="starts at 11.500"):
        power.check_frame(11.5 * PERIOD, 139.5 * PERIOD, 8)
    with pytest.raises(ValueError, match="lasts 127"):
        power.check_frame(10.5 * PERIOD, 137.5 * PERIOD, 8)


def test_reset_of_the_conversion_deck(tmp_path):
    assert power.conversion_reset() == pytest.approx(1.0005e-6)
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nvrst rst_src 0 dc 1\n")
    with pytest.raises(ValueError, match="reset source"):
        power.conversion_reset(deck)
    with pytest.raises(ValueError):
        power.spice_number("1x")
    assert power.spice_number("250n") == pytest.approx(250e-9)


def test_conversion_frame_where_the_wait_puts_it():
    # reset at 1 us: the first rising edge after it is edge 5, cycle 0 is on edge 13
    time = np.linspace(0, 30 * PERIOD, 3001)
    park = np.where(time < 14.5 * PERIOD, VDD, 0.0)
    columns = {"time": time, "park2": park}
    assert power.check_conversion_frame(columns, VDD, 8, 1.0005e-6) == pytest.approx(14.5, abs=0.01)
    with pytest.raises(ValueError, match="expected 15.5"):
        power.check_conversion_frame(columns, VDD, 9, 1.0005e-6)
    with pytest.raises(ValueError, match="never falls"):
        power.check_conversion_frame({"time": time, "park2": time * 0}, VDD, 8, 1.0005e-6)


def test_logic_power_of_a_known_energy():
    # 128 cycles of 5.12 MHz are 25 us, so 250 pJ give 10 uW
    t_from, t_to = power.frame_window(8)
    assert power.logic_power(250e-12, t_from, t_to) == pytest.approx(10.0)
    with pytest.raises(ValueError):
        power.logic_power(1e-12, t_to, t_from)


def test_deck_energy_of_a_known_current():
    time = np.linspace(0, 2e-6, 201)
    current = np.full_like(time, -1e-6)
    assert power.deck_energy(time, current, 1.2, 0.5e-6, 1.5e-6) == pytest.approx(1.2e-12)
    with pytest.raises(ValueError):
        power.deck_energy(time, current, 1.2, 0.5e-6, 2.5e-6)


def test_total_of_the_shares():
    shares = {"analog_uw": 340.25, "interface_uw": 0.08, "logic_uw": 21.5}
    assert power.total(shares) == pytest.approx(361.83)
    with pytest.raises(ValueError):
        power.total({"analog_uw": 340.25, "logic_uw": 21.5})
    with pytest.raises(ValueError):
        power.total({**shares, "logic_uw": 0.0})
    with pytest.raises(ValueError):
        power.total({**shares, "analog_uw": -340.25})
    with pytest.raises(ValueError):
        power.total({**shares, "logic_uw": float("nan")})
    with pytest.raises(ValueError):
        power.total({**shares, "logic_uw": None})


def test_read_table_refuses_garbled_files(tmp_path):
    path = tmp_path / "t.dat"
    path.write_text(" time vlogic#branch\n 0 1\n 1e-9\n")
    with pytest.raises(ValueError):
        waveform.read_table(path)
    path.write_text(" time vlogic#branch\n 1e-9 1\n 0 2\n")
    with pytest.raises(ValueError, match="backwards"):
        waveform.read_table(path)
    with pytest.raises(ValueError):
        waveform.read_table(tmp_path / "missing.dat")


def test_gate_level_frame_of_the_netlist(tmp_path):
    levels = power.steady_bits(130, 0.5)
    t_from, t_to = power.frame_window(8)
    waves = power.gate_run(tmp_path, levels, 8, t_to + 2 * power.PERIOD_FS)
    falls = power.gates.falls(waves["PARK2"])
    assert power.check_frame(falls[0] / 1e15, falls[1] / 1e15, 8)
    level_at = power.gates.level_at
    captured = [level_at(waves["BIT"], (19 + 2 * k) * power.PERIOD_FS // 2 + 25_000_000) for k in range(128)]
    assert captured == levels[:128]


def test_missing_conversion_figure_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(conversion, "simulate", lambda *args: ("", 1))
    with pytest.raises(ValueError):
        power.main(power.ROOT, tmp_path, "/h", "/n")


def test_cross_check_windows_end_at_the_last_edge_before_a_stop():
    period = power.PERIOD_FS
    windows = {"wait": (3 * period // 2, 19 * period // 2), "frame": (19 * period // 2, 27 * period // 2)}
    assert power.covered(windows, 28 * period // 2) == windows
    assert power.covered(windows, 15 * period // 2 + 5) == {"wait": (3 * period // 2, 15 * period // 2)}
    assert power.covered(windows, 22 * period // 2) == {"wait": windows["wait"],
                                                         "frame": (19 * period // 2, 21 * period // 2)}
    assert power.covered(windows, period) == {}
