from dataclasses import dataclass

from .. import router
from ..devices import metal_reach, ring, snap
from ..rules import kit_rules
from ..schematic import read
from ..template import TEMPLATE
from .frame import (CellError, Sketch, Slot, check_slots, draw_row, inner_ptap, nmos_side_column, open_cell,
                    pmos_implant, port_trunk, rail_sources, row_length, sites_for, thick_oxide, vdd_well, vss_strap)

SUPPLIES = ("VDD", "VDDH", "VSS")


@dataclass(frozen=True)
class Floorplan:
    """The signal ports of a cell with a VDDH island and the devices of each group, left to right.

    A cell with no LV group has no VDD well. Its guard ring then closes on the left as on the right,
    strapped to VSS from the lower ring up.
    """

    kind: str
    ports: tuple
    nmos_lv: tuple
    nmos_hv: tuple
    pmos_lv: tuple
    pmos_hv: tuple

    @property
    def groups(self):
        return ((self.nmos_lv, "sg13_lv_nmos"), (self.nmos_hv, "sg13_hv_nmos"),
                (self.pmos_lv, "sg13_lv_pmos"), (self.pmos_hv, "sg13_hv_pmos"))

    @property
    def vdd_well(self):
        return bool(self.nmos_lv or self.pmos_lv)


# The XB pull-down and keeper sit left of the output NMOS and the X ones right of it, so that
# the drains of the two storage nodes lie apart by the storage node spacing. The keepers' sources
# are A_N and A_B, so their gates are contacted over the gate itself.
UPSHIFT = Floorplan(
    "an up-shifter", ("A", "Y"),
    nmos_lv=(Slot("MN0"), Slot("MN6")),
    nmos_hv=(Slot("MN5", gate_column="gate"), Slot("MN1"), Slot("MN3"), Slot("MN4", gate_column="gate"),
             Slot("MN2", "drain")),
    pmos_lv=(Slot("MP0"), Slot("MP6")),
    pmos_hv=(Slot("MP1"), Slot("MP3"), Slot("MP2")),
)

# The last NMOS starts with its drain, so that the row ends on a source column under the VDDH stack.
# MN0 and MP2 have the series nodes N_S and Y_S as sources, so their gates are contacted over the gate
# itself. MN4 has two fingers, whose second source column is free for a strap to the inner ptap1 segment.
CLAMP = Floorplan(
    "a clamp", ("A", "ISO", "Y"),
    nmos_lv=(),
    nmos_hv=(Slot("MN0", gate_column="gate"), Slot("MN3"), Slot("MN1"), Slot("MN4"), Slot("MN2", "drain")),
    pmos_lv=(),
    pmos_hv=(Slot("MP0"), Slot("MP3"), Slot("MP4"), Slot("MP1"), Slot("MP2", gate_column="gate")),
)

FLOORPLANS = {"wevolt_upshift_1": UPSHIFT, "wevolt_upshift_2": UPSHIFT, "wevolt_clamp_1": CLAMP}


@dataclass(frozen=True)
class Plan:
    """The x positions of every group, ring and well of the cell."""

    floorplan: Floorplan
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


def build(schematic_path, rules=None):
    """Draw the cell at the first offsets of the HV groups at which the channel routes.

    The HV PMOS group slides first, through the room that the island has over the HV NMOS row and
    one site more, since that costs no width. The HV NMOS group then slides by up to one site.
    """
    schematic = read(schematic_path)
    r = rules or kit_rules()
    floorplan = _check(schematic, r)
    site = int(round(TEMPLATE.site_width / r.grid))
    last = None
    for nmos_step in range(site + 1):
        nmos_shift = snap(nmos_step * r.grid)
        room = _island_room(schematic, floorplan, _plan(schematic, floorplan, r, 0, nmos_shift), r)
        for pmos_step in range(int(round(room / r.grid)) + site + 1):
            plan = _plan(schematic, floorplan, r, snap(pmos_step * r.grid), nmos_shift)
            try:
                _routing(_devices(Sketch(schematic.name, r), schematic, plan, r), plan, r)
            except router.NetError as error:
                raise CellError(f"{schematic.name}: the channel cannot route its nets: {error}") from None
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
    if schematic.name not in FLOORPLANS:
        raise CellError(f"{schematic.name}: no floorplan for this cell")
    floorplan = FLOORPLANS[schematic.name]
    if set(schematic.ports) != set(floorplan.ports + SUPPLIES):
        raise CellError(f"{schematic.name}: ports {schematic.ports} are not those of {floorplan.kind}")
    check_slots(schematic, floorplan.groups, r)
    return floorplan


