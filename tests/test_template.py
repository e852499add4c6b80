from dataclasses import fields

import pytest

from wevolt.rules import kit_rules
from wevolt.template import (CENTRED, CONTACTED, DERIVED, SOURCES, TEMPLATE, Template, check, derived, from_kit, moved,
                             violations)

STEP = kit_rules().grid
base = TEMPLATE


def on_grid(value):
    if isinstance(value, tuple):
        return tuple(on_grid(item) for item in value)
    return round(value, 3) if isinstance(value, float) else value


def wire(r):
    return r("V1.a") + 2 * r("V1.c")


def tie(r):
    return r("Cnt.a") + 2 * r("Cnt.c")


def narrowed(name, span):
    low = getattr(base, name)[0]
    return {name: (low, low + span)}


def gate_reach(r):
    return base.gate_contact_gap + r("Cnt.a") + r("Cnt.d") + r("Gat.d")


def tgo_reach(r):
    return max(r("TGO.a"), r("TGO.c"))


# Each case gives the changes that put the template at the limit of one check when past is 0, and one
# grid step beyond it when past is STEP. Checks on a whole track index have their own list below.
LIMITS = {
    "row_height: is not a whole number": lambda r, past: {"row_height": 22 * base.track_pitch + past},
    "rail_width: below M1.a": lambda r, past: {"rail_width": r("M1.a") - past},
    "vddh_width: below Mn.a": lambda r, past: {"vddh_width": max(r("Mn.a"), r("Vn.a") + 2 * r("Vn.c1")) - past},
    "pin_tracks: the lowest pin track": lambda r, past: {
        "pin_tracks": (1, base.pin_tracks[1]),
        "rail_width": 2 * (base.track_y(1) - wire(r) / 2 - r("M1.b")) + past},
    "pin_tracks: the highest pin track": lambda r, past: {
        "pin_tracks": (base.pin_tracks[0], 21),
        "rail_width": 2 * (base.row_height - base.track_y(21) - wire(r) / 2 - r("M1.b")) + past},
    "lower_ring_half: the lower ring": lambda r, past: {"lower_ring_half": tie(r) / 2 - past},
    "lower_psd_half: pSD.c1": lambda r, past: {"lower_psd_half": base.lower_ring_half + r("pSD.c1") - past},
    "side_column: Act.a": lambda r, past: {"side_column": r("Act.a") - past},
    "inner_ptap: cannot hold": lambda r, past: narrowed("inner_ptap", tie(r) - past),
    "inner_ntap: cannot hold": lambda r, past: narrowed("inner_ntap", tie(r) - past),
    "top_ntap: cannot hold": lambda r, past: narrowed("top_ntap", tie(r) - past),
    "guard_strip: cannot hold": lambda r, past: narrowed("guard_strip", tie(r) - past),
    "guard_column: cannot hold": lambda r, past: {"guard_column": tie(r) - past},
    "channel_tracks: the lowest channel track": lambda r, past: {"inner_ptap": (
        base.inner_ptap[0], base.track_y(base.channel_tracks[0]) - wire(r) / 2 - r("M1.b") + r("Cnt.c") + past)},
    "channel_tracks: the highest channel track": lambda r, past: {"inner_ntap": (
        base.track_y(base.channel_tracks[-1]) + wire(r) / 2 + r("M1.b") - r("Cnt.c") - past, base.inner_ntap[1])},
    "nwell: NW.e below": lambda r, past: {"nwell": (base.inner_ntap[0] - r("NW.e") + past, base.nwell[1])},
    "nwell: NW.e above": lambda r, past: {"nwell": (base.nwell[0], base.top_ntap[1] + r("NW.e") - past)},
    "nwell: NW.f to the inner": lambda r, past: {"nwell": (base.inner_ptap[1] + r("NW.f") - past, base.nwell[1])},
    "nwell: wells of rows": lambda r, past: {"nwell": (base.nwell[0], base.row_height - r("NW.b1") / 2 + past)},
    "nwell: NW.d1": lambda r, past: {"hv_nmos": (base.hv_nmos[0], base.nwell[0] - r("NW.d1") + past)},
    "guard_strip: NW.f": lambda r, past: {"guard_strip": (base.nwell[1] + r("NW.f") - past, base.guard_strip[1])},
    "guard_strip: its contact Metal1": lambda r, past: {"guard_strip": (
        base.guard_strip[0], base.row_height - base.rail_width / 2 - r("M1.e") + r("Cnt.c") + past)},
    "guard_strip: guard strips of rows": lambda r, past: {"guard_strip": (
        base.guard_strip[0], base.row_height - r("Act.b") / 2 + past)},
    "well_overhang: NW.e": lambda r, past: {"well_overhang": r("NW.e") - past},
    "psd_overhang: pSD.c1": lambda r, past: {"psd_overhang": r("pSD.c1") - past},
    "island_inset: NW.b1": lambda r, past: {"island_inset": r("NW.b1") + base.well_overhang - past},
    "guard_inset: NW.f": lambda r, past: {"guard_inset": base.well_overhang + r("NW.f") - past},
    "gate_contact_gap: Cnt.e": lambda r, past: {"gate_contact_gap": r("Cnt.e") - past},
    "gate_contact_gap: the gate pad": lambda r, past: {
        "gate_contact_gap": r("M1.b") + r("M1.c1") - (r("Cnt.c") - r("M1.c1")) - past},
    "lv_nmos: pSD.j to the lower": lambda r, past: {
        "lv_nmos": (base.lower_psd_half + r("pSD.j") - past, base.lv_nmos[1])},
    "lv_nmos: Act.b": lambda r, past: {"lv_nmos": (base.lower_ring_half + r("Act.b") - past, base.lv_nmos[1])},
    "lv_nmos: no room": lambda r, past: {"lv_nmos": (base.lv_nmos[0], base.inner_ptap[0] - gate_reach(r) + past)},
    "lv_nmos: pSD.j to the inner": lambda r, past: {
        "lv_nmos": (base.lv_nmos[0], base.inner_ptap[0] - r("pSD.c1") - r("pSD.j") + past)},
    "hv_nmos: ThickGateOx": lambda r, past: {"hv_nmos": (base.tgo_inset + r("TGO.a") - past, base.hv_nmos[1])},
    "hv_nmos: TGO.b to the lower": lambda r, past: {
        "hv_nmos": (base.lower_ring_half + r("TGO.a") + r("TGO.b") - past, base.hv_nmos[1])},
    "hv_nmos: pSD.j1": lambda r, past: {"hv_nmos": (base.lower_psd_half + r("pSD.j1") - past, base.hv_nmos[1])},
    "hv_nmos: TGO.b to the inner": lambda r, past: {
        "hv_nmos": (base.hv_nmos[0], base.inner_ptap[0] - r("TGO.b") - tgo_reach(r) + past)},
    "hv_nmos: no room": lambda r, past: {"hv_nmos": (base.hv_nmos[0], base.inner_ptap[0] - gate_reach(r) + past)},
    "lv_pmos: no room": lambda r, past: {"lv_pmos": (base.inner_ntap[1] + gate_reach(r) - past, base.lv_pmos[1])},
    "lv_pmos: pSD.i and pSD.d1 below": lambda r, past: {
        "lv_pmos": (base.inner_ntap[1] + r("pSD.i") + r("pSD.d1") - past, base.lv_pmos[1])},
    "lv_pmos: pSD.i and pSD.d1 above": lambda r, past: {
        "lv_pmos": (base.lv_pmos[0], base.top_ntap[0] - r("pSD.d1") - r("pSD.i") + past)},
    "hv_pmos: TGO.b to the inner": lambda r, past: {
        "hv_pmos": (base.inner_ntap[1] + r("TGO.b") + tgo_reach(r) - past, base.hv_pmos[1])},
    "hv_pmos: TGO.b to the top": lambda r, past: {
        "hv_pmos": (base.hv_pmos[0], base.top_ntap[0] - r("TGO.b") - tgo_reach(r) + past)},
    "hv_pmos: pSD.i1 and pSD.d1 below": lambda r, past: {
        "hv_pmos": (base.inner_ntap[1] + r("pSD.i1") + r("pSD.d1") - past, base.hv_pmos[1])},
    "hv_pmos: pSD.i1 and pSD.d1 above": lambda r, past: {
        "hv_pmos": (base.hv_pmos[0], base.top_ntap[0] - r("pSD.d1") - r("pSD.i1") + past)},
    "hv_pmos: NW.c1 below": lambda r, past: {"hv_pmos": (base.nwell[0] + r("NW.c1") - past, base.hv_pmos[1])},
    "hv_pmos: NW.c1 above": lambda r, past: {"hv_pmos": (base.hv_pmos[0], base.nwell[1] - r("NW.c1") + past)},
    "hv_pmos: no room": lambda r, past: {"hv_pmos": (base.inner_ntap[1] + gate_reach(r) - past, base.hv_pmos[1])},
    "device_inset: Act.b": lambda r, past: {"device_inset": base.side_column + r("Act.b") - past},
    "nmos_inset: pSD.d": lambda r, past: {"nmos_inset": max(
        base.side_column + base.psd_overhang, r("pSD.a") - base.psd_overhang) + r("pSD.d") - past},
    "nmos_inset: Act.b": lambda r, past: {"nmos_inset": base.side_column + r("Act.b") - past},
    "device_inset: pSD.c": lambda r, past: {"device_inset": base.side_column + r("pSD.d1") + r("pSD.c") - past},
    "side_column: PMOS pSD": lambda r, past: {"side_column": r("pSD.b") / 2 - r("pSD.d1") - past},
    "tgo_inset: TGO.e": lambda r, past: {"tgo_inset": r("TGO.e") / 2 - past},
    "tgo_inset: TGO.b": lambda r, past: {"tgo_inset": base.side_column + r("TGO.b") - past},
}

