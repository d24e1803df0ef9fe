import shutil
import subprocess

import pytest

from cdc import bench, logic

DECK = logic.ROOT / "tests" / "cases" / "cosim_wait.sp"


def compiled(checkout):
    for tool in ("iverilog", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    target = checkout / "build" / "logic" / "cdc_logic.vvp"
    target.parent.mkdir(parents=True)
    subprocess.run(["iverilog", "-g2012", "-s", "cdc_logic", "-o", str(target), *map(str, logic.SOURCES)],
                   check=True, capture_output=True)
    return target


def test_logic_loads_in_a_checkout_path_with_capitals(tmp_path):
    checkout = tmp_path / "Checkout" / "Raiment-CDC"
    folder = checkout / "Runs" / "Typical"
    folder.mkdir(parents=True)
    logic.place(folder, compiled(checkout))
    log = bench.simulate(DECK.read_text(), folder, "cosim")
    assert bench.figure(log, "wait_cycles") == pytest.approx(logic.wait_cycles(), abs=0.05)


def test_an_absolute_path_with_capitals_fails_before_the_run(tmp_path):
    checkout = tmp_path / "Checkout"
    folder = checkout / "Run"
    folder.mkdir(parents=True)
    target = compiled(checkout)
    text = DECK.read_text().replace('sim_args=["cdc_logic.vvp"]', f'sim_args=["{target}"]')
    with pytest.raises(ValueError, match="would not load"):
        bench.simulate(text, folder, "cosim")


def test_a_run_folder_without_the_logic_fails(tmp_path):
    with pytest.raises(ValueError, match="would not load"):
        bench.simulate(DECK.read_text(), tmp_path, "cosim")
    with pytest.raises(ValueError, match="make logic"):
        logic.place(tmp_path, tmp_path / "none.vvp")


def test_a_log_without_the_logic_fails(tmp_path, monkeypatch):
    class Result:
        returncode = 0
        stdout = ("/tmp/checkout/cdc_logic.vvp: Unable to open input file.\n"
                  "Instance: alogic   Message: Warning: mismatched XSPICE/co-simulator input counts: 5/0.\n")
        stderr = ""

    (tmp_path / "cdc_logic.vvp").write_text("")
    monkeypatch.setattr(bench.subprocess, "run", lambda *args, **kwargs: Result())
    with pytest.raises(ValueError, match="would not load"):
        bench.simulate(DECK.read_text(), tmp_path, "cosim")
