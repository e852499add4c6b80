import dataclasses
import shutil
from pathlib import Path

import numpy
import pytest

from wevolt import characterise
from wevolt.characterise import (CAPACITANCE_SLEW_NS, SETTLED, Arc, CharacterisationError, Edge, Job, arcs,
                                 cell_figures, check_log, crossing, edge, input_capacitance, integral, point_edges,
                                 greatest_capacitance, read_table, settled, simulate, slowest, window)
from wevolt.liberty import LibertyError, check_figures, corners
from wevolt.library import CELLS
from wevolt.measure.ngspice import SimulationError, read_values

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "characterise"
LIMITS = ROOT / "signoff" / "wevolt.limits.toml"
EXTRACTED = ROOT / "build" / "extracted"
INVERTER = CELLS["wevolt_inv_1"]
CLAMP = CELLS["wevolt_clamp_1"]
INVERTING = Arc("wevolt_inv_1", "A", "Y", (), True)
CORNER = {"process": "tt", "temp": 25.0, "vdd": 1.2, "vddh": 3.3}
VDD = CORNER["vdd"]
TYPICAL = corners(LIMITS)["tt"]

# the inverter's devices with both gates on VSS instead of A, so that Y stays at VDD
HELD = CASES / "held.spice"
# the inverter with a 1 mA source on Y that reverses at mid-rail once the run passes 8.1 ns, which no time step
# can follow. A point at the 0.01 ns slew stops before 8.1 ns and one at 0.05 ns after it.
DIVERGING = CASES / "diverging.spice"
DIVERGING_NS = 8.1
# the inverter with the same source from time zero, so that no point finds an operating point
NO_OPERATING_POINT = CASES / "no_operating_point.spice"

# one picosecond samples, the input edge at 1 ns and the output's midpoint 40 ps after the input's
PICOSECOND = 1e-12
TIME = numpy.arange(4001) * PICOSECOND
BEGIN, END = 200 * PICOSECOND, 3800 * PICOSECOND
INPUT_EDGE = (1000 * PICOSECOND, 1100 * PICOSECOND)
OUTPUT_EDGE = (1065 * PICOSECOND, 1115 * PICOSECOND)
DELAY_NS, SLEW_NS = 0.04, 0.04

# a supply pulse of 100 uA for 150 ps on average, 18 fJ at 1.2 V, against 50 nW of leakage over the 3.6 ns
# window and 2 fF of load
SUPPLY_PULSE = ((1000 * PICOSECOND, 0.0), (1050 * PICOSECOND, -1e-4), (1150 * PICOSECOND, -1e-4),
                (1200 * PICOSECOND, 0.0))
DRAWN_FJ = 18.0
LEAKAGE_NW = 50.0
LEAKAGE_FJ = 0.18
LOAD_FF = 2.0

LOG = """
Note: No compatibility mode selected!

Circuit: * a_y of wevolt_inv_1

running point_0 at 0.01 ns and 0.5 fF
Reset re-loads circuit * a_y of wevolt_inv_1
No. of Data Rows : 937
running point_1 at 0.01 ns and 1 fF
Reset re-loads circuit * a_y of wevolt_inv_1
"""
TIMESTEP = ('doAnalyses: TRAN:  Timestep too small; time = 8.10172e-09, timestep = 1.25e-23: '
            'trouble with node "vvss#branch"\n')

COLUMNS = ["v(a)", "v(y)"]
TABLE = [(0.0, 0.0, 1.2), (5e-10, 0.6, 0.6), (1e-9, 1.2, 0.0)]
PRINTED = "leakage_0 = 4.274420e-11\nleakage_1 = 8.797949e-11\n"


def ramp(start, stop, low, high):
    return numpy.interp(TIME, (start, stop), (low, high))


def waves(input_rising, glitch=False):
    """An input edge and the inverter's output edge, with the supply pulse between them. A glitch puts a
    30 ps triangle of a quarter of the swing on Y at the start of the input edge."""
    low, high = (0.0, VDD) if input_rising else (VDD, 0.0)
    output = ramp(*OUTPUT_EDGE, high, low)
    if glitch:
        output = output + numpy.interp(TIME, (1000 * PICOSECOND, 1015 * PICOSECOND, 1030 * PICOSECOND),
                                       (0.0, VDD / 4, 0.0))
    times, currents = zip(*SUPPLY_PULSE)
    return {"time": TIME, "v(a)": ramp(*INPUT_EDGE, low, high), "v(y)": output,
            "i(va)": numpy.zeros_like(TIME), "i(vvdd)": numpy.interp(TIME, times, currents)}


