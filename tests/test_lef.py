import dataclasses
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import gdstk
import klayout.db as db
import pytest

from wevolt import build
from wevolt.extract import extract_layout, open_layout
from wevolt.lef import LefError, cell_lef, check_antenna_data, library_lef, main, site_lef
from wevolt.library import CELLS, Cell, Port
from wevolt.router import branch_box, bridge_box, dimensions
from wevolt.rules import kit_rules

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = SimpleNamespace(site_name="wevolt_site", site_width=0.48, row_height=9.24)
DRAWN = tuple(CELLS)
WIDTH = 1.44
HEIGHT = 9.24

PROBE = Cell(
    "probe",
    (Port("A", "input", "VDD"), Port("VDD", "inout", "VDD"), Port("VSS", "inout", "VSS")),
    {},
    ("VDD", "VSS"),
    "logic",
)
UPSHIFT = Cell(
    "probe_upshift",
    (Port("A", "input", "VDD"), Port("Y", "output", "VDDH"),
     Port("VDD", "inout", "VDD"), Port("VDDH", "inout", "VDDH"), Port("VSS", "inout", "VSS")),
    {"Y": "A"},
    ("VDD", "VDDH", "VSS"),
    "upshift",
)


def layer(name):
    number, datatype = kit_rules().layer(name)
    return {"layer": number, "datatype": datatype}


def text_layer(name):
    number, texttype = kit_rules().layer(name)
    return {"layer": number, "texttype": texttype}


def port(cell, metal, name, shapes, label_at):
    for corners in shapes:
        cell.add(gdstk.rectangle(*corners, **layer(f"{metal}.drawing")))
        cell.add(gdstk.rectangle(*corners, **layer(f"{metal}.pin")))
    if label_at:
        cell.add(gdstk.Label(name, label_at, **text_layer(f"{metal}.text")))


def gate_under_a(cell):
    """An LV NMOS whose gate A reaches through a contacted poly pad under its pin: 0.3 um wide, 0.13 um long."""
    cell.add(gdstk.rectangle((0.2, 1.1), (1.2, 1.4), **layer("Activ.drawing")))
    cell.add(gdstk.rectangle((0.4, 1.0), (0.53, 1.82), **layer("GatPoly.drawing")))
    cell.add(gdstk.rectangle((0.33, 1.58), (0.57, 1.82), **layer("GatPoly.drawing")))
    cell.add(gdstk.rectangle((0.37, 1.62), (0.53, 1.78), **layer("Cont.drawing")))


