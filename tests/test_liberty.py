import copy
import dataclasses
import itertools
import json
import math
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import gdstk
import pytest

from wevolt import build
from wevolt.characterise import LOADS_FF, SLEWS_NS, arcs, input_states
from wevolt.liberty import LibertyError, cell_liberty, corners, library_liberty, main, voltage_ranges
from wevolt.library import CELLS
from wevolt.rules import kit_rules
from wevolt.tables import read_library, table_values, template_index

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "wevolt.limits.toml"
CORNERS = {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}
RANGES = voltage_ranges(corners(LIMITS))
UP, TAP, FILL = "wevolt_upshift_1", "wevolt_tap", "wevolt_fill_1"
DRAWN = tuple(CELLS)
SITE_WIDTH = 0.48
ROW_HEIGHT = 9.24
GRID = 0.005

# site counts of three drawn cells and the areas printed for them
AREAS = {UP: (43, "190.7136"), TAP: (2, "8.8704"), FILL: (1, "4.4352")}

# the corners that the tests write, beside those of the limits file
WRITTEN_CORNERS = (*CORNERS, "slow_hot", "cold")
KINDS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power")

# header fields and the corner value behind each
FIELDS = {
    "nom_voltage": "vdd",
    "nom_temperature": "temp",
    "voltage_map VDD": "vdd",
    "voltage_map VDDH": "vddh",
    "operating voltage": "vdd",
    "operating temperature": "temp",
}


def made_up_table(cell_number, arc_number, kind):
    """Entries of five digits, one each for the load, the slew and the table and two for the cell and
    the arc, so that no two entries of a library are alike and each prints as it is."""
    return [[round(load + 1 + slew / 10 + (KINDS.index(kind) + 1) / 100 + (2 * cell_number + arc_number) / 10000, 4)
             for load in range(len(LOADS_FF))] for slew in range(len(SLEWS_NS))]


def made_up_figures():
    """Well-formed figures on the characterisation's grid for every cell with signal pins."""
    cells = {}
    for number, (name, spec) in enumerate(CELLS.items(), 1):
        if not spec.signals:
            continue
        senses = {(arc.pin, arc.output): "negative_unate" if arc.inverting else "positive_unate" for arc in arcs(spec)}
        cells[name] = {
            "leakage": [{"when": state, "value": round(number + index / 10, 1)}
                        for index, state in enumerate(input_states(spec))],
            "pins": {pin: {"capacitance": number / 2, "rise_capacitance": number / 2, "fall_capacitance": number / 4}
                     for pin in spec.inputs},
            "arcs": [{"pin": pin, "output": output, "sense": sense,
                      **{kind: made_up_table(number, arc_number, kind) for kind in KINDS}}
                     for arc_number, ((pin, output), sense) in enumerate(senses.items())],
        }
    return {"slews_ns": list(SLEWS_NS), "loads_ff": list(LOADS_FF), "cells": cells}


def write_figures(folder, names):
    for name in names:
        (folder / f"{name}.json").write_text(json.dumps(made_up_figures(), indent=1) + "\n")
    return folder


@pytest.fixture(scope="module")
def figures_folder(tmp_path_factory):
    """The same made-up figures under the name of every corner that the tests write."""
    return write_figures(tmp_path_factory.mktemp("figures"), WRITTEN_CORNERS)


@pytest.fixture
def figures(figures_folder, tmp_path):
    """A copy of the made-up figures that a test may spoil."""
    return Path(shutil.copytree(figures_folder, tmp_path / "figures"))


@pytest.fixture(scope="module")
def libraries(library_gds, figures_folder, tmp_path_factory):
    out = tmp_path_factory.mktemp("lib")
    assert main(["--gds", str(library_gds), "--out", str(out), "--limits", str(LIMITS),
                 "--figures", str(figures_folder), *DRAWN]) == 0
    return {path.name: path.read_text() for path in out.iterdir()}


@pytest.fixture
def gds(library_gds, tmp_path):
    folder = tmp_path / "gds"
    shutil.copytree(library_gds, folder)
    return folder


@pytest.fixture
def out(tmp_path):
    folder = tmp_path / "lib"
    folder.mkdir()
    return folder


def library(libraries, corner):
    return libraries[f"wevolt_{corner}.lib"]


def header(text):
    return text[:text.index("  cell (")]


def header_fields(text):
    head = header(text)
    fields = {"library": re.search(r"^library \((\S+)\) \{$", head, re.M).group(1)}
    for name in ("nom_voltage", "nom_temperature", "default_operating_conditions"):
        fields[name] = re.search(rf"^  {name} : (\S+) ;$", head, re.M).group(1)
    for supply in ("VDD", "VDDH", "VSS"):
        fields[f"voltage_map {supply}"] = re.search(rf"^  voltage_map \({supply}, (\S+)\) ;$", head, re.M).group(1)
    conditions = re.search(r"^  operating_conditions \((\S+)\) \{\n(.*?)^  \}$", head, re.M | re.S)
    fields["operating_conditions"] = conditions.group(1)
    for name in ("voltage", "temperature"):
        fields[f"operating {name}"] = re.search(rf"^    {name} : (\S+) ;$", conditions.group(2), re.M).group(1)
    return fields


def cell_block(text, name):
    match = re.search(rf"^  cell \({name}\) \{{\n(.*?)^  \}}$", text, re.M | re.S)
    assert match, f"no cell {name}"
    return match.group(1)


def groups(block, kind):
    return {name: body for name, body in re.findall(rf"^    {kind} \((\S+)\) \{{\n(.*?)^    \}}$", block, re.M | re.S)}


def attributes(body):
    """The simple attributes of a group's body, without those of the groups inside it."""
    indent = re.match(r" *", body).group(0)
    return dict(re.findall(rf"^{indent}(\w+) : (.*?) ;$", body, re.M))


def cell_text(name, cell=None):
    return "\n".join(cell_liberty(cell or CELLS[name], 1.0, RANGES)[1:-1]) + "\n"