def capacitance_waves(rise_charge, fall_charge):
    """The input source's current with a 150 ps pulse carrying each charge after each edge of the
    capacitance run, the current into the source counted positive as ngspice does."""
    start, half, _ = (value * 1e-9 for value in window(INVERTER, CAPACITANCE_SLEW_NS))
    time = numpy.arange(8300) * PICOSECOND
    current = numpy.zeros_like(time)
    for begin, charge in ((start, -rise_charge), (start + half, fall_charge)):
        knots = begin + numpy.array((100, 150, 250, 300)) * PICOSECOND
        current += numpy.interp(time, knots, numpy.array((0.0, 1.0, 1.0, 0.0)) * charge / (150 * PICOSECOND))
    return {"time": time, "i(va)": current}


def table_text(rows, names=COLUMNS):
    lines = [" ".join(f"{name:<15}" for name in ["time", *names])]
    lines += ["".join(f" {value:.8e} " for value in row) for row in rows]
    return "\n".join(lines) + "\n"


def netlists(folder, case):
    """A folder holding a case as the inverter's extracted netlist."""
    folder.mkdir()
    shutil.copy(case, folder / "wevolt_inv_1.spice")
    return folder


def grid_of(monkeypatch, slews, loads):
    monkeypatch.setattr(characterise, "SLEWS_NS", slews)
    monkeypatch.setattr(characterise, "LOADS_FF", loads)


# crossings and integrals

RAMP_TIME = numpy.linspace(0, 1e-9, 11)
RISING = VDD * RAMP_TIME / 1e-9


@pytest.mark.parametrize("voltage, level, rising, expected", [
    (RISING, 0.66, True, 0.55e-9),
    (VDD - RISING, 0.3, False, 0.75e-9),
])
def test_crossing_of_a_ramp_is_interpolated(voltage, level, rising, expected):
    assert crossing(RAMP_TIME, voltage, level, rising, 0, 1e-9, "Y") == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("voltage, rising, after, message", [
    (numpy.full(11, 0.2), True, 0, "Y does not rise through 0.6 V between 0 and 1 ns"),
    (RISING, False, 0, "Y does not fall through 0.6 V between 0 and 1 ns"),
    (RISING, True, 0.6e-9, "Y does not rise through 0.6 V between 0.6 and 1 ns"),
])
def test_waveform_that_never_crosses_refused(voltage, rising, after, message):
    with pytest.raises(CharacterisationError, match=message):
        crossing(RAMP_TIME, voltage, 0.6, rising, after, 1e-9, "Y")


def test_last_crossing_taken_when_asked():
    time = numpy.linspace(0, 4e-9, 5)
    voltage = numpy.array((0.0, VDD, 0.0, VDD, 0.0))
    assert crossing(time, voltage, VDD / 2, True, 0, 4e-9, "Y") == pytest.approx(0.5e-9)
    assert crossing(time, voltage, VDD / 2, True, 0, 4e-9, "Y", last=True) == pytest.approx(2.5e-9)
    assert crossing(time, voltage, VDD / 2, False, 0, 4e-9, "Y", last=True) == pytest.approx(3.5e-9)


def test_integral_of_a_constant_and_of_a_ramp():
    time = numpy.linspace(0, 10, 11)
    assert integral(time, numpy.full(11, 3.0), 0.5, 9.5) == pytest.approx(27.0)
    assert integral(time, 2 * time, 1.5, 7.25) == pytest.approx(7.25 ** 2 - 1.5 ** 2)


@pytest.mark.parametrize("target, sense", [(0.0, 1), (VDD, -1)])
def test_settled_just_inside_its_share_and_not_past_it(target, sense):
    time = numpy.array((0, 1e-9))
    margin = SETTLED * VDD
    settled(time, numpy.full(2, target + sense * margin * 0.999), 0.5e-9, target, VDD, "Y")
    with pytest.raises(CharacterisationError, match=f"Y is at .* V at 0.5 ns, not within 2 % of its swing of "
                                                    f"{target:g} V; it has not settled"):
        settled(time, numpy.full(2, target + sense * margin * 1.001), 0.5e-9, target, VDD, "Y")


