import numpy as np
import pytest

from cdc import conversion, logic, waveform
from cdc.word import word

VDD = 1.2
PERIOD = 195.3e-9


def synthetic_run(bits, park_cycles=(0,), extra_cycles=2, step=2e-9):
    """CLK, a bit that changes 20 ns after each rising edge, and PARK2 high in the park cycles."""
    cycles = max(park_cycles) + 1 + len(bits) + extra_cycles
    time = np.arange(0, cycles * PERIOD, step)
    cycle = np.floor(time / PERIOD).astype(int)
    phase = time / PERIOD - cycle
    clock = np.where(phase < 0.5, VDD, 0.0)
    park = np.where(np.isin(cycle, park_cycles), VDD, 0.0)
    level = np.zeros_like(time)
    start = min(park_cycles)
    while start + 1 in park_cycles:
        start += 1
    start += 1
    for index, bit in enumerate(bits):
        inside = (cycle == start + index) & (phase > 0.1)
        level[inside] = VDD * bit
        after = (cycle == start + index + 1) & (phase <= 0.1)
        level[after] = VDD * bit
    return time, clock, level, park


def test_bits_and_word_of_a_known_frame():
    rng = np.random.default_rng(7)
    bits = list(rng.integers(0, 2, 127))
    time, clock, level, park = synthetic_run(bits)
    found = conversion.frame_bits(time, clock, level, park, VDD)
    assert found == bits
    assert word(found) == sum((128 - k) * b for k, b in enumerate(bits))


def test_frame_starts_after_the_last_cycle_of_the_enable_wait():
    bits = [0] * 60 + [1] * 67
    time, clock, level, park = synthetic_run(bits, park_cycles=tuple(range(33)))
    assert conversion.frame_bits(time, clock, level, park, VDD) == bits


def test_second_frame_is_read_after_its_park_cycle():
    first = [1] * 127
    second = [0, 1] * 63 + [0]
    bits = first + [1] + second
    time, clock, level, park = synthetic_run(bits, park_cycles=(0, 128))
    assert conversion.frame_bits(time, clock, level, park, VDD, frame=1) == second


def test_rising_edges_would_read_other_bits():
    bits = [0, 1] * 63 + [1]
    time, clock, level, park = synthetic_run(bits)
    rises = waveform.crossings(time, clock, VDD / 2, "rise")
    at_rise = waveform.sample(time, level, rises[:127]) > VDD / 2
    assert list(at_rise.astype(int)) != bits
    assert conversion.frame_bits(time, clock, level, park, VDD) == bits


def test_cut_off_frame_fails():
    bits = [1] * 127
    time, clock, level, park = synthetic_run(bits, extra_cycles=0)
    keep = time < 100 * PERIOD
    with pytest.raises(ValueError, match="cut off"):
        conversion.frame_bits(time[keep], clock[keep], level[keep], park[keep], VDD)


def test_no_park_cycle_fails():
    bits = [1] * 127
    time, clock, level, park = synthetic_run(bits)
    with pytest.raises(ValueError, match="park"):
        conversion.frame_bits(time, clock, level, np.zeros_like(park), VDD)


def test_expected_ratio_and_error():
    assert conversion.expected_ratio(3000.0, 500.0, 3500.0, 1250.0) == pytest.approx(0.0)
    assert conversion.expected_ratio(4000.0, 500.0, 3500.0, 1250.0) == pytest.approx(0.8)
    assert conversion.expected_ratio(2000.0, 500.0, 3500.0, 1250.0) == pytest.approx(-0.8)
    assert conversion.error_pct(0.82, 0.80) == pytest.approx(1.0)
    assert conversion.error_pct(0.80, 0.82) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        conversion.expected_ratio(3000.0, 500.0, 3500.0, 0.0)


def test_figures_from_a_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("cx_ff = 3000.5\nnoise\ncref_ff = 1250\ncx_ff = 3001.5\n"
                   "v1_max              =  9.544544e-01 at=  2.871486e-05\n")
    figures = conversion.read_figures(log, ["cx_ff", "cref_ff", "v1_max"])
    assert figures == {"cx_ff": 3001.5, "cref_ff": 1250.0, "v1_max": 0.9544544}
    with pytest.raises(ValueError, match="coff_ff"):
        conversion.read_figures(log, ["coff_ff"])
    log.write_text("cx_ff = nan-ish\n")
    with pytest.raises(ValueError, match="not a number"):
        conversion.read_figures(log, ["cx_ff"])
    with pytest.raises(ValueError):
        conversion.read_figures(tmp_path / "missing.log", ["cx_ff"])


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "conversion.dat"
    path.write_text("0 1 0 2\n1e-9 1 1e-9\n")
    with pytest.raises(ValueError):
        waveform.read_wrdata(path, ["clk", "bit"])
    path.write_text("0 1 0 2 0 0\n2e-9 1 2e-9 2 2e-9 0\n1e-9 0 1e-9 0 1e-9 0\n")
    with pytest.raises(ValueError, match="backwards"):
        waveform.read_wrdata(path, ["clk", "bit", "park2"])
    path.write_text("0 1 0 2 0 0\n1e-9 1 1e-9 2 1e-9 0\n1e-9 0 1e-9 0 1e-9 0\n2e-9 0 2e-9 0 2e-9 0\n")
    assert len(waveform.read_wrdata(path, ["clk", "bit", "park2"])["time"]) == 4
    with pytest.raises(ValueError):
        waveform.read_wrdata(tmp_path / "none.dat", ["clk"])


