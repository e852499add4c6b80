from dataclasses import dataclass

from .. import router
from ..devices import Canvas, check_device, draw_mos, metal_reach, mos_length, ring, snap
from ..rules import kit_rules
from ..schematic import read
from ..template import TEMPLATE
from .frame import (CellError, inner_ptap, nmos_side_column, open_cell, pmos_implant, port_trunk, sites_for,
                    thick_oxide, vdd_well, vss_strap)

SUPPLIES = ("VDD", "VDDH", "VSS")
PORTS = ("A", "Y", *SUPPLIES)


@dataclass(frozen=True)
class Slot:
    device: str
    first: str = "source"
    gate_column: int = None


# The XB pull-down and keeper sit left of the output NMOS and the X ones right of it, so that
# the drains of the two storage nodes lie apart by the storage node spacing. The keepers' sources
# are A_N and A_B, so their gates are contacted over the gate itself.
NMOS_LV = (Slot("MN0"), Slot("MN6"))
NMOS_HV = (Slot("MN5", gate_column="gate"), Slot("MN1"), Slot("MN3"), Slot("MN4", gate_column="gate"),
           Slot("MN2", "drain"))
PMOS_LV = (Slot("MP0"), Slot("MP6"))
PMOS_HV = (Slot("MP1"), Slot("MP3"), Slot("MP2"))
GROUPS = ((NMOS_LV, "sg13_lv_nmos"), (NMOS_HV, "sg13_hv_nmos"), (PMOS_LV, "sg13_lv_pmos"), (PMOS_HV, "sg13_hv_pmos"))


@dataclass(frozen=True)
class Plan:
    """The x positions of every group, ring and well of the cell."""

    width: float
    lv_nmos_x: float
    hv_nmos_x: float
    strap_x: float
    lv_pmos_x: float
    well_ring_right: float
    guard_left: float
    guard_right: float
    island_edge: float
    island_ring: float
    island_ring_right: float
    island_right_edge: float
    hv_pmos_x: float


class _Sketch(Canvas):
    """A canvas that keeps no shapes, for trying a placement against the router."""

    def rect(self, layer, x0, y0, x1, y1):
        pass

    def label(self, layer, text, x, y):
        pass


def build(schematic_path, rules=None):
    """Draw the cell at the first offsets of the HV groups at which the channel routes.

    The HV PMOS group slides first, through the room that the island has over the HV NMOS row and
    one site more, since that costs no width. The HV NMOS group then slides by up to one site.
    """
    schematic = read(schematic_path)
    r = rules or kit_rules()
    _check(schematic, r)
    site = int(round(TEMPLATE.site_width / r.grid))
    last = None
    for nmos_step in range(site + 1):
        nmos_shift = snap(nmos_step * r.grid)
        room = _island_room(schematic, _plan(schematic, r, 0, nmos_shift), r)
        for pmos_step in range(int(round(room / r.grid)) + site + 1):
            plan = _plan(schematic, r, snap(pmos_step * r.grid), nmos_shift)
            try:
                _routing(_devices(_Sketch(schematic.name, r), schematic, plan, r), plan, r)
            except router.RouteError as error:
                last = error
                continue
            return _draw(schematic, r, plan)
    raise CellError(f"{schematic.name}: the channel does not route at any offset of the HV groups; "
                    f"the last attempt said: {last}")


def _draw(schematic, r, plan):
    canvas = open_cell(schematic.name, plan.width, r)
    _rings_and_guard(canvas, plan, r)
    placed = _devices(canvas, schematic, plan, r)
    _supplies(canvas, placed, plan, r)
    _channel(canvas, placed, plan, r)
    return canvas


def _check(schematic, r):
    placed = {slot.device for group, _ in GROUPS for slot in group}
    named = {device.name for device in schematic.devices}
    if placed != named:
        raise CellError(f"{schematic.name}: the floorplan places {sorted(placed)} but the schematic has "
                        f"{sorted(named)}")
    if set(schematic.ports) != set(PORTS):
        raise CellError(f"{schematic.name}: ports {schematic.ports} are not those of an up-shifter")
    for group, model in GROUPS:
        for slot in group:
            device = schematic.device(slot.device)
            if device.model != model:
                raise CellError(f"{schematic.name}: {device.name} is a {device.model}, but its slot takes {model}")
            low, high = _band(device.polarity, device.thick)
            check_device(device, r, round(high - low, 3))