# edges

@pytest.mark.parametrize("input_rising, energy", [
    (True, DRAWN_FJ - LEAKAGE_FJ),
    (False, DRAWN_FJ - LEAKAGE_FJ - LOAD_FF * VDD ** 2),
])
def test_edge_gives_delay_slew_and_energy(input_rising, energy):
    found = edge(waves(input_rising), INVERTER, CORNER, INVERTING, LOAD_FF, BEGIN, END, input_rising, LEAKAGE_NW)
    assert found.output_rising is not input_rising
    assert found.delay == pytest.approx(DELAY_NS, rel=1e-6)
    assert found.slew == pytest.approx(SLEW_NS, rel=1e-6)
    assert found.energy == pytest.approx(energy, rel=1e-6)


def test_slew_taken_past_an_early_glitch():
    glitched = waves(False, glitch=True)
    assert crossing(TIME, glitched["v(y)"], 0.1 * VDD, True, BEGIN, END, "Y") < OUTPUT_EDGE[0]
    found = edge(glitched, INVERTER, CORNER, INVERTING, LOAD_FF, BEGIN, END, False, LEAKAGE_NW)
    assert found.delay == pytest.approx(DELAY_NS, rel=1e-6)
    assert found.slew == pytest.approx(SLEW_NS, rel=1e-6)


def test_input_capacitance_is_charge_over_swing():
    rise, fall = input_capacitance(capacitance_waves(2.4e-15, 3.6e-15), INVERTER, CORNER, "A")
    assert (rise, fall) == (pytest.approx(2.0, rel=1e-6), pytest.approx(3.0, rel=1e-6))


@pytest.mark.parametrize("rise_charge, fall_charge, sense", [
    (0.0, 2.4e-15, "rising"),
    (-2.4e-15, 2.4e-15, "rising"),
    (2.4e-15, 0.0, "falling"),
    (2.4e-15, -1e-18, "falling"),
])
def test_input_charge_of_zero_or_less_refused(rise_charge, fall_charge, sense):
    with pytest.raises(CharacterisationError, match=f"the {sense} edge of A of wevolt_inv_1 takes a charge of "
                                                    f".* fF times its swing, which is no capacitance"):
        input_capacitance(capacitance_waves(rise_charge, fall_charge), INVERTER, CORNER, "A")


# side states

LOW, HIGH = (("ISO", 0),), (("ISO", 1),)
MEASURED = {
    LOW: [(Edge(True, 0.10, 0.05, 1.0), Edge(False, 0.20, 0.06, 2.0)),
          (Edge(True, 0.30, 0.08, 3.0), Edge(False, 0.15, 0.07, 4.0))],
    HIGH: [(Edge(True, 0.12, 0.09, 5.0), Edge(False, 0.18, 0.04, 6.0)),
           (Edge(True, 0.25, 0.03, 7.0), Edge(False, 0.16, 0.02, 8.0))],
}


@pytest.mark.parametrize("order", [(LOW, HIGH), (HIGH, LOW)])
def test_slowest_side_state_taken_per_point_and_edge(order):
    chosen = slowest({state: MEASURED[state] for state in order})
    assert chosen == [((MEASURED[HIGH][0][0], HIGH), (MEASURED[LOW][0][1], LOW)),
                      ((MEASURED[LOW][1][0], LOW), (MEASURED[HIGH][1][1], HIGH))]
    assert [(rise.slew, rise.energy, fall.slew, fall.energy) for (rise, _), (fall, _) in chosen] == [
        (0.09, 5.0, 0.06, 2.0), (0.08, 3.0, 0.02, 8.0)]


@pytest.mark.parametrize("measured, message", [
    ({}, "no side state was measured"),
    ({LOW: MEASURED[LOW][:1], HIGH: MEASURED[HIGH]}, r"the side states hold \[1, 2\] grid points, not one count"),
])
def test_no_side_state_or_unequal_grids_refused(measured, message):
    with pytest.raises(CharacterisationError, match=message):
        slowest(measured)


# ngspice output

def test_table_read_by_column(tmp_path):
    path = tmp_path / "point_0"
    path.write_text(table_text(TABLE))
    table = read_table(path, COLUMNS, 1.0)
    assert list(table) == ["time", *COLUMNS]
    assert table["v(y)"].tolist() == [1.2, 0.6, 0.0]