def test_crossings_interpolate_both_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.2, 1.2, 0.0])
    assert waveform.crossings(time, value, 0.6, "rise") == pytest.approx([0.5])
    assert waveform.crossings(time, value, 0.6, "fall") == pytest.approx([2.5])
    with pytest.raises(ValueError):
        waveform.crossings(time, value, 0.6, "both")


def test_cpu_time_from_the_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Total analysis time (seconds) = 12.5\nTotal analysis time (seconds) = 640.25\n")
    assert conversion.cpu_seconds(log) == 640.25
    log.write_text("no timing here\n")
    with pytest.raises(ValueError):
        conversion.cpu_seconds(log)


def test_a_stopped_run_is_retried_with_other_settings(tmp_path, monkeypatch):
    decks = []

    def run(text, folder, name):
        decks.append(text)
        if len(decks) < 2:
            raise conversion.bench.Stopped("timestep too small")
        return "log"

    monkeypatch.setattr(conversion.bench, "simulate", run)
    monkeypatch.setattr(conversion.logic, "place", lambda folder: None)
    assert conversion.simulate(tmp_path, "/h.sp", "/n.sp", 0.5) == ("log", 2)
    assert "option method=trap reltol=3e-4 vntol=1e-5 abstol=1e-11" in decks[0]
    assert "tran 5n $&t_stop" in decks[0] and "set xtrtol=8" in decks[0]
    assert "option method=gear reltol=1e-4\n" in decks[1] and "tran 2n $&t_stop" in decks[1]
    assert "set xtrtol=7" in decks[1]
    assert all(f".param wait={logic.wait_cycles()}" in deck for deck in decks)


def test_every_rung_stopping_fails(tmp_path, monkeypatch):
    decks = []

    def run(text, folder, name):
        decks.append(text)
        raise conversion.bench.Stopped("timestep too small")

    monkeypatch.setattr(conversion.bench, "simulate", run)
    monkeypatch.setattr(conversion.logic, "place", lambda folder: None)
    with pytest.raises(ValueError, match="every solver setting"):
        conversion.simulate(tmp_path, "/h.sp", "/n.sp", 0.5)
    assert len(decks) == 3
    assert "* trtol left at 1" in decks[2] and "option method=gear reltol=1e-4" in decks[2]


def test_bench_options_from_the_environment():
    options, frames = conversion.options_from({"SIGNOFF_FRAMES": "2", "SIGNOFF_CEXTRA": "20f"})
    assert options == {"frames": "2", "cextra": "20f"} and frames == 2
    assert conversion.options_from({}) == ({}, 1)
    assert conversion.options_from({"SIGNOFF_FRAMES": "2.0"})[1] == 2
    with pytest.raises(ValueError):
        conversion.options_from({"SIGNOFF_FRAMES": "1.5"})
    with pytest.raises(ValueError):
        conversion.options_from({"SIGNOFF_FRAMES": "5"})
    with pytest.raises(ValueError):
        conversion.options_from({"SIGNOFF_FRAMES": "two"})


def test_options_reach_the_deck(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(conversion.bench, "simulate", lambda text, folder, name: decks.append(text) or "log")
    monkeypatch.setattr(conversion.logic, "place", lambda folder: None)
    conversion.simulate(tmp_path, "/h.sp", "/n.sp", 1.0, {"frames": "2", "cextra": "20f", "rsense": "2k"})
    for line in (".param span=1.0", ".param frames=2", ".param cextra=20f", ".param rsense=2k"):
        assert line in decks[0].split("\n")


def test_cycle0_bits_of_two_frames():
    first = [0] * 126 + [1]
    second = [1] * 126 + [0]
    bits = first + [1] + second + [0]
    time, clock, level, park = synthetic_run(bits, park_cycles=(0, 128), extra_cycles=3)
    # the bit in each park cycle is the one latched at its start
    assert conversion.cycle0_bit(time, clock, level, park, VDD) == 0
    assert conversion.cycle0_bit(time, clock, level, park, VDD, frame=1) == 1
    assert conversion.frame_bits(time, clock, level, park, VDD, frame=1) == second
