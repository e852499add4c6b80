import math
import tomllib
from pathlib import Path

import numpy
import pytest

from wevolt.measure import margin, qcrit, release, sequence, toggle, write
from wevolt.measure.ngspice import Part, Setup, SimulationError, bench, kit_header, probe, read_values, wrapper
from wevolt.measure.search import Found, SearchError, highest_passing, lowest_passing, worst

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases" / "benches"
SIGNOFF = ROOT / "signoff"
CELL = "wevolt_upshift_1"
VDD = 1.2
VDDH = 3.3
LITTLE = 1e-6

# cells/wevolt_upshift_1.cdl of commit 0b78705, rewritten with the kit's devices called as subcircuits, and an
# inverter from a_n to a_b that drives nothing, so that the cell has every node that the benches probe
SHIFTER = CASES / "upshift.spice"
# cells/wevolt_upshift_1.cdl with its keepers, rewritten in the same way and without wiring capacitance,
# so that nothing but the sizes tips the latch when VDDH rises alone
KEEPER = CASES / "keeper.spice"
# the same ports and inner nets, with Y held at VSS by a source so that no strike or edge moves it
HELD = CASES / "held.spice"
# cells/wevolt_downshift_1.cdl and cells/wevolt_clamp_1.cdl of commit 382a7cf, rewritten in the same way. The
# down-shifter's MP0 is split into its four fingers, as the extraction gives it. As one device with ng=4 it stops
# the swing deck with "Timestep too small" at an input edge at 50 and 100 MHz. The clamp is unchanged at 5091f16.
# It pulls A_N low while isolated, so Y rises until A_N follows when ISO is released with A low.
DOWNSHIFTER = CASES / "downshift.spice"
CLAMP = CASES / "clamp.spice"
# the clamp of commit 40e8de1, whose input inverter ISO does not gate
UNGATED = CASES / "ungated.spice"
# the clamp of commit c68a626, whose ISO inverter and NAND first stage hold A_N high while isolated
NAND_CLAMP = CASES / "nand_clamp.spice"
# the clamp's ports with Y a tenth of VDDH through 10 kohm, and 10 fF on the input of a cell of each input supply
DIVIDER = CASES / "divider.spice"
INPUT = CASES / "input.spice"
# "loads 1.2 times" of the second drive, whose X no longer settles well above the rate at which Y first misses a
# level; doc/upshift.rst, section Second drive, gives its fixed-rate runs
UNSETTLED = CASES / "unsettled.spice"
UNSETTLED_FAILS_MHZ = 720.0

PORTS = "A Y VDD VDDH VSS"
CLAMP_PORTS = "A ISO Y VDD VDDH VSS"

# one step of a printed figure's fourth digit past a limit
JUST = 1.001


def kit_setup(folder, netlist=SHIFTER):
    header = kit_header(folder, "tt", 25, VDD, {"vddh": VDDH})
    return Setup(header, (netlist,), folder / "runs")


def netlist(folder, text, name="cell.spice"):
    path = folder / name
    path.write_text(text)
    return path


def row_max(name):
    """The max of a [[spec]] row of the sign-off's configuration or of its locked limits."""
    rows = [row for path in ("wevolt.toml", "wevolt.limits.toml")
            for row in tomllib.loads((SIGNOFF / path).read_text()).get("spec", []) if row["name"] == name]
    assert len(rows) == 1, f"{len(rows)} rows are named {name}"
    return rows[0]["max"]


def crossing(time, voltage, level, rising):
    """The first time the voltage passes the level in the given sense, interpolated linearly."""
    side = voltage > level if rising else voltage < level
    index = numpy.flatnonzero(~side[:-1] & side[1:])[0]
    share = (level - voltage[index]) / (voltage[index + 1] - voltage[index])
    return time[index] + share * (time[index + 1] - time[index])


# search

def test_pass_at_the_upper_bound_reports_that_bound():
    found = highest_passing(lambda value: value <= 100.0, 1.0, 100.0, 1.01)
    assert (found.value, found.bound) == (100.0, "upper")
    assert found.trials == [(100.0, True)]


def test_fail_just_below_the_upper_bound_searches():
    found = highest_passing(lambda value: value < 100.0, 1.0, 100.0, 1.01)
    assert found.bound == ""
    assert 100.0 / 1.01 <= found.value < 100.0


def test_fail_at_the_lower_bound_reports_that_bound():
    found = highest_passing(lambda value: value < 1.0, 1.0, 100.0, 1.01)
    assert (found.value, found.bound) == (1.0, "lower")
    assert found.trials == [(100.0, False), (1.0, False)]


def test_pass_just_at_the_lower_bound_searches():
    found = highest_passing(lambda value: value <= 1.0, 1.0, 100.0, 1.01)
    assert (found.value, found.bound) == (1.0, "")


@pytest.mark.parametrize("threshold", [1.7, 37.3, 99.2])
def test_closed_search_holds_within_the_ratio_of_a_failure(threshold):
    found = highest_passing(lambda value: value <= threshold, 1.0, 100.0, 1.01)
    assert found.bound == ""
    assert (found.value, True) in found.trials
    failed = min(value for value, held in found.trials if not held)
    assert found.value <= threshold < failed <= found.value * 1.01


def test_lowest_pass_at_the_lower_bound_reports_that_bound():
    found = lowest_passing(lambda value: value >= 1.0, 1.0, 100.0, 1.01)
    assert (found.value, found.bound, found.held) == (1.0, "lower", True)
    assert "an upper bound only" in found.note("upshift_1_vdd_v", "V")


def test_lowest_fail_at_the_upper_bound_reports_that_bound():
    found = lowest_passing(lambda value: value > 100.0, 1.0, 100.0, 1.01)
    assert (found.value, found.bound, found.held) == (100.0, "upper", False)
    assert found.trials == [(1.0, False), (100.0, False)]
    assert "failed at the search's upper bound" in found.note("upshift_1_vdd_v", "V")


@pytest.mark.parametrize("threshold", [1.3, 37.3, 99.2])
def test_lowest_closed_search_holds_within_the_ratio_of_a_failure(threshold):
    found = lowest_passing(lambda value: value >= threshold, 1.0, 100.0, 1.01)
    assert found.bound == ""
    failed = max(value for value, held in found.trials if not held)
    assert found.value / 1.01 <= failed < threshold <= found.value


