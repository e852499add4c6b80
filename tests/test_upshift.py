from pathlib import Path

import pytest

from wevolt import build
from wevolt.cells.frame import CellError
from wevolt.devices import Canvas, Device, draw_mos, metal_reach
from wevolt.rules import kit_rules
from wevolt.template import TEMPLATE

CELLS = Path(__file__).resolve().parents[1] / "cells"
UP = "wevolt_upshift_1"
HEADER = ".SUBCKT wevolt_upshift_1 A Y VDD VDDH VSS"
OUTPUT_NMOS = "MN3 Y X VSS VSS sg13_hv_nmos w=1.1u l=0.45u ng=1"


def schematic(tmp_path, old=None, new=None, extra=None):
    text = (CELLS / f"{UP}.cdl").read_text()
    if old is not None:
        assert text.count(old + "\n") == 1
        text = text.replace(old + "\n", new + "\n" if new else "")
    if extra is not None:
        text = text.replace(".ENDS", extra + "\n.ENDS")
    path = tmp_path / f"{UP}.cdl"
    path.write_text(text)
    return path


def test_shipped_schematic_builds(tmp_path):
    assert build.draw(UP, schematic(tmp_path).parent).cell.name == UP


def test_device_the_floorplan_does_not_place_refused(tmp_path):
    path = schematic(tmp_path, extra="MN9 Y X VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1")
    with pytest.raises(CellError, match=r"the floorplan places .* but the schematic has .*'MN9'"):
        build.draw(UP, path.parent)


def test_device_missing_from_the_schematic_refused(tmp_path):
    path = schematic(tmp_path, OUTPUT_NMOS, "")
    with pytest.raises(CellError, match="the floorplan places .*'MN3'.* but the schematic has"):
        build.draw(UP, path.parent)


@pytest.mark.parametrize("ports, pins", [
    ("A Y VDD VDDH VSS B", "A:I Y:O VDD:B VDDH:B VSS:B B:I"), ("A Y VDD VSS", "A:I Y:O VDD:B VSS:B"),
    ("A Z VDD VDDH VSS", "A:I Z:O VDD:B VDDH:B VSS:B"), ("A Y VDD VDDH VSS", "A:I Y:B VDD:B VDDH:B VSS:B"),
], ids=["extra port", "missing port", "renamed port", "output made a supply"])
def test_ports_of_another_cell_refused(tmp_path, ports, pins):
    path = schematic(tmp_path, HEADER, f".SUBCKT wevolt_upshift_1 {ports}")
    path.write_text(path.read_text().replace("*.PININFO A:I Y:O VDD:B VDDH:B VSS:B", f"*.PININFO {pins}"))
    with pytest.raises(CellError, match="which are not the cell's"):
        build.draw(UP, tmp_path)


@pytest.mark.parametrize("old, new, model, slot", [
    (OUTPUT_NMOS, OUTPUT_NMOS.replace("sg13_hv_nmos", "sg13_lv_nmos"), "sg13_lv_nmos", "sg13_hv_nmos"),
    ("MN0 A_N A VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1",
     "MN0 A_N A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1", "sg13_hv_nmos", "sg13_lv_nmos"),
], ids=["thin output NMOS", "thick input NMOS"])
def test_device_of_another_kind_refused(tmp_path, old, new, model, slot):
    path = schematic(tmp_path, old, new)
    with pytest.raises(CellError, match=f"is a {model}, but its slot takes {slot}"):
        build.draw(UP, path.parent)


def test_metal_reach_is_that_of_a_gate_pad_over_the_first_column():
    r = kit_rules()
    canvas = Canvas("probe", r)
    device = Device("MN", "sg13_hv_nmos", "D", "G", "S", "VSS", 0.95, 0.45, 2)
    x0 = 2.0
    draw_mos(canvas, device, x0, TEMPLATE.hv_nmos[0], 0, "source", TEMPLATE.gate_contact_gap)
    metal = [polygon for polygon in canvas.cell.polygons
             if (polygon.layer, polygon.datatype) == r.layer("Metal1.drawing")]
    left = min(polygon.bounding_box()[0][0] for polygon in metal)
    assert metal_reach(r) > 0
    assert x0 - left == pytest.approx(metal_reach(r), abs=1e-9)