STEPS = {
    "vddh_track: does not map": {"vddh_track": base.vddh_track - 1},
    "channel_tracks: fewer than six": {"channel_tracks": base.channel_tracks[:-1]},
    "channel_tracks: tracks must be consecutive": {"channel_tracks": (7, 8, 9, 10, 10, 12)},
}


def found_with(changes):
    return violations(moved(TEMPLATE, **{name: on_grid(value) for name, value in changes.items()}), kit_rules())


def test_shipped_template_is_clean():
    assert violations(TEMPLATE, kit_rules()) == []
    assert check() is TEMPLATE


def test_every_field_has_a_source():
    assert {item.name for item in fields(Template)} == set(SOURCES)


@pytest.mark.parametrize("expected", LIMITS)
def test_just_past_the_limit(expected):
    assert any(line.startswith(expected) for line in found_with(LIMITS[expected](kit_rules(), STEP)))


@pytest.mark.parametrize("expected", LIMITS)
def test_at_the_limit(expected):
    found = found_with(LIMITS[expected](kit_rules(), 0.0))
    assert not any(line.startswith(expected) for line in found)

    # a limit may leave a contacted span with its middle between grid points, which is refused on its own
    assert not any("grid" in line and ": the middle of " not in line for line in found)


@pytest.mark.parametrize("expected", STEPS)
def test_one_track_off(expected):
    assert any(line.startswith(expected) for line in found_with(STEPS[expected]))


