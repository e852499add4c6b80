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


def test_pininfo_gives_each_port_its_direction():
    schematic = read(CELLS / "wevolt_clamp_1.cdl")
    assert schematic.pins == (("A", "input"), ("ISO", "input"), ("Y", "output"), ("VDD", "inout"),
                              ("VDDH", "inout"), ("VSS", "inout"))
    assert schematic.signals == ("A", "ISO", "Y")
    assert schematic.supplies == ("VDD", "VDDH", "VSS")


def test_pininfo_in_another_order_than_the_ports():
    schematic = parse(cell("*.PININFO VSS:B Y:O A:I VDD:B"))
    assert schematic.pins == (("A", "input"), ("Y", "output"), ("VDD", "inout"), ("VSS", "inout"))


def test_schematic_without_pininfo_has_no_directions():
    assert parse(cell()).pins == ()


@pytest.mark.parametrize("line, message", [
    ("*.PININFO A:I Y:O VDD:B VSS:X", "cannot read 'VSS:X' in \\*.PININFO"),
    ("*.PININFO A:I Y:O VDD:B VSS", "cannot read 'VSS' in \\*.PININFO"),
    ("*.PININFO A:I Y:O VDD:B :B", "cannot read ':B' in \\*.PININFO"),
    ("*.PININFO A:I Y:O A:O VDD:B VSS:B", "gives A twice"),
    ("*.PININFO A:I Y:O VDD:B", "names \\['A', 'VDD', 'Y'\\], but .SUBCKT probe has the ports"),
    ("*.PININFO A:I Y:O VDD:B VSS:B B:I", "names \\['A', 'B', 'VDD', 'VSS', 'Y'\\], but"),
    ("*.PININFO A:I Y:O VDD:B VSS:B\n*.PININFO A:I", "a second \\*.PININFO line"),
], ids=["unknown direction", "no direction", "no name", "pin twice", "port missing", "not a port", "twice"])
def test_garbled_pininfo_refused(line, message):
    with pytest.raises(SchematicError, match=message):
        parse(cell(line))