def pins_of(block):
    return {pin: attributes(body) for pin, body in groups(block, "pin").items()}


def limit(corner, key):
    return corner["params"]["vddh"] if key == "vddh" else corner[key]


def toml_value(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    return str(value)


def write_limits(path, corners):
    lines = []
    for corner in corners:
        lines += ["[[corner]]", *(f"{key} = {toml_value(value)}" for key, value in corner.items()), ""]
    path.write_text("\n".join(lines))
    return path


def run(gds, out, *cells, figures, limits=LIMITS):
    return main(["--gds", str(gds), "--out", str(out), "--limits", str(limits), "--figures", str(figures), *cells])


def outline(path, name, size=None):
    """Replace the cell's prBoundary with a rectangle of the given size at the origin, or drop it."""
    layer, datatype = kit_rules().layer("prBoundary.boundary")
    library = gdstk.read_gds(str(path))
    cell = next(cell for cell in library.cells if cell.name == name)
    cell.remove(*[polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (layer, datatype)])
    if size:
        cell.add(gdstk.rectangle((0, 0), size, layer=layer, datatype=datatype))
    library.write_gds(str(path))


# files and header


def test_one_file_for_each_corner(libraries):
    assert len(CORNERS) >= 2
    assert set(libraries) == {f"wevolt_{name}.lib" for name in CORNERS}


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_header_states_the_corner(libraries, corner):
    fields = header_fields(library(libraries, corner))
    assert fields["library"] == f"wevolt_{corner}"
    assert fields["operating_conditions"] == corner
    assert fields["default_operating_conditions"] == corner
    for field, key in FIELDS.items():
        assert float(fields[field]) == pytest.approx(float(limit(CORNERS[corner], key))), field
    assert float(fields["voltage_map VSS"]) == 0


def test_header_states_the_process_of_a_renamed_corner(gds, out, figures):
    limits = write_limits(out.parent / "limits.toml", [
        {"name": "slow_hot", "process": "ss", "vdd": 1.08, "temp": 125, "params": {"vddh": 3.0}}])
    run(gds, out, *DRAWN, figures=figures, limits=limits)
    assert re.search(r"\bss\b", header((out / "wevolt_slow_hot.lib").read_text()))


def test_corners_differ_where_the_limits_differ(libraries):
    for first, second in itertools.combinations(sorted(CORNERS), 2):
        one, other = library(libraries, first), library(libraries, second)
        expected = {key for key in ("vdd", "temp", "vddh") if limit(CORNERS[first], key) != limit(CORNERS[second], key)}
        changed = {FIELDS[field] for field in FIELDS if header_fields(one)[field] != header_fields(other)[field]}
        assert changed == expected, (first, second)
        assert one[one.index("  cell ("):] == other[other.index("  cell ("):], (first, second)


def test_a_corner_differing_in_vddh_alone(libraries):
    pairs = [(first, second) for first, second in itertools.combinations(sorted(CORNERS), 2)
             if [limit(CORNERS[first], key) != limit(CORNERS[second], key) for key in ("vdd", "temp", "vddh")]
             == [False, False, True]]
    assert pairs, "the limits file has no two corners that differ in VDDH alone"
    for first, second in pairs:
        lines = zip(header(library(libraries, first)).splitlines(), header(library(libraries, second)).splitlines())
        differing = [(one, other) for one, other in lines if one != other]
        processes = [CORNERS[name]["process"] for name in (first, second)]
        process_lines = [tuple(f"  /* models of the kit's {process} process */" for process in processes)]
        assert differing == [
            (f"library (wevolt_{first}) {{", f"library (wevolt_{second}) {{"),
            (f"  voltage_map (VDDH, {limit(CORNERS[first], 'vddh'):g}) ;",
             f"  voltage_map (VDDH, {limit(CORNERS[second], 'vddh'):g}) ;"),
            *(process_lines if processes[0] != processes[1] else []),
            (f"  operating_conditions ({first}) {{", f"  operating_conditions ({second}) {{"),
            (f"  default_operating_conditions : {first} ;", f"  default_operating_conditions : {second} ;"),
        ]


def test_negative_temperature_and_whole_volts(gds, out, figures):
    limits = write_limits(out.parent / "limits.toml", [
        {"name": "cold", "process": "ff", "vdd": 1.32, "temp": -40, "params": {"vddh": 4}}])
    assert run(gds, out, TAP, figures=figures, limits=limits) == 0
    fields = header_fields((out / "wevolt_cold.lib").read_text())
    assert fields["nom_temperature"] == fields["operating temperature"] == "-40"
    assert fields["voltage_map VDDH"] == "4"
    assert fields["nom_voltage"] == "1.32"


# cells


def test_up_shifter_supplies_and_pins(libraries):
    for corner in CORNERS:
        block = cell_block(library(libraries, corner), UP)
        supplies = {name: attributes(body) for name, body in groups(block, "pg_pin").items()}
        assert supplies == {
            "VDD": {"voltage_name": "VDD", "pg_type": "primary_power", "std_cell_main_rail": "true"},
            "VDDH": {"voltage_name": "VDDH", "pg_type": "primary_power"},
            "VSS": {"voltage_name": "VSS", "pg_type": "primary_ground"},
        }
        pins = {name: attributes(body) for name, body in groups(block, "pin").items()}

        # the made-up capacitances of the first cell of the library
        assert pins == {
            "A": {"direction": "input", "related_power_pin": "VDD", "related_ground_pin": "VSS",
                  "input_signal_level": "VDD", "level_shifter_data_pin": "true",
                  "capacitance": "0.5", "rise_capacitance": "0.5", "fall_capacitance": "0.25"},
            "Y": {"direction": "output", "related_power_pin": "VDDH", "related_ground_pin": "VSS",
                  # the made-up transitions pass the last input slew beyond the least load
                  "output_signal_level": "VDDH", "function": '"A"', "max_capacitance": "0.5"},
        }


def test_up_shifter_is_a_level_shifter(libraries):
    for corner in CORNERS:
        values = attributes(cell_block(library(libraries, corner), UP))
        assert (values["is_level_shifter"], values["level_shifter_type"]) == ("true", "LH")


@pytest.mark.parametrize("name", [name for name in DRAWN if not CELLS[name].signals])
def test_vdd_only_cells(libraries, name):
    for corner in CORNERS:
        block = cell_block(library(libraries, corner), name)
        supplies = {supply: attributes(body) for supply, body in groups(block, "pg_pin").items()}
        assert supplies == {
            "VDD": {"voltage_name": "VDD", "pg_type": "primary_power"},
            "VSS": {"voltage_name": "VSS", "pg_type": "primary_ground"},
        }
        assert groups(block, "pin") == {}
        assert "VDDH" not in block
        assert "level_shifter" not in block


@pytest.mark.parametrize("name, functions", [
    (UP, {"Y": "A"}),
    ("wevolt_upshift_2", {"Y": "A"}),
    ("wevolt_downshift_1", {"Y": "A"}),
    ("wevolt_clamp_1", {"Y": "A * !ISO"}),
    ("wevolt_inv_1", {"Y": "!A"}),
    ("wevolt_inv_2", {"Y": "!A"}),
    ("wevolt_buf_1", {"X": "A"}),
    ("wevolt_buf_2", {"X": "A"}),
    ("wevolt_tiehi", {"L_HI": "1"}),
    ("wevolt_tielo", {"L_LO": "0"}),
])
def test_output_functions(name, functions):
    pins = pins_of(cell_text(name))
    outputs = {pin: values["function"] for pin, values in pins.items() if values["direction"] == "output"}
    assert outputs == {pin: f'"{function}"' for pin, function in functions.items()}
    assert all("function" not in values for values in pins.values() if values["direction"] == "input")


@pytest.mark.parametrize("name", CELLS)
def test_related_power_pin_is_a_pg_pin_of_the_cell(name):
    block = cell_text(name)
    supplies = set(groups(block, "pg_pin"))
    for pin, body in groups(block, "pin").items():
        values = attributes(body)
        assert values["related_power_pin"] in supplies, pin
        assert values["related_ground_pin"] in supplies, pin


def test_down_shifter_input_relates_to_vdd_at_the_vddh_level(libraries):
    for corner in CORNERS:
        text = library(libraries, corner)
        block = cell_block(text, "wevolt_downshift_1")
        assert set(groups(block, "pg_pin")) == {"VDD", "VSS"}
        pins = pins_of(block)
        assert pins["A"]["related_power_pin"] == "VDD"
        assert pins["A"]["input_signal_level"] == "VDDH"
        assert pins["Y"]["related_power_pin"] == "VDD"
        assert pins["Y"]["output_signal_level"] == "VDD"
        assert header_fields(text)["voltage_map VDDH"] == f"{CORNERS[corner]['params']['vddh']:g}"


def test_shifter_voltage_ranges_span_the_corners():
    vdd = [corner["vdd"] for corner in CORNERS.values()]
    vddh = [corner["params"]["vddh"] for corner in CORNERS.values()]
    low, high = f"({min(vdd):g}, {max(vdd):g})", f"({min(vddh):g}, {max(vddh):g})"
    assert (low, high) == ("(1.08, 1.2)", "(3, 3.6)")
    for name, inputs, outputs in (("wevolt_upshift_1", low, high), ("wevolt_upshift_2", low, high),
                                  ("wevolt_downshift_1", high, low)):
        block = cell_text(name)
        assert re.findall(r"^    input_voltage_range (\(.*\)) ;$", block, re.M) == [inputs], name
        assert re.findall(r"^    output_voltage_range (\(.*\)) ;$", block, re.M) == [outputs], name
    assert "voltage_range" not in cell_text("wevolt_clamp_1") + cell_text("wevolt_inv_1")


@pytest.mark.parametrize("order", [("tt", "sf"), ("sf", "tt")])
def test_voltage_ranges_take_least_and_greatest(order):
    found = {"tt": {"vdd": 1.2, "vddh": 3.0}, "sf": {"vdd": 1.08, "vddh": 3.6}}
    assert voltage_ranges({name: found[name] for name in order}) == {"VDD": (1.08, 1.2), "VDDH": (3.0, 3.6)}


def test_clamp_is_an_isolation_cell():
    block = cell_text("wevolt_clamp_1")
    assert attributes(block.split("    pg_pin")[0])["is_isolation_cell"] == "true"
    pins = pins_of(block)
    assert pins["A"]["isolation_cell_data_pin"] == "true"
    assert pins["ISO"]["isolation_cell_enable_pin"] == "true"
    assert "isolation_cell_enable_pin" not in pins["A"] and "isolation_cell_data_pin" not in pins["ISO"]
    assert pins["Y"]["clamp_0_function"] == '"ISO"'
    assert all(pin["related_power_pin"] == "VDDH" for pin in pins.values())
    assert "is_level_shifter" not in block


@pytest.mark.parametrize("function, attribute", [
    ("A & !ISO", ("clamp_0_function", '"ISO"')),
    ("A & ISO", ("clamp_0_function", '"!ISO"')),
    ("A | ISO", ("clamp_1_function", '"ISO"')),
    ("A | !ISO", ("clamp_1_function", '"!ISO"')),
])
def test_clamp_sense_and_level_come_from_the_function(function, attribute):
    cell = dataclasses.replace(CELLS["wevolt_clamp_1"], functions={"Y": function})
    values = pins_of(cell_text("wevolt_clamp_1", cell))["Y"]
    assert [(key, value) for key, value in values.items() if key.startswith("clamp_")] == [attribute]


@pytest.mark.parametrize("function", ["A ^ ISO", "ISO", "A"])
def test_clamp_function_holding_no_level_refused(function):
    cell = dataclasses.replace(CELLS["wevolt_clamp_1"], functions={"Y": function})
    with pytest.raises(LibertyError, match="does not hold Y at one level"):
        cell_text("wevolt_clamp_1", cell)


def test_clamp_record_without_an_enable_pin_refused():
    cell = dataclasses.replace(CELLS["wevolt_clamp_1"], enable="")
    with pytest.raises(LibertyError, match="wevolt_clamp_1 is a clamp, but its record names no enable pin"):
        cell_text("wevolt_clamp_1", cell)


def test_input_of_a_cell_with_no_power_pin_refused():
    cell = dataclasses.replace(CELLS["wevolt_inv_1"], supplies=("VSS",))
    with pytest.raises(LibertyError, match="A of wevolt_inv_1 is at VDD, .* has 0 power pins"):
        cell_text("wevolt_inv_1", cell)


def with_supply(cell, pin, supply):
    return dataclasses.replace(cell, ports=tuple(dataclasses.replace(port, supply=supply) if port.name == pin
                                                 else port for port in cell.ports))


def test_output_at_a_level_the_cell_has_no_supply_for_refused():
    cell = with_supply(CELLS["wevolt_inv_1"], "Y", "VDDH")
    with pytest.raises(LibertyError, match="the output Y of wevolt_inv_1 is at VDDH, which is no supply pin"):
        cell_text("wevolt_inv_1", cell)


def test_level_that_no_voltage_map_names_refused():
    cell = with_supply(CELLS["wevolt_clamp_1"], "A", "VDDX")
    with pytest.raises(LibertyError, match="A of wevolt_clamp_1 is at VDDX, which no voltage_map names"):
        cell_text("wevolt_clamp_1", cell)


@pytest.mark.parametrize("name, family, found", [
    ("wevolt_upshift_1", "downshift", "shifts LH"),
    ("wevolt_downshift_1", "upshift", "shifts HL"),
])
def test_shifter_type_against_its_levels(name, family, found):
    cell = dataclasses.replace(CELLS[name], family=family)
    with pytest.raises(LibertyError, match=f"{name} is recorded as an .* level shifter, .*{found}"):
        cell_text(name, cell)


def test_shifter_on_one_level_refused():
    cell = with_supply(CELLS["wevolt_downshift_1"], "A", "VDD")
    with pytest.raises(LibertyError, match="which shifts neither way"):
        cell_text("wevolt_downshift_1", cell)


def test_shifter_with_two_data_inputs_refused():
    cell = CELLS["wevolt_upshift_1"]
    ports = (cell.ports[0], dataclasses.replace(cell.ports[0], name="EN"), *cell.ports[1:])
    with pytest.raises(LibertyError, match="data inputs A EN and the outputs Y, not one of each"):
        cell_text("wevolt_upshift_1", dataclasses.replace(cell, ports=ports))


def test_clamp_function_reading_no_pin_of_the_cell_refused():
    cell = dataclasses.replace(CELLS["wevolt_clamp_1"], functions={"Y": "A & !EN"})
    with pytest.raises(LibertyError, match="EN"):
        cell_text("wevolt_clamp_1", cell)


def test_cells_that_cross_supplies_carry_the_main_rail_and_dont_use():
    for name, cell in CELLS.items():
        block = cell_text(name)
        crossing = cell.family in ("upshift", "downshift", "clamp")
        assert ("    dont_use : true ;" in block) == crossing, name
        assert ("std_cell_main_rail : true" in block) == crossing, name


def test_opensta_reads_dont_use(libraries, tmp_path):
    path = tmp_path / "wevolt_tt.lib"
    path.write_text(library(libraries, "tt"))
    script = tmp_path / "dont_use.tcl"
    script.write_text(f"read_liberty {path}\nforeach cell [get_lib_cells wevolt_tt/*] "
                      "{ puts \"CELL [get_name $cell] [get_property $cell dont_use]\" }\nexit\n")
    sta = shutil.which("sta")
    assert sta, "sta is not on PATH"
    result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                            timeout=120)
    found = dict(line.split()[1:] for line in result.stdout.splitlines() if line.startswith("CELL "))
    assert found == {name: "1" if cell.family in ("upshift", "downshift", "clamp") else "0"
                     for name, cell in CELLS.items()}