@pytest.mark.parametrize("text, message", [
    (None, "ngspice wrote no point_0 in .*; the run stopped before it"),
    ("", "point_0 is empty"),
    (table_text(TABLE, ["v(a)", "v(x)"]), r"holds the columns time v\(a\) v\(x\), not time v\(a\) v\(y\)"),
    (table_text(TABLE).replace("6.00000000e-01", "6.0000000Oe-01", 1), "line 3 is not 3 finite numbers"),
    (table_text([TABLE[0], (5e-10, 0.6), TABLE[2]]), "line 3 is not 3 finite numbers: '5.00000000e-10  6.0"),
    (table_text([TABLE[0], (5e-10, numpy.nan, 0.6), TABLE[2]]), "line 3 is not 3 finite numbers"),
    (table_text([TABLE[0], (5e-10, 0.6, numpy.inf), TABLE[2]]), "line 3 is not 3 finite numbers"),
    (table_text([TABLE[0]]), "holds 1 time points"),
    (table_text([TABLE[0], TABLE[1], TABLE[1], TABLE[2]]), "time does not rise from row to row"),
    (table_text([TABLE[0], TABLE[2], TABLE[1]]), "time does not rise from row to row"),
    (table_text([TABLE[0], TABLE[1], (8e-10, 1.2, 0.0)]),
     "ends at 0.8 ns, before the stop time of 1 ns; the run was cut"),
])
def test_table_that_is_missing_garbled_or_cut_refused(tmp_path, text, message):
    path = tmp_path / "point_0"
    if text is not None:
        path.write_text(text)
    with pytest.raises(CharacterisationError, match=message):
        read_table(path, COLUMNS, 1.0)


def test_printed_values_read_once_each():
    found = read_values("Note: No compatibility mode selected!\n" + PRINTED, ["leakage_0", "leakage_1"], "deck.log")
    assert found == {"leakage_0": 4.27442e-11, "leakage_1": 8.797949e-11}


@pytest.mark.parametrize("text, message", [
    (PRINTED.split("\n")[0], "ngspice printed no leakage_1; see deck.log"),
    (PRINTED + "leakage_0 = 4.274420e-11\n", "ngspice printed leakage_0 twice; see deck.log"),
    (PRINTED.replace("8.797949e-11", "8.797949e-1l"), "ngspice printed no leakage_1; see deck.log"),
])
def test_printed_value_missing_twice_or_garbled_refused(text, message):
    with pytest.raises(SimulationError, match=message):
        read_values(text, ["leakage_0", "leakage_1"], "deck.log")


def test_clean_log_read(tmp_path):
    (tmp_path / "deck.log").write_text(LOG)
    assert check_log(tmp_path / "deck.log") == LOG


def test_missing_log_refused(tmp_path):
    with pytest.raises(CharacterisationError, match="ngspice wrote no log .*deck.log"):
        check_log(tmp_path / "deck.log")


def test_error_in_the_log_refused_naming_its_point(tmp_path):
    (tmp_path / "deck.log").write_text(LOG + TIMESTEP + "\ntran simulation(s) aborted\n")
    with pytest.raises(CharacterisationError, match=r"ngspice: doAnalyses: TRAN:  Timestep too small; .* while "
                                                    r"running point_1 at 0.01 ns and 1 fF; see .*deck.log"):
        check_log(tmp_path / "deck.log")


# ngspice runs

def test_point_that_does_not_converge_refused_naming_it(tmp_path, monkeypatch):
    assert window(INVERTER, 0.01)[2] < DIVERGING_NS < window(INVERTER, 0.05)[2]
    grid_of(monkeypatch, (0.01, 0.05), (0.5,))
    job = Job("wevolt_inv_1", "tt", INVERTING)
    with pytest.raises(CharacterisationError, match="Timestep too small.* while running point_1 at 0.05 ns and "
                                                    "0.5 fF; see .*deck.log"):
        simulate(job, TYPICAL, netlists(tmp_path / "netlists", DIVERGING), tmp_path / "runs")


def test_cell_without_an_operating_point_refused(tmp_path, monkeypatch):
    grid_of(monkeypatch, (0.01,), (0.5,))
    job = Job("wevolt_inv_1", "tt", INVERTING)
    with pytest.raises(CharacterisationError, match="ngspice: Error: Transient op failed, timestep too small"):
        simulate(job, TYPICAL, netlists(tmp_path / "netlists", NO_OPERATING_POINT), tmp_path / "runs")