def test_figure_line_carries_a_bound_note_only_at_a_bound():
    assert Found(123.456).lines("upshift_1_x_fc", "fC") == "upshift_1_x_fc = 123.5"
    bounded = Found(1000.0, "upper").lines("upshift_1_x_fc", "fC").splitlines()
    assert bounded[0] == "upshift_1_x_fc = 1000"
    assert bounded[1].startswith("bound: upshift_1_x_fc held at the search's upper bound")


@pytest.mark.parametrize("result", [1, 0, None, "yes", 1.0])
def test_result_other_than_a_bool_refused(result):
    with pytest.raises(SearchError, match="not a pass or a fail"):
        highest_passing(lambda value: result, 1.0, 100.0, 1.01)


@pytest.mark.parametrize("lower, upper, ratio", [
    (0.0, 100.0, 1.01), (-1.0, 100.0, 1.01), (100.0, 100.0, 1.01), (100.0, 1.0, 1.01),
    (1.0, 100.0, 1.0), (1.0, 100.0, 0.5), (math.nan, 100.0, 1.01), (1.0, math.nan, 1.01),
])
def test_bad_bounds_refused_before_any_trial(lower, upper, ratio):
    trials = []
    with pytest.raises(SearchError, match="a search needs"):
        highest_passing(lambda value: trials.append(value) or True, lower, upper, ratio)
    assert trials == []


@pytest.mark.parametrize("values", [{"slow": 2.0, "fast": 1.0}, {"fast": 1.0, "slow": 2.0}])
def test_worst_picks_the_greatest_and_the_least_in_either_order(values):
    assert worst(values, greatest=True) == ("slow", 2.0)
    assert worst(values, greatest=False) == ("fast", 1.0)


@pytest.mark.parametrize("values", [{}, {"a": 1.0, "b": math.nan}, {"a": math.nan}, {"a": 1.0, "b": None}])
def test_worst_of_nothing_or_not_a_number_refused(values):
    with pytest.raises(SearchError):
        worst(values, greatest=True)
    with pytest.raises(SearchError):
        worst(values, greatest=False)


# ngspice output

FIGURES = ("supply              =  3.300000e+00 from=  0.000000e+00 to=  4.0e-09\n"
           "top2                =  3.351794e+00 at=  1.6e-09\n")

# what ngspice prints when a control-mode meas finds no crossing
RISE_FAILED = ("Error: measure  rise  trig(TARG) : out of interval\n"
               " meas tran rise trig v(in) val=6.000000e-01 rise=1 targ v(out) val=1.650000e+00 rise=1 failed!\n")


def test_figures_read_once_each():
    assert read_values(FIGURES, ["supply", "top2"], "deck.log") == {"supply": 3.3, "top2": 3.351794}


@pytest.mark.parametrize("text, message", [
    ("Note: No compatibility mode selected!\nNo. of Data Rows : 2122\n", "printed no supply, top2"),
    (FIGURES.replace("top2", "bottom2"), "printed no top2"),
    (FIGURES + "supply = 3.3\n", "printed supply twice"),
    (FIGURES + "Error: unknown subckt: xfoo in 0 nosuchcell\n", "unknown subckt"),
    (FIGURES + " .meas tran top2 max v(out) from=1e-9 to=2e-9 failed!\n", "failed!"),
    (FIGURES + "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-22\n", "Timestep too small"),
    (FIGURES + RISE_FAILED, "out of interval"),
])
def test_garbled_output_refused(text, message):
    with pytest.raises(SimulationError, match=message):
        read_values(text, ["supply", "top2"], "deck.log")


HOLD_FIGURES = ("current             =  -1.570041e-10 at=  1.000000e+00\n"
                "output              =  2.664902e-07 at=  1.000000e+00\n")


@pytest.mark.parametrize("text", [
    HOLD_FIGURES.replace("2.664902e-07", "2.664902e-07V"),
    HOLD_FIGURES.replace("e-07", "e-0?7"),
    HOLD_FIGURES.replace("output ", "outpt "),
    HOLD_FIGURES.replace("output              =  2.664902e-07", "output              =  nan"),
])
def test_garbled_output_level_refused(text):
    with pytest.raises(SimulationError, match="printed no output"):
        read_values(text, ["current", "output"], "hold.log")


def test_optional_measure_that_found_nothing_is_none():
    text = FIGURES + RISE_FAILED + "fall                =  4.339364e-10\n"
    values = read_values(text, ["supply"], "deck.log", ["rise", "fall"])
    assert values == {"supply": 3.3, "rise": None, "fall": 4.339364e-10}


def test_failure_of_another_measure_not_excused_by_an_optional():
    with pytest.raises(SimulationError, match="out of interval"):
        read_values(FIGURES + RISE_FAILED, ["supply"], "deck.log", ["fall"])


def test_missing_netlist_refused(tmp_path):
    setup = kit_setup(tmp_path, tmp_path / "absent.spice")
    with pytest.raises(SimulationError, match="does not exist"):
        setup.run("absent", CELL, ".op", [])


def test_netlist_without_the_cell_refused(tmp_path):
    path = netlist(tmp_path, ".subckt wevolt_upshift_2 A Y VDD VDDH VSS\nRy Y VSS 1k\n.ends\n")
    with pytest.raises(SimulationError, match=f"0 of the netlists .* define {CELL}"):
        kit_setup(tmp_path, path).run("other", CELL, ".op", [])


@pytest.mark.parametrize("ports", ["A Y VDD VSS", "A Y VDD VDDH VSS ISO", "A X VDD VDDH VSS", ""])
def test_cell_with_other_ports_refused(tmp_path, ports):
    path = netlist(tmp_path, f".subckt {CELL} {ports}\nRy Y VSS 1k\n.ends\n")
    with pytest.raises(SimulationError, match=CELL):
        kit_setup(tmp_path, path).run("ports", CELL, ".op", [])


def test_tied_port_placed_on_its_bench_node(tmp_path):
    path = netlist(tmp_path, ".subckt wevolt_clamp_1 VSS Y ISO A VDDH VDD\nRy Y VSS 1k\n.ends\n")
    assert "xcell vss out high in high low wevolt_clamp_1\n" in wrapper(path, "wevolt_clamp_1")


def test_driven_port_placed_on_a_dut_port_of_its_own(tmp_path):
    path = netlist(tmp_path, ".subckt wevolt_clamp_1 VSS Y ISO A VDDH VDD\nRy Y VSS 1k\n.ends\n")
    text = wrapper(path, "wevolt_clamp_1", ("ISO",))
    assert text.startswith(".subckt dut in out low high vss iso\n")
    assert "xcell vss out iso in high low wevolt_clamp_1\n" in text