def write(cell, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(path)
    return path


def probe_gds(path, outline=True, a_label=(0.45, 1.7), a_name="A", height=HEIGHT):
    cell = gdstk.Cell("probe")
    if outline:
        cell.add(gdstk.rectangle((0, 0), (WIDTH, height), **layer("prBoundary.boundary")))
    port(cell, "Metal1", "VDD", [((0, HEIGHT - 0.22), (WIDTH, HEIGHT + 0.22))], (WIDTH / 2, HEIGHT))
    port(cell, "Metal1", "VSS", [((0, -0.22), (WIDTH, 0.22))], (WIDTH / 2, 0))
    port(cell, "Metal1", a_name, [((0.3, 1.5), (0.6, 1.9))], a_label)
    gate_under_a(cell)
    cell.add(gdstk.rectangle((0.2, 3), (1.2, 3.2), **layer("Metal2.drawing")))
    return write(cell, path / "probe.gds")


def upshift_gds(path, drain=True):
    cell = gdstk.Cell("probe_upshift")
    cell.add(gdstk.rectangle((0, 0), (WIDTH, HEIGHT), **layer("prBoundary.boundary")))
    port(cell, "Metal1", "VDD", [((0, HEIGHT - 0.22), (WIDTH, HEIGHT + 0.22))], (WIDTH / 2, HEIGHT))
    port(cell, "Metal1", "VSS", [((0, -0.22), (WIDTH, 0.22))], (WIDTH / 2, 0))
    port(cell, "Metal3", "VDDH", [((0, 4.42), (WIDTH, 4.82))], (WIDTH / 2, 4.62))
    port(cell, "Metal1", "A", [((0.3, 1.5), (0.6, 1.9))], (0.45, 1.7))
    gate_under_a(cell)

    # Y is two touching pin shapes with one label; its metal runs on past the pins
    port(cell, "Metal1", "Y", [((0.9, 1.0), (1.1, 3.0)), ((0.9, 2.8), (1.3, 3.0))], (1.0, 1.5))
    if drain:
        cell.add(gdstk.rectangle((0.92, 1.17), (1.08, 1.33), **layer("Cont.drawing")))
    cell.add(gdstk.rectangle((0.9, 3.0), (1.1, 3.5), **layer("Metal1.drawing")))
    cell.add(gdstk.Polygon([(0.2, 5), (0.8, 5), (0.8, 5.6), (0.6, 5.6), (0.6, 5.2), (0.2, 5.2)],
                           **layer("Metal2.drawing")))
    return write(cell, path / "probe_upshift.gds")


def tap_gds(path):
    cell = gdstk.Cell("wevolt_tap")
    cell.add(gdstk.rectangle((0, 0), (0.48, HEIGHT), **layer("prBoundary.boundary")))
    port(cell, "Metal1", "VDD", [((0, HEIGHT - 0.22), (0.48, HEIGHT + 0.22))], (0.24, HEIGHT))
    port(cell, "Metal1", "VSS", [((0, -0.22), (0.48, 0.22))], (0.24, 0))
    return write(cell, path / "wevolt_tap.gds")


def block(text, start, end):
    match = re.search(rf"^{re.escape(start)}\n(.*?)^{re.escape(end)}\n", text, re.S | re.M)
    assert match, f"no {start} block"
    return match.group(1)


def test_site():
    assert site_lef(TEMPLATE) == (
        "SITE wevolt_site\n"
        "  CLASS CORE ;\n"
        "  SYMMETRY Y ;\n"
        "  SIZE 0.48 BY 9.24 ;\n"
        "END wevolt_site\n"
    )


def test_macro_head(tmp_path):
    text = cell_lef(probe_gds(tmp_path), PROBE, TEMPLATE)
    assert text.startswith(
        "MACRO probe\n"
        "  CLASS CORE ;\n"
        "  ORIGIN 0 0 ;\n"
        "  FOREIGN probe 0 0 ;\n"
        "  SIZE 1.44 BY 9.24 ;\n"
        "  SYMMETRY X Y ;\n"
        "  SITE wevolt_site ;\n"
        "  PIN A\n"
    )
    assert text.endswith("END probe\n")


def test_pins(tmp_path):
    text = cell_lef(probe_gds(tmp_path), PROBE, TEMPLATE)
    assert re.findall(r"^  PIN (\S+)$", text, re.M) == ["A", "VDD", "VSS"]
    assert block(text, "  PIN A", "  END A") == (
        "    DIRECTION INPUT ;\n"
        "    USE SIGNAL ;\n"
        "    ANTENNAMODEL OXIDE1 ;\n"
        "      ANTENNAGATEAREA 0.039 LAYER Metal1 ;\n"
        "    PORT\n"
        "      LAYER Metal1 ;\n"
        "        RECT 0.3 1.5 0.6 1.9 ;\n"
        "    END\n"
    )
    assert block(text, "  PIN VDD", "  END VDD") == (
        "    DIRECTION INOUT ;\n"
        "    USE POWER ;\n"
        "    SHAPE ABUTMENT ;\n"
        "    PORT\n"
        "      LAYER Metal1 ;\n"
        "        RECT 0 9.02 1.44 9.46 ;\n"
        "    END\n"
    )
    vss = block(text, "  PIN VSS", "  END VSS")
    assert "USE GROUND ;" in vss and "SHAPE ABUTMENT ;" in vss
    assert "RECT 0 -0.22 1.44 0.22 ;" in vss


def test_internal_wire_in_obstructions(tmp_path):
    text = cell_lef(probe_gds(tmp_path), PROBE, TEMPLATE)
    assert block(text, "  OBS", "  END") == (
        "    LAYER Metal2 ;\n"
        "      RECT 0.2 3 1.2 3.2 ;\n"
    )


def test_supply_metal3_and_obstructions(tmp_path):
    text = cell_lef(upshift_gds(tmp_path), UPSHIFT, TEMPLATE)
    assert re.findall(r"^  PIN (\S+)$", text, re.M) == ["A", "Y", "VDD", "VDDH", "VSS"]
    vddh = block(text, "  PIN VDDH", "  END VDDH")
    assert "USE POWER ;" in vddh and "SHAPE" not in vddh
    assert "      LAYER Metal3 ;\n        RECT 0 4.42 1.44 4.82 ;\n" in vddh
    assert block(text, "  PIN Y", "  END Y") == (
        "    DIRECTION OUTPUT ;\n"
        "    USE SIGNAL ;\n"
        "    ANTENNADIFFAREA 0.201 LAYER Metal1 ;\n"
        "    PORT\n"
        "      LAYER Metal1 ;\n"
        "        RECT 0.9 1 1.1 2.8 ;\n"
        "        RECT 0.9 2.8 1.3 3 ;\n"
        "        RECT 0.9 3 1.1 3.5 ;\n"
        "    END\n"
    )
    assert block(text, "  OBS", "  END") == (
        "    LAYER Metal2 ;\n"
        "      RECT 0.2 5 0.8 5.2 ;\n"
        "      RECT 0.6 5.2 0.8 5.6 ;\n"
    )


def test_library(tmp_path):
    text = library_lef({"wevolt_tap": tap_gds(tmp_path)}, TEMPLATE)

    lines = text.splitlines()
    assert lines[0].startswith("# generated by wevolt.lef")
    assert lines[1:4] == ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;']
    assert "UNITS\n  DATABASE MICRONS 1000 ;\nEND UNITS\n" in text
    assert text.index("SITE wevolt_site") < text.index("MACRO wevolt_tap") < text.index("END LIBRARY")
    assert text.endswith("END wevolt_tap\n\nEND LIBRARY\n")
    assert "OBS" not in text


def test_main_writes_library(tmp_path, monkeypatch):
    monkeypatch.setitem(sys.modules, "wevolt.template", SimpleNamespace(TEMPLATE=TEMPLATE))
    tap_gds(tmp_path)
    main(["--gds", str(tmp_path), "--out", str(tmp_path / "lef"), "wevolt_tap"])
    assert (tmp_path / "lef" / "wevolt.lef").read_text() == library_lef({"wevolt_tap": tmp_path / "wevolt_tap.gds"}, TEMPLATE)


def test_main_fails_on_missing_gds(tmp_path, monkeypatch):
    monkeypatch.setitem(sys.modules, "wevolt.template", SimpleNamespace(TEMPLATE=TEMPLATE))
    with pytest.raises(SystemExit, match="cannot read the GDS file"):
        main(["--gds", str(tmp_path), "--out", str(tmp_path / "lef"), "wevolt_tap"])
    assert not (tmp_path / "lef").exists()


def test_library_refuses_unknown_cell(tmp_path):
    with pytest.raises(LefError, match="nocell"):
        library_lef({"nocell": probe_gds(tmp_path)}, TEMPLATE)


def test_same_output_twice(tmp_path):
    first = cell_lef(upshift_gds(tmp_path), UPSHIFT, TEMPLATE)
    second = cell_lef(upshift_gds(tmp_path), UPSHIFT, TEMPLATE)
    assert first == second


def test_missing_outline(tmp_path):
    with pytest.raises(LefError, match="0 outlines"):
        cell_lef(probe_gds(tmp_path, outline=False), PROBE, TEMPLATE)


def test_outline_off_row_height(tmp_path):
    with pytest.raises(LefError, match="not the row height 9.24"):
        cell_lef(probe_gds(tmp_path, height=3.78), PROBE, TEMPLATE)


def test_missing_label(tmp_path):
    with pytest.raises(LefError, match="port A of probe has no label"):
        cell_lef(probe_gds(tmp_path, a_label=None), PROBE, TEMPLATE)


def test_unknown_label(tmp_path):
    with pytest.raises(LefError, match="label B on Metal1 .* is not a port of probe"):
        cell_lef(probe_gds(tmp_path, a_name="B"), PROBE, TEMPLATE)


def test_label_off_pin_shapes(tmp_path):
    with pytest.raises(LefError, match=r"label A of probe at \(1.2, 5\) .* not on a Metal1 pin shape"):
        cell_lef(probe_gds(tmp_path, a_label=(1.2, 5)), PROBE, TEMPLATE)


def test_pin_shape_without_label(tmp_path):
    path = probe_gds(tmp_path)
    library = gdstk.read_gds(path)
    library.cells[0].add(gdstk.rectangle((1.0, 6), (1.2, 6.5), **layer("Metal1.pin")))
    library.cells[0].add(gdstk.rectangle((1.0, 6), (1.2, 6.5), **layer("Metal1.drawing")))
    library.write_gds(path)
    with pytest.raises(LefError, match=r"pin shape of probe at \(1, 6\) .* has no label"):
        cell_lef(path, PROBE, TEMPLATE)


def test_pin_shape_without_metal(tmp_path):
    path = probe_gds(tmp_path)
    library = gdstk.read_gds(path)
    library.cells[0].add(gdstk.rectangle((0.6, 1.5), (0.8, 1.9), **layer("Metal1.pin")))
    library.write_gds(path)
    with pytest.raises(LefError, match="not on drawn Metal1"):
        cell_lef(path, PROBE, TEMPLATE)


def test_two_labels_on_one_pin(tmp_path):
    path = probe_gds(tmp_path)
    library = gdstk.read_gds(path)
    library.cells[0].add(gdstk.Label("VSS", (0.45, 1.6), **text_layer("Metal1.text")))
    library.write_gds(path)
    with pytest.raises(LefError, match="pin shapes of A and VSS .* touch"):
        cell_lef(path, PROBE, TEMPLATE)


def test_missing_gds_file(tmp_path):
    with pytest.raises(LefError, match="cannot read the GDS file"):
        cell_lef(tmp_path / "probe.gds", PROBE, TEMPLATE)


def test_garbled_gds_file(tmp_path):
    path = tmp_path / "probe.gds"
    path.write_bytes(b"not a GDS stream\n" * 8)
    with pytest.raises(LefError, match="cannot read the GDS file"):
        cell_lef(path, PROBE, TEMPLATE)


def test_gds_without_the_cell(tmp_path):
    path = probe_gds(tmp_path)
    with pytest.raises(LefError, match="has no cell wevolt_tap"):
        cell_lef(path, dataclasses.replace(PROBE, name="wevolt_tap"), TEMPLATE)



def test_label_on_metal_without_pins(tmp_path):
    path = probe_gds(tmp_path)
    library = gdstk.read_gds(path)
    library.cells[0].add(gdstk.Label("A", (0.7, 3.1), **text_layer("Metal2.text")))
    library.write_gds(path)
    with pytest.raises(LefError, match="not on a Metal2 pin shape"):
        cell_lef(path, PROBE, TEMPLATE)


# pins hold their whole net


def via_probe_gds(path, short=False):
    """The probe with A's pin joined by Via1 to a Metal2 strap and on to a second Metal1 pad."""
    cell = gdstk.Cell("probe")
    cell.add(gdstk.rectangle((0, 0), (WIDTH, HEIGHT), **layer("prBoundary.boundary")))
    port(cell, "Metal1", "VDD", [((0, HEIGHT - 0.22), (WIDTH, HEIGHT + 0.22))], (WIDTH / 2, HEIGHT))
    port(cell, "Metal1", "VSS", [((0, -0.22), (WIDTH, 0.22))], (WIDTH / 2, 0))
    port(cell, "Metal1", "A", [((0.3, 1.5), (0.6, 1.9))], (0.45, 1.7))
    gate_under_a(cell)
    for y in (1.7, 4.0):
        cell.add(gdstk.rectangle((0.355, y - 0.095), (0.545, y + 0.095), **layer("Via1.drawing")))
    cell.add(gdstk.rectangle((0.35, 1.4), (0.55, 4.3), **layer("Metal2.drawing")))
    cell.add(gdstk.rectangle((0.3, 3.8), (0.6, 4.2), **layer("Metal1.drawing")))
    if short:
        cell.add(gdstk.rectangle((0.3, 0.2), (0.6, 1.5), **layer("Metal1.drawing")))
    cell.add(gdstk.rectangle((0.9, 6.0), (1.2, 6.5), **layer("Metal1.drawing")))
    return write(cell, path / "probe.gds")


def test_pin_holds_the_metal2_and_metal1_of_its_net(tmp_path):
    text = cell_lef(via_probe_gds(tmp_path), PROBE, TEMPLATE)
    assert block(text, "  PIN A", "  END A") == (
        "    DIRECTION INPUT ;\n"
        "    USE SIGNAL ;\n"
        "    ANTENNAMODEL OXIDE1 ;\n"
        "      ANTENNAGATEAREA 0.039 LAYER Metal1 ;\n"
        "      ANTENNAGATEAREA 0.039 LAYER Metal2 ;\n"
        "    PORT\n"
        "      LAYER Metal1 ;\n"
        "        RECT 0.3 1.5 0.6 1.9 ;\n"
        "        RECT 0.3 3.8 0.6 4.2 ;\n"
        "      LAYER Metal2 ;\n"
        "        RECT 0.35 1.4 0.55 4.3 ;\n"
        "    END\n"
    )
    assert block(text, "  OBS", "  END") == (
        "    LAYER Metal1 ;\n"
        "      RECT 0.9 6 1.2 6.5 ;\n"
    )


def test_port_labelled_on_two_pieces_refused(tmp_path):
    path = via_probe_gds(tmp_path)
    library = gdstk.read_gds(path)
    for name in ("Metal1.drawing", "Metal1.pin"):
        library.cells[0].add(gdstk.rectangle((0.9, 7.0), (1.2, 7.5), **layer(name)))
    library.cells[0].add(gdstk.Label("VDD", (1.0, 7.2), **text_layer("Metal1.text")))
    library.write_gds(path)
    with pytest.raises(LefError, match="port VDD of probe is labelled on 2 pieces of metal that the cell does not join"):
        cell_lef(path, PROBE, TEMPLATE)


def test_metal_joined_only_below_metal1_stays_out_of_the_pin(tmp_path):
    path = via_probe_gds(tmp_path)
    library = gdstk.read_gds(path)
    cell = library.cells[0]
    cell.add(gdstk.rectangle((0.3, 2.2), (0.6, 2.6), **layer("Metal1.drawing")))
    for y in (1.7, 2.4):
        cell.add(gdstk.rectangle((0.37, y - 0.08), (0.53, y + 0.08), **layer("Cont.drawing")))
    cell.add(gdstk.rectangle((0.25, 1.55), (0.65, 2.55), **layer("GatPoly.drawing")))
    library.write_gds(path)
    text = cell_lef(path, PROBE, TEMPLATE)
    assert "RECT 0.3 2.2 0.6 2.6 ;" in block(text, "  OBS", "  END")
    assert "RECT 0.3 2.2 0.6 2.6 ;" not in block(text, "  PIN A", "  END A")


def test_ports_joined_in_metal_refused(tmp_path):
    with pytest.raises(LefError, match="ports A and VSS of probe are one net"):
        cell_lef(via_probe_gds(tmp_path, short=True), PROBE, TEMPLATE)


def rects(text, layer_name):
    """The rectangles of each PIN and of OBS on one layer, from the text of one macro."""
    found = {}
    owner = None
    current = None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            owner = words[1]
        elif words[:1] == ["OBS"]:
            owner = "OBS"
        elif words[:1] == ["LAYER"]:
            current = words[1]
        elif words[:1] == ["RECT"] and current == layer_name:
            found.setdefault(owner, []).append(tuple(float(value) for value in words[1:5]))
    return found


@pytest.fixture(scope="module")
def drawn_lef(library_gds):
    return library_lef({name: library_gds / f"{name}.gds" for name in DRAWN}, TEMPLATE)


@pytest.mark.parametrize("name", DRAWN)
@pytest.mark.parametrize("layer_name", ["Metal1", "Metal2", "Metal3"])
def test_no_obstruction_covers_a_pin_of_a_drawn_cell(drawn_lef, name, layer_name):
    macro = block(drawn_lef, f"MACRO {name}", f"END {name}")
    found = rects(macro, layer_name)
    for pin, boxes in found.items():
        if pin == "OBS":
            continue
        for first in boxes:
            for second in found.get("OBS", []):
                overlap = min(first[2], second[2]) - max(first[0], second[0]), \
                    min(first[3], second[3]) - max(first[1], second[1])
                assert not (overlap[0] > 0 and overlap[1] > 0), (pin, first, second)


def test_up_shifter_pins_hold_their_metal2_branches(drawn_lef, canvases):
    macro = block(drawn_lef, "MACRO wevolt_upshift_1", "END wevolt_upshift_1")
    found = rects(macro, "Metal2")
    canvas = canvases["wevolt_upshift_1"]
    size = dimensions(kit_rules())
    for net in ("A", "Y"):
        drawn = [branch_box(branch, size) for branch in canvas.routing.branches if branch.net == net]
        drawn += [bridge_box(bridge, size) for bridge in canvas.routing.bridges if bridge.net == net]
        pin = gdstk.boolean([gdstk.rectangle(box[:2], box[2:]) for box in found[net]], [], "or")
        routed = gdstk.boolean([gdstk.rectangle(box[:2], box[2:]) for box in drawn], [], "or")
        assert len(drawn) >= 2, net
        assert not gdstk.boolean(pin, routed, "xor", precision=1e-4), net


# antenna data


def test_input_reaching_no_gate_refused(tmp_path):
    path = probe_gds(tmp_path)
    library = gdstk.read_gds(path)
    cell = library.cells[0]
    cell.remove(*[polygon for polygon in cell.polygons
                  if (polygon.layer, polygon.datatype) == tuple(layer("Cont.drawing").values())])
    library.write_gds(path)
    with pytest.raises(LefError, match="the input A of probe reaches no transistor gate"):
        cell_lef(path, PROBE, TEMPLATE)


def test_output_reaching_no_diffusion_refused(tmp_path):
    with pytest.raises(LefError, match="the output Y of probe_upshift reaches no source or drain diffusion"):
        cell_lef(upshift_gds(tmp_path, drain=False), UPSHIFT, TEMPLATE)


def test_antenna_data_on_each_layer_of_the_pin(tmp_path):
    text = cell_lef(via_probe_gds(tmp_path), PROBE, TEMPLATE)
    head = block(text, "  PIN A", "  END A").partition("PORT")[0]
    assert re.findall(r"ANTENNAGATEAREA (\S+) LAYER (\S+) ;", head) == [("0.039", "Metal1"), ("0.039", "Metal2")]


def antenna_figures(text, cell, pin):
    head = block(block(text, f"MACRO {cell}", f"END {cell}"), f"  PIN {pin}", f"  END {pin}").partition("PORT")[0]
    gate = {float(value) for value in re.findall(r"ANTENNAGATEAREA (\S+) LAYER", head)}
    diffusion = {float(value) for value in re.findall(r"ANTENNADIFFAREA (\S+) LAYER", head)}
    return gate, diffusion


# The gate areas are written out from the schematics' w and l, and each source or drain region from the
# rules: an end region is Cnt.c + Cnt.a + Cnt.f = 0.34 um long, one between two gates Cnt.a + 2 Cnt.f = 0.38 um.
HAND = {
    ("wevolt_inv_1", "A"): ("gate", (0.8 + 1.3) * 0.13),
    ("wevolt_inv_1", "Y"): ("diffusion", (0.8 + 1.3) * 0.34),
    ("wevolt_upshift_1", "A"): ("gate", (1.0 + 2.0) * 0.13 + 5.5 * 0.45),
    ("wevolt_upshift_1", "Y"): ("diffusion", 1.1 * 0.34 + 1.94 / 2 * 0.38),
    ("wevolt_clamp_1", "A"): ("gate", 1.0 * 0.45 + 0.95 * 0.40),
    ("wevolt_clamp_1", "ISO"): ("gate", 0.6 * 0.45 + 0.95 * 0.40 + 1.0 * 0.45 + 1.9 * 0.40),
    ("wevolt_clamp_1", "Y"): ("diffusion", (1.0 + 1.0) * 0.34 + 1.9 / 2 * 0.38),
}


@pytest.mark.parametrize("cell, pin", sorted(HAND))
def test_antenna_area_against_the_hand_calculation(drawn_lef, cell, pin):
    kind, area = HAND[cell, pin]
    gate, diffusion = antenna_figures(drawn_lef, cell, pin)
    written = gate if kind == "gate" else diffusion
    assert len(written) == 1, written
    assert written.pop() == pytest.approx(area, abs=5e-5)
    assert not (diffusion if kind == "gate" else gate)


def test_hand_calculation_rules():
    r = kit_rules()
    assert r("Cnt.c") + r("Cnt.a") + r("Cnt.f") == pytest.approx(0.34)
    assert r("Cnt.a") + 2 * r("Cnt.f") == pytest.approx(0.38)


KIT_LEF = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
KIT_GDS = KIT_LEF.parents[1] / "gds" / "sg13g2_stdcell.gds"


@pytest.mark.parametrize("name", ["sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_buf_1", "sg13g2_nand2_1",
                                  "sg13g2_tiehi", "sg13g2_dfrbp_1"])
def test_extraction_gives_the_kit_lef_areas_of_kit_cells(name):
    lef = KIT_LEF.read_text()
    layout = open_layout(KIT_GDS)
    extraction = extract_layout(layout, name)
    macro = block(lef, f"MACRO {name}", f"END {name}")
    pins = re.findall(r"^  PIN (\S+)\n(.*?)^  END \1\n", macro, re.M | re.S)
    compared = 0
    for pin, body in pins:
        kit = {kind: [float(value) for value in re.findall(rf"ANTENNA{kind}AREA (\S+) LAYER", body)]
               for kind in ("GATE", "DIFF")}
        if not kit["GATE"] and not kit["DIFF"]:
            continue
        net = extraction.net(pin)
        assert extraction.gate_area(net) == pytest.approx(kit["GATE"][0] if kit["GATE"] else 0, abs=5e-5), pin
        assert extraction.diffusion_area(net) == pytest.approx(kit["DIFF"][0] if kit["DIFF"] else 0, abs=5e-5), pin
        compared += 1
    assert compared


def deck_areas(path, name):
    """Gate and diffusion area of each labelled net, as the kit's antenna deck derives them: a gate is GatPoly
    over Activ and a diffusion is Activ outside GatPoly, joined through Cont and the metals."""
    rules = kit_rules()
    layout = open_layout(path)
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, layout.cell(name), []))

    def drawn(layer_name):
        index = layout.find_layer(*rules.layer(layer_name))
        return netlist.make_layer(index, layer_name) if index is not None else netlist.make_layer(layer_name)

    names = ("Activ.drawing", "GatPoly.drawing", "Cont.drawing", "Metal1.drawing", "Via1.drawing",
             "Metal2.drawing", "Via2.drawing", "Metal3.drawing")
    activ, poly, contact, *stack = (drawn(layer_name) for layer_name in names)
    gate, field, diffusion = poly & activ, poly - activ, activ - poly
    for label, region in (("gate", gate), ("field", field), ("diffusion", diffusion)):
        netlist.register(region, label)
    for region in (gate, field, diffusion, contact, *stack):
        netlist.connect(region)
    for lower, upper in ((field, gate), (gate, contact), (field, contact), (diffusion, contact),
                         (contact, stack[0]), *zip(stack, stack[1:])):
        netlist.connect(lower, upper)
    for metal in ("Metal1", "Metal2", "Metal3"):
        index = layout.find_layer(*rules.layer(f"{metal}.text"))
        if index is not None:
            netlist.connect(stack[("Metal1", "Metal2", "Metal3").index(metal) * 2],
                            netlist.make_text_layer(index, f"{metal}.text"))
    netlist.extract_netlist()
    circuit = netlist.netlist().circuit_by_name(name)
    square = layout.dbu ** 2
    return {net.name: (netlist.shapes_of_net(net, gate, True).merged().area() * square,
                       netlist.shapes_of_net(net, diffusion, True).merged().area() * square)
            for net in circuit.each_net() if net.name}


