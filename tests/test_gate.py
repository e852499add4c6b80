import shutil
from pathlib import Path

import pytest

from wevolt import build, router
from wevolt.cells import gate
from wevolt.cells.frame import CellError
from wevolt.devices import mos_length
from wevolt.library import CELLS as LIBRARY
from wevolt.rules import kit_rules
from wevolt.schematic import read
from wevolt.template import TEMPLATE

CELLS = Path(__file__).resolve().parents[1] / "cells"
GATES = tuple(name for name, cell in LIBRARY.items() if isinstance(cell.plan, gate.Gate))
INVERTER = "wevolt_inv_1"
INPUT_NMOS = "MN0 Y A VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1"
DOWN = "wevolt_downshift_1"
PORTS = ("A", "Y")


@pytest.fixture(scope="module")
def r():
    return kit_rules()


@pytest.fixture
def schematics(tmp_path):
    folder = tmp_path / "cells"
    shutil.copytree(CELLS, folder)
    return folder


def replace_line(folder, name, old, new):
    path = folder / f"{name}.cdl"
    text = path.read_text()
    assert text.count(old + "\n") == 1
    path.write_text(text.replace(old + "\n", new + "\n" if new else ""))


def refused(capsys, tmp_path, folder, name):
    """Build the tap and the named cell; return the error text, having checked that nothing was written."""
    out = tmp_path / "gds"
    out.mkdir()
    code = build.main(["--cells", str(folder), "--out", str(out), "wevolt_tap", name])
    assert code != 0
    assert list(out.iterdir()) == []
    return capsys.readouterr().err


# shipped cells


@pytest.mark.parametrize("name", GATES)
def test_shipped_schematic_builds_on_whole_sites(name, r):
    canvas = build.draw(name, CELLS)
    assert canvas.cell.name == name
    sites = canvas.width / TEMPLATE.site_width
    assert sites == pytest.approx(round(sites), abs=1e-9)


@pytest.mark.parametrize("name", GATES)
def test_devices_keep_their_side_insets(name, r):
    canvas = build.draw(name, CELLS)
    for item in canvas.placed["nmos"] + canvas.placed["pmos"]:
        if item.device.thick:
            inset = TEMPLATE.tgo_inset + r("TGO.a")
        else:
            inset = TEMPLATE.nmos_inset if item.device.polarity == "n" else TEMPLATE.device_inset
        assert item.x0 >= inset - 1e-9, item.device.name
        assert canvas.width - item.x1 >= inset - 1e-9, item.device.name


def test_thick_and_thin_neighbours_keep_the_thick_oxide_gap(r):
    canvas = build.draw(DOWN, CELLS)
    for kind in ("nmos", "pmos"):
        thick, thin = canvas.placed[kind]
        assert thick.device.thick and not thin.device.thick
        assert thin.x0 - thick.x1 == pytest.approx(r("TGO.a") + r("TGO.b"), abs=1e-9)


@pytest.mark.parametrize("name", GATES)
def test_port_branches_are_landable(name, r):
    canvas = build.draw(name, CELLS)
    assert gate.landable(canvas.routing.branches, [port.name for port in LIBRARY[name].signals], r)


# landing rule


def routing_with(net, x):
    branch = router.Branch(net, x, 1.0, 5.0)
    return router.Routing((), (branch,), (), {})


@pytest.mark.parametrize("offset, landable", [
    (0.0, True), (0.06, False), (0.105, False), (0.11, True), (0.24, True),
], ids=["on the track", "0.06 off", "at the limit", "one grid step past", "between tracks"])
@pytest.mark.parametrize("side", [1, -1], ids=["right of a track", "left of a track"])
def test_landable_limit(r, offset, landable, side):
    x = round(TEMPLATE.m2_track_x(2) + side * offset, 3)
    assert gate.landable(routing_with("Y", x).branches, PORTS, r) is landable


def test_landable_ignores_inner_nets(r):
    x = round(TEMPLATE.m2_track_x(2) + 0.06, 3)
    assert gate.landable(routing_with("A_N", x).branches, ("A", "X"), r)


def test_landable_judges_every_port(r):
    on_track = router.Branch("Y", TEMPLATE.m2_track_x(2), 1.0, 5.0)
    off_track = router.Branch("A", round(TEMPLATE.m2_track_x(3) + 0.06, 3), 1.0, 5.0)
    for branches in ((on_track, off_track), (off_track, on_track)):
        assert not gate.landable(branches, PORTS, r)


def test_one_landable_branch_serves_its_port(r):
    clean = router.Branch("Y", TEMPLATE.m2_track_x(2), 1.0, 5.0)
    near = router.Branch("Y", round(TEMPLATE.m2_track_x(3) + 0.06, 3), 1.0, 5.0)
    nearer = router.Branch("Y", round(TEMPLATE.m2_track_x(4) + 0.1, 3), 1.0, 5.0)
    for branches in ((clean, near), (near, clean)):
        assert gate.landable(branches, PORTS, r)
    for branches in ((near, nearer), (nearer, near)):
        assert not gate.landable(branches, PORTS, r)


