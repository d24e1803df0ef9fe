import pytest

from cdc import power
from test_conversion import VDD, synthetic_run


def test_bit_file_starts_at_cycle0_of_the_frame(tmp_path):
    bits = [1, 0, 0] * 42 + [1]
    time, clock, level, park = synthetic_run(bits, park_cycles=tuple(range(9)))
    columns = {"time": time, "clk": clock, "bit": level, "park2": park}
    path = tmp_path / "bits.txt"
    count = power.bit_file(columns, VDD, path, 9)
    lines = path.read_text().split()
    cycles = [int(value) for value in lines[0::2]]
    values = [int(value) for value in lines[1::2]]
    assert count == len(cycles) >= 128
    assert cycles[0] == 9 and cycles == list(range(9, 9 + count))
    assert values[1:128] == bits


def test_bit_file_without_a_frame_fails(tmp_path):
    time, clock, level, park = synthetic_run([1] * 127)
    columns = {"time": time, "clk": clock, "bit": level, "park2": park * 0}
    with pytest.raises(ValueError):
        power.bit_file(columns, VDD, tmp_path / "bits.txt", 9)


def test_frame_of_the_logic_deck_where_the_wait_puts_it():
    power.check_frame("first_cycle1 = 10.52\nframe_cycles = 128.0\n", 8)
    with pytest.raises(ValueError, match="cycle 1"):
        power.check_frame("first_cycle1 = 11.52\nframe_cycles = 128.0\n", 8)
    with pytest.raises(ValueError, match="cycle 1"):
        power.check_frame("first_cycle1 = 34.52\nframe_cycles = 128.0\n", 8)
    with pytest.raises(ValueError, match="128"):
        power.check_frame("first_cycle1 = 10.52\nframe_cycles = 64.0\n", 8)
    with pytest.raises(ValueError):
        power.check_frame("frame_cycles = 128.0\n", 8)
    with pytest.raises(ValueError):
        power.check_frame("first_cycle1 = -5.1e+06\nframe_cycles = 128.0\n", 8)


def test_total_of_the_shares():
    shares = {"analog_uw": 340.25, "interface_uw": 0.08, "logic_uw": 21.5}
    assert power.total(shares) == pytest.approx(361.83)
    with pytest.raises(ValueError):
        power.total({"analog_uw": 340.25, "logic_uw": 21.5})
    with pytest.raises(ValueError):
        power.total({**shares, "logic_uw": 0.0})
    with pytest.raises(ValueError):
        power.total({**shares, "analog_uw": -340.25})
