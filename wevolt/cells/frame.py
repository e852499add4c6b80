import math
from dataclasses import dataclass

from ..devices import Canvas, check_device, draw_mos, mos_length, snap
from ..template import DERIVED, TEMPLATE


class CellError(Exception):
    pass


@dataclass(frozen=True)
class Slot:
    device: str
    first: str = "source"
    gate_column: int = None


class Sketch(Canvas):
    """A canvas that keeps no shapes, for trying a placement against the router."""

    def rect(self, layer, x0, y0, x1, y1):
        pass

    def label(self, layer, text, x, y):
        pass


def band(polarity, thick, template=TEMPLATE):
    t = template
    return {("n", False): t.lv_nmos, ("n", True): t.hv_nmos,
            ("p", False): t.lv_pmos, ("p", True): t.hv_pmos}[(polarity, thick)]


def check_slots(schematic, groups, rules):
    """Refuse a schematic whose devices are not those the floorplan's groups place, or do not fit their band."""
    placed = {slot.device for group, _ in groups for slot in group}
    named = {device.name for device in schematic.devices}
    if placed != named:
        raise CellError(f"{schematic.name}: the floorplan places {sorted(placed)} but the schematic has "
                        f"{sorted(named)}")
    for group, model in groups:
        for slot in group:
            device = schematic.device(slot.device)
            if device.model != model:
                raise CellError(f"{schematic.name}: {device.name} is a {device.model}, but its slot takes {model}")
            low, high = band(device.polarity, device.thick)
            check_device(device, rules, round(high - low, 3))


def row_length(schematic, slots, rules):
    if not slots:
        return 0.0
    lengths = sum(mos_length(schematic.device(slot.device), rules) for slot in slots)
    return snap(lengths + rules("Act.b") * (len(slots) - 1))


def draw_row(canvas, schematic, slots, x, y, rules):
    placed = []
    for slot in slots:
        device = schematic.device(slot.device)
        placed.append(draw_mos(canvas, device, x, y, slot.gate_column, slot.first, TEMPLATE.gate_contact_gap))
        x = snap(placed[-1].x1 + rules("Act.b"))
    return placed


def rail_sources(canvas, placed, y, half, supplies):
    """Metal1 from each supply source column to the rail or ring segment at y."""
    for item in placed:
        for x, net in item.columns:
            if net == item.device.source and net in supplies:
                low, high = sorted((y, sum(item.strip) / 2))
                canvas.rect("Metal1.drawing", x - half, low, x + half, high)


def sites_for(width, template=TEMPLATE):
    return int(math.ceil(round(width / template.site_width, 6)))


def site_contacts(canvas, x0, x1, y, template=TEMPLATE):
    """Contacts on site centres, so that segments which end flush at a side edge keep Cnt.b to a neighbour's."""
    r = canvas.rules
    half = r("Cnt.a") / 2
    count = 0
    index = 0
    while True:
        x = template.site_centre_x(index)
        index += 1
        if x + half > x1 - r("Cnt.c") + DERIVED.same:
            break
        if x - half < x0 + r("Cnt.c") - DERIVED.same:
            continue
        canvas.contact(x, y)
        count += 1
    return count


def open_cell(name, width, rules=None, template=TEMPLATE):
    canvas = Canvas(name, rules)
    t = template
    r = canvas.rules
    canvas.width = snap(width)
    canvas.rect("prBoundary.boundary", 0, 0, width, t.row_height)

    # rails
    half = t.rail_width / 2
    canvas.rect("Metal1.drawing", 0, -half, width, half)
    canvas.rect("Metal1.drawing", 0, t.row_height - half, width, t.row_height + half)
    canvas.rect("Metal1.pin", 0, -half, width, half)
    canvas.rect("Metal1.pin", 0, t.row_height - half, width, t.row_height + half)
    canvas.label("Metal1.text", "VSS", width / 2, 0)
    canvas.label("Metal1.text", "VDD", width / 2, t.row_height)

    # lower ring under the VSS rail
    ring = t.lower_ring_half
    canvas.rect("Activ.drawing", 0, -ring, width, ring)
    canvas.rect("pSD.drawing", -t.psd_overhang, -t.lower_psd_half, width + t.psd_overhang, t.lower_psd_half)
    if site_contacts(canvas, 0, width, 0, t) == 0:
        raise CellError(f"{name}: the lower ring holds no contact")
    return canvas


def inner_ptap(canvas, x0, x1, template=TEMPLATE):
    t = template
    low, high = t.inner_ptap
    canvas.rect("Activ.drawing", x0, low, x1, high)
    canvas.rect("pSD.drawing", x0 - t.psd_overhang, low - t.psd_overhang, x1 + t.psd_overhang, high + t.psd_overhang)


def nmos_side_column(canvas, left, template=TEMPLATE):
    t = template
    x0, x1 = (0, t.side_column) if left else (canvas.width - t.side_column, canvas.width)
    canvas.rect("Activ.drawing", x0, 0, x1, t.inner_ptap[1])
    width = max(t.side_column + 2 * t.psd_overhang, canvas.rules("pSD.a"))
    if left:
        canvas.rect("pSD.drawing", -t.psd_overhang, 0, width - t.psd_overhang, t.inner_ptap[1])
    else:
        canvas.rect("pSD.drawing", canvas.width + t.psd_overhang - width, 0, canvas.width + t.psd_overhang,
                    t.inner_ptap[1])