# supplies are ports of every view


def subcircuit_ports(name):
    for line in (ROOT / "cells" / f"{name}.cdl").read_text().splitlines():
        words = line.split()
        if words[:2] == [".SUBCKT", name]:
            return words[2:]
    raise AssertionError(f"cells/{name}.cdl has no .SUBCKT {name} line")


def lef_pins(name):
    text = (ROOT / "lef" / "wevolt.lef").read_text()
    macro = re.search(rf"^MACRO {name}\n(.*?)^END {name}\n", text, re.M | re.S)
    assert macro, f"lef/wevolt.lef has no MACRO {name}"
    return re.findall(r"^  PIN (\S+)$", macro.group(1), re.M)


def verilog_ports(name):
    """The ports of the model with its power pins."""
    text = (ROOT / "verilog" / f"{name}.v").read_text()
    header = re.search(rf"^module {name}\s*\((.*?)\);", text, re.M | re.S)
    assert header, f"verilog/{name}.v has no module {name}"
    return re.findall(r"\w+", re.sub(r"`(ifdef USE_POWER_PINS|endif)", "", header.group(1)))


def supply_ports(block, ports, signals):
    """The pg_pins of a Liberty cell block beside the ports of a view that are not signal pins."""
    supplies = groups(block, "pg_pin")
    if not supplies:
        raise AssertionError("the cell block holds no pg_pin")
    return sorted(supplies), sorted(set(ports) - set(signals))