@pytest.mark.parametrize("cell, port", [("wevolt_clamp_1", "A"), ("wevolt_clamp_1", "EN"), (CELL, "ISO")])
def test_driving_a_port_that_is_not_tied_refused(tmp_path, cell, port):
    path = netlist(tmp_path, f".subckt {cell} A ISO Y VDD VDDH VSS\nRy Y VSS 1k\n.ends\n")
    with pytest.raises(SimulationError, match=f"{cell} has no tied port {port}"):
        wrapper(path, cell, (port,))


def test_supply_without_a_port_is_the_bench_source(tmp_path):
    path = netlist(tmp_path, ".subckt wevolt_downshift_1 A Y VDD VSS\nRy Y VSS 1k\n.ends\n")
    assert "xcell in out low vss wevolt_downshift_1\n" in wrapper(path, "wevolt_downshift_1")


@pytest.mark.parametrize("cell, ports, message", [
    ("wevolt_clamp_1", "A ISO Y VDD VDDH VSS EN", "EN of wevolt_clamp_1 is neither on a bench node nor tied"),
    ("wevolt_downshift_1", "A Y VDD VDDH VSS", "VDDH of wevolt_downshift_1 is neither on a bench node nor tied"),
    ("wevolt_clamp_1", "A Y VDD VDDH VSS", "wevolt_clamp_1 has no port ISO"),
    ("wevolt_downshift_1", "A Y VSS", "wevolt_downshift_1 has no port VDD"),
])
def test_port_neither_placed_nor_tied_refused(tmp_path, cell, ports, message):
    path = netlist(tmp_path, f".subckt {cell} {ports}\nRy Y VSS 1k\n.ends\n")
    with pytest.raises(SimulationError, match=message):
        wrapper(path, cell)


@pytest.mark.parametrize("settings, message", [
    ({"tied": {"ISO": "vddh"}}, "ties ISO to 'vddh', which is no bench node"),
    ({"input_supply": "high"}, "a supply is vdd or vddh, not 'high'"),
    ({"output_supply": "VDDH"}, "a supply is vdd or vddh, not 'VDDH'"),
    ({"tied": {"ISO": "high"}, "isolation": "EN"}, "isolates with EN, which is not a tied port"),
])
def test_part_with_an_unknown_node_or_supply_refused(settings, message):
    with pytest.raises(SimulationError, match=message):
        Part("wevolt_clamp_1", {"in": "A", "out": "Y"}, **settings)


@pytest.mark.parametrize("body", [
    "Vlow low\n.tran 1p 10p\n.meas tran level find v(low) at=5p",
    "Vlow low 0 1\nXfoo low 0 nosuchcell\n.tran 1p 10p\n.meas tran level find v(low) at=5p",
    "Vlow low 0 {nosuchparam}\n.tran 1p 10p\n.meas tran level find v(low) at=5p",
    "Vlow low 0 1\n.tran 1p 10p\n.meas tran level find v(low) at=5p junk=3",
])
def test_deck_ngspice_cannot_parse_refused(tmp_path, body):
    with pytest.raises(SimulationError, match="ngspice"):
        kit_setup(tmp_path).run("garbled", CELL, body, ["level"])


# toggle

def swing_values(tops=(VDDH,) * 4, bottoms=(0.0,) * 4, supply=VDDH):
    periods = range(toggle.SETTLING_PERIODS, toggle.SETTLING_PERIODS + toggle.JUDGED_PERIODS)
    assert len(periods) == len(tops) == len(bottoms)
    return ({"supply": supply} | {f"top{k}": top for k, top in zip(periods, tops)}
            | {f"bottom{k}": bottom for k, bottom in zip(periods, bottoms)})


@pytest.mark.parametrize("supply", [VDDH, VDD])
def test_full_swing_at_each_limit_passes(supply):
    assert toggle.full_swing(swing_values((0.9 * supply,) * 4, (0.1 * supply,) * 4, supply))


@pytest.mark.parametrize("supply", [VDDH, VDD])
def test_top_just_below_ninety_percent_fails(supply):
    assert not toggle.full_swing(swing_values((0.9 * supply - LITTLE,) * 4, (0.0,) * 4, supply))


@pytest.mark.parametrize("supply", [VDDH, VDD])
def test_bottom_just_above_ten_percent_fails(supply):
    assert not toggle.full_swing(swing_values((supply,) * 4, (0.1 * supply + LITTLE,) * 4, supply))


@pytest.mark.parametrize("judged", [0, 3])
def test_one_short_period_fails_the_swing(judged):
    tops = [VDDH] * 4
    tops[judged] = 0.9 * VDDH - LITTLE
    assert toggle.extremes(swing_values(tops=tops))[0] == 0.9 * VDDH - LITTLE
    assert not toggle.full_swing(swing_values(tops=tops))
    bottoms = [0.0] * 4
    bottoms[judged] = 0.1 * VDDH + LITTLE
    assert toggle.extremes(swing_values(bottoms=bottoms))[1] == 0.1 * VDDH + LITTLE
    assert not toggle.full_swing(swing_values(bottoms=bottoms))


def test_swing_reaches_both_levels_at_the_rate_and_not_above(tmp_path):
    setup = kit_setup(tmp_path)
    fixture = bench(BENCHES / "toggle.sp")
    found = toggle.toggle_rate(setup, fixture, CELL)
    assert found.bound == ""

    for frequency, reaches in ((found.value, True), (found.value * 1.02, False)):
        values = toggle.swing(setup, fixture, CELL, frequency)
        top = min(value for name, value in values.items() if name.startswith("top"))
        bottom = max(value for name, value in values.items() if name.startswith("bottom"))
        assert (top >= 0.9 * values["supply"] and bottom <= 0.1 * values["supply"]) is reaches


@pytest.mark.parametrize("cell, level", [(CELL, "vdd"), ("wevolt_downshift_1", "vddh")])
def test_square_wave_swings_to_the_input_supply(cell, level):
    assert f" in_high={level}\n" in toggle.swing_deck(bench(BENCHES / "toggle.sp"), cell, 100.0)


