import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from wevolt.cells import gate, island
from wevolt.library import CELLS, RECORDS, Record, RecordError, check_record, configuration_differences, load
from wevolt.schematic import parse, read

ROOT = Path(__file__).resolve().parents[1]
SCHEMATICS = ROOT / "cells"
CONFIGURATION = ROOT / "signoff" / "wevolt.toml"
CLAMP = "wevolt_clamp_1"


def record(name):
    return next(item for item in RECORDS if item.name == name)


def schematic(name):
    return read(SCHEMATICS / f"{name}.cdl")


# the shipped records


def test_every_schematic_has_a_record():
    assert sorted(CELLS) == sorted(path.stem for path in SCHEMATICS.glob("*.cdl"))


@pytest.mark.parametrize("name", sorted(CELLS))
def test_ports_come_from_the_schematic(name):
    cell, drawn = CELLS[name], schematic(name)
    assert cell.port_order == drawn.ports
    assert tuple(port.direction for port in cell.ports) == drawn.directions


def test_pin_supplies_are_the_records():
    ports = {port.name: port for port in CELLS[CLAMP].ports}
    assert [(name, ports[name].direction, ports[name].supply) for name in CELLS[CLAMP].port_order] == [
        ("A", "input", "VDDH"), ("ISO", "input", "VDDH"), ("Y", "output", "VDDH"),
        ("VDD", "inout", "VDD"), ("VDDH", "inout", "VDDH"), ("VSS", "inout", "VSS")]
    assert CELLS[CLAMP].enable == "ISO"


def test_plans_are_those_of_the_families():
    assert CELLS["wevolt_upshift_1"].plan is island.UPSHIFT
    assert CELLS[CLAMP].plan is island.CLAMP
    assert CELLS["wevolt_buf_2"].plan is gate.BUFFER


# refused records


@pytest.mark.parametrize("change, message", [
    ({"pin_supplies": {"A": "VDD", "B": "VDD", "Y": "VDDH"}}, "names B, which the schematic's ports A Y VDD VDDH VSS lack"),
    ({"functions": {"Z": "A"}}, "names Z, which"),
    ({"functions": {"Y": "A & B"}}, "names B, which"),
    ({"enable": "EN"}, "names EN, which"),
], ids=["supply of a missing pin", "function of a missing output", "function of a missing input", "missing enable"])
def test_record_naming_a_pin_the_schematic_lacks_refused(change, message):
    with pytest.raises(RecordError, match=message):
        check_record(replace(record("wevolt_upshift_1"), **change), schematic("wevolt_upshift_1"))


@pytest.mark.parametrize("change, message", [
    ({"functions": {"A": "Y"}}, "takes A as an output, but the schematic's \\*.PININFO gives it as an input"),
    ({"enable": "Y"}, "takes Y as an input, but the schematic's \\*.PININFO gives it as an output"),
    ({"functions": {"Y": "A & !VDD"}}, "takes VDD as an input, but the schematic's \\*.PININFO gives it as an inout"),
], ids=["input as output", "output as enable", "supply as input"])
def test_record_taking_a_pin_in_another_direction_refused(change, message):
    with pytest.raises(RecordError, match=message):
        check_record(replace(record("wevolt_upshift_1"), **change), schematic("wevolt_upshift_1"))


@pytest.mark.parametrize("supplies", [
    {"Y": "VDDH", "ISO": "VDDH", "A": "VDDH"}, {"A": "VDDH", "Y": "VDDH", "ISO": "VDDH"}, {"A": "VDDH", "ISO": "VDDH"},
], ids=["reversed", "last two swapped", "one pin short"])
def test_record_in_another_port_order_refused(supplies):
    with pytest.raises(RecordError, match="but the schematic's signal pins are A ISO Y, in that order"):
        check_record(replace(record(CLAMP), pin_supplies=supplies), schematic(CLAMP))


def test_record_with_the_supply_of_a_supply_pin_refused():
    with pytest.raises(RecordError, match="but the schematic's signal pins are A Y"):
        check_record(replace(record("wevolt_upshift_1"), pin_supplies={"A": "VDD", "Y": "VDDH", "VSS": "VSS"}),
                     schematic("wevolt_upshift_1"))