def _band(polarity, thick):
    t = TEMPLATE
    return {("n", False): t.lv_nmos, ("n", True): t.hv_nmos,
            ("p", False): t.lv_pmos, ("p", True): t.hv_pmos}[(polarity, thick)]


def _length(schematic, slots, r):
    return sum(mos_length(schematic.device(slot.device), r) for slot in slots) + r("Act.b") * (len(slots) - 1)


def _plan(schematic, r, pmos_shift, nmos_shift):
    t = TEMPLATE
    column = t.guard_column
    tgo_gap = snap(r("TGO.a") + r("TGO.b"))
    strip = snap(r("V1.a") / 2 + r("V1.c"))
    strap_half = snap(r("Cnt.a") / 2 + r("M1.c1"))

    # PMOS band: the input inverter's PMOS starts with its NMOS so that the two gates share a branch
    lv_pmos_x = max(t.device_inset, t.nmos_inset)
    lv_pmos_end = lv_pmos_x + _length(schematic, PMOS_LV, r)
    well_ring_right = snap(lv_pmos_end + max(r("Act.b"), r("pSD.c") + r("pSD.d1")) + column)
    well_edge = snap(well_ring_right + t.well_overhang)
    guard_left = snap(well_edge + r("NW.f"))
    island_edge = snap(max(well_edge + r("NW.b1"), guard_left + column + r("NW.f"), t.island_inset))
    island_ring = snap(island_edge + t.well_overhang)
    hv_pmos_x = snap(island_ring + column + tgo_gap + pmos_shift)

    # NMOS band
    lv_nmos_x = t.nmos_inset
    lv_nmos_end = lv_nmos_x + _length(schematic, NMOS_LV, r)
    strap_x = snap(lv_nmos_end - r("Cnt.c") - r("Cnt.a") / 2 + strip + r("M1.b") + strap_half)
    hv_nmos_x = snap(max(lv_nmos_end + tgo_gap, strap_x + strap_half + r("M1.b") + metal_reach(r)) + nmos_shift)
    hv_nmos_end = hv_nmos_x + _length(schematic, NMOS_HV, r)

    # The island reaches at least to the end of the HV NMOS row, so that the VDDH stack in its
    # right column stands over the row's outer source column and no drain branch meets it.
    island_ring_right = snap(max(_pmos_ring_right(schematic, hv_pmos_x, r), hv_nmos_end))
    island_right_edge = snap(island_ring_right + t.well_overhang)

    # width
    least = max(island_right_edge + t.island_inset,
                hv_nmos_end + tgo_gap + t.guard_inset + column,
                island_right_edge + r("NW.f") + column + t.guard_inset)
    width = snap(sites_for(least) * t.site_width)
    guard_right = snap(width - t.guard_inset - column)
    return Plan(width, lv_nmos_x, hv_nmos_x, strap_x, lv_pmos_x, well_ring_right, guard_left, guard_right,
                island_edge, island_ring, island_ring_right, island_right_edge, hv_pmos_x)


def _pmos_ring_right(schematic, hv_pmos_x, r):
    return snap(hv_pmos_x + _length(schematic, PMOS_HV, r) + r("TGO.a") + r("TGO.b") + TEMPLATE.guard_column)


def _island_room(schematic, plan, r):
    return max(0.0, snap(plan.island_ring_right - _pmos_ring_right(schematic, plan.hv_pmos_x, r)))


def _stack(plan, r):
    """The x range of the Metal2 that joins the VDDH track to the island ring."""
    x = snap(plan.island_ring_right - TEMPLATE.guard_column / 2)
    half = snap(r("Vn.a") / 2 + r("Vn.c"))
    return x, (snap(x - half), snap(x + half))