def test_downshifter_driven_to_vddh_and_judged_against_vdd(tmp_path):
    setup = kit_setup(tmp_path, DOWNSHIFTER)
    deck = toggle.swing_deck(bench(BENCHES / "toggle.sp"), "wevolt_downshift_1", 100.0)
    deck += "\n.meas tran input max v(in) from=0 to=200n"
    values = setup.run("levels", "wevolt_downshift_1", deck, ["supply", "input", "top16", "bottom16"])
    assert values["input"] == pytest.approx(VDDH, abs=1e-3)
    assert values["supply"] == pytest.approx(VDD, abs=1e-3)
    assert values["top16"] == pytest.approx(VDD, abs=0.1)
    assert values["bottom16"] == pytest.approx(0.0, abs=0.1)


def test_downshifter_swings_at_its_rate_and_not_above(tmp_path):
    setup = kit_setup(tmp_path, DOWNSHIFTER)
    fixture = bench(BENCHES / "toggle.sp")
    found = toggle.toggle_rate(setup, fixture, "wevolt_downshift_1")
    assert found.bound == ""

    for frequency, reaches in ((found.value, True), (found.value * 1.02, False)):
        values = toggle.swing(setup, fixture, "wevolt_downshift_1", frequency)
        top, bottom = toggle.extremes(values)
        assert values["supply"] == pytest.approx(VDD, abs=1e-3)
        assert (top >= 0.9 * VDD and bottom <= 0.1 * VDD) is reaches


@pytest.mark.parametrize("cell", [CELL, "wevolt_downshift_1"])
def test_input_capacitance_is_the_charge_over_the_input_swing(tmp_path, cell):
    capacitance = toggle.input_capacitance(kit_setup(tmp_path, INPUT), bench(BENCHES / "toggle.sp"), cell)
    assert capacitance == pytest.approx(10.0, rel=0.02)


def test_swing_deck_fails_the_unsettled_latch_at_its_failing_rate(tmp_path):
    setup = kit_setup(tmp_path, UNSETTLED)
    fixture = bench(BENCHES / "toggle.sp")
    assert toggle.full_swing(toggle.swing(setup, fixture, "wevolt_upshift_2", 700.0))
    assert not toggle.full_swing(toggle.swing(setup, fixture, "wevolt_upshift_2", UNSETTLED_FAILS_MHZ))


@pytest.mark.xfail(strict=True, reason="the bisection takes the passing rates as one range, and this latch passes "
                                       "again well above the rate at which it first fails")
def test_toggle_search_ends_at_or_below_a_failing_rate(tmp_path):
    found = toggle.toggle_rate(kit_setup(tmp_path, UNSETTLED), bench(BENCHES / "toggle.sp"), "wevolt_upshift_2")
    assert found.value <= UNSETTLED_FAILS_MHZ


# qcrit

def state(out, x):
    return {"out": out, "x": x, "xb": VDDH - x, "a_n": 0.0, "vdd": VDD, "vddh": VDDH}


def strike(top, bottom, x, xb):
    return {"out_top": top, "out_bottom": bottom, "end_x": x, "end_xb": xb}


HALF = VDDH / 2
STORAGE = ("x", "xb")


@pytest.mark.parametrize("bottom, upset", [(HALF + LITTLE, False), (HALF - LITTLE, True)])
def test_high_output_upset_when_it_falls_below_half(bottom, upset):
    assert qcrit.upset(strike(VDDH, bottom, 0.0, VDDH), state(VDDH, 0.0), STORAGE, True) is upset


@pytest.mark.parametrize("top, upset", [(HALF - LITTLE, False), (HALF + LITTLE, True)])
def test_low_output_upset_when_it_rises_above_half(top, upset):
    assert qcrit.upset(strike(top, 0.0, VDDH, 0.0), state(0.0, VDDH), STORAGE, True) is upset


@pytest.mark.parametrize("x, xb, upset", [
    (HALF - LITTLE, VDDH, False), (HALF + LITTLE, VDDH, True), (0.0, HALF + LITTLE, False), (0.0, HALF - LITTLE, True),
])
def test_storage_node_on_the_wrong_side_is_an_upset(x, xb, upset):
    assert qcrit.upset(strike(VDDH, VDDH, x, xb), state(VDDH, 0.0), STORAGE, True) is upset


def test_node_that_stores_nothing_judged_by_the_output_alone():
    flipped = strike(VDDH, HALF + LITTLE, VDDH, 0.0)
    assert not qcrit.upset(flipped, state(VDDH, 0.0), STORAGE, False)
    assert qcrit.upset(flipped | {"out_bottom": HALF - LITTLE}, state(VDDH, 0.0), STORAGE, False)


@pytest.mark.parametrize("charges", [{"0": 40.0, "vdd": 25.0}, {"0": 25.0, "vdd": 40.0}])
def test_node_charge_is_the_least_over_both_input_states(monkeypatch, charges):
    found = {level: Found(charge) for level, charge in charges.items()}
    asked = []

    def critical_charge(setup, fixture, cell, node, level):
        asked.append(level)
        return found[level]

    monkeypatch.setattr(qcrit, "critical_charge", critical_charge)
    least = qcrit.node_charge(None, "", CELL, "x")
    assert least.value == 25.0
    assert least is found[min(charges, key=charges.get)]
    assert sorted(asked) == ["0", "vdd"]


# Rhold sets the store's level before the strike. With the 1 pF it has a time constant of 1 s, so it
# takes back none of the charge in the few nanoseconds the deck runs.
def charge_deck(node, high, charge_fc):
    end = qcrit.STRIKE + 20 * qcrit.FALL
    return "\n".join([
        f"Vbias bias 0 {1 if high else 0}",
        f"Rhold {node} bias 1e12",
        f"Cstore {node} 0 1p",
        qcrit.strike_line(node, high, charge_fc),
        f".tran 2p {end + 20e-12:.4e} 0 10p",
        f".meas tran before find v({node}) at={qcrit.STRIKE:.4e}",
        f".meas tran after find v({node}) at={end:.4e}",
    ])


@pytest.mark.parametrize("high", [True, False])
def test_strike_carries_its_charge_in_the_right_sense(tmp_path, high):
    charge_fc = 100.0
    values = kit_setup(tmp_path).run("pulse", CELL, charge_deck("store", high, charge_fc), ["before", "after"])
    step = values["after"] - values["before"]
    assert (step < 0) is high
    carried_fc = 1e3 * abs(step)
    assert carried_fc == pytest.approx(1e15 * qcrit.peak_current(charge_fc) * (qcrit.FALL - qcrit.RISE), rel=0.05)
    assert carried_fc == pytest.approx(charge_fc, rel=0.05)


