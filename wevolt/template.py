from dataclasses import dataclass, fields, replace

from .rules import kit_rules


@dataclass(frozen=True)
class Template:
    site_name: str
    site_width: float
    row_height: float
    track_pitch: float
    m1_offset: float
    m2_offset: float
    rail_width: float
    vddh_track: int
    vddh_width: float
    pin_tracks: tuple
    channel_tracks: tuple
    lower_ring_half: float
    lower_psd_half: float
    side_column: float
    inner_ptap: tuple
    inner_ntap: tuple
    top_ntap: tuple
    nwell: tuple
    guard_strip: tuple
    lv_nmos: tuple
    hv_nmos: tuple
    lv_pmos: tuple
    hv_pmos: tuple
    gate_contact_gap: float
    device_inset: float
    nmos_inset: float
    well_overhang: float
    psd_overhang: float
    tgo_inset: float
    island_inset: float
    guard_inset: float
    guard_column: float

    def track_y(self, index):
        return round(self.m1_offset + index * self.track_pitch, 3)

    @property
    def vddh_y(self):
        return self.track_y(self.vddh_track)

    def m2_track_x(self, index):
        return round(self.m2_offset + index * self.site_width, 3)

    def site_centre_x(self, index):
        return round((index + 0.5) * self.site_width, 3)


# drawn values; the pitches and the offset come from the technology LEF
DRAWN = dict(
    site_name="wevolt_site",
    row_height=9.24,
    rail_width=0.44,
    vddh_track=11,
    vddh_width=0.40,
    pin_tracks=(2, 20),
    channel_tracks=(7, 8, 9, 10, 11, 12),
    lower_ring_half=0.15,
    lower_psd_half=0.18,
    side_column=0.15,
    inner_ptap=(2.425, 2.725),
    inner_ntap=(5.30, 5.60),
    top_ntap=(7.79, 8.09),
    nwell=(5.06, 8.33),
    guard_strip=(8.57, 8.87),
    lv_nmos=(0.48, 1.915),
    hv_nmos=(0.70, 1.815),
    lv_pmos=(6.11, 7.46),
    hv_pmos=(6.21, 7.18),
    gate_contact_gap=0.21,
    device_inset=0.36,
    nmos_inset=0.46,
    well_overhang=0.24,
    psd_overhang=0.03,
    tgo_inset=0.43,
    island_inset=2.04,
    guard_inset=0.48,
    guard_column=0.30,
)

# widths drawn about a centre line, and spans contacted along their middle
CENTRED = ("rail_width", "vddh_width", "guard_column")
CONTACTED = ("inner_ptap", "inner_ntap", "top_ntap", "guard_strip")


def from_kit(rules):
    metal1, metal2 = rules.track("Metal1"), rules.track("Metal2")
    return Template(site_width=metal2.pitch, track_pitch=metal1.pitch, m1_offset=metal1.offset,
                    m2_offset=metal2.offset, **DRAWN)


TEMPLATE = from_kit(kit_rules())


@dataclass(frozen=True)
class Derived:
    strap_half: float
    strip_half: float
    via1_landing_half: float
    via2_half: float
    via2_end: float
    thick_gap: float
    same: float = 1e-9
    aligned: float = 1e-6


def derived(rules):
    """Dimensions that the generators build from several rules, each snapped to the grid.

    same is the distance under which two drawn lengths are one, and aligned the distance under
    which a branch counts as centred on a Metal2 track.
    """
    grid = rules.grid

    def snap(value):
        return round(round(value / grid) * grid, 3)

    return Derived(
        strap_half=snap(rules("Cnt.a") / 2 + rules("M1.c1")),
        strip_half=snap(rules("V1.a") / 2 + rules("V1.c")),
        via1_landing_half=snap(rules("V1.a") / 2 + rules("V1.c1")),
        via2_half=snap(rules("Vn.a") / 2 + rules("Vn.c")),
        via2_end=snap(rules("Vn.a") / 2 + rules("Vn.c1")),
        thick_gap=snap(rules("TGO.a") + rules("TGO.b")),
    )


DERIVED = derived(kit_rules())

