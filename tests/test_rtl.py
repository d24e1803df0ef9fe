import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from cdc import logic, rtl_bench

ROOT = Path(__file__).resolve().parents[1]
SOURCES = rtl_bench.SOURCES
WAIT = logic.wait_cycles()


def run_bench(work, sources):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    return rtl_bench.run(work, sources)


@pytest.fixture(scope="module")
def bench_output(tmp_path_factory):
    return run_bench(tmp_path_factory.mktemp("rtl"), SOURCES)


def test_gate_netlist(tmp_path):
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not installed")
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    if not kit.is_dir():
        pytest.fail(f"no standard-cell models in {kit}")
    subprocess.run(["yosys", "-q", "-c", "scripts/synth_logic.tcl"], check=True, cwd=ROOT,
                   capture_output=True, env={**os.environ, "PDK_ROOT": str(kit.parents[3])})
    gates = ROOT / "build" / "logic" / "cdc_logic_gates.v"
    output = run_bench(tmp_path, [kit / "sg13g2_stdcell.v", kit / "sg13g2_udp.v", gates])
    assert figures(output, "failures") == [0], output
    assert figures(output, "words_checked") == [7]
    assert figures(output, "unknown_outputs") == [0]


def figures(text, name):
    return [int(value) for value in re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)]


def test_no_failures(bench_output):
    assert "FAIL" not in bench_output, bench_output
    assert figures(bench_output, "failures") == [0]


def test_outputs_known_after_reset(bench_output):
    assert figures(bench_output, "unknown_outputs") == [0]


def test_enable_wait(bench_output):
    # cycle 0 starts on rising edge WAIT + 1 after reset or EN, PARK2 falls on the next
    assert figures(bench_output, "first_park2_fall_edge") == [WAIT + 2, WAIT + 2]


def test_wait_is_set_once_for_both_modules():
    assert logic.wait_cycles(ROOT / "rtl" / "cdc_ctrl.sv") == WAIT
    assert 1 <= WAIT <= 32


def test_wait_of_a_garbled_source_fails(tmp_path):
    source = tmp_path / "x.sv"
    source.write_text("module x #(parameter int WAIT_CYCLES = eight) ();\nendmodule\n")
    with pytest.raises(ValueError):
        logic.wait_cycles(source)
    with pytest.raises(OSError):
        logic.wait_cycles(tmp_path / "none.sv")


def test_frame_length(bench_output):
    assert figures(bench_output, "frame_cycles") == [128]


def test_every_completed_word_checked(bench_output):
    assert figures(bench_output, "words_checked") == [7]