@pytest.mark.parametrize("name", [name for name in DRAWN if CELLS[name].signals])
def test_antenna_areas_against_the_deck_derivations(library_gds, drawn_lef, name):
    areas = deck_areas(library_gds / f"{name}.gds", name)
    for port in CELLS[name].signals:
        gate, diffusion = antenna_figures(drawn_lef, name, port.name)
        for written, derived in ((gate, areas[port.name][0]), (diffusion, areas[port.name][1])):
            assert len(written) <= 1, (port.name, written)
            assert (written.pop() if written else 0.0) == pytest.approx(derived, abs=5e-5), port.name


def test_deck_derivations_give_the_kit_figures():
    areas = deck_areas(KIT_GDS, "sg13g2_inv_1")
    assert areas["A"] == (pytest.approx(0.2418, abs=5e-5), 0)
    assert areas["Y"] == (0, pytest.approx(0.6324, abs=5e-5))


def test_committed_lef_has_antenna_data():
    check_antenna_data((ROOT / "lef" / "wevolt.lef").read_text(), CELLS)


def strip_line(text, cell, pattern):
    macro = block(text, f"MACRO {cell}", f"END {cell}")
    changed = re.sub(pattern, "", macro, count=1, flags=re.M)
    assert changed != macro
    return text.replace(macro, changed)