@pytest.mark.parametrize("corner", sorted(CORNERS))
@pytest.mark.parametrize("name", DRAWN)
def test_pg_pins_are_the_supply_ports_of_the_schematic_lef_and_verilog(libraries, name, corner):
    block = cell_block(library(libraries, corner), name)
    signals = [port.name for port in CELLS[name].signals]
    for ports in (subcircuit_ports(name), lef_pins(name), verilog_ports(name)):
        pg_pins, supplies = supply_ports(block, ports, signals)
        assert pg_pins == supplies, ports


@pytest.mark.parametrize("change", ["add", "drop"])
def test_pg_pin_other_than_the_supply_ports_is_found(libraries, change):
    block = cell_block(library(libraries, "tt"), "wevolt_clamp_1")
    if change == "add":
        block = block.replace("    pin (A) {", "    pg_pin (VDDX) {\n      voltage_name : VDDH ;\n"
                                                "      pg_type : primary_power ;\n    }\n    pin (A) {", 1)
    else:
        block = re.sub(r"^    pg_pin \(VDD\) \{\n.*?^    \}\n", "", block, count=1, flags=re.M | re.S)
    pg_pins, supplies = supply_ports(block, subcircuit_ports("wevolt_clamp_1"), ["A", "ISO", "Y"])
    assert supplies == ["VDD", "VDDH", "VSS"]
    assert pg_pins == (["VDD", "VDDH", "VDDX", "VSS"] if change == "add" else ["VDDH", "VSS"])


