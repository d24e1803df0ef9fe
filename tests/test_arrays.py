import re
import subprocess
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def netlist(cell):
    path = ROOT / "build" / "xschem" / f"{cell}.spice"
    subprocess.run(["make", "-s", f"build/xschem/{cell}.spice"], cwd=ROOT, check=True)
    return path.read_text()


def plates(text):
    """cap_cmim count for each (bottom-plate net, width) of a netlist."""
    found = Counter()
    for top, bottom, width in re.findall(r"^X\S+ (\S+) (\S+) cap_cmim w=(\S+)", text, re.MULTILINE):
        found[(bottom, float(width))] += 1
    return found


def bench_replicas():
    """Replica widths and unit counts that the conversion bench uses for both arrays."""
    text = (ROOT / "benches" / "conversion.sp").read_text()
    widths = dict(re.findall(r"^x(\w\w)r \S+ 0 cap_cmim w=(\S+)", text, re.MULTILINE))
    offset = re.search(r"coff_ff = \((\d+) \* abs\(q_fo\) \+ (\d+) \* abs\(q_uo\)\)", text)
    reference = re.search(r"cref_ff = \((\d+) \* abs\(q_fr\) \+ (\d+) \* abs\(q_ur\)\)", text)
    assert offset and reference, "conversion bench lost its array capacitance lines"
    return widths, [int(n) for n in offset.groups()], [int(n) for n in reference.groups()]


def test_offset_array_is_binary_with_a_fixed_part():
    found = plates(netlist("cdc_offset_array"))
    assert found[("DF", 19.1e-6)] == 4
    for bit in range(6):
        assert found[(f"D[{bit}]", 5.42e-6)] == 2 ** bit


def test_reference_array_is_binary_with_a_fixed_part():
    found = plates(netlist("cdc_ref_array"))
    assert found[("D[4]", 19.27e-6)] == 2
    for bit in range(4):
        assert found[(f"D[{bit}]", 3.48e-6)] == 2 ** bit


def test_bench_counts_match_the_nominal_codes():
    widths, offset, reference = bench_replicas()
    assert float(widths["fo"]) == 19.1e-6 and float(widths["uo"]) == 5.42e-6
    assert float(widths["fr"]) == 19.27e-6 and float(widths["ur"]) == 3.48e-6
    assert offset == [4, 0b011101]
    assert reference == [2, 0b0111]


@pytest.mark.parametrize("width, expected_ff", [(5.42e-6, 45.0), (3.48e-6, 18.7), (19.1e-6, 550.0)])
def test_unit_sizes_give_the_planned_steps(width, expected_ff):
    microns = width * 1e6
    capacitance = 1.5 * microns ** 2 + 0.04 * 4 * microns  # kit area and perimeter terms
    assert capacitance == pytest.approx(expected_ff, rel=0.01)
