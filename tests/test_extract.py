from pathlib import Path

import klayout.db as db
import pytest

from wevolt import build
from wevolt.extract import ExtractError, extract_layout, identify, read_layout
from wevolt.rules import kit_rules

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
UP, TAP = "wevolt_upshift_1", "wevolt_tap"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds")
    assert build.main(["--cells", str(CELLS), "--out", str(out), UP, TAP]) == 0
    return out


@pytest.fixture(scope="module")
def extraction(built):
    return read_layout(built / f"{UP}.gds", UP)


@pytest.fixture
def schematic(tmp_path):
    path = tmp_path / f"{UP}.cdl"
    path.write_text((CELLS / f"{UP}.cdl").read_text())
    return path


def edit(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))


def boxes(region):
    return sorted((box.left, box.bottom, box.right, box.top) for box in (polygon.bbox() for polygon in region.each()))


def small_layout(labels):
    r = kit_rules()
    layout = db.Layout()
    layout.dbu = 0.005
    top = layout.create_cell("wevolt_case")
    top.shapes(layout.layer(*r.layer("Activ.drawing"))).insert(db.DBox(0, 0, 1, 1))
    top.shapes(layout.layer(*r.layer("Metal1.drawing"))).insert(db.DBox(0, 2, 2, 2.5))
    for index, text in enumerate(labels):
        top.shapes(layout.layer(*r.layer("Metal1.text"))).insert(db.DText(text, 0.5 + index, 2.25))
    return layout


# the real cell


def test_ports_are_the_labelled_nets(extraction):
    assert extraction.labelled() == ["A", "VDD", "VDDH", "VSS", "Y"]


def test_schematic_names_every_net(extraction):
    nets = identify(extraction, CELLS / f"{UP}.cdl")
    assert set(nets) == {"A", "A_N", "A_B", "VDD", "VDDH", "VSS", "X", "XB", "Y"}
    assert len({net.cluster_id for net in nets.values()}) == len(nets)
    assert nets["VSS"].cluster_id == extraction.net("VSS").cluster_id


def test_storage_node_diffusion(extraction):
    # X is the drain of MN2's three drain columns, of its keeper MN4 and of MP1, XB of MN1's three, of MN5 and of MP2
    nets = identify(extraction, CELLS / f"{UP}.cdl")
    for name in ("X", "XB"):
        assert len(boxes(extraction.shapes(nets[name], "nsd_fet"))) == 4, name
        assert len(boxes(extraction.shapes(nets[name], "psd_fet"))) == 1, name
    assert extraction.shapes(nets["VDDH"], "nsd_fet").is_empty()


def test_sizes_are_not_compared(extraction, schematic):
    edit(schematic, "MP1 X XB VDDH VDDH sg13_hv_pmos w=0.8u", "MP1 X XB VDDH VDDH sg13_hv_pmos w=1.6u")
    assert "X" in identify(extraction, schematic)


def test_names_keep_the_schematic_spelling(extraction, schematic):
    text = schematic.read_text()
    schematic.write_text(text.replace(" XB ", " xb ").replace(" X ", " x ").replace(" XB\n", " xb\n"))
    nets = identify(extraction, schematic)
    assert {"x", "xb"} <= set(nets)
    assert not {"X", "XB"} & set(nets)


def test_unlabelled_net_is_refused(extraction):
    with pytest.raises(ExtractError, match=f"{UP}: no net is labelled X$"):
        extraction.net("X")


def test_unknown_layer_is_refused(extraction):
    with pytest.raises(ExtractError, match="layer diffusion is not extracted"):
        extraction.shapes(extraction.net("VSS"), "diffusion")


# schematic faults


def test_devices_joined_otherwise_are_refused(extraction, schematic):
    edit(schematic, "MN3 Y X VSS VSS", "MN3 Y XB VSS VSS")
    with pytest.raises(ExtractError, match=f"the layout does not join the devices as {schematic} does; "
                                           f"nets not matched: .*X"):
        identify(extraction, schematic)


def test_missing_schematic_is_refused(extraction, tmp_path):
    with pytest.raises(ExtractError, match="cannot read the schematic"):
        identify(extraction, tmp_path / f"{UP}.cdl")


def test_binary_schematic_is_refused(extraction, tmp_path):
    path = tmp_path / f"{UP}.cdl"
    path.write_bytes(b".SUBCKT " + bytes(range(128, 256)))
    with pytest.raises(ExtractError, match="the schematic is not text"):
        identify(extraction, path)


def test_schematic_of_another_cell_is_refused(extraction):
    with pytest.raises(ExtractError, match=f"describes {TAP}, not the layout's cell {UP}"):
        identify(extraction, CELLS / f"{TAP}.cdl")


def test_schematic_without_devices_names_no_net(built):
    tap = read_layout(built / f"{TAP}.gds", TAP)
    with pytest.raises(ExtractError, match=f"{TAP} holds no device"):
        identify(tap, CELLS / f"{TAP}.cdl")


# layout faults


def test_missing_layout_is_refused(tmp_path):
    with pytest.raises(ExtractError, match="no such layout file"):
        read_layout(tmp_path / f"{UP}.gds", UP)


@pytest.mark.parametrize("data", [b"", b"not a layout\n", b"\x00\x06\x00\x02\x02\x58garbage"],
                         ids=["empty", "text", "record"])
def test_garbled_layout_is_refused(tmp_path, data):
    path = tmp_path / f"{UP}.gds"
    path.write_bytes(data)
    with pytest.raises(ExtractError, match="cannot read the layout"):
        read_layout(path, UP)


def test_layout_cut_short_is_refused(built, tmp_path):
    data = (built / f"{UP}.gds").read_bytes()
    path = tmp_path / f"{UP}.gds"
    path.write_bytes(data[:len(data) // 2])
    with pytest.raises(ExtractError, match="cannot read the layout"):
        read_layout(path, UP)


def test_cell_not_in_layout_is_refused(built):
    with pytest.raises(ExtractError, match="the layout holds no cell wevolt_other"):
        read_layout(built / f"{UP}.gds", "wevolt_other")


def test_layout_without_activ_is_refused():
    layout = small_layout(["A"])
    layout.delete_layer(layout.find_layer(*kit_rules().layer("Activ.drawing")))
    with pytest.raises(ExtractError, match="wevolt_case: no Activ.drawing shapes"):
        extract_layout(layout, "wevolt_case")


def test_two_labels_on_one_net_are_named():
    case = extract_layout(small_layout(["A", "B"]), "wevolt_case")
    for name in ("A", "B"):
        with pytest.raises(ExtractError, match="the labels A, B sit on one net"):
            case.net(name)


def test_one_label_names_its_net():
    case = extract_layout(small_layout(["A"]), "wevolt_case")
    assert case.labelled() == ["A"]
    assert not case.shapes(case.net("A"), "metal1").is_empty()


def test_diffusion_area_needs_the_devices():
    case = extract_layout(small_layout(["A"]), "wevolt_case", devices=False)
    with pytest.raises(ExtractError, match="devices are not extracted"):
        case.diffusion_area(case.net("A"))