@pytest.mark.parametrize("pattern, message", [
    (r"^      ANTENNAGATEAREA \S+ LAYER Metal2 ;\n", "input A of wevolt_inv_1 .* no ANTENNAGATEAREA on Metal2"),
    (r"^    ANTENNAMODEL OXIDE1 ;\n", "input A of wevolt_inv_1 .* no ANTENNAMODEL OXIDE1"),
    (r"^    ANTENNADIFFAREA \S+ LAYER Metal1 ;\n", "output Y of wevolt_inv_1 .* no ANTENNADIFFAREA on Metal1"),
    (r"^  PIN Y\n(?s:.*?)^  END Y\n", "MACRO wevolt_inv_1 of the LEF holds no PIN Y"),
])
def test_antenna_data_missing_refused(drawn_lef, pattern, message):
    text = strip_line(drawn_lef, "wevolt_inv_1", pattern)
    with pytest.raises(LefError, match=message):
        check_antenna_data(text, CELLS)


@pytest.mark.parametrize("value", ["0,273", "0", "-0.273", "nan", "inf"])
def test_antenna_area_not_a_positive_number_refused(drawn_lef, value):
    text = drawn_lef.replace("ANTENNAGATEAREA 0.273 LAYER Metal1", f"ANTENNAGATEAREA {value} LAYER Metal1")
    with pytest.raises(LefError, match=f"ANTENNAGATEAREA {value} of wevolt_inv_1 A in the LEF is not a positive"):
        check_antenna_data(text, CELLS)