# rule names behind each value, for doc/template.rst and the tests
SOURCES = {
    "site_name": "the library's own SITE name in the LEF",
    "site_width": "Metal2 pitch of the kit's technology LEF",
    "row_height": "22 Metal1 tracks; both rings, the well band and the channel",
    "track_pitch": "Metal1 pitch of the kit's technology LEF",
    "m1_offset": "Metal1 offset of the kit's technology LEF",
    "m2_offset": "Metal2 offset of the kit's technology LEF",
    "rail_width": "M1.a; the kit's rail width",
    "vddh_track": "track that maps onto itself when a row is flipped",
    "vddh_width": "Mn.a, Vn.a, Vn.c1",
    "pin_tracks": "tracks clear of both rails by M1.b",
    "channel_tracks": "M1.b from the inner ring contacts; V1.a, V1.c",
    "lower_ring_half": "Cnt.a, Cnt.c",
    "lower_psd_half": "pSD.c1",
    "side_column": "Act.a",
    "inner_ptap": "Cnt.a, Cnt.c, TGO.b, Gat.d",
    "inner_ntap": "Cnt.a, Cnt.c, NW.e, TGO.b",
    "top_ntap": "Cnt.a, Cnt.c, NW.e",
    "nwell": "NW.e, NW.f, NW.b1 across the VDD rail",
    "guard_strip": "NW.f, Cnt.a, Cnt.c, M1.e to the VDD rail",
    "lv_nmos": "pSD.j, Act.b, Cnt.e, Cnt.d, Gat.d",
    "hv_nmos": "TGO.a, TGO.b, TGO.c, pSD.j1",
    "lv_pmos": "pSD.i, pSD.d1, Gat.d",
    "hv_pmos": "TGO.a, TGO.b, TGO.c, pSD.i1, NW.c1",
    "gate_contact_gap": "Cnt.e, M1.b, M1.c1",
    "device_inset": "Act.b, pSD.c, pSD.d1",
    "nmos_inset": "pSD.a of the side column's pSD, pSD.d",
    "well_overhang": "NW.e",
    "psd_overhang": "pSD.c1",
    "tgo_inset": "TGO.e between neighbours and mirrored rows",
    "island_inset": "NW.b1 plus the neighbour's well overhang",
    "guard_inset": "NW.f from the neighbour's well overhang",
    "guard_column": "Cnt.a, Cnt.c",
}


def _span(low, high):
    return round(high - low, 4)


