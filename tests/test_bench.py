import pytest

from cdc import bench

DECK = """title line
.param span=0.5
.include $ROOT/spice/x.sp
set xtrtol=7
.end
"""


def test_deck_fills_paths_params_and_changes(tmp_path):
    source = tmp_path / "d.sp"
    source.write_text(DECK)
    text = bench.deck(source, "new title", "/project", "/h.sp", "/n.sp", {"span": 1.0},
                      {"set xtrtol=7": "* trtol left at 1"})
    lines = text.split("\n")
    assert lines[:3] == ["new title", ".include /h.sp", ".include /n.sp"]
    assert ".param span=1.0" in lines and ".param span=0.5" not in lines
    assert ".include /project/spice/x.sp" in lines
    assert "* trtol left at 1" in lines and "set xtrtol=7" not in lines
    assert "title line" not in lines


def test_deck_refuses_a_missing_param_or_line(tmp_path):
    source = tmp_path / "d.sp"
    source.write_text(DECK)
    with pytest.raises(ValueError, match="vdd"):
        bench.deck(source, "t", "/p", "/h", "/n", {"vdd": 1.0})
    with pytest.raises(ValueError, match="option"):
        bench.deck(source, "t", "/p", "/h", "/n", changes={"option klu": ""})


def test_figure_takes_the_last_value():
    log = "x = 1\nanalog_uw = 250.5\nanalog_uw = 251\n"
    assert bench.figure(log, "analog_uw") == 251
    with pytest.raises(ValueError):
        bench.figure(log, "logic_uw")


def test_failed_runs_raise(tmp_path):
    good = "stopped run\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho \"value = 1\"\n.endc\n.end\n"
    assert "value = 1" in bench.simulate(good, tmp_path, "good")
    for wrong in ("r1 a b", "x1 a 0 no_such_cell"):
        broken = f"broken run\nv1 a 0 1\n{wrong}\n.control\nop\n.endc\n.end\n"
        with pytest.raises(ValueError):
            bench.simulate(broken, tmp_path, "broken")


def test_a_stopped_transient_is_told_apart(tmp_path, monkeypatch):
    class Result:
        returncode = 1
        stdout = "doAnalyses: TRAN:  Timestep too small; time = 1e-06\n"
        stderr = ""

    monkeypatch.setattr(bench.subprocess, "run", lambda *args, **kwargs: Result())
    with pytest.raises(bench.Stopped):
        bench.simulate("t\n.end\n", tmp_path, "stopped")
