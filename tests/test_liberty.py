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
from wevolt.liberty import cell_liberty, main
from wevolt.library import CELLS
from wevolt.rules import kit_rules

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "wevolt.limits.toml"
CORNERS = {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}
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
                  "level_shifter_data_pin": "true"},
            "Y": {"direction": "output", "related_power_pin": "VDDH", "related_ground_pin": "VSS",
                  "function": '"A"'},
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
    block = "\n".join(cell_liberty(CELLS[name], 1.0)[1:-1]) + "\n"
    pins = {pin: attributes(body) for pin, body in groups(block, "pin").items()}
    outputs = {pin: values["function"] for pin, values in pins.items() if values["direction"] == "output"}
    assert outputs == {pin: f'"{function}"' for pin, function in functions.items()}
    assert all("function" not in values for values in pins.values() if values["direction"] == "input")


DOWNSHIFT_INPUT = pytest.mark.xfail(strict=True, raises=AssertionError,
                                    reason="the input A of the down-shifter names VDDH as its related power pin, "
                                           "and the cell has no VDDH pg_pin")


@pytest.mark.parametrize("name", [
    pytest.param(name, marks=[DOWNSHIFT_INPUT] if name == "wevolt_downshift_1" else [], id=name) for name in CELLS])
def test_related_power_pin_is_a_pg_pin_of_the_cell(name):
    block = "\n".join(cell_liberty(CELLS[name], 1.0)[1:-1]) + "\n"
    supplies = set(groups(block, "pg_pin"))
    for pin, body in groups(block, "pin").items():
        values = attributes(body)
        assert values["related_power_pin"] in supplies, pin
        assert values["related_ground_pin"] in supplies, pin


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
