from dataclasses import replace
from pathlib import Path

import pytest

from wevolt import build, structure
from wevolt.cells import island
from wevolt.cells.frame import CellError
from wevolt.library import CELLS as LIBRARY
from wevolt.rules import kit_rules
from wevolt.template import TEMPLATE

CELLS = Path(__file__).resolve().parents[1] / "cells"
ISLANDS = tuple(name for name, cell in LIBRARY.items() if isinstance(cell.plan, island.Island))
CLAMP = "wevolt_clamp_1"


@pytest.fixture(scope="module")
def r():
    return kit_rules()


@pytest.fixture(scope="module")
def drawn(canvases):
    return {name: canvases[name] for name in ISLANDS}


def contacts_on_inner_ptap(canvas, r):
    """x centres of the contacts on the inner ptap1 segment, from the drawn cell."""
    low, high = TEMPLATE.inner_ptap
    layer, datatype = r.layer("Cont.drawing")
    found = set()
    for polygon in canvas.cell.get_polygons(layer=layer, datatype=datatype):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if low - 1e-9 <= (y0 + y1) / 2 <= high + 1e-9:
            found.add(round((x0 + x1) / 2, 3))
    return sorted(found)


def largest_distance_to_a_contact(xs, width):
    """The largest distance from a point of a segment from 0 to width to its nearest contact at xs."""
    if not xs:
        raise ValueError("the segment holds no contact")
    gaps = [(b - a) / 2 for a, b in zip(xs, xs[1:])]
    return max([xs[0], width - xs[-1], *gaps])


# inner ptap1 contacts


@pytest.mark.parametrize("name", ISLANDS)
def test_inner_ptap_segment_within_lu_d_of_a_contact(drawn, r, name):
    canvas = drawn[name]
    xs = contacts_on_inner_ptap(canvas, r)
    assert largest_distance_to_a_contact(xs, canvas.placement.width) <= r("LU.d") + 1e-9


@pytest.mark.parametrize("xs, width, expected", [
    ([1.0, 3.0, 9.0], 9.5, 3.0), ([1.0, 7.0, 9.0], 9.5, 3.0), ([0.5, 9.0], 10.0, 4.25), ([2.5, 9.8], 10.0, 3.65),
    ([3.0], 4.0, 3.0), ([1.0], 4.0, 3.0),
], ids=["larger gap last", "larger gap first", "inner gap largest", "left end largest", "left end", "right end"])
def test_largest_distance_to_a_contact(xs, width, expected):
    assert largest_distance_to_a_contact(xs, width) == pytest.approx(expected)


def test_largest_distance_of_a_segment_without_contact_refused():
    with pytest.raises(ValueError, match="no contact"):
        largest_distance_to_a_contact([], 4.0)


@pytest.mark.parametrize("name", ISLANDS)
def test_ptap_straps_close_every_gap_within_lu_d(drawn, r, name):
    canvas = drawn[name]
    chosen = island.ptap_straps(canvas.placed["nmos"], canvas.placement, r)
    contacts = [canvas.placement.strap_x, *chosen, canvas.placement.guard_right + TEMPLATE.guard_column / 2]
    assert max(b - a for a, b in zip(contacts, contacts[1:])) <= 2 * r("LU.d")


def test_up_shifter_needs_straps(drawn, r):
    canvas = drawn["wevolt_upshift_1"]
    assert island.ptap_straps(canvas.placed["nmos"], canvas.placement, r)


@pytest.mark.parametrize("name", ISLANDS)
def test_ptap_straps_keep_m1_b_from_every_gate_pad(drawn, r, name):
    canvas = drawn[name]
    half = r("Cnt.a") / 2 + r("M1.c1")
    for x in island.ptap_straps(canvas.placed["nmos"], canvas.placement, r):
        for item in canvas.placed["nmos"]:
            left, _, right, _ = item.gate_pad
            assert x + half + r("M1.b") <= left + 1e-9 or x - half - r("M1.b") >= right - 1e-9


@pytest.mark.parametrize("name", ISLANDS)
def test_ptap_strap_out_of_reach_refused(drawn, r, name):
    canvas = drawn[name]
    far = replace(canvas.placement, guard_right=canvas.placement.guard_right + 4 * r("LU.d"))
    with pytest.raises(CellError, match="no free source column within"):
        island.ptap_straps(canvas.placed["nmos"], far, r)