def test_node_that_survives_the_most_charge_reports_the_upper_bound(tmp_path):
    setup = kit_setup(tmp_path, HELD)
    found = qcrit.critical_charge(setup, bench(BENCHES / "qcrit.sp"), CELL, "out", "0")
    assert (found.value, found.bound) == (qcrit.MOST_FC, "upper")
    assert found.trials == [(qcrit.MOST_FC, True)]
    assert "upper bound of 1000 fC" in found.note("upshift_1_y_fc", "fC")


# margin

@pytest.mark.parametrize("rise, fall", [(2e-10, 3e-10), (3e-10, 2e-10)])
def test_slower_edge_in_either_order(rise, fall):
    edges, slower = margin.slower_edge({"rise": rise, "fall": fall})
    assert edges == pytest.approx({"rise": rise * 1e9, "fall": fall * 1e9})
    assert slower == pytest.approx(0.3)


@pytest.mark.parametrize("missing", ["rise", "fall"])
def test_edge_that_never_came_counts_as_the_whole_window(missing):
    edges, slower = margin.slower_edge({"rise": 2e-10, "fall": 3e-10} | {missing: None})
    assert edges[missing] == slower == margin.WINDOW * 1e9


@pytest.mark.parametrize("values", [{"rise": -1e-12, "fall": 3e-10}, {"rise": 2e-10, "fall": -1e-12}])
def test_negative_delay_refused(values):
    with pytest.raises(SimulationError, match="before its input edge"):
        margin.slower_edge(values)


def test_held_output_gives_the_whole_window_for_both_edges(tmp_path):
    edges, slower = margin.delay(kit_setup(tmp_path, HELD), bench(BENCHES / "margin.sp"), CELL)
    assert edges == {"rise": margin.WINDOW * 1e9, "fall": margin.WINDOW * 1e9}
    assert slower == margin.WINDOW * 1e9


def test_delay_agrees_with_the_written_waveform(tmp_path):
    wave = tmp_path / "margin.data"
    edges, _ = margin.delay(kit_setup(tmp_path), bench(BENCHES / "margin.sp"), CELL, wave=wave)
    time, voltage_in, _, voltage_out, _, supply = numpy.loadtxt(wave, unpack=True)
    half_out = supply[0] / 2
    assert half_out == pytest.approx(VDDH / 2)

    for edge, rising in (("rise", True), ("fall", False)):
        start = crossing(time, voltage_in, VDD / 2, rising)
        delay = crossing(time[time > start], voltage_out[time > start], half_out, rising) - start
        assert edges[edge] == pytest.approx(delay * 1e9, rel=0.02)


# write

def test_cell_that_never_switches_fails_at_the_upper_bound(tmp_path):
    found = write.least_vdd(kit_setup(tmp_path, HELD), bench(BENCHES / "write.sp"), CELL)
    assert (found.value, found.bound, found.held) == (write.HIGHEST_V, "upper", False)


def test_write_just_above_and_below_the_found_vdd(tmp_path):
    setup = kit_setup(tmp_path)
    fixture = bench(BENCHES / "write.sp")
    found = write.least_vdd(setup, fixture, CELL)
    assert found.bound == ""
    assert write.writes(setup, fixture, CELL, found.value)
    assert not write.writes(setup, fixture, CELL, found.value / write.RESOLUTION ** 2)


def ramp_flip(setup, fixture_level, preset):
    """VDD at which Y turns over while VDD and the held input rise slowly from 0.6 V, the latch preset the other way."""
    nodes = " ".join(f"v({probe(CELL, node)})={level}" for node, level in preset.items())
    body = "\n".join([
        "Vlow low 0 pwl(0 0.6 20u 1.2)", "Vhigh high 0 {vddh}", f"Vin in 0 pwl(0 {0.6 * fixture_level} 20u {1.2 * fixture_level})",
        "Xdut in out low high 0 dut", "Cload out 0 20f", f".ic {nodes}", ".control", "tran 10n 20u 0 10n",
        "meas tran flip find v(low) when v(out)=1.65 cross=1", ".endc"])
    return setup.run(f"flip_{fixture_level}", CELL, body, ["flip"])["flip"]


def test_least_vdd_agrees_with_a_slow_supply_ramp(tmp_path):
    setup = kit_setup(tmp_path)
    found = write.least_vdd(setup, bench(BENCHES / "write.sp"), CELL)
    rising = ramp_flip(setup, 1, {"x": VDDH, "xb": 0.0, "out": 0.0})
    falling = ramp_flip(setup, 0, {"x": 0.0, "xb": VDDH, "out": VDDH})
    assert max(rising, falling) == pytest.approx(found.value, abs=0.03)


# sequence

CLAMP_CELL = "wevolt_clamp_1"


def states_by_case(cell, peak, field):
    """Held states with 100 in the field at the peak's case and unequal lesser values elsewhere, 0.5 in the other."""
    keys = [(case, temperature) for case in sequence.cases(cell) for temperature in (None, sequence.HOT)]
    states = {}
    for index, key in enumerate(keys):
        value = 100.0 if key == keys[peak] else 1.0 + index
        states[key] = sequence.Held(value, 0.5) if field == "current" else sequence.Held(0.5, value)
    return states, keys[peak]


def answer(states):
    return lambda setup, fixture, cell, case, temperature=None: states[case, temperature]


@pytest.mark.parametrize("cell", [CELL, CLAMP_CELL])
@pytest.mark.parametrize("peak", [0, -1])
def test_worst_current_in_either_order(monkeypatch, cell, peak):
    states, key = states_by_case(cell, peak, "current")
    monkeypatch.setattr(sequence, "held_state", answer(states))
    assert sequence.worst_current(None, "", cell, 25.0) == (key, 100.0)


@pytest.mark.parametrize("field", ["current", "output"])
@pytest.mark.parametrize("peak", [0, -1])
def test_clamp_reports_the_greatest_current_and_highest_output_in_either_order(monkeypatch, capsys, field, peak):
    states, (case, temperature) = states_by_case(CLAMP_CELL, peak, field)
    monkeypatch.setattr(sequence, "held_state", answer(states))
    sequence.report(None, "", CLAMP_CELL, 25.0)
    lines = capsys.readouterr().out.splitlines()
    figure, other = ("clamp_1_vddh_na", "clamp_1_y_v") if field == "current" else ("clamp_1_y_v", "clamp_1_vddh_na")
    assert f"{figure} = 100" in lines
    assert f"{other} = 0.5" in lines
    assert any(line.startswith(f"worst: {figure} in {case.replace('_', ' ')} at ") for line in lines)