def test_cell_block_without_pg_pins_fails():
    with pytest.raises(AssertionError, match="no pg_pin"):
        supply_ports("    pin (A) {\n      direction : input ;\n    }\n", ["A", "VDD", "VSS"], ["A"])


def test_verilog_ports_are_read():
    assert verilog_ports("wevolt_clamp_1") == ["A", "ISO", "Y", "VDD", "VDDH", "VSS"]
    assert lef_pins("wevolt_clamp_1") == ["A", "ISO", "Y", "VDD", "VDDH", "VSS"]
    assert subcircuit_ports("wevolt_clamp_1") == ["A", "ISO", "Y", "VDD", "VDDH", "VSS"]


# readers


def read_with(tool, library_path, tmp_path):
    found = shutil.which(tool)
    assert found, f"{tool} is not on PATH"
    if tool == "sta":
        script = tmp_path / "read.tcl"
        script.write_text(f"read_liberty {library_path}\nexit\n")
        command = [found, "-no_init", "-no_splash", "-exit", str(script)]
    else:
        command = [found, "-p", f"read_liberty -lib {library_path}"]
    result = subprocess.run(command, capture_output=True, text=True, timeout=120, cwd=tmp_path)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    return [line for line in output.splitlines() if re.search(r"warning|error", line, re.I)]


@pytest.mark.parametrize("tool", ["sta", "yosys"])
@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_readers_take_the_library_without_warning(libraries, tmp_path, tool, corner):
    path = tmp_path / f"wevolt_{corner}.lib"
    path.write_text(library(libraries, corner))
    assert "cell_rise (delay_template)" in path.read_text() and "rise_power (energy_template)" in path.read_text()
    assert read_with(tool, path, tmp_path) == []


def test_reader_warning_is_seen(libraries, tmp_path):
    path = tmp_path / "wevolt_tt.lib"
    path.write_text(library(libraries, "tt").replace("direction : input ;", "direction : sideways ;", 1))
    assert read_with("sta", path, tmp_path)


# area


def boundary_area(library_gds, name):
    layer, datatype = kit_rules().layer("prBoundary.boundary")
    cell = next(cell for cell in gdstk.read_gds(str(library_gds / f"{name}.gds")).cells if cell.name == name)
    (boundary,) = cell.get_polygons(layer=layer, datatype=datatype)
    return boundary.area()


@pytest.mark.parametrize("name", DRAWN)
def test_area_is_the_outline(library_gds, libraries, name):
    area = boundary_area(library_gds, name)
    sites = area / (SITE_WIDTH * ROW_HEIGHT)
    assert sites == pytest.approx(round(sites)) and round(sites) >= 1
    for corner in CORNERS:
        printed = attributes(cell_block(library(libraries, corner), name))["area"]
        assert re.fullmatch(r"\d+(\.\d{1,4})?", printed), printed
        assert float(printed) == pytest.approx(area, abs=5e-5)


@pytest.mark.parametrize("name", sorted(AREAS))
def test_area_printed(library_gds, libraries, name):
    sites, printed = AREAS[name]
    assert boundary_area(library_gds, name) == pytest.approx(sites * SITE_WIDTH * ROW_HEIGHT)
    for corner in CORNERS:
        assert attributes(cell_block(library(libraries, corner), name))["area"] == printed


def test_outline_of_two_sites(gds, out, figures):
    outline(gds / f"{FILL}.gds", FILL, (2 * SITE_WIDTH, ROW_HEIGHT))
    assert run(gds, out, FILL, figures=figures) == 0
    assert attributes(cell_block((out / "wevolt_tt.lib").read_text(), FILL))["area"] == "8.8704"


@pytest.mark.parametrize("width, height, message", [
    (SITE_WIDTH + GRID, ROW_HEIGHT, "not a multiple of the site width 0.48"),
    (SITE_WIDTH - GRID, ROW_HEIGHT, "not a multiple of the site width 0.48"),
    (SITE_WIDTH, ROW_HEIGHT + GRID, "not the row height 9.24"),
    (SITE_WIDTH, ROW_HEIGHT - GRID, "not the row height 9.24"),
], ids=["wide", "narrow", "tall", "short"])
def test_outline_off_the_site_grid_refused(gds, out, figures, width, height, message):
    outline(gds / f"{FILL}.gds", FILL, (width, height))
    with pytest.raises(SystemExit, match=message):
        run(gds, out, TAP, FILL, figures=figures)
    assert list(out.iterdir()) == []


# figures


CLAMP = "wevolt_clamp_1"
TT = corners(LIMITS)["tt"]
TIMING_KINDS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
SIGNALLED = [name for name, spec in CELLS.items() if spec.signals]


def liberty_of(figures, *names):
    return library_liberty("tt", TT, {name: 1.0 for name in names or (CLAMP,)}, RANGES, figures)


def refuse(figures, message, *names):
    with pytest.raises(LibertyError, match=message):
        liberty_of(figures, *names)


def read_back(text):
    return read_library(text, "the written library")


def clamp_figures(figures):
    return figures["cells"][CLAMP]


