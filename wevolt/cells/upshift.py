from dataclasses import dataclass

from .. import router
from ..devices import check_device, draw_mos, metal_reach, mos_length, snap
from ..schematic import read
from ..template import TEMPLATE
from .frame import (CellError, inner_ptap, nmos_side_column, open_cell, pmos_implant, port_trunk, sites_for,
                    thick_oxide, vdd_well, vss_strap)
from ..devices import ring
from ..rules import kit_rules

SUPPLIES = ("VDD", "VDDH", "VSS")


@dataclass(frozen=True)
class Slot:
    device: str
    first: str = "source"
    gate_column: int = None


# input inverter, then the latch pull-downs with the output pull-down between them, so that the
# drains of X and XB lie apart by the storage node spacing
NMOS_LV = (Slot("MN0"),)
NMOS_HV = (Slot("MN1", "drain", 1), Slot("MN3"), Slot("MN2"))
PMOS_LV = (Slot("MP0"),)
PMOS_HV = (Slot("MP1"), Slot("MP3"), Slot("MP2"))
GROUPS = ((NMOS_LV, "sg13_lv_nmos"), (NMOS_HV, "sg13_hv_nmos"), (PMOS_LV, "sg13_lv_pmos"), (PMOS_HV, "sg13_hv_pmos"))


def _expect(schematic, slots):
    placed = {slot.device for group in slots for slot in group}
    named = {device.name for device in schematic.devices}
    if placed != named:
        raise CellError(f"{schematic.name}: the floorplan places {sorted(placed)} but the schematic has "
                        f"{sorted(named)}")


def _row(canvas, schematic, slots, x, y, gap):
    placed = []
    for slot in slots:
        device = schematic.device(slot.device)
        placed.append(draw_mos(canvas, device, x, y, slot.gate_column, slot.first, TEMPLATE.gate_contact_gap))
        x = snap(placed[-1].x1 + gap)
    return placed


def _length(schematic, slots, gap, rules):
    return sum(mos_length(schematic.device(slot.device), rules) for slot in slots) + gap * (len(slots) - 1)


def _rail_sources(canvas, placed, y, half):
    for item in placed:
        for x, net in item.columns:
            if net == item.device.source:
                low, high = sorted((y, sum(item.strip) / 2))
                canvas.rect("Metal1.drawing", x - half, low, x + half, high)


def _band_limits(template, polarity, thick):
    band = {("n", False): template.lv_nmos, ("n", True): template.hv_nmos,
            ("p", False): template.lv_pmos, ("p", True): template.hv_pmos}[(polarity, thick)]
    return band[0], round(band[1] - band[0], 3)


def build(schematic_path, rules=None):
    """Draw the cell, sliding the HV groups right a grid step at a time until the channel routes.

    The search ends at one site width for each group; past that the cell is refused.
    """
    schematic = read(schematic_path)
    r = rules or kit_rules()
    steps = int(round(TEMPLATE.site_width / r.grid))
    last = None
    for nmos_step in range(steps + 1):
        for pmos_step in range(steps + 1):
            try:
                return _draw(schematic, r, snap(pmos_step * r.grid), snap(nmos_step * r.grid))
            except router.RouteError as error:
                last = error
    raise CellError(f"{schematic.name}: the channel does not route at any offset of the HV groups; "
                    f"the last attempt said: {last}")


