import bisect
import functools
import os
import re
from dataclasses import dataclass
from pathlib import Path

import pytest

from wevolt import characterise
from wevolt.library import CELLS
from wevolt.liberty import corners
from wevolt.measure.ngspice import kit_header
from wevolt.tables import read_library, table_values, template_index

ROOT = Path(__file__).resolve().parents[1]
NETLISTS = ROOT / "build" / "extracted"
CORNERS = corners(ROOT / "signoff" / "wevolt.limits.toml")
MODELS = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
INVERTER, UPSHIFT = "wevolt_inv_1", "wevolt_upshift_1"
TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
EPSILON_0 = 8.8541878128e-12
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

# the subcircuits of sg13g2_moslv_mod.lib place these PSP 103 cards of sg13g2_moslv_parm.lib
CARDS = {"sg13_lv_nmos": "sg13g2_lv_nmos_psp", "sg13_lv_pmos": "sg13g2_lv_pmos_psp"}

# strictly inside a grid cell
BETWEEN = (0.07, 7.0)


@dataclass(frozen=True)
class Device:
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    values: dict


def netlist(cell):
    path = NETLISTS / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"no {path.relative_to(ROOT)}; run make extracted first")
    return path


def spice_number(text):
    if text[-1].lower() in SUFFIXES:
        return float(text[:-1]) * SUFFIXES[text[-1].lower()]
    return float(text)


def extracted(cell):
    """The devices of an extracted netlist, and its wiring capacitors in F by the pair of nets."""
    devices, wiring = [], {}
    for line in netlist(cell).read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Xx":
            values = dict(word.split("=") for word in words[6:])
            devices.append(Device(*words[1:6], {name: spice_number(value) for name, value in values.items()}))
        elif words and words[0][0] in "Cc":
            pair = frozenset(words[1:3])
            wiring[pair] = wiring.get(pair, 0.0) + spice_number(words[3])
    return devices, wiring


