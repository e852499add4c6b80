import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from wevolt.measure.reference import CELL, SCHEMATIC, ReferenceCellError, Transistor, extract_levelup, role_nets

ROOT = Path(__file__).resolve().parents[1]

# the kit's CDL devices with sub! tied to vss, as model, drain and source, gate, bulk, W and L
WANTED = sorted([
    ("sg13_lv_nmos", ("net2", "vss"), "i", "vss", 2.75, 0.13),
    ("sg13_lv_pmos", ("net2", "vdd"), "i", "vdd", 4.75, 0.13),
    ("sg13_hv_nmos", ("o", "vss"), "net4", "vss", 1.9, 0.45),
    ("sg13_hv_nmos", ("net4", "vss"), "i", "vss", 1.9, 0.45),
    ("sg13_hv_nmos", ("net3", "vss"), "net2", "vss", 1.9, 0.45),
    ("sg13_hv_pmos", ("iovdd", "o"), "net4", "iovdd", 3.9, 0.45),
    ("sg13_hv_pmos", ("iovdd", "net3"), "net4", "iovdd", 0.3, 0.45),
    ("sg13_hv_pmos", ("iovdd", "net4"), "net3", "iovdd", 0.3, 0.45),
])


def value(word):
    return float(word.split("=")[1].removesuffix("u"))


@pytest.fixture(scope="module")
def lines(tmp_path_factory):
    path = extract_levelup(tmp_path_factory.mktemp("reference"))
    assert path.name == f"{CELL}.spice"
    return path.read_text().splitlines()


def test_the_header_names_the_schematic_ports(lines):
    assert f".subckt {CELL} i iovdd o vdd vss" in lines
    assert lines[-1] == f".ends {CELL}"


def test_eight_transistors_on_the_schematic_nets(lines):
    devices = [line.split() for line in lines if line.startswith("X")]
    assert all(words[-1] == "pre_layout=0" for words in devices)
    found = sorted((words[5], tuple(sorted((words[1], words[3]))), words[2], words[4],
                    *(value(word) for word in words if word.startswith(("w=", "l=")))) for words in devices)
    assert found == WANTED


def test_inner_nets_carry_wiring_capacitance(lines):
    capacitors = [line.split() for line in lines if line.startswith("Cw")]
    nets = {net for words in capacitors for net in words[1:3]}
    assert {"net2", "net3", "net4"} <= nets
    assert all(float(words[3]) > 0 for words in capacitors)
    assert sum(float(words[3]) for words in capacitors if "net4" in words[1:3]) > 1e-15


def test_missing_layout_refused_and_old_output_removed(tmp_path):
    (tmp_path / f"{CELL}.spice").write_text("old\n")
    with pytest.raises(ReferenceCellError, match="is missing"):
        extract_levelup(tmp_path, layout=tmp_path / "absent.gds")
    assert not (tmp_path / f"{CELL}.spice").exists()


def test_layout_without_the_cell_refused(tmp_path):
    layout = db.Layout()
    layout.create_cell("other").shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(tmp_path / "other.gds"))
    with pytest.raises(ReferenceCellError, match=f"no cell {CELL}"):
        extract_levelup(tmp_path, layout=tmp_path / "other.gds")
    assert not (tmp_path / f"{CELL}.spice").exists()


def test_garbled_layout_refused(tmp_path):
    (tmp_path / "garbled.gds").write_text("not a layout\n")
    with pytest.raises(ReferenceCellError, match="not a readable GDS"):
        extract_levelup(tmp_path, layout=tmp_path / "garbled.gds")
    assert not (tmp_path / f"{CELL}.spice").exists()


def test_schematic_of_other_sizes_refused(tmp_path):
    text = (Path(os.environ["PDK_ROOT"]) / SCHEMATIC).read_text()
    at = text.index("MP3 o net4 iovdd iovdd sg13_hv_pmos m=1 w=3.9u", text.index(f".SUBCKT {CELL} "))
    (tmp_path / "changed.cdl").write_text(text[:at] + text[at:].replace("w=3.9u", "w=4u", 1))
    with pytest.raises(ReferenceCellError, match=r"only the schematic has sg13_hv_pmos W=4 L=0.45"):
        extract_levelup(tmp_path, schematic=tmp_path / "changed.cdl")
    assert not (tmp_path / f"{CELL}.spice").exists()


def test_magic_error_refused(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "magic").write_text("#!/bin/sh\necho 'Error: no technology'\necho 'SCRIPT FINISHED'\n")
    (tools / "magic").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(ReferenceCellError, match="Magic did not extract .*: Error: no technology"):
        extract_levelup(tmp_path)
    assert not (tmp_path / f"{CELL}.spice").exists()


def test_output_pair_on_two_gate_nets_refused():
    transistors = [Transistor("sg13_lv_nmos", "a", "i", "vss", "vss", 1, 0.13),
                   Transistor("sg13_lv_pmos", "a", "i", "vdd", "vdd", 1, 0.13),
                   Transistor("sg13_hv_nmos", "o", "b", "vss", "vss", 1, 0.45),
                   Transistor("sg13_hv_pmos", "o", "c", "iovdd", "iovdd", 1, 0.45)]
    with pytest.raises(ReferenceCellError, match=r"net4, .* is not one net .*\(found b, c\)"):
        role_nets(transistors)


def test_command_line_prints_the_path(tmp_path):
    done = subprocess.run([sys.executable, "-m", "wevolt.measure.reference", str(tmp_path)], cwd=ROOT,
                          env=os.environ | {"PYTHONPATH": str(ROOT)}, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == str(tmp_path / f"{CELL}.spice")