def _rings_and_guard(canvas, plan, r):
    t = TEMPLATE
    column = t.guard_column
    margin = t.psd_overhang
    strap_half = snap(r("Cnt.a") / 2 + r("M1.c1"))

    # NMOS ring, with the right guard column reaching the edge
    nmos_side_column(canvas, left=True)
    inner_ptap(canvas, 0, plan.width)
    vss_strap(canvas, plan.strap_x)
    canvas.rect("Activ.drawing", plan.guard_right, -t.lower_ring_half, plan.width, t.inner_ptap[1])
    canvas.rect("pSD.drawing", plan.guard_right - margin, -t.lower_psd_half, plan.width + margin,
                t.inner_ptap[1] + margin)

    # guard ring around the VDDH island
    left, right, top = plan.guard_left, plan.guard_right, t.guard_strip[1]
    canvas.rect("Activ.drawing", right, t.inner_ptap[1], right + column, top)
    canvas.rect("Activ.drawing", left, t.inner_ptap[0], left + column, top)
    canvas.rect("Activ.drawing", left, t.guard_strip[0], right + column, top)
    canvas.rect("pSD.drawing", right - margin, t.inner_ptap[0], right + column + margin, top + margin)
    canvas.rect("pSD.drawing", left - margin, t.inner_ptap[0], left + column + margin, top + margin)
    canvas.rect("pSD.drawing", left - margin, t.guard_strip[0] - margin, right + column + margin, top + margin)

    # guard contacts and their VSS strap, clear of the channel
    strip = snap(r("V1.a") / 2 + r("V1.c"))
    clear = snap(t.track_y(t.channel_tracks[-1]) + strip + r("M1.b"))
    contact_high = top - r("Cnt.c")
    middle = (t.guard_strip[0] + t.guard_strip[1]) / 2
    left_centre, right_centre = left + column / 2, right + column / 2
    canvas.contact_column(left_centre, clear, contact_high - r("Cnt.a") - r("Cnt.b"))
    canvas.contact_column(right_centre, t.lower_ring_half + r("Cnt.b"), contact_high - r("Cnt.a") - r("Cnt.b"))
    canvas.contact_row(left_centre + r("Cnt.a") / 2 + r("Cnt.b"), right_centre - r("Cnt.a") / 2 - r("Cnt.b"), middle)
    canvas.contact(left_centre, middle)
    canvas.contact(right_centre, middle)
    canvas.rect("Metal1.drawing", left_centre - strap_half, clear, left_centre + strap_half, contact_high)
    canvas.rect("Metal1.drawing", right_centre - strap_half, 0, right_centre + strap_half, contact_high)
    canvas.rect("Metal1.drawing", left_centre - strap_half, t.guard_strip[0] + r("Cnt.c"), right_centre + strap_half,
                contact_high)

    # VDD well and the VDDH island
    pmos_implant(canvas, *vdd_well(canvas, 0, plan.well_ring_right))
    canvas.rect("NWell.drawing", plan.island_edge, t.nwell[0], plan.island_right_edge, t.nwell[1])
    ring(canvas, plan.island_ring, t.inner_ntap[0], plan.island_ring_right, t.top_ntap[1], "ntap1", column)
    pmos_implant(canvas, plan.island_ring + column, plan.island_ring_right - column)


def _row(canvas, schematic, slots, x, y, r):
    placed = []
    for slot in slots:
        device = schematic.device(slot.device)
        placed.append(draw_mos(canvas, device, x, y, slot.gate_column, slot.first, TEMPLATE.gate_contact_gap))
        x = snap(placed[-1].x1 + r("Act.b"))
    return placed


def _devices(canvas, schematic, plan, r):
    t = TEMPLATE
    lv_pmos = _row(canvas, schematic, PMOS_LV, plan.lv_pmos_x, t.lv_pmos[0], r)
    hv_pmos = _row(canvas, schematic, PMOS_HV, plan.hv_pmos_x, t.hv_pmos[0], r)
    thick_oxide(canvas, hv_pmos, None, None)
    lv_nmos = _row(canvas, schematic, NMOS_LV, plan.lv_nmos_x, t.lv_nmos[0], r)
    hv_nmos = _row(canvas, schematic, NMOS_HV, plan.hv_nmos_x, t.hv_nmos[0], r)
    thick_oxide(canvas, hv_nmos, t.tgo_inset, None)
    return {"nmos": lv_nmos + hv_nmos, "pmos": lv_pmos + hv_pmos}