def test_output_reported_only_for_an_isolating_cell(monkeypatch, capsys):
    monkeypatch.setattr(sequence, "held_state",
                        lambda setup, fixture, cell, case, temperature=None: sequence.Held(1.0, 3.3))
    sequence.report(None, "", CELL, 25.0)
    figures = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines() if " = " in line]
    assert figures == ["upshift_1_vddh_na"]


@pytest.mark.parametrize("cell", [CELL, CLAMP_CELL])
@pytest.mark.parametrize("corner, temperatures", [(25.0, [None, sequence.HOT]), (125.0, [None])])
def test_hot_case_added_only_away_from_125_c(monkeypatch, cell, corner, temperatures):
    asked = []
    monkeypatch.setattr(sequence, "held_state", lambda setup, fixture, cell, case, temperature=None:
                        asked.append((case, temperature)) or sequence.Held(1.0, 0.0))
    sequence.worst_current(None, "", cell, corner)
    assert len(asked) == len(set(asked))
    assert set(asked) == {(case, temperature) for case in sequence.cases(cell) for temperature in temperatures}


class Recorded:
    """A Setup that answers the ramp and the hold with given figures."""

    def __init__(self, ramp, hold):
        self.answers = {"ramp": ramp, "hold": hold}

    def run(self, name, cell, body, wanted, optional=()):
        return self.answers[name.split("_")[0]]


@pytest.mark.parametrize("ramp, hold", [((-2e-9, 0.2), (-1e-9, 0.1)), ((-1e-9, 0.1), (-2e-9, 0.2))])
def test_held_state_takes_the_greater_of_ramp_and_hold_in_either_order(ramp, hold):
    recorded = Recorded({"current": ramp[0], "output": ramp[1], "level_out": 0.0},
                        {"current": hold[0], "output": hold[1]})
    held = sequence.held_state(recorded, "", CLAMP_CELL, "vdd_off_after_high")
    assert held.current == pytest.approx(2.0)
    assert held.output == 0.2


def test_output_read_as_the_highest_over_the_ramp_and_the_hold():
    fixture = bench(BENCHES / "sequence.sp")
    ramp, wanted = sequence.ramp_deck(fixture, CLAMP_CELL, "vdd_off_after_low")
    hold = sequence.hold_deck(fixture, CLAMP_CELL, "vdd_off_after_low", {"out": 0.0})
    end = sequence.SWITCH + sequence.RAMP + sequence.SETTLE
    assert f"meas tran output max v(out) from=0 to={end:.6e}" in ramp.splitlines()
    assert f"meas tran output max v(out) from=0 to={sequence.HOLD:.6e}" in hold.splitlines()
    assert "output" in wanted


# what a deck prints in place of its output measure: nothing, a unit, a misspelt name, not a number
LOST_OUTPUT = pytest.mark.parametrize("line", ["", "echo output = 0.1V", "echo outpt = 0.1", "echo output = nan"],
                                      ids=["missing", "unit", "name", "nan"])


def replacing_output(setup, monkeypatch, prefix, line):
    """The setup, with the output measure of the decks whose names start with the prefix replaced by a line."""
    run = setup.run

    def replacing(name, cell, body, *rest, **options):
        if name.startswith(prefix):
            body = "\n".join(line if text.startswith("meas tran output ") else text for text in body.splitlines())
        return run(name, cell, body, *rest, **options)

    monkeypatch.setattr(setup, "run", replacing)
    return setup


@LOST_OUTPUT
@pytest.mark.parametrize("phase", ["ramp", "hold"])
def test_sequence_log_with_a_missing_or_garbled_output_fails(tmp_path, monkeypatch, phase, line):
    setup = replacing_output(kit_setup(tmp_path, DIVIDER), monkeypatch, phase, line)
    with pytest.raises(SimulationError, match="printed no output"):
        sequence.held_state(setup, bench(BENCHES / "sequence.sp"), CLAMP_CELL, "vdd_off_after_low")


@pytest.mark.parametrize("case, levels", [
    ("vdd_off_after_high", "low_first=vdd low_second=0 high_first=vddh high_second=vddh in_first=vddh in_second=vddh"),
    ("vdd_off_after_low", "low_first=vdd low_second=0 high_first=vddh high_second=vddh in_first=0 in_second=0"),
    ("vdd_off_with_input_half",
     "low_first=vdd low_second=0 high_first=vddh high_second=vddh in_first=vddh/2 in_second=vddh/2"),
    ("vddh_on_with_input_high", "low_first=0 low_second=0 high_first=0 high_second=vddh in_first=0 in_second=vddh"),
    ("vddh_on_with_input_low", "low_first=0 low_second=0 high_first=0 high_second=vddh in_first=0 in_second=0"),
])
def test_clamp_input_keeps_its_vddh_level_or_rises_with_vddh(case, levels):
    body, _ = sequence.ramp_deck(bench(BENCHES / "sequence.sp"), CLAMP_CELL, case)
    assert f" {levels}\n" in body


@pytest.mark.parametrize("case", ["vdd_off_after_high", "vddh_on_with_input_high"])
def test_divider_gives_its_output_and_current(tmp_path, case):
    held = sequence.held_state(kit_setup(tmp_path, DIVIDER), bench(BENCHES / "sequence.sp"), CLAMP_CELL, case)
    assert held.output == pytest.approx(VDDH / 10, rel=1e-3)
    assert held.current == pytest.approx(VDDH / 10e3 * 1e9, rel=1e-3)


@pytest.mark.parametrize("path", [CLAMP, NAND_CLAMP], ids=["5091f16", "nand"])
@pytest.mark.parametrize("case", list(sequence.VDDH_INPUT_CASES))
def test_clamp_holds_its_output_low_in_every_case(tmp_path, case, path):
    held = sequence.held_state(kit_setup(tmp_path, path), bench(BENCHES / "sequence.sp"), CLAMP_CELL, case)
    assert 0 <= held.output <= row_max("clamp_1_off")
    assert held.current < 10.0
    deck = (tmp_path / "runs" / f"hold_clamp_1_{case}_corner.sp").read_text()
    assert "xcell in high out low high vss wevolt_clamp_1\n" in deck


def test_ungated_clamp_draws_from_vddh_with_its_input_at_half(tmp_path):
    held = sequence.held_state(kit_setup(tmp_path, UNGATED), bench(BENCHES / "sequence.sp"), CLAMP_CELL,
                               "vdd_off_with_input_half")
    assert held.current > row_max("clamp_1_off_current")