@pytest.mark.parametrize("change, message", [
    (("    ANTENNAMODEL OXIDE1 ;\n", "    ANTENNAMODEL OXIDE2 ;\n"), "models OXIDE2, not OXIDE1 alone"),
    (("    ANTENNAMODEL OXIDE1 ;\n", "    ANTENNAMODEL OXIDE1 ;\n    ANTENNAMODEL OXIDE1 ;\n"),
     "models OXIDE1 OXIDE1, not OXIDE1 alone"),
    (("    USE SIGNAL ;\n    ANTENNAMODEL OXIDE1 ;\n      ANTENNAGATEAREA 0.273 LAYER Metal1 ;\n",
      "    USE SIGNAL ;\n      ANTENNAGATEAREA 0.273 LAYER Metal1 ;\n    ANTENNAMODEL OXIDE1 ;\n"),
     "gate areas of wevolt_inv_1 A in the LEF come before any ANTENNAMODEL"),
])
def test_antenna_model_out_of_place_refused(drawn_lef, change, message):
    macro = block(drawn_lef, "MACRO wevolt_inv_1", "END wevolt_inv_1")
    assert change[0] in macro
    text = drawn_lef.replace(macro, macro.replace(change[0], change[1], 1))
    with pytest.raises(LefError, match=message):
        check_antenna_data(text, CELLS)