def _rail_sources(canvas, placed, y, half):
    for item in placed:
        for x, net in item.columns:
            if net == item.device.source and net in SUPPLIES:
                low, high = sorted((y, sum(item.strip) / 2))
                canvas.rect("Metal1.drawing", x - half, low, x + half, high)


def _ptap_straps(nmos, plan, r):
    """Source columns that bring the inner ptap1 segment within LU.d of a contact all along the row.

    A column whose strap would come within M1.b of a gate pad is not used. Between two contacts the greatest column within reach of
    the left one is taken, until every gap is closed.
    """
    reach = 2 * r("LU.d")
    half = r("Cnt.a") / 2 + r("M1.c1")
    pads = [(item.gate_pad[0] - r("M1.b") - half, item.gate_pad[2] + r("M1.b") + half) for item in nmos]
    free = sorted(x for item in nmos for x, net in item.columns
                  if net == "VSS" and not any(low < x < high for low, high in pads))
    contacts = [plan.strap_x, plan.guard_right + TEMPLATE.guard_column / 2]
    chosen = []
    left = contacts[0]
    while contacts[1] - left > reach:
        within = [x for x in free if left < x <= left + reach]
        if not within:
            raise CellError(f"no free source column within {reach} um of the inner ptap1 contact at x = {left}")
        left = within[-1]
        chosen.append(left)
    return chosen


def _supplies(canvas, placed, plan, r):
    t = TEMPLATE
    strip = snap(r("V1.a") / 2 + r("V1.c"))

    # sources to the rails and ring segments
    _rail_sources(canvas, placed["nmos"], 0, strip)
    _rail_sources(canvas, placed["pmos"], (t.top_ntap[0] + t.top_ntap[1]) / 2, strip)

    # inner ptap1 contacts over free source columns, for LU.d
    for x in _ptap_straps(placed["nmos"], plan, r):
        vss_strap(canvas, x)

    # VDDH track with a stack down to the island ring
    half = t.vddh_width / 2
    canvas.rect("Metal3.drawing", 0, t.vddh_y - half, plan.width, t.vddh_y + half)
    canvas.rect("Metal3.pin", 0, t.vddh_y - half, plan.width, t.vddh_y + half)
    canvas.label("Metal3.text", "VDDH", plan.width / 2, t.vddh_y)
    stack_x, (m2_x0, m2_x1) = _stack(plan, r)
    ring_y = snap((t.inner_ntap[0] + t.inner_ntap[1]) / 2)
    landing = snap(r("V1.a") / 2 + r("V1.c1"))
    canvas.rect("Metal1.drawing", stack_x - landing, ring_y - strip, stack_x + landing, ring_y + strip)
    canvas.via1(stack_x, ring_y)
    m2_end = snap(r("Vn.a") / 2 + r("Vn.c1"))
    canvas.rect("Metal2.drawing", m2_x0, t.vddh_y - m2_end, m2_x1, ring_y + m2_end)
    canvas.via2(stack_x, t.vddh_y)


def _routing(placed, plan, r):
    t = TEMPLATE
    pins = [router.Pin(term.net, term.x, side, term.y)
            for kind, side in (("nmos", "bottom"), ("pmos", "top"))
            for item in placed[kind] for term in item.terminals if term.net not in SUPPLIES]
    strap_half = snap(r("Cnt.a") / 2 + r("M1.c1"))
    channel = router.Channel(
        tracks=tuple(t.track_y(index) for index in t.channel_tracks),
        x_min=snap(r("M1.b") / 2),
        x_max=snap(plan.guard_right + t.guard_column / 2 - strap_half - r("M1.b")),
        keepout=(_stack(plan, r)[1],),
    )
    return pins, channel, router.route(pins, channel, r, ports=("A", "Y"))


def _channel(canvas, placed, plan, r):
    pins, channel, routing = _routing(placed, plan, r)
    routing.draw(canvas.cell, r)

    # pins and labels
    for trunk in routing.trunks:
        if trunk.net in ("A", "Y"):
            port_trunk(canvas, trunk, TEMPLATE)
    canvas.plan = plan
    canvas.placed = placed
    canvas.pins = pins
    canvas.channel = channel
    canvas.routing = routing