def _draw(schematic, r, pmos_shift, nmos_shift):
    t = TEMPLATE
    _expect(schematic, [group for group, _ in GROUPS])
    if set(schematic.ports) != {"A", "Y", *SUPPLIES}:
        raise CellError(f"{schematic.name}: ports {schematic.ports} are not those of an up-shifter")

    # device kinds and sizes against the bands
    for group, model in GROUPS:
        for slot in group:
            device = schematic.device(slot.device)
            if device.model != model:
                raise CellError(f"{schematic.name}: {device.name} is a {device.model}, but its slot takes {model}")
            _, room = _band_limits(t, device.polarity, device.thick)
            check_device(device, r, room)

    strip = snap(r("V1.a") / 2 + r("V1.c"))
    tgo_gap = snap(r("TGO.a") + r("TGO.b"))
    column = t.guard_column
    strap_half = snap(r("Cnt.a") / 2 + r("M1.c1"))
    pad_reach = metal_reach(r)

    # horizontal plan of the PMOS band; the input inverter's PMOS starts with its NMOS so that the
    # two gate contacts share one branch
    lv_pmos_x = max(t.device_inset, t.nmos_inset)
    lv_pmos_end = lv_pmos_x + _length(schematic, PMOS_LV, r("Act.b"), r)
    well_ring_right = snap(lv_pmos_end + max(r("Act.b"), r("pSD.c") + r("pSD.d1")) + column)
    well_edge = snap(well_ring_right + t.well_overhang)
    guard_left = snap(well_edge + r("NW.f"))
    island_edge = snap(max(well_edge + r("NW.b1"), guard_left + column + r("NW.f"), t.island_inset))
    island_ring = snap(island_edge + t.well_overhang)
    hv_pmos_x = snap(island_ring + column + tgo_gap + pmos_shift)
    hv_pmos_end = hv_pmos_x + _length(schematic, PMOS_HV, r("Act.b"), r)
    island_ring_right = snap(hv_pmos_end + tgo_gap + column)
    island_right_edge = snap(island_ring_right + t.well_overhang)

    # horizontal plan of the NMOS band
    lv_nmos_x = t.nmos_inset
    lv_nmos_end = lv_nmos_x + _length(schematic, NMOS_LV, r("Act.b"), r)
    strap_x = snap(lv_nmos_end - r("Cnt.c") - r("Cnt.a") / 2 + strip + r("M1.b") + strap_half)
    hv_nmos_x = snap(max(lv_nmos_end + tgo_gap, strap_x + strap_half + r("M1.b") + pad_reach) + nmos_shift)
    hv_nmos_end = hv_nmos_x + _length(schematic, NMOS_HV, r("Act.b"), r)

    # cell width
    least = max(island_right_edge + t.island_inset,
                hv_nmos_end + tgo_gap + t.guard_inset + column,
                island_right_edge + r("NW.f") + column + t.guard_inset)
    width = snap(sites_for(least) * t.site_width)
    guard_right = snap(width - t.guard_inset - column)
    canvas = open_cell(schematic.name, width, r)

    # NMOS ring and the right guard column with the block beside the edge
    nmos_side_column(canvas, left=True)
    inner_ptap(canvas, 0, width)
    vss_strap(canvas, strap_x)
    canvas.rect("Activ.drawing", guard_right, -t.lower_ring_half, width, t.inner_ptap[1])
    canvas.rect("pSD.drawing", guard_right - t.psd_overhang, -t.lower_psd_half, width + t.psd_overhang,
                t.inner_ptap[1] + t.psd_overhang)

    # guard ring around the VDDH island
    guard_top = t.guard_strip[1]
    canvas.rect("Activ.drawing", guard_right, t.inner_ptap[1], guard_right + column, guard_top)
    canvas.rect("Activ.drawing", guard_left, t.inner_ptap[0], guard_left + column, guard_top)
    canvas.rect("Activ.drawing", guard_left, t.guard_strip[0], guard_right + column, guard_top)
    margin = t.psd_overhang
    canvas.rect("pSD.drawing", guard_right - margin, t.inner_ptap[0], guard_right + column + margin, guard_top + margin)
    canvas.rect("pSD.drawing", guard_left - margin, t.inner_ptap[0], guard_left + column + margin, guard_top + margin)
    canvas.rect("pSD.drawing", guard_left - margin, t.guard_strip[0] - margin, guard_right + column + margin,
                guard_top + margin)
    channel_top = t.track_y(t.channel_tracks[-1]) + strip
    clear = snap(channel_top + r("M1.b"))
    contact_high = t.guard_strip[1] - r("Cnt.c")
    left_centre, right_centre = guard_left + column / 2, guard_right + column / 2
    canvas.contact_column(left_centre, clear, contact_high - r("Cnt.a") - r("Cnt.b"))
    canvas.contact_column(right_centre, t.lower_ring_half + r("Cnt.b"), contact_high - r("Cnt.a") - r("Cnt.b"))
    canvas.contact_row(left_centre + r("Cnt.a") / 2 + r("Cnt.b"), right_centre - r("Cnt.a") / 2 - r("Cnt.b"),
                       (t.guard_strip[0] + t.guard_strip[1]) / 2)
    canvas.contact(left_centre, (t.guard_strip[0] + t.guard_strip[1]) / 2)
    canvas.contact(right_centre, (t.guard_strip[0] + t.guard_strip[1]) / 2)
    strip_low = t.guard_strip[0] + r("Cnt.c")
    canvas.rect("Metal1.drawing", left_centre - strap_half, clear, left_centre + strap_half, contact_high)
    canvas.rect("Metal1.drawing", right_centre - strap_half, 0, right_centre + strap_half, contact_high)
    canvas.rect("Metal1.drawing", left_centre - strap_half, strip_low, right_centre + strap_half, contact_high)

    # VDD well with the input inverter's PMOS
    inside = vdd_well(canvas, 0, well_ring_right)
    pmos_implant(canvas, *inside)
    lv_pmos = _row(canvas, schematic, PMOS_LV, lv_pmos_x, t.lv_pmos[0], r("Act.b"))

    # VDDH island
    canvas.rect("NWell.drawing", island_edge, t.nwell[0], island_right_edge, t.nwell[1])
    ring(canvas, island_ring, t.inner_ntap[0], island_ring_right, t.top_ntap[1], "ntap1", column)
    pmos_implant(canvas, island_ring + column, island_ring_right - column)
    hv_pmos = _row(canvas, schematic, PMOS_HV, hv_pmos_x, t.hv_pmos[0], r("Act.b"))
    thick_oxide(canvas, hv_pmos, None, None)

    # NMOS devices
    lv_nmos = _row(canvas, schematic, NMOS_LV, lv_nmos_x, t.lv_nmos[0], r("Act.b"))
    hv_nmos = _row(canvas, schematic, NMOS_HV, hv_nmos_x, t.hv_nmos[0], r("Act.b"))
    thick_oxide(canvas, hv_nmos, t.tgo_inset, None)

    # sources to their supplies
    top_middle = (t.top_ntap[0] + t.top_ntap[1]) / 2
    _rail_sources(canvas, lv_nmos + hv_nmos, 0, strip)
    _rail_sources(canvas, lv_pmos + hv_pmos, top_middle, strip)

    # VDDH: Metal3 track with a stack down to the island ring
    vddh_y = t.vddh_y
    half = t.vddh_width / 2
    canvas.rect("Metal3.drawing", 0, vddh_y - half, width, vddh_y + half)
    canvas.rect("Metal3.pin", 0, vddh_y - half, width, vddh_y + half)
    canvas.label("Metal3.text", "VDDH", width / 2, vddh_y)
    stack_x = snap(island_ring_right - column / 2)
    ring_y = snap((t.inner_ntap[0] + t.inner_ntap[1]) / 2)
    landing = snap(r("V1.a") / 2 + r("V1.c1"))
    canvas.rect("Metal1.drawing", stack_x - landing, ring_y - strip, stack_x + landing, ring_y + strip)
    canvas.via1(stack_x, ring_y)
    m2_half = snap(r("Vn.a") / 2 + r("Vn.c"))
    m2_end = snap(r("Vn.a") / 2 + r("Vn.c1"))
    canvas.rect("Metal2.drawing", stack_x - m2_half, vddh_y - m2_end, stack_x + m2_half, ring_y + m2_end)
    canvas.via2(stack_x, vddh_y)

    # channel
    pins = []
    for item in lv_nmos + hv_nmos:
        pins += [router.Pin(term.net, term.x, "bottom", term.y) for term in item.terminals
                 if term.net not in SUPPLIES]
    for item in lv_pmos + hv_pmos:
        pins += [router.Pin(term.net, term.x, "top", term.y) for term in item.terminals
                 if term.net not in SUPPLIES]
    channel = router.Channel(
        tracks=tuple(t.track_y(index) for index in t.channel_tracks),
        x_min=snap(r("M1.b") / 2),
        x_max=snap(right_centre - strap_half - r("M1.b")),
        keepout=((snap(stack_x - m2_half), snap(stack_x + m2_half)),),
    )
    routing = router.route(pins, channel, r, ports=("A", "Y"))
    routing.draw(canvas.cell, r)
    for trunk in routing.trunks:
        if trunk.net in ("A", "Y"):
            port_trunk(canvas, trunk, t)

    canvas.placed = {"nmos": lv_nmos + hv_nmos, "pmos": lv_pmos + hv_pmos}
    canvas.pins = pins
    canvas.channel = channel
    canvas.routing = routing
    return canvas