def _plan(schematic, floorplan, r, pmos_shift, nmos_shift):
    t = TEMPLATE
    column = t.guard_column
    tgo_gap = snap(r("TGO.a") + r("TGO.b"))
    strip = snap(r("V1.a") / 2 + r("V1.c"))
    strap_half = snap(r("Cnt.a") / 2 + r("M1.c1"))
    lv_pmos_x = max(t.device_inset, t.nmos_inset)
    lv_nmos_x = t.nmos_inset

    # PMOS band: the input inverter's PMOS starts with its NMOS so that the two gates share a branch
    if floorplan.vdd_well:
        lv_pmos_end = lv_pmos_x + row_length(schematic, floorplan.pmos_lv, r)
        well_ring_right = snap(lv_pmos_end + max(r("Act.b"), r("pSD.c") + r("pSD.d1")) + column)
        well_edge = snap(well_ring_right + t.well_overhang)
        guard_left = snap(well_edge + r("NW.f"))
        island_edge = snap(max(well_edge + r("NW.b1"), guard_left + column + r("NW.f"), t.island_inset))
    else:
        well_ring_right = None
        guard_left = t.guard_inset
        island_edge = snap(max(guard_left + column + r("NW.f"), t.island_inset))
    island_ring = snap(island_edge + t.well_overhang)
    hv_pmos_x = snap(island_ring + column + tgo_gap + pmos_shift)

    # NMOS band
    if floorplan.vdd_well:
        lv_nmos_end = lv_nmos_x + row_length(schematic, floorplan.nmos_lv, r)
        strap_x = snap(lv_nmos_end - r("Cnt.c") - r("Cnt.a") / 2 + strip + r("M1.b") + strap_half)
    else:
        lv_nmos_end = snap(guard_left + column)
        strap_x = snap(guard_left + column / 2)
    hv_nmos_x = snap(max(lv_nmos_end + tgo_gap, strap_x + strap_half + r("M1.b") + metal_reach(r)) + nmos_shift)
    hv_nmos_end = hv_nmos_x + row_length(schematic, floorplan.nmos_hv, r)

    # The island reaches at least to the end of the HV NMOS row, so that the VDDH stack in its
    # right column stands over the row's outer source column and no drain branch meets it.
    island_ring_right = snap(max(_pmos_ring_right(schematic, floorplan, hv_pmos_x, r), hv_nmos_end))
    island_right_edge = snap(island_ring_right + t.well_overhang)

    # width
    least = max(island_right_edge + t.island_inset,
                hv_nmos_end + tgo_gap + t.guard_inset + column,
                island_right_edge + r("NW.f") + column + t.guard_inset)
    width = snap(sites_for(least) * t.site_width)
    guard_right = snap(width - t.guard_inset - column)
    return Plan(floorplan, width, lv_nmos_x, hv_nmos_x, strap_x, lv_pmos_x, well_ring_right, guard_left, guard_right,
                island_edge, island_ring, island_ring_right, island_right_edge, hv_pmos_x)


def _pmos_ring_right(schematic, floorplan, hv_pmos_x, r):
    length = row_length(schematic, floorplan.pmos_hv, r)
    return snap(hv_pmos_x + length + r("TGO.a") + r("TGO.b") + TEMPLATE.guard_column)


