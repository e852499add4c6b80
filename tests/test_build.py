import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from wevolt import build
from wevolt.library import CELLS as SPECS
from wevolt.rules import kit_rules

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
UP, TAP, FILL = "wevolt_upshift_1", "wevolt_tap", "wevolt_fill_1"
DRAWN = tuple(SPECS)
UNDRAWN = "wevolt_nand2_1"
METALS = ("Metal1", "Metal2", "Metal3")
LOAD = "MP1 X XB VDDH VDDH sg13_hv_pmos w=0.8u l=0.40u ng=1"


@pytest.fixture(scope="module")
def r():
    return kit_rules()


@pytest.fixture(scope="module")
def built(library_gds):
    return library_gds


@pytest.fixture
def schematics(tmp_path):
    folder = tmp_path / "cells"
    shutil.copytree(CELLS, folder)
    return folder


def replace_line(folder, old, new):
    path = folder / f"{UP}.cdl"
    text = path.read_text()
    assert text.count(old + "\n") == 1
    path.write_text(text.replace(old + "\n", new + "\n" if new else ""))


def run(capsys, folder, out, *names):
    code = build.main(["--cells", str(folder), "--out", str(out), *names])
    return code, capsys.readouterr().err


def top_cell(path):
    cells = gdstk.read_gds(str(path)).top_level()
    assert len(cells) == 1
    return cells[0]


def polygons(cell, r, name):
    layer, datatype = r.layer(name)
    return cell.get_polygons(layer=layer, datatype=datatype)


# refused builds


@pytest.mark.parametrize("names", [(TAP, UNDRAWN), (UNDRAWN, TAP), ("wevolt_inv_1", "wevolt_nosuch_1")],
                         ids=["good first", "good last", "made-up name"])
def test_cell_without_generator_leaves_no_output(capsys, tmp_path, names):
    out = tmp_path / "gds"
    out.mkdir()
    code, err = run(capsys, CELLS, out, *names)
    assert code != 0
    assert "no generator for this cell" in err
    assert list(out.iterdir()) == []


def test_command_line_exit_status(tmp_path):
    out = tmp_path / "gds"
    result = subprocess.run([sys.executable, "-m", "wevolt.build", "--cells", str(CELLS), "--out", str(out),
                             TAP, UNDRAWN], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert f"{UNDRAWN}: no generator for this cell" in result.stderr
    assert not out.exists()


@pytest.mark.parametrize("old, new, message", [
    ("MN2 X A VSS VSS sg13_hv_nmos w=5.5u l=0.45u ng=5", "MN2 X A VSS VSS", "a MOS needs drain, gate"),
    ("MN2 X A VSS VSS sg13_hv_nmos w=5.5u l=0.45u ng=5", "MN2 X A VSS VSS sg13_hv_nmos w=5.5q l=0.45u ng=5",
     "cannot read the size"),
    ("MN2 X A VSS VSS sg13_hv_nmos w=5.5u l=0.45u ng=5", "MN2 X A VSS VSS sg13_hv_nmos w=5.5u l=0.45u ng=five",
     "ng must be"),
    (".ENDS", "", "has no .ENDS"),
], ids=["truncated device", "size suffix", "finger count", "no ends"])
def test_garbled_schematic_refused(capsys, tmp_path, schematics, old, new, message):
    replace_line(schematics, old, new)
    out = tmp_path / "gds"
    out.mkdir()
    code, err = run(capsys, schematics, out, TAP, UP)
    assert code != 0
    assert message in err
    assert list(out.iterdir()) == []


def test_schematic_of_another_cell_refused(capsys, tmp_path, schematics):
    (schematics / f"{TAP}.cdl").write_text((CELLS / f"{FILL}.cdl").read_text())
    out = tmp_path / "gds"
    out.mkdir()
    code, err = run(capsys, schematics, out, TAP)
    assert code != 0
    assert FILL in err
    assert list(out.iterdir()) == []


def test_missing_schematic_refused(capsys, tmp_path, schematics):
    (schematics / f"{UP}.cdl").unlink()
    out = tmp_path / "gds"
    code, err = run(capsys, schematics, out, TAP, UP)
    assert code != 0
    assert "cannot read the schematic" in err
    assert not out.exists()


def test_unknown_device_model_refused(capsys, tmp_path, schematics):
    replace_line(schematics, "MN3 Y X VSS VSS sg13_hv_nmos w=1.1u l=0.45u ng=1",
                 "MN3 Y X VSS VSS sg13_hv_nmos_x w=1.1u l=0.45u ng=1")
    out = tmp_path / "gds"
    out.mkdir()
    code, err = run(capsys, schematics, out, TAP, UP)
    assert code != 0
    assert "unknown device sg13_hv_nmos_x" in err
    assert list(out.iterdir()) == []


def test_hv_pmos_gate_at_gat_a4_builds(capsys, tmp_path, schematics, r):
    replace_line(schematics, LOAD, LOAD.replace("l=0.40u", f"l={r('Gat.a4')}u"))
    code, _ = run(capsys, schematics, tmp_path / "gds", TAP, UP)
    assert code == 0
    assert (tmp_path / "gds" / f"{UP}.gds").exists()


@pytest.mark.parametrize("steps", [1, 20], ids=["one grid step short", "l=0.3u"])
def test_hv_pmos_gate_below_gat_a4_refused(capsys, tmp_path, schematics, r, steps):
    length = round(r("Gat.a4") - steps * r.grid, 3)
    replace_line(schematics, LOAD, LOAD.replace("l=0.40u", f"l={length}u"))
    out = tmp_path / "gds"
    out.mkdir()
    code, err = run(capsys, schematics, out, TAP, UP)
    assert code != 0
    assert f"MP1: l = {length} um is below Gat.a4 ({r('Gat.a4')} um)" in err
    assert list(out.iterdir()) == []


# good build


def labels(cell, r):
    """The text and metal of each port label of the top cell."""
    found = []
    for metal in METALS:
        layer, texttype = r.layer(f"{metal}.text")
        found += [(label.text, metal) for label in cell.get_labels(depth=0, layer=layer, texttype=texttype)]
    return sorted(found)


def test_undrawn_name_is_no_drawn_cell():
    assert UNDRAWN not in SPECS


def test_good_build_writes_each_cell(built):
    assert sorted(path.name for path in built.iterdir()) == sorted(f"{name}.gds" for name in DRAWN)
    for name in DRAWN:
        assert top_cell(built / f"{name}.gds").name == name


@pytest.mark.parametrize("name", DRAWN)
def test_port_labels_on_metal_in_the_top_cell(built, r, name):
    cell = top_cell(built / f"{name}.gds")
    for metal in METALS:
        drawn = polygons(cell, r, f"{metal}.drawing")
        pins = polygons(cell, r, f"{metal}.pin")
        layer, texttype = r.layer(f"{metal}.text")
        for label in cell.get_labels(depth=0, layer=layer, texttype=texttype):
            assert gdstk.inside([label.origin], drawn)[0], (label.text, metal)
            assert gdstk.inside([label.origin], pins)[0], (label.text, metal)
    assert [text for text, _ in labels(cell, r)] == sorted(SPECS[name].port_order)


@pytest.mark.parametrize("name", DRAWN)
def test_port_metals(built, r, name):
    spec = SPECS[name]
    expected = [(port.name, "Metal1") for port in spec.signals]
    expected += [(supply, "Metal3" if supply == "VDDH" else "Metal1") for supply in spec.supplies]
    assert labels(top_cell(built / f"{name}.gds"), r) == sorted(expected)
