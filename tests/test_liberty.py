import dataclasses
import itertools
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import gdstk
import pytest

from wevolt import build
from wevolt.liberty import LibertyError, cell_liberty, corners, main, voltage_ranges
from wevolt.library import CELLS
from wevolt.rules import kit_rules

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

# header fields and the corner value behind each
FIELDS = {
    "nom_voltage": "vdd",
    "nom_temperature": "temp",
    "voltage_map VDD": "vdd",
    "voltage_map VDDH": "vddh",
    "operating voltage": "vdd",
    "operating temperature": "temp",
}


@pytest.fixture(scope="module")
def libraries(library_gds, tmp_path_factory):
    out = tmp_path_factory.mktemp("lib")
    assert main(["--gds", str(library_gds), "--out", str(out), "--limits", str(LIMITS), *DRAWN]) == 0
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
    return dict(re.findall(r"^\s+(\w+) : (.*?) ;$", body, re.M))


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


def run(gds, out, *cells, limits=LIMITS):
    return main(["--gds", str(gds), "--out", str(out), "--limits", str(limits), *cells])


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


def test_header_states_the_process_of_a_renamed_corner(gds, out):
    limits = write_limits(out.parent / "limits.toml", [
        {"name": "slow_hot", "process": "ss", "vdd": 1.08, "temp": 125, "params": {"vddh": 3.0}}])
    run(gds, out, *DRAWN, limits=limits)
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


def test_negative_temperature_and_whole_volts(gds, out):
    limits = write_limits(out.parent / "limits.toml", [
        {"name": "cold", "process": "ff", "vdd": 1.32, "temp": -40, "params": {"vddh": 4}}])
    assert run(gds, out, TAP, limits=limits) == 0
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
        assert pins == {
            "A": {"direction": "input", "related_power_pin": "VDD", "related_ground_pin": "VSS",
                  "input_signal_level": "VDD", "level_shifter_data_pin": "true"},
            "Y": {"direction": "output", "related_power_pin": "VDDH", "related_ground_pin": "VSS",
                  "output_signal_level": "VDDH", "function": '"A"'},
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


def test_outline_of_two_sites(gds, out):
    outline(gds / f"{FILL}.gds", FILL, (2 * SITE_WIDTH, ROW_HEIGHT))
    assert run(gds, out, FILL) == 0
    assert attributes(cell_block((out / "wevolt_tt.lib").read_text(), FILL))["area"] == "8.8704"


@pytest.mark.parametrize("width, height, message", [
    (SITE_WIDTH + GRID, ROW_HEIGHT, "not a multiple of the site width 0.48"),
    (SITE_WIDTH - GRID, ROW_HEIGHT, "not a multiple of the site width 0.48"),
    (SITE_WIDTH, ROW_HEIGHT + GRID, "not the row height 9.24"),
    (SITE_WIDTH, ROW_HEIGHT - GRID, "not the row height 9.24"),
], ids=["wide", "narrow", "tall", "short"])
def test_outline_off_the_site_grid_refused(gds, out, width, height, message):
    outline(gds / f"{FILL}.gds", FILL, (width, height))
    with pytest.raises(SystemExit, match=message):
        run(gds, out, TAP, FILL)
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
def test_refused_input_writes_nothing(gds, out, spoil):
    limits, message = spoil(gds, out)
    with pytest.raises(SystemExit, match=message) as refused:
        run(gds, out, *DRAWN, limits=limits)
    assert str(refused.value.code).startswith("wevolt.liberty: ")
    assert list(out.iterdir()) == []


@pytest.mark.parametrize("name", ["wevolt_nosuch_1", "WEVOLT_TAP"])
def test_unknown_cell_refused(gds, out, name):
    with pytest.raises(SystemExit, match=f"{name} is not a wevolt cell"):
        run(gds, out, TAP, name)
    assert list(out.iterdir()) == []


def test_cell_not_drawn_refused(gds, out):
    (gds / "wevolt_inv_1.gds").unlink()
    with pytest.raises(SystemExit, match="cannot read the GDS file .*wevolt_inv_1.gds"):
        run(gds, out, TAP, "wevolt_inv_1")
    assert list(out.iterdir()) == []


# command line


def test_command_line_reads_the_project_limits(library_gds, libraries, tmp_path):
    out = tmp_path / "lib"
    result = subprocess.run([sys.executable, "-m", "wevolt.liberty", "--gds", str(library_gds), "--out", str(out), *DRAWN],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert {path.name: path.read_text() for path in out.iterdir()} == libraries


def test_command_line_failure(library_gds, out):
    result = subprocess.run([sys.executable, "-m", "wevolt.liberty", "--gds", str(library_gds), "--out", str(out),
                             TAP, "wevolt_nosuch_1"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "wevolt.liberty: wevolt_nosuch_1 is not a wevolt cell" in result.stderr
    assert list(out.iterdir()) == []