# refused schematics


def test_unknown_device_refused(capsys, tmp_path, schematics):
    replace_line(schematics, INVERTER, INPUT_NMOS, INPUT_NMOS.replace("sg13_lv_nmos", "sg13_lv_nmos_x"))
    assert "unknown device sg13_lv_nmos_x" in refused(capsys, tmp_path, schematics, INVERTER)


@pytest.mark.parametrize("old, new, message", [
    ("l=0.13u", "l=0.125u", "l = 0.125 um is below Gat.a1 (0.13 um)"),
    ("w=0.8u", "w=0.295u", "finger width 0.295 um cannot hold a contact"),
    ("w=0.8u", "w=1.44u", "finger width 1.44 um is taller than the band allows (1.435 um)"),
], ids=["gate one grid step short", "finger one grid step narrow", "finger one grid step tall"])
def test_size_past_a_limit_refused(capsys, tmp_path, schematics, old, new, message):
    replace_line(schematics, INVERTER, INPUT_NMOS, INPUT_NMOS.replace(old, new))
    assert message in refused(capsys, tmp_path, schematics, INVERTER)


@pytest.mark.parametrize("old, new", [("l=0.13u", "l=0.13u"), ("w=0.8u", "w=0.3u"), ("w=0.8u", "w=1.435u")],
                         ids=["gate at Gat.a1", "finger at a contact", "finger at the band"])
def test_size_at_a_limit_builds(tmp_path, schematics, old, new):
    replace_line(schematics, INVERTER, INPUT_NMOS, INPUT_NMOS.replace(old, new))
    assert build.main(["--cells", str(schematics), "--out", str(tmp_path / "gds"), INVERTER]) == 0


def test_net_the_router_cannot_place_refused(capsys, tmp_path, schematics):
    replace_line(schematics, INVERTER, INPUT_NMOS, INPUT_NMOS.replace(" A VSS", " B VSS"))
    error = refused(capsys, tmp_path, schematics, INVERTER)
    assert "wevolt_inv_1: the channel cannot route its nets: net B has a single pin and is not a port" in error


@pytest.mark.parametrize("ports, pins", [
    ("A Y VDD VSS B", "A:I Y:O VDD:B VSS:B B:I"), ("A VDD VSS", "A:I VDD:B VSS:B"), ("A Z VDD VSS", "A:I Z:O VDD:B VSS:B"),
    ("A Y VDD VSS", "A:I Y:I VDD:B VSS:B"), ("Y A VDD VSS", "Y:O A:I VDD:B VSS:B"),
], ids=["extra port", "missing port", "renamed port", "output made an input", "ports reordered"])
def test_ports_of_another_cell_refused(capsys, tmp_path, schematics, ports, pins):
    replace_line(schematics, INVERTER, ".SUBCKT wevolt_inv_1 A Y VDD VSS", f".SUBCKT wevolt_inv_1 {ports}")
    replace_line(schematics, INVERTER, "*.PININFO A:I Y:O VDD:B VSS:B", f"*.PININFO {pins}")
    expected = "which are not the cell's (('A', 'input'), ('Y', 'output'), ('VDD', 'inout'), ('VSS', 'inout'))"
    assert expected in refused(capsys, tmp_path, schematics, INVERTER)


def test_device_the_floorplan_does_not_place_refused(capsys, tmp_path, schematics):
    replace_line(schematics, INVERTER, ".ENDS", "MN1 Y A VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1\n.ENDS")
    assert "the floorplan places ['MN0', 'MP0'] but the schematic has" in refused(capsys, tmp_path, schematics,
                                                                                  INVERTER)


def test_thin_input_in_the_down_shifter_refused(capsys, tmp_path, schematics):
    old = "MN0 A_N A VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1"
    replace_line(schematics, DOWN, old, old.replace("sg13_hv_nmos", "sg13_lv_nmos").replace("0.45u", "0.13u"))
    assert "MN0 is a sg13_lv_nmos, but its slot takes sg13_hv_nmos" in refused(capsys, tmp_path, schematics, DOWN)


def test_cell_without_record_refused(tmp_path):
    path = tmp_path / "wevolt_nand2_1.cdl"
    path.write_text(".SUBCKT wevolt_nand2_1 A B Y VDD VSS\n.ENDS\n")
    with pytest.raises(CellError, match="wevolt_nand2_1: no generator for this cell"):
        build.draw("wevolt_nand2_1", tmp_path)


def test_row_extent_counts_the_right_inset(r):
    schematic = read(CELLS / f"{INVERTER}.cdl")
    device = schematic.device("MN0")
    extent = gate.row_extent(schematic, gate.INVERTER.nmos, r, 0)
    assert extent == pytest.approx(2 * TEMPLATE.nmos_inset + mos_length(device, r), abs=1e-9)