@pytest.mark.parametrize("field, value, shown", [
    ("guard_column", 0.302, 0.302),
    ("lv_nmos", (0.481, 1.915), 0.481),
    ("row_height", 9.2401, 9.2401),
])
def test_off_grid_refused(field, value, shown):
    found = violations(moved(TEMPLATE, **{field: value}), kit_rules())
    assert f"{field}: {shown} is off the {STEP} um grid" in found


@pytest.mark.parametrize("field", CENTRED)
@pytest.mark.parametrize("steps, refused", [(1, True), (2, False)])
def test_centred_width_whose_half_is_off_grid_refused(field, steps, refused):
    value = round(getattr(base, field) + steps * STEP, 3)
    found = violations(moved(TEMPLATE, **{field: value}), kit_rules())
    assert any(line.startswith(f"{field}: half of {value} um is off the") for line in found) == refused


def test_rail_of_0_435_um_refused():
    found = violations(moved(TEMPLATE, rail_width=0.435), kit_rules())
    assert "rail_width: half of 0.435 um is off the 0.005 um grid, so it cannot be drawn about its centre line" \
        in found


@pytest.mark.parametrize("field", CONTACTED)
@pytest.mark.parametrize("steps, refused", [(1, True), (2, False)])
def test_contacted_span_whose_middle_is_off_grid_refused(field, steps, refused):
    low, high = getattr(base, field)
    span = (low, round(high + steps * STEP, 3))
    found = violations(moved(TEMPLATE, **{field: span}), kit_rules())
    assert any(line.startswith(f"{field}: the middle of") for line in found) == refused


