import re
import shutil
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / name for name in ("cdc_ctrl.sv", "cdc_decim.sv", "cdc_logic.sv")]
COMPILED = ROOT / "build" / "logic" / "cdc_logic.vvp"


def wait_cycles(source=ROOT / "rtl" / "cdc_logic.sv"):
    """The enable wait as the RTL sets it, in clock cycles."""
    found = re.findall(r"parameter\s+int\s+WAIT_CYCLES\s*=\s*(\d+)", Path(source).read_text())
    if len(found) != 1:
        raise ValueError(f"{source} does not set WAIT_CYCLES exactly once")
    return int(found[0])


def place(folder, compiled=COMPILED):
    """Copy the compiled logic into a run folder, where decks name it without a path.

    ngspice lowercases the path in d_cosim's sim_args, so a path with a capital letter
    in it would not open.
    """
    compiled = Path(compiled)
    if not compiled.is_file():
        raise ValueError(f"no compiled logic at {compiled}, run make logic")
    shutil.copy(compiled, Path(folder) / "cdc_logic.vvp")