def vss_strap(canvas, x, template=TEMPLATE):
    """Contact the inner ptap1 segment at x and strap it down to the VSS rail in Metal1."""
    r = canvas.rules
    t = template
    middle = (t.inner_ptap[0] + t.inner_ptap[1]) / 2
    canvas.contact(x, middle)
    half = DERIVED.strap_half
    canvas.rect("Metal1.drawing", x - half, 0, x + half, middle + r("Cnt.a") / 2)
    return (snap(x - half), snap(x + half))


def vdd_well(canvas, x0, x1, template=TEMPLATE):
    """A VDD well from x0 to x1 (Activ extent of its ring), closed by an ntap1 ring.

    A ring side that lies on a side edge is a bare Act.a column that merges with the neighbour's;
    an inner side is a contacted column strapped in Metal1. Returns the area inside the ring.
    """
    r = canvas.rules
    t = template
    width = canvas.width
    at_left, at_right = x0 <= DERIVED.same, x1 >= width - DERIVED.same
    inner_low, inner_high = t.inner_ntap
    top_low, top_high = t.top_ntap
    column = t.guard_column

    # well
    left_well = -t.well_overhang if at_left else x0 - t.well_overhang
    right_well = width + t.well_overhang if at_right else x1 + t.well_overhang
    canvas.rect("NWell.drawing", left_well, t.nwell[0], right_well, t.nwell[1])

    # ring segments
    canvas.rect("Activ.drawing", x0, inner_low, x1, inner_high)
    canvas.rect("Activ.drawing", x0, top_low, x1, top_high)
    sides = []
    for edge, is_edge in ((x0, at_left), (x1, at_right)):
        if is_edge:
            piece = (edge, edge + t.side_column) if edge == x0 else (edge - t.side_column, edge)
        else:
            piece = (edge, edge + column) if edge == x0 else (edge - column, edge)
        canvas.rect("Activ.drawing", piece[0], inner_low, piece[1], top_high)
        sides.append((piece, is_edge))

    # top contacts and VDD strap
    if site_contacts(canvas, x0, x1, (top_low + top_high) / 2, t) == 0:
        raise CellError(f"{canvas.cell.name}: the VDD well's top segment holds no contact")
    # the strap is wider than M1.e_w, so half of M1.e keeps the notch to any abutted strap at M1.e
    edge_gap = r("M1.e") / 2
    metal_x0 = max(x0 + r("Cnt.c") - r("M1.c1"), edge_gap if at_left else x0)
    metal_x1 = min(x1 - r("Cnt.c") + r("M1.c1"), width - edge_gap if at_right else x1)
    contact_low = top_low + r("Cnt.c")
    canvas.rect("Metal1.drawing", metal_x0, contact_low, metal_x1, t.row_height)

    # contacted inner columns
    inside_x0, inside_x1 = x0, x1
    for (left, right), is_edge in sides:
        if left <= x0 + DERIVED.same:
            inside_x0 = right
        else:
            inside_x1 = left
        if is_edge:
            continue
        centre = (left + right) / 2
        canvas.contact_column(centre, inner_low + r("Cnt.c"), top_low - r("Cnt.b"))
        half = DERIVED.strap_half
        canvas.rect("Metal1.drawing", centre - half, inner_low + r("Cnt.c"), centre + half, contact_low)
    return inside_x0, inside_x1


def pmos_implant(canvas, x0, x1, template=TEMPLATE):
    """pSD over the PMOS inside a ring whose inner edges are x0 and x1; it stops pSD.d1 short of the ring."""
    r = canvas.rules
    t = template
    gap = r("pSD.d1")
    canvas.rect("pSD.drawing", x0 + gap, t.inner_ntap[1] + gap, x1 - gap, t.top_ntap[0] - gap)


def thick_oxide(canvas, placed, low, high, template=TEMPLATE):
    r = canvas.rules
    margin = max(r("TGO.a"), r("TGO.c"))
    x0 = min(item.x0 for item in placed) - r("TGO.a")
    x1 = max(item.x1 for item in placed) + r("TGO.a")
    y0 = min(item.y0 for item in placed) - margin if low is None else low
    y1 = max(item.y1 for item in placed) + margin if high is None else high
    canvas.rect("ThickGateOx.drawing", x0, y0, x1, y1)
    return snap(x0), snap(y0), snap(x1), snap(y1)


def port_trunk(canvas, trunk, template=TEMPLATE):
    r = canvas.rules
    low, high = (template.track_y(index) for index in template.pin_tracks)
    if not low - DERIVED.same <= trunk.y <= high + DERIVED.same:
        raise CellError(f"{canvas.cell.name}: the pin {trunk.net} lies at y = {trunk.y}, off the pin tracks "
                        f"{template.pin_tracks[0]} to {template.pin_tracks[1]}")
    half = (r("V1.a") + 2 * r("V1.c")) / 2
    canvas.rect("Metal1.pin", trunk.x0, trunk.y - half, trunk.x1, trunk.y + half)
    canvas.label("Metal1.text", trunk.net, (trunk.x0 + trunk.x1) / 2, trunk.y)
