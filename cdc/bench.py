import os
import re
import subprocess
from pathlib import Path


class Stopped(ValueError):
    """ngspice stopped the transient with 'timestep too small'."""


def deck(source, title, root, header, netlist, params=None, changes=None):
    """A bench deck made runnable outside signoff: its title, the corner's header and cells,
    the project and kit paths filled in, parameters overridden and lines replaced."""
    body = Path(source).read_text().split("\n", 1)[1]
    body = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(root), body)
    body = os.path.expandvars(body)
    for name, value in (params or {}).items():
        body, count = re.subn(rf"(?m)^\.param {name}=\S+$", f".param {name}={value}", body)
        if count != 1:
            raise ValueError(f"{source} has no single line '.param {name}=...'")
    for old, new in (changes or {}).items():
        body, count = re.subn(rf"(?m)^{re.escape(old)}$", new, body)
        if count != 1:
            raise ValueError(f"{source} has no single line '{old}'")
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def check_logic(text, folder, name):
    """Every d_cosim model must find its compiled logic.

    ngspice lowercases the path in sim_args, and when Icarus cannot open the file the
    transient goes on with no logic, or hangs without a terminal. So the file is looked
    up before the run, as ngspice will open it.
    """
    for argument in re.findall(r'(?i)d_cosim\b.*?sim_args\s*=\s*\[\s*"([^"]+)"', text):
        opened = Path(folder) / argument.lower()
        if argument != argument.lower() or not opened.is_file():
            raise ValueError(f"{name}.sp: the logic would not load, d_cosim opens {opened}")


def simulate(text, folder, name):
    """Run a deck in folder and return its log; any ngspice error raises."""
    check_logic(text, folder, name)
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    if re.search(r"Unable to open input file|mismatched XSPICE/co-simulator", log):
        raise ValueError(f"{name}.sp: the logic would not load in Icarus, see {name}.log")
    if re.search(r"Timestep too small", log, re.I):
        raise Stopped(f"{name}.sp: timestep too small, see {name}.log")
    if result.returncode != 0 or re.search(r"(?mi)^\s*error\b|simulation\(s\) aborted|interrupted due to error|is not a valid .* line, ignored", log):
        raise ValueError(f"ngspice failed on {name}.sp, see {name}.log")
    return log


def figure(log, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", log)
    if not found:
        raise ValueError(f"no figure {name} in the log")
    return float(found[-1])