@pytest.mark.parametrize("name", ISLANDS)
def test_vddh_stack_stands_over_a_source_column(drawn, r, name):
    canvas = drawn[name]
    x, _ = island.stack(canvas.placement, r)
    last = canvas.placed["nmos"][-1]
    column, net = min(last.columns, key=lambda pair: abs(pair[0] - x))
    assert net == last.device.source


# the clamp


def test_clamp_has_no_vdd_well(drawn):
    shapes = structure.from_gdstk(drawn[CLAMP].cell)
    assert shapes["NWell.drawing"].count() == 1
    assert structure.islands(shapes).count() == 1


def test_clamp_guard_closes_on_both_sides(drawn, r):
    plan = drawn[CLAMP].placement
    assert plan.guard_left == pytest.approx(TEMPLATE.guard_inset)
    assert plan.width - plan.guard_right - TEMPLATE.guard_column == pytest.approx(TEMPLATE.guard_inset)
    assert plan.island_edge >= TEMPLATE.island_inset - 1e-9
    assert plan.width - plan.island_right_edge >= TEMPLATE.island_inset - 1e-9


def test_clamp_channel_starts_clear_of_the_left_guard_strap(drawn, r):
    canvas = drawn[CLAMP]
    strap_half = r("Cnt.a") / 2 + r("M1.c1")
    assert canvas.channel.x_min >= canvas.placement.strap_x + strap_half + r("M1.b") - 1e-9
    assert min(trunk.x0 for trunk in canvas.routing.trunks) >= canvas.channel.x_min - 1e-9


def clamp_schematic(tmp_path, old, new):
    text = (CELLS / f"{CLAMP}.cdl").read_text()
    assert text.count(old) == 1
    path = tmp_path / f"{CLAMP}.cdl"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("ports, pins", [
    ("A ISO Y VDD VDDH VSS B", "A:I ISO:I Y:O VDD:B VDDH:B VSS:B B:I"), ("A Y VDD VDDH VSS", "A:I Y:O VDD:B VDDH:B VSS:B"),
    ("A EN Y VDD VDDH VSS", "A:I EN:I Y:O VDD:B VDDH:B VSS:B"), ("A ISO Y VDD VDDH VSS", "A:I ISO:O Y:O VDD:B VDDH:B VSS:B"),
], ids=["extra port", "missing port", "renamed port", "enable made an output"])
def test_clamp_ports_of_another_cell_refused(tmp_path, ports, pins):
    path = clamp_schematic(tmp_path, ".SUBCKT wevolt_clamp_1 A ISO Y VDD VDDH VSS", f".SUBCKT wevolt_clamp_1 {ports}")
    path.write_text(path.read_text().replace("*.PININFO A:I ISO:I Y:O VDD:B VDDH:B VSS:B", f"*.PININFO {pins}"))
    with pytest.raises(CellError, match="which are not the cell's"):
        build.draw(CLAMP, tmp_path)


def test_clamp_thin_device_refused(tmp_path):
    old = "MN2 Y ISO VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1"
    path = clamp_schematic(tmp_path, old, old.replace("sg13_hv_nmos", "sg13_lv_nmos").replace("0.45u", "0.13u"))
    with pytest.raises(CellError, match="MN2 is a sg13_lv_nmos, but its slot takes sg13_hv_nmos"):
        build.draw(CLAMP, path.parent)


def test_island_cell_without_record_refused(tmp_path):
    path = tmp_path / "wevolt_upshift_9.cdl"
    path.write_text(".SUBCKT wevolt_upshift_9 A Y VDD VDDH VSS\n.ENDS\n")
    with pytest.raises(CellError, match="wevolt_upshift_9: no generator for this cell"):
        build.draw("wevolt_upshift_9", tmp_path)


def test_net_no_placement_routes_refused_at_once(tmp_path):
    path = clamp_schematic(tmp_path, "MN2 Y ISO VSS VSS", "MN2 Y ISO_B VSS VSS")
    with pytest.raises(CellError, match="wevolt_clamp_1: the channel cannot route its nets: net ISO_B has a single pin"):
        build.draw(CLAMP, path.parent)