def test_failed_operating_point_names_its_point(tmp_path, monkeypatch):
    grid_of(monkeypatch, (0.01,), (0.5,))
    job = Job("wevolt_inv_1", "tt", INVERTING)
    with pytest.raises(CharacterisationError, match="Transient op failed.* while running point_0 at 0.01 ns"):
        simulate(job, TYPICAL, netlists(tmp_path / "netlists", NO_OPERATING_POINT), tmp_path / "runs")


def test_output_that_does_not_switch_refused(tmp_path, monkeypatch):
    grid_of(monkeypatch, (0.01,), (0.5,))
    job = Job("wevolt_inv_1", "tt", INVERTING)
    found = simulate(job, TYPICAL, netlists(tmp_path / "netlists", HELD), tmp_path / "runs")
    assert len(found) == 1

    # the settled check at the end of the rising input's window refuses Y before any crossing is sought
    with pytest.raises(CharacterisationError, match=r"Y of wevolt_inv_1 \(A_Y, 0.5 fF\) is at 1.2 V at .* ns, not "
                                                    r"within 2 % of its swing of 0 V; it has not settled"):
        point_edges(found[0], INVERTER, TYPICAL, INVERTING, 0.01, 0.5, (0.05, 0.05))


def test_extracted_inverter_at_the_two_smallest_points(tmp_path, monkeypatch):
    netlist = EXTRACTED / "wevolt_inv_1.spice"
    assert netlist.is_file(), f"no {netlist.relative_to(ROOT)}; run make extracted first"
    slews, loads = characterise.SLEWS_NS[:1], characterise.LOADS_FF[:2]
    grid_of(monkeypatch, slews, loads)
    static = simulate(Job("wevolt_inv_1", "tt"), TYPICAL, EXTRACTED, tmp_path)
    sweep = simulate(Job("wevolt_inv_1", "tt", INVERTING), TYPICAL, EXTRACTED, tmp_path)
    figures = cell_figures(INVERTER, TYPICAL, static, {INVERTING: sweep})
    check_figures(INVERTER, figures, (slews, loads))

    (arc,) = figures["arcs"]
    assert (arc["pin"], arc["output"], arc["sense"]) == ("A", "Y", "negative_unate")
    for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        (light, heavy), = arc[table]
        assert 0 < light < heavy < 0.1, table
    assert all(value > 0 for value in arc["rise_power"][0])
    assert 1 < figures["pins"]["A"]["capacitance"] < 10
    assert all(0 < entry["value"] < 10 for entry in figures["leakage"])


# arcs

def test_clamp_arcs_hold_the_other_input_where_it_passes():
    assert arcs(CLAMP) == [Arc("wevolt_clamp_1", "A", "Y", (("ISO", 0),), False),
                           Arc("wevolt_clamp_1", "ISO", "Y", (("A", 1),), True)]
    assert [arc.label for arc in arcs(CLAMP)] == ["A_Y_ISO0", "ISO_Y_A1"]


def test_inverter_arc_inverts():
    assert arcs(INVERTER) == [INVERTING]


def test_binate_cell_refused():
    ports = tuple(dataclasses.replace(port, name="B") if port.name == "ISO" else port for port in CLAMP.ports)
    cell = dataclasses.replace(CLAMP, name="wevolt_xor_1", ports=ports, functions={"Y": "A ^ B"}, enable="")
    with pytest.raises(LibertyError, match="A to Y of wevolt_xor_1 is positive in some states and negative in others"):
        arcs(cell)


# capacitance over the other inputs' states

@pytest.mark.parametrize("order", [1, -1])
def test_greatest_capacitance_of_the_states_in_both_orders(order):
    found = [(3.92, 3.95), (6.74, 6.71)][::order]
    assert greatest_capacitance(found) == {"rise_capacitance": 6.74, "fall_capacitance": 6.71, "capacitance": 6.74}


def test_greatest_capacitance_takes_each_edge_from_its_own_state():
    assert greatest_capacitance([(5.0, 2.0), (4.0, 6.0)]) == {
        "rise_capacitance": 5.0, "fall_capacitance": 6.0, "capacitance": 6.0}


def test_greatest_capacitance_of_no_state_refused():
    with pytest.raises(CharacterisationError, match="no state of the other inputs was measured"):
        greatest_capacitance([])