def test_main_refuses_its_own_lef_without_antenna_data(library_gds, tmp_path, monkeypatch):
    monkeypatch.setattr("wevolt.lef.antenna_lines", lambda areas, layers: [])
    with pytest.raises(SystemExit, match="the input A of wevolt_inv_1 in the LEF has no ANTENNAMODEL OXIDE1"):
        main(["--gds", str(library_gds), "--out", str(tmp_path / "lef"), "wevolt_inv_1"])
    assert not (tmp_path / "lef").exists()


def test_antenna_data_of_a_missing_macro_refused(drawn_lef):
    text = re.sub(r"^MACRO wevolt_clamp_1\n.*?^END wevolt_clamp_1\n", "", drawn_lef, flags=re.M | re.S)
    with pytest.raises(LefError, match="no MACRO wevolt_clamp_1"):
        check_antenna_data(text, CELLS)


# OpenROAD reading the views

OPENROAD_READ = """
import sys
from openroad import Tech
tech = Tech()
tech.readLef(sys.argv[1])
tech.readLef(sys.argv[2])
for library in tech.getDB().getLibs():
    for master in library.getMasters():
        for terminal in master.getMTerms():
            gate = terminal.getDefaultAntennaModel().getGateArea() if terminal.hasDefaultAntennaModel() else []
            for kind, areas in (("gate", gate), ("diffusion", terminal.getDiffArea())):
                for area, metal in areas:
                    print("AREA", master.getName(), terminal.getName(), kind, metal.getName(), area)
"""