def test_pitches_and_offset_come_from_the_technology_lef():
    r = kit_rules()
    assert (base.site_width, base.track_pitch, base.m1_offset, base.m2_offset) == (
        r.track("Metal2").pitch, r.track("Metal1").pitch, r.track("Metal1").offset, r.track("Metal2").offset)
    assert from_kit(r) == TEMPLATE


def test_a_metal1_offset_that_moves_the_vddh_track_off_its_mirror_refused():
    found = violations(moved(TEMPLATE, m1_offset=0.21), kit_rules())
    assert any(line.startswith("vddh_track: does not map") for line in found)


def test_check_lists_the_fields():
    template = moved(TEMPLATE, guard_column=0.25, side_column=0.145)
    with pytest.raises(ValueError) as error:
        check(template, kit_rules())
    assert "guard_column" in str(error.value) and "side_column" in str(error.value)


def test_moved_leaves_the_shipped_template():
    template = moved(TEMPLATE, guard_column=0.35)
    assert template.guard_column == 0.35 and TEMPLATE.guard_column == 0.30


@pytest.mark.parametrize("name, rules", [
    ("strap_half", ("Cnt.a", "M1.c1")), ("strip_half", ("V1.a", "V1.c")), ("via1_landing_half", ("V1.a", "V1.c1")),
    ("via2_half", ("Vn.a", "Vn.c")), ("via2_end", ("Vn.a", "Vn.c1")),
])
def test_derived_half_widths_are_half_a_cut_and_its_enclosure(name, rules):
    r = kit_rules()
    cut, enclosure = rules
    assert getattr(DERIVED, name) == pytest.approx(r(cut) / 2 + r(enclosure), abs=1e-12)
    assert getattr(derived(r), name) == getattr(DERIVED, name)


def test_derived_thick_gap_is_tgo_a_and_tgo_b():
    r = kit_rules()
    assert DERIVED.thick_gap == pytest.approx(r("TGO.a") + r("TGO.b"), abs=1e-12)


def test_derived_dimensions_lie_on_the_grid():
    grid = kit_rules().grid
    for name in ("strap_half", "strip_half", "via1_landing_half", "via2_half", "via2_end", "thick_gap"):
        steps = getattr(DERIVED, name) / grid
        assert steps == pytest.approx(round(steps), abs=1e-9), name


def test_derived_dimensions_snap_a_sum_off_the_grid():
    class Rules:
        grid = 0.005

        def __call__(self, name):
            return {"Cnt.a": 0.161, "M1.c1": 0.05}.get(name, 0.1)

    assert derived(Rules()).strap_half == 0.13