def clamp_arc(figures, pin):
    return next(arc for arc in clamp_figures(figures)["arcs"] if arc["pin"] == pin)


def arc_groups(library, name, output, pin):
    """The timing and the internal_power group of one arc of a cell read back from Liberty text."""
    (cell,) = library.find("cell", name)
    (found,) = cell.find("pin", output)
    (timing,) = [group for group in found.find("timing") if group.attributes["related_pin"] == pin]
    (power,) = [group for group in found.find("internal_power") if group.attributes["related_pin"] == pin]
    return timing, power


def state_of(when):
    return {word.lstrip("!"): int(not word.startswith("!")) for word in when.split(" * ")}


def test_tables_hold_the_figures_at_a_grid_point():
    figures = made_up_figures()
    slew, load = SLEWS_NS.index(0.2), LOADS_FF.index(5)
    written = {"cell_rise": 0.3652, "rise_transition": 0.4127, "cell_fall": 0.0913, "fall_transition": 0.0588,
               "rise_power": 12.71, "fall_power": 3.084}
    for kind, value in written.items():
        clamp_arc(figures, "ISO")[kind][slew][load] = value
    timing, power = arc_groups(read_back(liberty_of(figures)), CLAMP, "Y", "ISO")
    assert timing.attributes["timing_sense"] == "negative_unate"
    for kind, value in written.items():
        (table,) = (timing if kind in TIMING_KINDS else power).find(kind)
        assert table_values(table, kind)[slew][load] == value, kind


def test_templates_index_the_grid():
    library = read_back(liberty_of(made_up_figures()))
    for template in ("delay_template", "energy_template"):
        assert template_index(library, template, "the written library") == [list(SLEWS_NS), list(LOADS_FF)]


@pytest.mark.parametrize("name", SIGNALLED)
def test_every_figure_is_written(name):
    figures = made_up_figures()
    measured = figures["cells"][name]
    library = read_back(liberty_of(figures, name))
    (cell,) = library.find("cell", name)

    # tables
    for arc in measured["arcs"]:
        timing, power = arc_groups(library, name, arc["output"], arc["pin"])
        assert timing.attributes["timing_sense"] == arc["sense"]
        for kind in KINDS:
            template = "delay_template" if kind in TIMING_KINDS else "energy_template"
            (table,) = (timing if kind in TIMING_KINDS else power).find(kind, template)
            assert table_values(table, kind) == arc[kind], (arc["pin"], kind)
    written = [group for output in CELLS[name].outputs for group in cell.find("pin", output)[0].find("timing")]
    assert len(written) == len(measured["arcs"])

    # pins and leakage
    for pin, values in measured["pins"].items():
        (group,) = cell.find("pin", pin)
        assert {key: float(group.attributes[key]) for key in values} == values, pin
    leakage = [entry["value"] for entry in measured["leakage"]]
    assert float(cell.attributes["cell_leakage_power"]) == pytest.approx(sum(leakage) / len(leakage), rel=1e-4)
    states = [(state_of(group.attributes["when"]), float(group.attributes["value"]))
              for group in cell.find("leakage_power")]
    expected = [(entry["when"], entry["value"]) for entry in measured["leakage"]] if CELLS[name].inputs else []
    assert states == expected


def test_clamp_leakage_states_are_named():
    (cell,) = read_back(liberty_of(made_up_figures())).find("cell", CLAMP)
    assert [group.attributes["when"] for group in cell.find("leakage_power")] == [
        "!A * !ISO", "!A * ISO", "A * !ISO", "A * ISO"]


def test_cells_without_signal_pins_need_no_figures():
    figures = made_up_figures()
    assert not {TAP, FILL} & set(figures["cells"])
    text = liberty_of(figures, TAP, FILL)
    for name in (TAP, FILL):
        assert "leakage" not in cell_block(text, name)


@pytest.mark.parametrize("key", ["slews_ns", "loads_ff", "cells"])
def test_figures_without_the_grid_or_the_cells_refused(key):
    figures = made_up_figures()
    del figures[key]
    refuse(figures, "the figures of tt lack the grid or the cells")


def test_cell_missing_from_the_figures_refused():
    figures = made_up_figures()
    del figures["cells"]["wevolt_inv_1"]
    refuse(figures, "the figures of tt hold no wevolt_inv_1", CLAMP, "wevolt_inv_1")


@pytest.mark.parametrize("key", ["leakage", "pins", "arcs"])
def test_cell_figures_without_a_part_refused(key):
    figures = made_up_figures()
    del clamp_figures(figures)[key]
    refuse(figures, f"the figures of {CLAMP} lack '{key}'")


def test_pin_without_capacitance_refused():
    figures = made_up_figures()
    del clamp_figures(figures)["pins"]["ISO"]
    refuse(figures, f"the figures of {CLAMP} lack 'ISO'")


@pytest.mark.parametrize("kind", KINDS)
def test_missing_table_refused(kind):
    figures = made_up_figures()
    del clamp_arc(figures, "ISO")[kind]
    refuse(figures, f"the figures of {CLAMP} lack '{kind}'")


def short_row(table):
    table[2].pop()


def long_row(table):
    table[5].append(table[5][-1])


def missing_row(table):
    table.pop()


def extra_row(table):
    table.append(list(table[-1]))


@pytest.mark.parametrize("reshape", [short_row, long_row, missing_row, extra_row], ids=lambda reshape: reshape.__name__)
def test_table_of_the_wrong_shape_refused(reshape):
    figures = made_up_figures()
    reshape(clamp_arc(figures, "A")["cell_fall"])
    refuse(figures, f"the cell_fall table of A to Y of {CLAMP} is not 8 by 8")


def in_a_table(figures, value):
    clamp_arc(figures, "A")["rise_power"][3][4] = value


def in_the_leakage(figures, value):
    clamp_figures(figures)["leakage"][2]["value"] = value


