from pathlib import Path

import pytest

from wevolt.schematic import SchematicError, parse, read

CELLS = Path(__file__).resolve().parents[1] / "cells"


def cell(*lines):
    return "\n".join([".SUBCKT probe A Y VDD VSS", *lines, ".ENDS"])


def test_upshift_schematic():
    schematic = read(CELLS / "wevolt_upshift_1.cdl")
    assert schematic.name == "wevolt_upshift_1"
    assert schematic.ports == ("A", "Y", "VDD", "VDDH", "VSS")
    assert len(schematic.devices) == 12
    device = schematic.device("MN1")
    assert (device.model, device.w, device.l, device.fingers) == ("sg13_hv_nmos", 5.5, 0.45, 5)
    assert (device.drain, device.gate, device.source, device.bulk) == ("XB", "A_N", "VSS", "VSS")


def test_continuation_lines():
    schematic = parse(cell("MN0 Y A VSS VSS sg13_lv_nmos", "+ w=1.0u", "+ l=0.13u ng=2"))
    device = schematic.device("MN0")
    assert (device.w, device.l, device.fingers) == (1.0, 0.13, 2)


def test_continued_subckt_line():
    schematic = parse(".SUBCKT probe A\n+ Y VSS\nMN0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ENDS")
    assert schematic.ports == ("A", "Y", "VSS")


@pytest.mark.parametrize("w, l, expected", [
    ("1.5u", "130n", (1.5, 0.13)),
    ("500n", "0.13", (0.5, 0.13)),
    ("2", "450N", (2.0, 0.45)),
    ("1e0u", "1.3e-1u", (1.0, 0.13)),
])
def test_size_suffixes(w, l, expected):
    device = parse(cell(f"MN0 Y A VSS VSS sg13_lv_nmos w={w} l={l}")).device("MN0")
    assert (device.w, device.l) == expected


@pytest.mark.parametrize("text, message", [
    (cell("MN0 Y A VSS VSS nomodel w=1u l=0.13u"), "unknown device nomodel"),
    (cell("MN0 Y A VSS VSS sg13_lv_nmos l=0.13u"), "needs w and l"),
    (cell("MN0 Y A VSS VSS sg13_lv_nmos w=1u"), "needs w and l"),
    (cell("MN0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=0"), "ng must be"),
    (cell("MN0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1.5"), "ng must be"),
    (cell("R0 Y VSS 1k"), "MOS devices only"),
    (cell("MN0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u") + "\n.SUBCKT other A\n.ENDS", "second .SUBCKT"),
    (".SUBCKT probe A\nMN0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u", "no .ENDS"),
    ("MN0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u", "outside the .SUBCKT"),
    ("* nothing but a comment", "no .SUBCKT"),
    (cell("MN0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u", "MN0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u"), "used twice"),
    (cell("MN0 Y A VSS VSS sg13_lv_nmos w=1.0x l=0.13u"), "cannot read the size"),
    (cell("MN0 Y A VSS VSS sg13_lv_nmos w=u l=0.13u"), "cannot read the size"),
], ids=[
    "unknown model", "no w", "no l", "ng zero", "ng fraction", "resistor", "two subckt",
    "no ends", "device before subckt", "no subckt", "duplicate name", "bad suffix", "no number",
])
def test_refused(text, message):
    with pytest.raises(SchematicError, match=message.replace(".", r"\.")):
        parse(text)


def test_missing_file(tmp_path):
    with pytest.raises(SchematicError, match="absent.cdl"):
        read(tmp_path / "absent.cdl")
