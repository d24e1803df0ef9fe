import os
import re
import sys
from pathlib import Path

from cdc import bench

DECK = Path(__file__).resolve().parents[1] / "benches" / "plates.sp"
FIGURES = ("top_min_v", "offset_min_v", "ref_min_v", "c6_min_v", "plate_min_v")
INSTANCE = "xmod.xint1"
CELL = "cdc_int1"


def cell_body(netlist, cell):
    found = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends", netlist)
    if not found:
        raise ValueError(f"the netlist holds no cell {cell}")
    return found.group(0)


def probe_names(deck, netlist, instance=INSTANCE, cell=CELL):
    """The deck's probes inside instance, renamed as the netlist names them. A drawn cell
    comes extracted and flat, and its inner nets keep the schematic's path with underscores
    (xnet.top becomes xnet_top), so a probe whose first level is no instance of the cell is
    flattened, and must then be a net of the cell."""
    body = cell_body(netlist, cell)
    instances = {line.split()[0].lower() for line in body.split("\n")[1:] if line[:1] in "xX"}
    nets = {token.lower() for token in body.split()}
    renamed = {}
    for path in sorted(set(re.findall(rf"(?i){re.escape(instance)}\.([\w.\[\]]+)", deck))):
        if path.split(".")[0].lower() in instances or "." not in path:
            continue
        flat = path.replace(".", "_")
        if flat.lower() not in nets:
            raise ValueError(f"{cell} holds neither instance {path.split('.')[0]} nor net {flat}")
        renamed[f"{instance}.{path}"] = f"{instance}.{flat}"
    return renamed


def main(folder, header, netlist):
    text = bench.deck(DECK, "lowest plate voltages in the running modulator", DECK.parents[1],
                      header, netlist)
    for old, new in probe_names(text, Path(netlist).read_text()).items():
        text = re.sub(rf"{re.escape(old)}(?![\w\[.])", new, text)
    log = bench.simulate(text, folder, "plates")
    for name in FIGURES:
        print(f"{name} = {bench.figure(log, name):.6g}")


if __name__ == "__main__":
    try:
        main(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    except (KeyError, ValueError) as error:
        print(f"plates: {error}", file=sys.stderr)
        sys.exit(1)
