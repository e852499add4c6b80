from pathlib import Path

import gdstk
import pytest

from wevolt import build
from wevolt.devices import Canvas, Device, DeviceError, check_device, draw_mos, ring, spread
from wevolt.rules import kit_rules

CELLS = Path(__file__).resolve().parents[1] / "cells"
STEP = 0.005
LENGTH_RULES = [
    ("sg13_lv_nmos", "Gat.a1"),
    ("sg13_lv_pmos", "Gat.a2"),
    ("sg13_hv_nmos", "Gat.a3"),
    ("sg13_hv_pmos", "Gat.a4"),
]


def device(model="sg13_lv_nmos", w=1.0, l=None, fingers=1):
    if l is None:
        l = kit_rules()(dict(LENGTH_RULES)[model])
    return Device("MN1", model, "D", "G", "S", "B", w, l, fingers)


def contact_width():
    r = kit_rules()
    return max(r("Act.a"), r("Cnt.a") + 2 * r("Cnt.c"))


def polygons_on(cell, name):
    number, datatype = kit_rules().layer(name)
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (number, datatype)]


@pytest.mark.parametrize("model, rule", LENGTH_RULES)
def test_length_below_rule_refused(model, rule):
    limit = kit_rules()(rule)
    with pytest.raises(DeviceError, match=rule.replace(".", r"\.")):
        check_device(device(model, l=round(limit - STEP, 3)))


@pytest.mark.parametrize("model, rule", LENGTH_RULES)
def test_length_at_rule_passes(model, rule):
    check_device(device(model, l=kit_rules()(rule)))


def test_lv_length_is_the_kit_minimum():
    r = kit_rules()
    assert r("Gat.a1") >= r("Gat.a") and r("Gat.a2") >= r("Gat.a")


@pytest.mark.parametrize("fingers", [1, 3])
def test_finger_width_below_contact_refused(fingers):
    width = round(contact_width() - STEP, 3)
    with pytest.raises(DeviceError, match="cannot hold a contact"):
        check_device(device(w=round(width * fingers, 3), fingers=fingers))


@pytest.mark.parametrize("fingers", [1, 3])
def test_finger_width_at_contact_passes(fingers):
    check_device(device(w=round(contact_width() * fingers, 3), fingers=fingers))


def test_unknown_model_refused():
    with pytest.raises(DeviceError, match="nomodel"):
        check_device(Device("MN1", "nomodel", "D", "G", "S", "B", 1.0, 0.13, 1))


def test_width_off_the_finger_grid_refused():
    with pytest.raises(DeviceError, match="fingers on the grid"):
        check_device(device(w=1.0001, fingers=3))


def ring_box(band):
    r = kit_rules()
    return 2 * band + r("Cnt.a") + 2 * r("Cnt.b")


@pytest.mark.parametrize("kind", ["ptap1", "ntap1"])
@pytest.mark.parametrize("shape", ["band", "closed", "side contacts"])
def test_refused_ring_draws_nothing(kind, shape):
    r = kit_rules()
    band = r("Cnt.a") + 2 * r("Cnt.c")
    if shape == "band":
        band, size = round(band - STEP, 3), 3.0
    elif shape == "closed":
        size = round(2 * band + r("Act.b") - STEP, 3)
    else:
        size = round(ring_box(band) - STEP, 3)
    canvas = Canvas("probe")
    before = len(canvas.cell.polygons)
    with pytest.raises(DeviceError):
        ring(canvas, 0.0, 0.0, 3.0, size, kind, band)
    assert len(canvas.cell.polygons) == before


@pytest.mark.parametrize("kind", ["ptap1", "ntap1"])
@pytest.mark.parametrize("height", ["smallest", 2.4])
def test_ring_contacts_inside_activ(kind, height):
    r = kit_rules()
    band = round(r("Cnt.a") + 2 * r("Cnt.c"), 3)
    if height == "smallest":
        height = round(ring_box(band), 3)
    canvas = Canvas("probe")
    ring(canvas, 0.0, 0.0, 3.0, height, kind, band)

    contacts = polygons_on(canvas.cell, "Cont.drawing")
    enclosure = gdstk.offset(polygons_on(canvas.cell, "Activ.drawing"), -r("Cnt.c"), use_union=True)
    assert len(contacts) >= 8
    assert gdstk.boolean(contacts, enclosure, "not") == []


def test_spread_without_room():
    with pytest.raises(DeviceError, match="no room"):
        spread(0.0, 0.155, 0.16, 0.34)


@pytest.mark.parametrize("low, high", [(0.0, 0.16), (0.0, 0.5), (0.12, 2.88), (0.48, 0.83), (1.005, 7.3)])
def test_spread_keeps_pitch_and_bounds(low, high):
    size, pitch = 0.16, 0.34
    centres = spread(low, high, size, pitch)
    assert centres
    assert all(later - earlier >= pitch - 1e-9 for earlier, later in zip(centres, centres[1:]))
    assert centres[0] - size / 2 >= low - 1e-9
    assert centres[-1] + size / 2 <= high + 1e-9


def test_build_writes_nothing_when_a_cell_is_refused(tmp_path):
    out = tmp_path / "gds"
    out.mkdir()
    status = build.main(["--cells", str(CELLS), "--out", str(out), "wevolt_tap", "wevolt_nocell"])
    assert status != 0
    assert list(out.iterdir()) == []


def test_build_writes_a_good_cell(tmp_path):
    status = build.main(["--cells", str(CELLS), "--out", str(tmp_path), "wevolt_tap"])
    assert status == 0
    assert [path.name for path in tmp_path.iterdir()] == ["wevolt_tap.gds"]


@pytest.mark.parametrize("gate_column, expected", [(None, "source column"), ("gate", "gate middle"), (1, "drain column")])
def test_gate_contact_placement(gate_column, expected):
    r = kit_rules()
    canvas = Canvas("probe", r)
    device = Device("MN", "sg13_hv_nmos", "D", "G", "S", "VSS", 0.3, 1.5, 1)
    placed = draw_mos(canvas, device, 2.0, 0.7, gate_column, "source", 0.1)
    gate = next(term for term in placed.terminals if term.kind == "gate")
    source_x, drain_x = (x for x, _ in placed.columns)
    where = {"source column": source_x, "drain column": drain_x, "gate middle": round((source_x + drain_x) / 2, 3)}
    assert gate.x == pytest.approx(where[expected], abs=1e-9)
    assert gate.net == "G"