def violations(template=TEMPLATE, rules=None):
    r = rules or kit_rules()
    t = template
    found = []
    eps = 1e-6

    def need(condition, field, text):
        if not condition:
            found.append(f"{field}: {text}")

    # grid
    def on_grid(number):
        steps = number / r.grid
        return abs(steps - round(steps)) < 1e-6

    for item in fields(t):
        value = getattr(t, item.name)
        values = value if isinstance(value, tuple) else (value,)
        for number in values:
            if isinstance(number, float):
                need(on_grid(number), item.name, f"{number} is off the {r.grid} um grid")
    for name in CENTRED:
        value = getattr(t, name)
        need(on_grid(value / 2), name, f"half of {value} um is off the {r.grid} um grid, so it cannot be drawn "
                                       f"about its centre line")
    for name in CONTACTED:
        low, high = getattr(t, name)
        need(on_grid((low + high) / 2), name, f"the middle of {low} to {high} is off the {r.grid} um grid, so "
                                              f"its contacts cannot be centred")

    # rows and tracks
    tracks = t.row_height / t.track_pitch
    need(abs(tracks - round(tracks)) < eps, "row_height", "is not a whole number of Metal1 tracks")
    need(t.rail_width >= r("M1.a") - eps, "rail_width", "below M1.a")
    need(abs(2 * t.track_y(t.vddh_track) - t.row_height) < eps, "vddh_track",
         "does not map onto itself when the row is flipped")
    need(t.vddh_width >= max(r("Mn.a"), r("Vn.a") + 2 * r("Vn.c1")) - eps, "vddh_width",
         "below Mn.a or a Via2 with its endcaps")
    wire = r("V1.a") + 2 * r("V1.c")
    low_pin, high_pin = t.pin_tracks
    need(t.track_y(low_pin) - wire / 2 - t.rail_width / 2 >= r("M1.b") - eps, "pin_tracks",
         "the lowest pin track is closer than M1.b to the VSS rail")
    need(t.row_height - t.rail_width / 2 - t.track_y(high_pin) - wire / 2 >= r("M1.b") - eps, "pin_tracks",
         "the highest pin track is closer than M1.b to the VDD rail")

    # rings and contacts
    tie = r("Cnt.a") + 2 * r("Cnt.c")
    need(2 * t.lower_ring_half >= tie - eps, "lower_ring_half", "the lower ring cannot hold a contact (Cnt.a, Cnt.c)")
    need(t.lower_psd_half - t.lower_ring_half >= r("pSD.c1") - eps, "lower_psd_half", "pSD.c1")
    need(t.side_column >= r("Act.a") - eps, "side_column", "Act.a")
    for name in ("inner_ptap", "inner_ntap", "top_ntap", "guard_strip"):
        low, high = getattr(t, name)
        need(_span(low, high) >= tie - eps, name, "cannot hold a contact (Cnt.a, Cnt.c)")
    need(t.guard_column >= tie - eps, "guard_column", "cannot hold a contact (Cnt.a, Cnt.c)")

    # channel between the inner ring contacts
    contact_top = t.inner_ptap[1] - r("Cnt.c")
    contact_bottom = t.inner_ntap[0] + r("Cnt.c")
    first, last = t.channel_tracks[0], t.channel_tracks[-1]
    need(t.track_y(first) - wire / 2 - contact_top >= r("M1.b") - eps, "channel_tracks",
         "the lowest channel track is closer than M1.b to the inner ptap1 contacts")
    need(contact_bottom - t.track_y(last) - wire / 2 >= r("M1.b") - eps, "channel_tracks",
         "the highest channel track is closer than M1.b to the inner ntap1 contacts")
    need(len(t.channel_tracks) >= 6, "channel_tracks", "fewer than six trunk tracks")
    need(list(t.channel_tracks) == list(range(first, last + 1)), "channel_tracks", "tracks must be consecutive")

    # wells
    need(t.inner_ntap[0] - t.nwell[0] >= r("NW.e") - eps, "nwell", "NW.e below the inner ntap1 segment")
    need(t.nwell[1] - t.top_ntap[1] >= r("NW.e") - eps, "nwell", "NW.e above the top ntap1 segment")
    need(t.nwell[0] - t.inner_ptap[1] >= r("NW.f") - eps, "nwell", "NW.f to the inner ptap1 segment")
    need(2 * (t.row_height - t.nwell[1]) >= r("NW.b1") - eps, "nwell",
         "wells of rows sharing the VDD rail are closer than NW.b1")
    need(t.nwell[0] - t.hv_nmos[1] >= r("NW.d1") - eps, "nwell", "NW.d1 to the HV NMOS")
    need(t.guard_strip[0] - t.nwell[1] >= r("NW.f") - eps, "guard_strip", "NW.f to the well band")
    wide_space = r("M1.e") if t.rail_width > r("M1.e_w") else r("M1.b")
    need(t.row_height - t.rail_width / 2 - (t.guard_strip[1] - r("Cnt.c")) >= wide_space - eps, "guard_strip",
         "its contact Metal1 is closer than M1.e to the wide VDD rail")
    need(2 * (t.row_height - t.guard_strip[1]) >= r("Act.b") - eps, "guard_strip",
         "guard strips of rows sharing the VDD rail are closer than Act.b")
    need(t.well_overhang >= r("NW.e") - eps, "well_overhang", "NW.e at a flush side column")
    need(t.psd_overhang >= r("pSD.c1") - eps, "psd_overhang", "pSD.c1 at a flush side column")
    need(t.island_inset >= r("NW.b1") + t.well_overhang - eps, "island_inset",
         "NW.b1 to the neighbour's well overhang")
    need(t.guard_inset >= t.well_overhang + r("NW.f") - eps, "guard_inset",
         "NW.f to the neighbour's well overhang")

    # gate contacts: the source and drain Metal1 ends Cnt.c - M1.c1 below the Activ edge
    strip_end = r("Cnt.c") - r("M1.c1")
    need(t.gate_contact_gap >= r("Cnt.e") - eps, "gate_contact_gap", "Cnt.e")
    need(t.gate_contact_gap - r("M1.c1") + strip_end >= r("M1.b") - eps, "gate_contact_gap",
         "the gate pad is closer than M1.b to the source and drain Metal1")
    pad_reach = t.gate_contact_gap + r("Cnt.a") + r("Cnt.d")

    # NMOS band
    psd_top = t.lower_psd_half
    need(t.lv_nmos[0] - psd_top >= r("pSD.j") - eps, "lv_nmos", "pSD.j to the lower ring's pSD")
    need(t.lv_nmos[0] - t.lower_ring_half >= r("Act.b") - eps, "lv_nmos", "Act.b to the lower ring")
    need(t.inner_ptap[0] - t.lv_nmos[1] >= pad_reach + r("Gat.d") - eps, "lv_nmos",
         "no room for the gate contact below the inner ptap1 segment (Cnt.e, Cnt.d, Gat.d)")
    need(t.inner_ptap[0] - r("pSD.c1") - t.lv_nmos[1] >= r("pSD.j") - eps, "lv_nmos", "pSD.j to the inner segment")
    need(t.hv_nmos[0] - r("TGO.a") >= t.tgo_inset - eps, "hv_nmos", "ThickGateOx comes closer than its inset to the rail")
    need(t.hv_nmos[0] - r("TGO.a") - t.lower_ring_half >= r("TGO.b") - eps, "hv_nmos", "TGO.b to the lower ring")
    need(t.hv_nmos[0] - psd_top >= r("pSD.j1") - eps, "hv_nmos", "pSD.j1")
    hv_tgo_top = t.hv_nmos[1] + max(r("TGO.a"), r("TGO.c"))
    need(t.inner_ptap[0] - hv_tgo_top >= r("TGO.b") - eps, "hv_nmos", "TGO.b to the inner ptap1 segment")
    need(t.inner_ptap[0] - t.hv_nmos[1] >= pad_reach + r("Gat.d") - eps, "hv_nmos", "no room for the gate contact")

    # PMOS band
    need(t.lv_pmos[0] - t.inner_ntap[1] >= pad_reach + r("Gat.d") - eps, "lv_pmos", "no room for the gate contact")
    need(t.lv_pmos[0] - r("pSD.i") - t.inner_ntap[1] >= r("pSD.d1") - eps, "lv_pmos", "pSD.i and pSD.d1 below")
    need(t.top_ntap[0] - r("pSD.d1") - t.lv_pmos[1] >= r("pSD.i") - eps, "lv_pmos", "pSD.i and pSD.d1 above")
    hv_low = t.hv_pmos[0] - max(r("TGO.a"), r("TGO.c"))
    hv_high = t.hv_pmos[1] + max(r("TGO.a"), r("TGO.c"))
    need(hv_low - t.inner_ntap[1] >= r("TGO.b") - eps, "hv_pmos", "TGO.b to the inner ntap1 segment")
    need(t.top_ntap[0] - hv_high >= r("TGO.b") - eps, "hv_pmos", "TGO.b to the top ntap1 segment")
    need(t.hv_pmos[0] - r("pSD.i1") - t.inner_ntap[1] >= r("pSD.d1") - eps, "hv_pmos", "pSD.i1 and pSD.d1 below")
    need(t.top_ntap[0] - r("pSD.d1") - t.hv_pmos[1] >= r("pSD.i1") - eps, "hv_pmos", "pSD.i1 and pSD.d1 above")
    need(t.hv_pmos[0] - t.nwell[0] >= r("NW.c1") - eps, "hv_pmos", "NW.c1 below")
    need(t.nwell[1] - t.hv_pmos[1] >= r("NW.c1") - eps, "hv_pmos", "NW.c1 above")
    need(t.hv_pmos[0] - t.inner_ntap[1] >= pad_reach + r("Gat.d") - eps, "hv_pmos", "no room for the gate contact")

    # side edges
    need(t.device_inset - t.side_column >= r("Act.b") - eps, "device_inset", "Act.b to the side column")
    column_implant = max(t.side_column + t.psd_overhang, r("pSD.a") - t.psd_overhang)
    need(t.nmos_inset - column_implant >= r("pSD.d") - eps, "nmos_inset",
         "pSD.d from the side column's pSD, which pSD.a makes at least pSD.a wide")
    need(t.nmos_inset - t.side_column >= r("Act.b") - eps, "nmos_inset", "Act.b to the side column")
    need(t.device_inset - t.side_column - r("pSD.d1") >= r("pSD.c") - eps, "device_inset",
         "pSD.c inside a PMOS pSD that stops pSD.d1 short of the side column")
    need(2 * (t.side_column + r("pSD.d1")) >= r("pSD.b") - eps, "side_column",
         "PMOS pSD of neighbours closer than pSD.b")
    need(2 * t.tgo_inset >= r("TGO.e") - eps, "tgo_inset", "TGO.e between neighbours")
    need(t.tgo_inset - t.side_column >= r("TGO.b") - eps, "tgo_inset", "TGO.b to the side column")
    return found


def check(template=TEMPLATE, rules=None):
    found = violations(template, rules)
    if found:
        raise ValueError("row template breaks the kit's rules:\n  " + "\n  ".join(found))
    return template


def moved(template, **changes):
    return replace(template, **changes)