def in_a_capacitance(figures, value):
    clamp_figures(figures)["pins"]["ISO"]["fall_capacitance"] = value


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, "0.1", True, None], ids=repr)
@pytest.mark.parametrize("place", [in_a_table, in_the_leakage, in_a_capacitance], ids=lambda place: place.__name__)
def test_entry_that_is_not_a_finite_number_refused(place, value):
    figures = made_up_figures()
    place(figures, value)
    refuse(figures, f"of {CLAMP} is {re.escape(repr(value))}, not a finite number")


@pytest.mark.parametrize("value", [0, -0.01])
@pytest.mark.parametrize("kind", ["rise_transition", "fall_transition"])
def test_slew_of_zero_or_less_refused(kind, value):
    figures = made_up_figures()
    clamp_arc(figures, "ISO")[kind][6][1] = value
    refuse(figures, f"the {kind} table of ISO to Y of {CLAMP} holds a slew of {value}")


@pytest.mark.parametrize("value", [0, -0.5])
@pytest.mark.parametrize("key", ["capacitance", "rise_capacitance", "fall_capacitance"])
def test_capacitance_of_zero_or_less_refused(key, value):
    figures = made_up_figures()
    clamp_figures(figures)["pins"]["A"][key] = value
    refuse(figures, f"the {key} of A of {CLAMP} is {value}, not positive")


@pytest.mark.parametrize("key, value", [("slews_ns", 0), ("slews_ns", -0.01), ("loads_ff", 0), ("loads_ff", -1),
                                        ("slews_ns", math.nan), ("loads_ff", math.inf), ("slews_ns", "0.01"),
                                        ("loads_ff", True)], ids=repr)
def test_grid_value_refused(key, value):
    figures = made_up_figures()
    figures[key][0] = value
    with pytest.raises(LibertyError):
        liberty_of(figures)


@pytest.mark.parametrize("key", ["slews_ns", "loads_ff"])
def test_grid_out_of_order_or_repeated_refused(key):
    for spoil in (lambda index: index.reverse(), lambda index: index.__setitem__(1, index[0])):
        figures = made_up_figures()
        spoil(figures[key])
        with pytest.raises(LibertyError, match=f"the {key} of the figures .* not rising finite numbers"):
            liberty_of(figures)


def missing_state(leakage):
    leakage.pop(1)


def repeated_state(leakage):
    leakage[1]["when"] = dict(leakage[0]["when"])


def state_given_twice(leakage):
    leakage.append(copy.deepcopy(leakage[0]))


def state_of_another_pin(leakage):
    leakage[3]["when"] = {"A": 1, "EN": 1}


@pytest.mark.parametrize("spoil", [missing_state, repeated_state, state_given_twice, state_of_another_pin],
                         ids=lambda spoil: spoil.__name__)
def test_leakage_states_other_than_each_input_state_once_refused(spoil):
    figures = made_up_figures()
    spoil(clamp_figures(figures)["leakage"])
    refuse(figures, f"the leakage figures of {CLAMP} hold the states .*, not each input state once")


def arc_to_another_output(found):
    found[0]["output"] = "X"


def arc_from_another_pin(found):
    found[0]["pin"] = "EN"


def arc_of_the_other_sense(found):
    found[1]["sense"] = "positive_unate"


def arc_given_twice(found):
    found.append(copy.deepcopy(found[0]))


def missing_arc(found):
    found.pop(1)


def no_arc(found):
    found.clear()


@pytest.mark.parametrize("spoil", [arc_to_another_output, arc_from_another_pin, arc_of_the_other_sense,
                                   arc_given_twice, missing_arc, no_arc], ids=lambda spoil: spoil.__name__)
def test_arcs_other_than_the_function_gives_refused(spoil):
    figures = made_up_figures()
    spoil(clamp_figures(figures)["arcs"])
    refuse(figures, f"the figures of {CLAMP} hold the arcs .*, but its function gives")


def test_arc_on_a_tie_cell_refused():
    figures = made_up_figures()
    figures["cells"]["wevolt_tiehi"]["arcs"] = copy.deepcopy(clamp_figures(figures)["arcs"][:1])
    refuse(figures, "the figures of wevolt_tiehi hold the arcs", "wevolt_tiehi")


def missing_corner_file(folder):
    (folder / "ss.json").unlink()
    return "cannot read the figures .*ss.json"


def truncated_corner_file(folder):
    path = folder / "ss.json"
    path.write_text(path.read_text()[:2000])
    return "cannot read the figures .*ss.json"


def corner_file_of_words(folder):
    (folder / "ss.json").write_text("figures of the ss corner\n")
    return "cannot read the figures .*ss.json"


def empty_corner_file(folder):
    (folder / "ss.json").write_text("")
    return "cannot read the figures .*ss.json"


def corner_file_of_bytes(folder):
    (folder / "ss.json").write_bytes(bytes(range(128, 256)))
    return "cannot read the figures .*ss.json"


def corner_file_holding_a_list(folder):
    (folder / "ss.json").write_text("[]\n")
    return "the figures of ss lack the grid or the cells"


def corner_file_with_nan(folder):
    path = folder / "ss.json"
    figures = json.loads(path.read_text())
    figures["cells"]["wevolt_inv_1"]["arcs"][0]["cell_rise"][0][0] = math.nan
    path.write_text(json.dumps(figures))
    return "a cell_rise entry of A to Y of wevolt_inv_1 is nan, not a finite number"


@pytest.mark.parametrize("spoil", [
    missing_corner_file, truncated_corner_file, corner_file_of_words, empty_corner_file,
    corner_file_of_bytes, corner_file_holding_a_list, corner_file_with_nan,
], ids=lambda spoil: spoil.__name__)
def test_refused_corner_file_writes_nothing(gds, out, figures, spoil):
    message = spoil(figures)
    with pytest.raises(SystemExit, match=message) as refused:
        run(gds, out, *DRAWN, figures=figures)
    assert str(refused.value.code).startswith("wevolt.liberty: ")
    assert list(out.iterdir()) == []


# refused input