@pytest.mark.parametrize("name, change, message", [
    ("wevolt_inv_1", {"functions": {}}, "gives no function for the output Y"),
    ("wevolt_buf_1", {"functions": {"X": "1"}}, "no function reads the input A"),
    (CLAMP, {"functions": {"Y": "A"}, "enable": ""}, "no function reads the input ISO, and it is not the enable pin"),
], ids=["output without function", "input unread", "clamp without its enable"])
def test_record_leaving_a_pin_out_refused(name, change, message):
    with pytest.raises(RecordError, match=message):
        check_record(replace(record(name), **change), schematic(name))


def test_clamp_whose_function_reads_its_enable_loads():
    assert check_record(record(CLAMP), schematic(CLAMP)) is None
    assert check_record(replace(record(CLAMP), enable=""), schematic(CLAMP)) is None


@pytest.mark.parametrize("supplies", [{"A": "VDD", "Y": "VDHH"}, {"A": "VSS", "Y": "VDDH"}],
                         ids=["misspelt", "ground"])
def test_record_with_a_pin_off_the_rails_refused(supplies):
    with pytest.raises(RecordError, match="but the library's rails are VDD and VDDH"):
        check_record(replace(record("wevolt_upshift_1"), pin_supplies=supplies), schematic("wevolt_upshift_1"))


def test_record_of_another_schematic_refused():
    with pytest.raises(RecordError, match="wevolt_inv_1: the schematic describes the cell wevolt_buf_1"):
        check_record(record("wevolt_inv_1"), schematic("wevolt_buf_1"))


def test_schematic_without_pininfo_refused():
    text = (SCHEMATICS / "wevolt_inv_1.cdl").read_text().replace("*.PININFO A:I Y:O VDD:B VSS:B\n", "")
    with pytest.raises(RecordError, match="has no \\*.PININFO line"):
        check_record(record("wevolt_inv_1"), parse(text))


def test_missing_schematic_refused(tmp_path):
    shutil.copytree(SCHEMATICS, tmp_path / "cells")
    (tmp_path / "cells" / "wevolt_tap.cdl").unlink()
    with pytest.raises(RecordError, match="cannot read the schematic .*wevolt_tap.cdl"):
        load(folder=tmp_path / "cells")


def test_two_records_of_one_cell_refused():
    with pytest.raises(RecordError, match="wevolt_tap has two records"):
        load(records=(*RECORDS, record("wevolt_tap")))


def test_a_record_that_is_right_loads():
    assert check_record(Record("wevolt_inv_1", gate.INVERTER, "logic", {"Y": "!A"}, {"A": "VDD", "Y": "VDD"}),
                        schematic("wevolt_inv_1")) is None


# the sign-off configuration's own lists


def configuration(tmp_path, old=None, new=None):
    text = CONFIGURATION.read_text()
    if old is not None:
        assert text.count(old) == 1
        text = text.replace(old, new)
    path = tmp_path / "wevolt.toml"
    path.write_text(text)
    return path


def test_configuration_lists_every_record():
    assert configuration_differences(CONFIGURATION) == []


def test_cell_missing_from_the_library_list_found(tmp_path):
    path = configuration(tmp_path, '"wevolt_tiehi", "wevolt_tielo",', '"wevolt_tiehi",')
    assert configuration_differences(path) == ["wevolt_tielo has a record but is not in [library] cells"]


def test_cell_entry_missing_found(tmp_path):
    path = configuration(tmp_path, '[[cell]]\nname = "wevolt_fill_4"\nports = "VDD VSS"\n', '')
    assert configuration_differences(path) == ["wevolt_fill_4 has a record but no [[cell]] entry"]


def test_cell_without_record_found(tmp_path):
    path = configuration(tmp_path, '"wevolt_fill_4",\n]', '"wevolt_fill_4", "wevolt_fill_8",\n]')
    path.write_text(path.read_text() + '\n[[cell]]\nname = "wevolt_fill_8"\nports = "VDD VSS"\n')
    assert configuration_differences(path) == ["wevolt_fill_8 is in [library] cells but has no record",
                                               "[[cell]] wevolt_fill_8 has no record"]


@pytest.mark.parametrize("ports", ["Y A VDD VDDH VSS", "A Y VDD VSS VDDH", "A Y VDD VDDH"],
                         ids=["signals swapped", "supplies swapped", "one port short"])