def corner_factors(process):
    text = (MODELS / "cornerMOSlv.lib").read_text()
    section = re.search(rf"^\.LIB mos_{process}$(.*?)^\.ENDL mos_{process}$", text, re.M | re.S)
    return {name: float(value) for name, value in re.findall(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)", section[1], re.M)}


@functools.cache
def model_card(model, process):
    """The parameters of one of the kit's PSP cards at a process corner, as an extracted netlist sets them."""
    text = (MODELS / "sg13g2_moslv_parm.lib").read_text()
    card = re.search(rf"^\.model {model} psp103va\b.*\n((?:\+.*\n)+)", text, re.M)[1]
    raw = {name.lower(): value.strip("'") for name, value in re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", card)}
    names = {**corner_factors(process), "pre_layout": 0, "ng": 1}

    # the cards give some values as arithmetic on pre_layout, ng and the corner's factors, which Python
    # reads alike; a value is read only when asked for, since some others name the instance's l and w
    return lambda name: float(eval(raw[name], {"__builtins__": {}}, names))


def oxide(device, process):
    """The channel's oxide capacitance and the overlap with outer fringe at each end, in F, with the
    lengths and widths that PSP 103 takes for charge."""
    card = model_card(CARDS[device.model], process)
    width, length = device.values["w"], device.values["l"]
    varied = card("lvaro") * (1 + card("lvarl") * 1e-6 / length) * (1 + card("lvarw") * 1e-6 / width)
    channel_length = length + varied - 2 * card("lap") + card("dlq")
    channel_width = width - 2 * card("wot") + card("dwq")
    channel = EPSILON_0 * card("epsroxo") / card("toxo") * channel_width * channel_length
    overlap = EPSILON_0 * card("epsroxo") / card("toxovo") * channel_width * card("lov")
    fringe = card("cfrw") * (width + card("dwq")) / 1e-6
    return channel, overlap + fringe


def junction_charge(device, process, swing):
    """The charge in C that the drain junction takes over a reverse bias from 0 to the swing, from its
    area, its perimeter to the isolation and its edge at the gate."""
    card = model_card(CARDS[device.model], process)
    gate_edge = device.values["w"] - 2 * card("wot")
    charge = 0.0
    for part, size in (("bot", device.values["ad"]), ("sti", device.values["pd"] - gate_edge), ("gat", gate_edge)):
        built_in, grading = card(f"vbir{part}"), card(f"p{part}")
        charge += (size * card(f"cjor{part}") * built_in / (1 - grading)
                   * ((1 + swing / built_in) ** (1 - grading) - 1))
    return charge


def liberty_cell(corner, cell):
    path = ROOT / "lib" / f"wevolt_{corner}.lib"
    library = read_library(path.read_text(), path)
    (group,) = library.find("cell", cell)
    return library, group, path


def tables(corner, cell, pin, kind):
    """The index of slews, the index of loads and the rows of each table in one group of an output pin."""
    library, group, path = liberty_cell(corner, cell)
    (output,) = group.find("pin", pin)
    (holder,) = output.find(kind)
    found = {}
    for table in holder.groups:
        index_1, index_2 = template_index(library, table.arguments[0], path)
        found[table.kind] = index_1, index_2, table_values(table, path)
    return found


def bilinear(table, slew, load):
    """The table's value between grid points, as OpenSTA interpolates it."""
    slews, loads, rows = table
    row = min(max(bisect.bisect_right(slews, slew) - 1, 0), len(slews) - 2)
    column = min(max(bisect.bisect_right(loads, load) - 1, 0), len(loads) - 2)
    across = (slew - slews[row]) / (slews[row + 1] - slews[row])
    down = (load - loads[column]) / (loads[column + 1] - loads[column])
    return ((1 - across) * (1 - down) * rows[row][column] + across * (1 - down) * rows[row + 1][column]
            + (1 - across) * down * rows[row][column + 1] + across * down * rows[row + 1][column + 1])


def fresh_timing(cell, corner, slew, load, folder, monkeypatch):
    """Delay and slew of each output edge from the characteriser's sweep run at one point."""
    monkeypatch.setattr(characterise, "SLEWS_NS", (slew,))
    monkeypatch.setattr(characterise, "LOADS_FF", (load,))
    spec = CELLS[cell]
    (arc,) = characterise.arcs(spec)
    (waves,) = characterise.simulate(characterise.Job(cell, corner, arc), CORNERS[corner], netlist(cell).parent, folder)
    found = {}
    for edge in characterise.point_edges(waves, spec, CORNERS[corner], arc, slew, load, (0.0, 0.0)):
        sense = "rise" if edge.output_rising else "fall"
        found[f"cell_{sense}"], found[f"{sense}_transition"] = edge.delay, edge.slew
    return found


# seen within 1.9 % for the inverter, whose slews bend between grid points, and 0.3 % for the level shifter
@pytest.mark.parametrize("cell, corner, bound", [(INVERTER, "tt", 0.025), (UPSHIFT, "ss", 0.005)])
def test_table_between_grid_points_matches_a_fresh_run(cell, corner, bound, tmp_path, monkeypatch):
    found = tables(corner, cell, "Y", "timing")

    # interpolated against simulated
    fresh = fresh_timing(cell, corner, *BETWEEN, tmp_path, monkeypatch)
    errors = {kind: bilinear(found[kind], *BETWEEN) / fresh[kind] - 1 for kind in TIMING}
    assert all(abs(error) < bound for error in errors.values()), errors


def test_input_capacitance_against_gate_oxide():
    devices, wiring = extracted(INVERTER)
    _, group, _ = liberty_cell("tt", INVERTER)
    (pin,) = group.find("pin", "A")
    figure = float(pin.attributes["capacitance"]) * 1e-15

    # wiring on A, doubled toward Y
    estimate = sum(value * (2 if nets - {"A"} == {"Y"} else 1) for nets, value in wiring.items() if "A" in nets)

    # gate oxide, ends at Y doubled
    for device in devices:
        if device.gate == "A":
            channel, end = oxide(device, "tt")
            estimate += channel + end * ((2 if device.drain == "Y" else 1) + (2 if device.source == "Y" else 1))

    # the oxide is taken at full value though it depletes over part of the swing; seen 13 % below
    assert abs(figure / estimate - 1) < 0.3, (figure, estimate)


def test_switching_energy_against_charge_at_output():
    devices, wiring = extracted(INVERTER)
    vdd = CORNERS["tt"]["vdd"]
    power = tables("tt", INVERTER, "Y", "internal_power")
    figure = (power["rise_power"][2][0][0] + power["fall_power"][2][0][0]) * 1e-15

    # wiring on Y, doubled toward A
    charge = sum(value * (2 if "A" in nets else 1) for nets, value in wiring.items() if "Y" in nets) * vdd

    # gate ends and drain junctions
    for device in devices:
        if device.drain == "Y":
            charge += 2 * oxide(device, "tt")[1] * vdd + junction_charge(device, "tt", vdd)
    estimate = charge * vdd

    # a cycle draws from VDD the charge that Y takes; the overlaps deplete over part of it, seen 15 % below
    assert abs(figure / estimate - 1) < 0.3, (figure, estimate)


def test_load_energy_on_rising_output():
    vdd = CORNERS["tt"]["vdd"]
    power = tables("tt", INVERTER, "Y", "internal_power")
    _, loads, rows = power["rise_power"]
    falling = power["fall_power"][2]

    # supply energy at extreme loads
    supply = [rows[0][column] + loads[column] * vdd ** 2 for column in (0, -1)]
    ratio = (supply[1] - supply[0]) / ((loads[-1] - loads[0]) * vdd ** 2)

    # the load left in the rising edge gives 2 and half of it 1.5, the internal energy moves 0.4 %
    assert abs(ratio - 1) < 0.05, ratio

    # the rising output draws Y's own charge from VDD, so swapped edges would put it below the falling
    assert rows[0][0] > falling[0][0], (rows[0][0], falling[0][0])


def held_leakage(spec, corner, level, folder):
    """Power in nW from a transient that ramps the supply and the input up and holds them."""
    settings = CORNERS[corner]
    vdd, stop_ns, hold_ns = settings["vdd"], 200.0, 100.0
    header = kit_header(folder, settings["process"], settings["temp"], vdd, {"vddh": settings["vddh"]})

    # supply and input ramped up
    deck = [f"* {spec.name} held with A at {level}", *characterise.circuit(spec, netlist(spec.name), header),
            f"vvdd vdd 0 pwl(0 0 1n {vdd:g})", "vvss vss 0 0", f"va a 0 pwl(0 0 1n {vdd * level:g})",
            ".control", "set wr_singlescale", "set wr_vecnames", f"tran 10p {stop_ns:g}n 0 1n",
            "wrdata held v(a) i(va) i(vvdd)", "quit", ".endc", ".end"]
    characterise.run_ngspice(folder, "\n".join(deck) + "\n")

    # mean over the hold
    waves = characterise.read_table(folder / "held", ["v(a)", "i(va)", "i(vvdd)"], stop_ns)
    power = -(vdd * waves["i(vvdd)"] + waves["v(a)"] * waves["i(va)"])
    start, stop = (stop_ns - hold_ns) * 1e-9, stop_ns * 1e-9
    return characterise.integral(waves["time"], power, start, stop) / (stop - start) * 1e9


@pytest.mark.parametrize("level, when", [(0, "!A"), (1, "A")])
def test_leakage_against_a_held_transient(level, when, tmp_path):
    _, group, _ = liberty_cell("tt", INVERTER)
    (state,) = [one for one in group.find("leakage_power") if one.attributes["when"] == when]
    figure = float(state.attributes["value"])
    held = held_leakage(CELLS[INVERTER], "tt", level, tmp_path)
    assert abs(figure / held - 1) < 0.1, (figure, held)