def missing_gds(gds, out):
    (gds / f"{TAP}.gds").unlink()
    return LIMITS, "cannot read the GDS file"


def garbled_gds(gds, out):
    (gds / f"{TAP}.gds").write_bytes(b"not a GDS stream\n" * 8)
    return LIMITS, "cannot read the GDS file"


def gds_of_another_cell(gds, out):
    shutil.copy(gds / f"{FILL}.gds", gds / f"{TAP}.gds")
    return LIMITS, f"has no cell {TAP}"


def gds_without_outline(gds, out):
    outline(gds / f"{TAP}.gds", TAP)
    return LIMITS, "0 outlines on prBoundary.boundary"


def missing_limits(gds, out):
    return out.parent / "absent.toml", "cannot read the corners"


def garbled_limits(gds, out):
    path = out.parent / "limits.toml"
    path.write_text(LIMITS.read_text().replace("vdd = 1.08", "vdd = 1.08 V", 1))
    return path, "cannot read the corners"


def limits_without_corners(gds, out):
    path = out.parent / "limits.toml"
    path.write_text('kind = "cells"\n')
    return path, "names no corner"


def corner_without_vddh(gds, out):
    path = write_limits(out.parent / "limits.toml", [{"name": "tt", "process": "tt", "vdd": 1.2, "temp": 25}])
    return path, "lacks process, vdd, temp or params.vddh"


def corner_with_words_for_volts(gds, out):
    path = write_limits(out.parent / "limits.toml", [
        {"name": "tt", "process": "tt", "vdd": "nominal", "temp": 25, "params": {"vddh": 3.3}}])
    return path, "lacks process, vdd, temp or params.vddh"


def corner_named_twice(gds, out):
    corner = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 25, "params": {"vddh": 3.3}}
    path = write_limits(out.parent / "limits.toml", [corner, {**corner, "vdd": 1.08}])
    return path, "names the corner tt twice"


@pytest.mark.parametrize("spoil", [
    missing_gds, garbled_gds, gds_of_another_cell, gds_without_outline, missing_limits, garbled_limits,
    limits_without_corners, corner_without_vddh, corner_with_words_for_volts, corner_named_twice,
], ids=lambda spoil: spoil.__name__)
def test_refused_input_writes_nothing(gds, out, figures, spoil):
    limits, message = spoil(gds, out)
    with pytest.raises(SystemExit, match=message) as refused:
        run(gds, out, *DRAWN, figures=figures, limits=limits)
    assert str(refused.value.code).startswith("wevolt.liberty: ")
    assert list(out.iterdir()) == []


@pytest.mark.parametrize("name", ["wevolt_nosuch_1", "WEVOLT_TAP"])
def test_unknown_cell_refused(gds, out, figures, name):
    with pytest.raises(SystemExit, match=f"{name} is not a wevolt cell"):
        run(gds, out, TAP, name, figures=figures)
    assert list(out.iterdir()) == []


def test_cell_not_drawn_refused(gds, out, figures):
    (gds / "wevolt_inv_1.gds").unlink()
    with pytest.raises(SystemExit, match="cannot read the GDS file .*wevolt_inv_1.gds"):
        run(gds, out, TAP, "wevolt_inv_1", figures=figures)
    assert list(out.iterdir()) == []


# command line


def test_command_line_reads_the_project_limits(library_gds, figures_folder, libraries, tmp_path):
    out = tmp_path / "lib"
    result = subprocess.run([sys.executable, "-m", "wevolt.liberty", "--gds", str(library_gds), "--out", str(out),
                             "--figures", str(figures_folder), *DRAWN], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert {path.name: path.read_text() for path in out.iterdir()} == libraries


def test_command_line_failure(library_gds, figures_folder, out):
    result = subprocess.run([sys.executable, "-m", "wevolt.liberty", "--gds", str(library_gds), "--out", str(out),
                             "--figures", str(figures_folder), TAP, "wevolt_nosuch_1"], cwd=ROOT, capture_output=True,
                            text=True)
    assert result.returncode != 0
    assert "wevolt.liberty: wevolt_nosuch_1 is not a wevolt cell" in result.stderr
    assert list(out.iterdir()) == []


def test_command_line_without_figures_fails(library_gds, out):
    result = subprocess.run([sys.executable, "-m", "wevolt.liberty", "--gds", str(library_gds), "--out", str(out),
                             "--figures", str(out.parent / "absent"), TAP], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert re.search(r"^wevolt.liberty: cannot read the figures .*absent/tt.json", result.stderr, re.M)
    assert list(out.iterdir()) == []


# output limits from the tables

def test_max_capacitance_stops_where_a_transition_passes_the_last_slew():
    figures = made_up_figures()
    slews, loads = figures["slews_ns"], figures["loads_ff"]
    for arc in clamp_figures(figures)["arcs"]:
        for kind in ("rise_transition", "fall_transition"):
            arc[kind] = [[0.1] * len(loads) for _ in slews]
    for row in clamp_figures(figures)["arcs"][0]["rise_transition"]:
        row[4] = slews[-1] * 1.01
    text = liberty_of(figures)
    assert f"default_max_transition : {slews[-1]:g} ;" in text
    assert re.search(rf"cell \({CLAMP}\).*?pin \(Y\).*?max_capacitance : {loads[3]:g} ;", text, re.S)


def test_transition_past_the_last_slew_at_the_least_load_refused():
    figures = made_up_figures()
    arc = clamp_figures(figures)["arcs"][1]
    arc["fall_transition"][0][0] = figures["slews_ns"][-1] * 1.01
    with pytest.raises(LibertyError, match="gives a transition above the last input slew .* at the least load"):
        liberty_of(figures)


def test_cycle_energy_below_zero_refused():
    figures = made_up_figures()
    arc = clamp_figures(figures)["arcs"][0]
    arc["rise_power"][2][3] = -arc["fall_power"][2][3] - 0.001
    with pytest.raises(LibertyError, match="gives a rise plus fall energy of -0.001 fJ, below zero"):
        liberty_of(figures)
