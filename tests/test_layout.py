import re
import subprocess
from collections import defaultdict
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
VIA4 = (66, 0)
LINE_PITCH = 0.6  # Metal4 lines under a unit column


def built(target):
    subprocess.run(["make", "-s", target], cwd=ROOT, check=True)
    return ROOT / target


def instances(text):
    """Instance lines of a SPICE text, continuation lines joined and comments dropped."""
    text = re.sub(r"\n\+", " ", text)
    lines = [re.sub(r";.*", "", line).split() for line in text.splitlines()]
    return [line for line in lines if line and line[0][0] in "xXmM"]


def unit_groups(gds, side):
    """Bit group of every unit of side um in the layout, read from the x offset of the
    Via4 under its plate, as {group: [(x, y) of plate centres]}."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    name = "cap_cmim_w{}_l{}".format(*[f"{side:g}".replace(".", "p")] * 2)
    units = []
    found = top.begin_instances_rec()
    while not found.at_end():
        if found.inst_cell().name == name:
            units.append(found.inst_cell().dbbox().transformed(found.dtrans() * found.inst_dtrans()))
        found.next()
    if not units:
        raise ValueError(f"no {name} in {gds}")
    vias = []
    shapes = top.begin_shapes_rec(layout.layer(*VIA4))
    while not shapes.at_end():
        vias.append(shapes.shape().dbbox().transformed(shapes.dtrans()).center())
        shapes.next()
    found = []
    for plate in units:
        below = [v for v in vias if plate.left < v.x < plate.right and plate.bottom - 0.7 < v.y < plate.bottom]
        if len(below) > 1:
            raise ValueError(f"{len(below)} tabs under the unit at {plate.center()}")
        if below:
            found.append((plate, below[0].x - plate.center().x))
    offsets = sorted({round(offset / LINE_PITCH * 2) for _, offset in found})
    groups = defaultdict(list)
    for plate, offset in found:
        groups[offsets.index(round(offset / LINE_PITCH * 2))].append((plate.center().x, plate.center().y))
    return groups


@pytest.fixture(scope="module")
def gds():
    return built("build/layout/cdc_int1.gds")


def test_lvs_schematic_is_the_block_without_wire_loads():
    sources = ["spice/cdc_int1.sp", "spice/cdc_int1_net.sp"] + [
        f"build/xschem/{cell}.spice" for cell in ("cdc_opamp1", "cdc_tg", "cdc_offset_array", "cdc_ref_array")]
    loads = kept = 0
    for source in sources:
        path = built(source) if source.startswith("build/") else ROOT / source
        for line in instances(path.read_text()):
            if line[3].lower() == "cparasitic":
                loads += 1
            else:
                kept += 1
    schematic = instances(built("build/layout/cdc_int1.spice").read_text())
    assert loads > 0
    assert len(schematic) == kept
    assert not [line for line in schematic if "cparasitic" in (word.lower() for word in line)]


@pytest.mark.parametrize("side, bits", [(5.42, 6), (3.48, 4)])
def test_unit_arrays_are_binary_and_common_centroid(gds, side, bits):
    groups = unit_groups(gds, side)
    assert sorted(len(points) for points in groups.values()) == [2 ** k for k in range(bits)]
    everything = [p for points in groups.values() for p in points]
    centre = [sum(c) / len(everything) for c in zip(*everything)]
    for points in groups.values():
        centroid = [sum(c) / len(points) for c in zip(*points)]
        assert centroid == pytest.approx(centre, abs=0.002)


def test_unit_reader_refuses_a_layout_without_units(tmp_path):
    import klayout.db as db

    layout = db.Layout()
    layout.create_cell("empty")
    layout.write(str(tmp_path / "empty.gds"))
    with pytest.raises(ValueError):
        unit_groups(tmp_path / "empty.gds", 5.42)