def openroad_read(tmp_path, lef_text):
    openroad = shutil.which("openroad")
    assert openroad, "openroad is not on PATH"
    script, lef = tmp_path / "read.py", tmp_path / "wevolt.lef"
    script.write_text(OPENROAD_READ)
    lef.write_text(lef_text)
    technology = KIT_LEF.parent / "sg13g2_tech.lef"
    result = subprocess.run([openroad, "-python", "-no_init", "-no_splash", "-exit", str(script), str(technology),
                             str(lef)], capture_output=True, text=True, timeout=300, cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout + result.stderr


def test_openroad_reads_the_lef_after_the_technology_lef_without_warning(tmp_path, drawn_lef):
    output = openroad_read(tmp_path, drawn_lef)
    complaints = [line for line in output.splitlines() if re.search(r"WARNING|ERROR|Error|Warning", line)]
    assert complaints == []
    held = {}
    for line in output.splitlines():
        if line.startswith("AREA "):
            _, cell, pin, kind, metal, area = line.split()
            held.setdefault((cell, pin, kind), {})[metal] = float(area)
    for cell in CELLS.values():
        for port in cell.signals:
            gate, diffusion = antenna_figures(drawn_lef, cell.name, port.name)
            for kind, written in (("gate", gate), ("diffusion", diffusion)):
                assert set(held.get((cell.name, port.name, kind), {}).values()) == written, (cell.name, port.name)
    assert held[("wevolt_inv_1", "A", "gate")] == {"Metal1": 0.273, "Metal2": 0.273}


def test_openroad_warning_is_seen(tmp_path, drawn_lef):
    output = openroad_read(tmp_path, drawn_lef.replace("  SITE wevolt_site ;\n", "  SITE nosite ;\n", 1))
    assert re.search(r"WARNING|ERROR|Error|Warning", output)


# OpenROAD's antenna check on the LEF's areas

CHECK_ANTENNAS = """
read_lef {technology}
read_lef {lef}
read_def {design}
check_antennas -verbose
exit
"""


def pin_rectangle(text, cell, pin):
    """The tallest Metal2 rectangle of a pin, where a router may land."""
    body = block(block(text, f"MACRO {cell}", f"END {cell}"), f"  PIN {pin}", f"  END {pin}")
    shapes = body.partition("      LAYER Metal2 ;\n")[2].partition("    END")[0]
    boxes = [tuple(float(value) for value in found) for found in re.findall(r"RECT (\S+) (\S+) (\S+) (\S+) ;", shapes)]
    return max(boxes, key=lambda box: box[3] - box[1])


def wired_design(text, wires):
    """A DEF of wevolt_inv_1 instances in a row for each net, the net's pins joined by one Metal3 wire of the
    given length in um, dropping through a Via2 onto each pin's Metal2."""
    nanometres = lambda value: round(value * 1000)
    components, nets = [], []
    for row, (net, pins, length) in enumerate(wires):
        y = 10 + 20 * row
        rectangles = [pin_rectangle(text, "wevolt_inv_1", pin) for _, pin in pins]
        low, high = max(box[1] for box in rectangles), min(box[3] for box in rectangles)
        assert low < high, f"the Metal2 pins of {net} share no height"
        level = nanometres(y + (low + high) / 2)
        points = [nanometres(10 + 30 * column + (box[0] + box[2]) / 2) for column, box in enumerate(rectangles)]
        for column, (instance, _) in enumerate(pins):
            components.append(f"- {instance} wevolt_inv_1 + PLACED ( {nanometres(10 + 30 * column)} {nanometres(y)} ) N ;")
        joined = " ".join(f"( {instance} {pin} )" for instance, pin in pins)
        nets += [f"- {net} {joined}", f"  + ROUTED Metal2 ( {points[0]} {level} ) Via2_YX",
                 f"    NEW Metal3 ( {points[0]} {level} ) ( {points[0] + nanometres(length)} * )",
                 *(f"    NEW Metal2 ( {x} {level} ) Via2_YX" for x in points[1:])]
        nets[-1] += " ;"
    width = nanometres(100 + max(length for _, _, length in wires))
    return "\n".join(["VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', "DESIGN wired ;",
                      "UNITS DISTANCE MICRONS 1000 ;", f"DIEAREA ( 0 0 ) ( {width} {nanometres(20 * len(wires) + 20)} ) ;",
                      f"COMPONENTS {len(components)} ;", *components, "END COMPONENTS", f"NETS {len(wires)} ;",
                      *nets, "END NETS", "END DESIGN", ""])


def check_antennas(tmp_path, lef_text, wires):
    openroad = shutil.which("openroad")
    assert openroad, "openroad is not on PATH"
    (tmp_path / "wevolt.lef").write_text(lef_text)
    (tmp_path / "wired.def").write_text(wired_design(lef_text, wires))
    script = tmp_path / "antennas.tcl"
    script.write_text(CHECK_ANTENNAS.format(technology=KIT_LEF.parent / "sg13g2_tech.lef",
                                            lef=tmp_path / "wevolt.lef", design=tmp_path / "wired.def"))
    result = subprocess.run([openroad, "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                            capture_output=True, text=True, timeout=300, cwd=tmp_path)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert re.search(r"Found \d+ net violations", output), output
    reports = {}
    for net, body in re.findall(r"^Net: (\S+)\n(.*?)(?=^Net: |\Z)", output, re.M | re.S):
        cumulative = re.findall(r"Cumulative area ratio:\s+(\S+)\n\s+Required ratio:\s+(\S+) \(Cumulative area\)"
                                r"( \(VIOLATED\))?", body)
        reports[net] = [(float(ratio), float(required), bool(violated)) for ratio, required, violated in cumulative]
    return reports


# An input A of 0.273 um2 meets the ratio of 200 up to 54.6 um2 of Metal3, 0.2 um wide, so 273 um of wire.
# The output Y of 0.714 um2 of diffusion raises the ratio by the technology LEF's PWL to
# 3200 + (0.714 - 0.16) * (2000000 - 3200) / (100 - 0.16) = 14279.6, which 20 mm of wire passes.
WIRES = [("n_short", [("u_short", "A")], 250), ("n_long", [("u_long", "A")], 300),
         ("n_driven", [("u_driver", "Y"), ("u_load", "A")], 20000)]


def test_check_antennas_judges_the_gate_and_diffusion_areas(tmp_path, drawn_lef):
    reports = check_antennas(tmp_path, drawn_lef, WIRES)
    assert sorted(reports) == ["n_driven", "n_long"]
    ratio, required, violated = max(reports["n_long"])
    assert ratio == pytest.approx(300 * 0.2 / 0.273, rel=0.02) and required == 200 and violated
    ratio, required, violated = max(reports["n_driven"])
    assert ratio == pytest.approx(20000 * 0.2 / 0.273, rel=0.02) and violated
    assert required == pytest.approx(14279.6, abs=1)


def test_check_antennas_sees_nothing_without_the_areas(tmp_path, drawn_lef):
    stripped = re.sub(r"^\s*ANTENNA\S+ .*;\n", "", drawn_lef, flags=re.M)
    assert "ANTENNA" not in block(stripped, "MACRO wevolt_inv_1", "END wevolt_inv_1")
    assert check_antennas(tmp_path, stripped, WIRES) == {}