def hump(node, full, peak):
    """The peak times four times a node's share s of its full level times 1 - s, so the peak with the node halfway
    and nothing at either end."""
    share = f"(v({node}, VSS) / {full:g})"
    return f"{peak:.6e} * 4 * {share} * (1 - {share})"


def humped(folder, output, draw="0"):
    """A clamp whose Y and whose VDDH current are given expressions."""
    return netlist(folder, "\n".join([f".subckt {CLAMP_CELL} {CLAMP_PORTS}", f"Bout Y VSS v = {output}",
                                      f"Bdraw VDDH VSS i = {draw}", f".ends {CLAMP_CELL}", ""]))


def sequence_figures(folder, capsys, path):
    header = kit_header(folder, "tt", 25, VDD, {"vddh": VDDH})
    main, fixture, extra = SEQUENCE
    assert main(command(folder, fixture, extra, header, path, CLAMP_CELL)) == 0
    printed = capsys.readouterr().out
    return read_values(printed, ["clamp_1_vddh_na", "clamp_1_y_v"], "stdout"), printed.splitlines()


@pytest.mark.parametrize("share", [1 / JUST, JUST], ids=["inside", "past"])
def test_output_peak_inside_the_ramp_judged_against_its_limit(tmp_path, capsys, share):
    limit = row_max("clamp_1_off")
    figures, lines = sequence_figures(tmp_path, capsys, humped(tmp_path, hump("VDD", VDD, limit * share)))
    assert figures["clamp_1_y_v"] == pytest.approx(limit * share, rel=1e-3)
    assert (figures["clamp_1_y_v"] > limit) is (share > 1)
    assert any(line.startswith("worst: clamp_1_y_v in vdd off ") for line in lines)


@pytest.mark.parametrize("share", [1 / JUST, JUST], ids=["inside", "past"])
def test_current_at_an_input_at_half_judged_against_its_limit(tmp_path, capsys, share):
    limit = row_max("clamp_1_off_current")
    figures, lines = sequence_figures(tmp_path, capsys, humped(tmp_path, "0", hump("A", VDDH, limit * share * 1e-9)))
    assert figures["clamp_1_vddh_na"] == pytest.approx(limit * share, rel=1e-3)
    assert (figures["clamp_1_vddh_na"] > limit) is (share > 1)
    assert any(line.startswith("worst: clamp_1_vddh_na in vdd off with input half at ") for line in lines)


def test_hot_case_runs_at_125_c(tmp_path):
    setup = kit_setup(tmp_path)
    fixture = bench(BENCHES / "sequence.sp")
    corner = sequence.held_state(setup, fixture, CELL, "vdd_off_after_low").current
    hot = sequence.held_state(setup, fixture, CELL, "vdd_off_after_low", sequence.HOT).current
    assert hot > 10 * corner
    for phase in ("ramp", "hold"):
        assert "TEMP = 125.0" in (tmp_path / "runs" / f"{phase}_upshift_1_vdd_off_after_low_125C.log").read_text()


@pytest.mark.parametrize("case", ["vdd_off_after_low", "vdd_off_after_high"])
def test_held_current_agrees_with_an_operating_point(tmp_path, case):
    setup = kit_setup(tmp_path)
    fixture = bench(BENCHES / "sequence.sp")
    current = sequence.held_state(setup, fixture, CELL, case).current

    body, wanted = sequence.ramp_deck(fixture, CELL, case)
    ramp = setup.run(f"levels_ramp_{case}", CELL, body, wanted)
    nodes = ("x", "xb", "a_n", "a_b", "out")
    ends = "\n".join(f"meas tran end_{node} find v({probe(CELL, node)}) at={sequence.HOLD:.6e}" for node in nodes)
    deck = sequence.hold_deck(fixture, CELL, case, {node: ramp[f"level_{node}"] for node in nodes})
    levels = setup.run(f"levels_{case}", CELL, deck.replace(".endc", f"{ends}\n.endc"),
                       ["current", *(f"end_{node}" for node in nodes)])

    nodeset = " ".join(f"v({probe(CELL, node)})={levels[f'end_{node}']:.6e}" for node in nodes)
    body = "\n".join(["Vlow low 0 0", "Vhigh high 0 {vddh}", "Vin in 0 0", "Xdut in out low high 0 dut",
                      f".nodeset {nodeset}", ".control", "op", "let steady = i(vhigh)", "print steady", ".endc"])
    steady = setup.run(f"steady_{case}", CELL, body, ["steady"])["steady"]
    assert abs(levels["current"]) == pytest.approx(abs(steady), rel=0.1)
    assert current >= abs(levels["current"]) * 1e9


def test_latch_powered_without_vdd_settles(tmp_path):
    current = sequence.held_state(kit_setup(tmp_path, KEEPER), bench(BENCHES / "sequence.sp"), CELL,
                                  "vddh_on_without_vdd").current
    assert current < 1.0


def test_long_ramp_steps_would_hold_the_latch_balanced(tmp_path, monkeypatch):
    monkeypatch.setattr(sequence, "RAMP_STEP", sequence.RAMP / 2)
    current = sequence.held_state(kit_setup(tmp_path, KEEPER), bench(BENCHES / "sequence.sp"), CELL,
                                  "vddh_on_without_vdd").current
    assert current > 1000.0


# release

RELEASE = BENCHES / "release.sp"


def release_figure(folder, capsys, path):
    header = kit_header(folder, "tt", 25, VDD, {"vddh": VDDH})
    assert release.main(command(folder, "release.sp", [], header, path, CLAMP_CELL)) == 0
    printed = capsys.readouterr().out
    return read_values(printed, ["clamp_1_release_y_v"], "stdout")["clamp_1_release_y_v"], printed.splitlines()


@pytest.mark.parametrize("case", list(release.CASES))
def test_release_drives_iso_from_vddh_to_0_with_the_input_low(tmp_path, case):
    edge, _ = release.CASES[case]
    end = release.START + edge + release.SETTLE
    checks = [f"meas tran iso_before find v(iso) at={release.START:.6e}",
              f"meas tran iso_after find v(iso) at={end:.6e}",
              f"meas tran input max v(in) from=0 to={end:.6e}",
              f"meas tran edge trig v(iso) val={0.9 * VDDH} fall=1 targ v(iso) val={0.1 * VDDH} fall=1"]
    body = release.release_deck(bench(RELEASE), case).replace(".endc", "\n".join([*checks, ".endc"]))
    values = kit_setup(tmp_path, DIVIDER).run(f"iso_{case}", CLAMP_CELL, body,
                                              ["iso_before", "iso_after", "input", "edge"], driven=("ISO",))
    assert values["iso_before"] == pytest.approx(VDDH, abs=1e-6)
    assert values["iso_after"] == pytest.approx(0.0, abs=1e-6)
    assert values["input"] == pytest.approx(0.0, abs=1e-6)
    assert values["edge"] == pytest.approx(0.8 * edge, rel=1e-3)