def _island_room(schematic, floorplan, plan, r):
    return max(0.0, snap(plan.island_ring_right - _pmos_ring_right(schematic, floorplan, plan.hv_pmos_x, r)))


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

    # NMOS ring, with the right guard column reaching the edge, and the left one too without a VDD well
    inner_ptap(canvas, 0, plan.width)
    if plan.floorplan.vdd_well:
        nmos_side_column(canvas, left=True)
        vss_strap(canvas, plan.strap_x)
    else:
        canvas.rect("Activ.drawing", 0, -t.lower_ring_half, plan.guard_left + column, t.inner_ptap[1])
        canvas.rect("pSD.drawing", -margin, -t.lower_psd_half, plan.guard_left + column + margin,
                    t.inner_ptap[1] + margin)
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
    left_low = clear if plan.floorplan.vdd_well else t.lower_ring_half + r("Cnt.b")
    canvas.contact_column(left_centre, left_low, contact_high - r("Cnt.a") - r("Cnt.b"))
    canvas.contact_column(right_centre, t.lower_ring_half + r("Cnt.b"), contact_high - r("Cnt.a") - r("Cnt.b"))
    canvas.contact_row(left_centre + r("Cnt.a") / 2 + r("Cnt.b"), right_centre - r("Cnt.a") / 2 - r("Cnt.b"), middle)
    canvas.contact(left_centre, middle)
    canvas.contact(right_centre, middle)
    canvas.rect("Metal1.drawing", left_centre - strap_half, clear if plan.floorplan.vdd_well else 0,
                left_centre + strap_half, contact_high)
    canvas.rect("Metal1.drawing", right_centre - strap_half, 0, right_centre + strap_half, contact_high)
    canvas.rect("Metal1.drawing", left_centre - strap_half, t.guard_strip[0] + r("Cnt.c"), right_centre + strap_half,
                contact_high)

    # VDD well and the VDDH island
    if plan.floorplan.vdd_well:
        pmos_implant(canvas, *vdd_well(canvas, 0, plan.well_ring_right))
    canvas.rect("NWell.drawing", plan.island_edge, t.nwell[0], plan.island_right_edge, t.nwell[1])
    ring(canvas, plan.island_ring, t.inner_ntap[0], plan.island_ring_right, t.top_ntap[1], "ntap1", column)
    pmos_implant(canvas, plan.island_ring + column, plan.island_ring_right - column)


def _devices(canvas, schematic, plan, r):
    t = TEMPLATE
    floorplan = plan.floorplan
    lv_pmos = draw_row(canvas, schematic, floorplan.pmos_lv, plan.lv_pmos_x, t.lv_pmos[0], r)
    hv_pmos = draw_row(canvas, schematic, floorplan.pmos_hv, plan.hv_pmos_x, t.hv_pmos[0], r)
    thick_oxide(canvas, hv_pmos, None, None)
    lv_nmos = draw_row(canvas, schematic, floorplan.nmos_lv, plan.lv_nmos_x, t.lv_nmos[0], r)
    hv_nmos = draw_row(canvas, schematic, floorplan.nmos_hv, plan.hv_nmos_x, t.hv_nmos[0], r)
    thick_oxide(canvas, hv_nmos, t.tgo_inset, None)
    return {"nmos": lv_nmos + hv_nmos, "pmos": lv_pmos + hv_pmos}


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
    rail_sources(canvas, placed["nmos"], 0, strip, SUPPLIES)
    rail_sources(canvas, placed["pmos"], (t.top_ntap[0] + t.top_ntap[1]) / 2, strip, SUPPLIES)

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
    x_min = r("M1.b") / 2 if plan.floorplan.vdd_well else plan.strap_x + strap_half + r("M1.b")
    channel = router.Channel(
        tracks=tuple(t.track_y(index) for index in t.channel_tracks),
        x_min=snap(x_min),
        x_max=snap(plan.guard_right + t.guard_column / 2 - strap_half - r("M1.b")),
        keepout=(_stack(plan, r)[1],),
    )
    return pins, channel, router.route(pins, channel, r, ports=plan.floorplan.ports)


def _channel(canvas, placed, plan, r):
    pins, channel, routing = _routing(placed, plan, r)
    routing.draw(canvas.cell, r)

    # pins and labels
    for trunk in routing.trunks:
        if trunk.net in plan.floorplan.ports:
            port_trunk(canvas, trunk, TEMPLATE)
    canvas.plan = plan
    canvas.placed = placed
    canvas.pins = pins
    canvas.channel = channel
    canvas.routing = routing