def test_cell_entry_in_another_port_order_found(tmp_path, ports):
    old = 'name = "wevolt_upshift_2"\nports = "A Y VDD VDDH VSS"'
    path = configuration(tmp_path, old, f'name = "wevolt_upshift_2"\nports = "{ports}"')
    assert configuration_differences(path) == [
        f"[[cell]] wevolt_upshift_2 gives the ports {ports}, but its schematic has A Y VDD VDDH VSS"]


@pytest.mark.parametrize("text", ["[library\ncells = 1", "[library]\nlayout = 'x'\n", ""],
                         ids=["garbled", "no cells", "empty"])
def test_unreadable_configuration_refused(tmp_path, text):
    path = tmp_path / "wevolt.toml"
    path.write_text(text)
    with pytest.raises(RecordError):
        configuration_differences(path)


def test_missing_configuration_refused(tmp_path):
    with pytest.raises(RecordError, match="cannot read the sign-off configuration"):
        configuration_differences(tmp_path / "wevolt.toml")


@pytest.mark.parametrize("old, new, found", [
    ('"wevolt_tap", "wevolt_fill_1",', '"wevolt_tap", "wevolt_tap", "wevolt_fill_1",',
     "wevolt_tap is in [library] cells 2 times"),
    ('[[cell]]\nname = "wevolt_inv_2"\n', '[[cell]]\nname = "wevolt_inv_1"\nports = "A Y VDD VSS"\n\n[[cell]]\nname = "wevolt_inv_2"\n',
     "wevolt_inv_1 has 2 [[cell]] entries"),
], ids=["cell listed twice", "entry twice"])
def test_cell_given_twice_found(tmp_path, old, new, found):
    assert found in configuration_differences(configuration(tmp_path, old, new))


def test_entry_twice_with_other_ports_found(tmp_path):
    old = '[[cell]]\nname = "wevolt_inv_2"\n'
    path = configuration(tmp_path, old, '[[cell]]\nname = "wevolt_inv_1"\nports = "Y A VSS VDD"\n\n' + old)
    differences = configuration_differences(path)
    assert "wevolt_inv_1 has 2 [[cell]] entries" in differences
    assert "[[cell]] wevolt_inv_1 gives the ports Y A VSS VDD, but its schematic has A Y VDD VSS" in differences


@pytest.mark.parametrize("old, new, found", [
    ('levels = {A = [0, "vddh"]}\n', '',
     "[[cell]] wevolt_downshift_1 gives VDDH levels to no pin, but its record puts A on VDDH"),
    ('levels = {A = [0, "vddh"], ISO = [0, "vddh"], Y = ["0.1*vddh", "0.9*vddh"]}',
     'levels = {A = [0, "vddh"], Y = ["0.1*vddh", "0.9*vddh"]}',
     "[[cell]] wevolt_clamp_1 gives VDDH levels to A Y, but its record puts A ISO Y on VDDH"),
    ('name = "wevolt_inv_1"\nports = "A Y VDD VSS"\n', 'name = "wevolt_inv_1"\nports = "A Y VDD VSS"\nlevels = {A = [0, "vddh"]}\n',
     "[[cell]] wevolt_inv_1 gives VDDH levels to A, but its record puts no pin on VDDH"),
], ids=["level missing", "one of three missing", "level where the record has none"])
def test_levels_that_differ_from_the_record_found(tmp_path, old, new, found):
    assert configuration_differences(configuration(tmp_path, old, new)) == [found]


@pytest.mark.parametrize("old, new, found", [
    ('name = "wevolt_upshift_2"\nports = "A Y VDD VDDH VSS"\nbias = {VDDH = "vddh"}\n',
     'name = "wevolt_upshift_2"\nports = "A Y VDD VDDH VSS"\n',
     "[[cell]] wevolt_upshift_2 biases no supply, but its schematic has VDDH as a supply pin"),
    ('name = "wevolt_buf_2"\nports = "A X VDD VSS"\n', 'name = "wevolt_buf_2"\nports = "A X VDD VSS"\nbias = {VDDH = "vddh"}\n',
     "[[cell]] wevolt_buf_2 biases VDDH, but its schematic has no VDDH as a supply pin"),
], ids=["bias missing", "bias where the cell has no VDDH"])
def test_bias_that_differs_from_the_schematic_found(tmp_path, old, new, found):
    assert configuration_differences(configuration(tmp_path, old, new)) == [found]