@pytest.mark.parametrize("case", list(release.CASES))
def test_clamp_of_5091f16_glitches_past_the_limit_on_release(tmp_path, case):
    output = release.highest_output(kit_setup(tmp_path, CLAMP), bench(RELEASE), CLAMP_CELL, case)
    assert output > row_max("clamp_1_release")


def test_nand_clamp_holds_its_output_low_on_release(tmp_path, capsys):
    figure, _ = release_figure(tmp_path, capsys, NAND_CLAMP)
    assert 0 <= figure <= row_max("clamp_1_release")


@pytest.mark.parametrize("share", [1 / JUST, JUST], ids=["inside", "past"])
def test_output_peak_inside_the_release_judged_against_its_limit(tmp_path, capsys, share):
    limit = row_max("clamp_1_release")
    figure, lines = release_figure(tmp_path, capsys, humped(tmp_path, hump("ISO", VDDH, limit * share)))
    assert figure == pytest.approx(limit * share, rel=1e-3)
    assert (figure > limit) is (share > 1)
    assert lines[1].startswith("worst: clamp_1_release_y_v in the ")


@pytest.mark.parametrize("outputs", [{"fast": 0.2, "slow": 0.1}, {"fast": 0.1, "slow": 0.2}])
def test_release_reports_the_higher_case_in_either_order(monkeypatch, capsys, outputs):
    monkeypatch.setattr(release, "highest_output", lambda setup, fixture, cell, case: outputs[case])
    release.report(None, "", CLAMP_CELL)
    lines = capsys.readouterr().out.splitlines()
    case = max(outputs, key=outputs.get)
    assert lines[0] == "clamp_1_release_y_v = 0.2"
    assert lines[1].startswith(f"worst: clamp_1_release_y_v in the {case} release, ISO falling over ")


@LOST_OUTPUT
def test_release_log_with_a_missing_or_garbled_output_fails(tmp_path, monkeypatch, line):
    setup = replacing_output(kit_setup(tmp_path, DIVIDER), monkeypatch, "release", line)
    with pytest.raises(SimulationError, match="printed no output"):
        release.highest_output(setup, bench(RELEASE), CLAMP_CELL, "fast")


def test_release_of_a_cell_that_does_not_isolate_refused():
    with pytest.raises(SimulationError, match=f"{CELL} has no isolating port"):
        release.highest_output(None, "", CELL, "fast")


# commands

SEQUENCE = (sequence.main, "sequence.sp", ["--temperature", "25"])
COMMANDS = [
    (toggle.main, "toggle.sp", [], CELL, PORTS),
    (qcrit.main, "qcrit.sp", [], CELL, PORTS),
    (margin.main, "margin.sp", [], CELL, PORTS),
    (*SEQUENCE, CELL, PORTS),
    (toggle.main, "toggle.sp", [], "wevolt_downshift_1", "A Y VDD VSS"),
    (*SEQUENCE, CLAMP_CELL, CLAMP_PORTS),
    (release.main, "release.sp", [], CLAMP_CELL, CLAMP_PORTS),
]


def command(tmp_path, fixture, extra, header, path, cell=CELL):
    return ["--header", str(header), "--netlist", str(path), "--folder", str(tmp_path / "runs"),
            "--bench", str(BENCHES / fixture), *extra, cell]


@pytest.mark.parametrize("main, fixture, extra, cell, ports", COMMANDS)
def test_command_without_its_header_fails(tmp_path, capsys, main, fixture, extra, cell, ports):
    assert main(command(tmp_path, fixture, extra, tmp_path / "absent.spice", SHIFTER, cell)) != 0
    assert "error:" in capsys.readouterr().err


@pytest.mark.parametrize("main, fixture, extra, cell, ports", COMMANDS)
def test_command_without_its_netlist_fails(tmp_path, capsys, main, fixture, extra, cell, ports):
    header = kit_header(tmp_path, "tt", 25, VDD, {"vddh": VDDH})
    assert main(command(tmp_path, fixture, extra, header, tmp_path / "absent.spice", cell)) != 0
    assert "does not exist" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["x#!\x07", ".subckt {cell} {ports}\nXn0 a_n A VSS"])
@pytest.mark.parametrize("main, fixture, extra, cell, ports", COMMANDS)
def test_command_with_a_garbled_netlist_fails(tmp_path, capsys, main, fixture, extra, cell, ports, text):
    header = kit_header(tmp_path, "tt", 25, VDD, {"vddh": VDDH})
    path = netlist(tmp_path, text.format(cell=cell, ports=ports))
    assert main(command(tmp_path, fixture, extra, header, path, cell)) != 0
    assert "error:" in capsys.readouterr().err


@pytest.mark.parametrize("main, fixture, extra, cell, ports", COMMANDS)
def test_command_with_an_unknown_port_fails(tmp_path, capsys, main, fixture, extra, cell, ports):
    header = kit_header(tmp_path, "tt", 25, VDD, {"vddh": VDDH})
    path = netlist(tmp_path, f".subckt {cell} {ports} EN\nRy Y VSS 1k\n.ends\n")
    assert main(command(tmp_path, fixture, extra, header, path, cell)) != 0
    assert f"EN of {cell} is neither on a bench node nor tied to one" in capsys.readouterr().err


def test_sequence_command_prints_the_clamp_figures(tmp_path, capsys):
    header = kit_header(tmp_path, "tt", 25, VDD, {"vddh": VDDH})
    main, fixture, extra = SEQUENCE
    assert main(command(tmp_path, fixture, extra, header, DIVIDER, CLAMP_CELL)) == 0
    figures = read_values(capsys.readouterr().out, ["clamp_1_vddh_na", "clamp_1_y_v"], "stdout")
    assert figures["clamp_1_y_v"] == pytest.approx(VDDH / 10, rel=1e-3)
    assert figures["clamp_1_vddh_na"] == pytest.approx(VDDH / 10e3 * 1e9, rel=1e-3)
