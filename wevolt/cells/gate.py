from dataclasses import dataclass

from .. import router
from ..router import dimensions
from ..devices import draw_mos, mos_length, snap
from ..rules import kit_rules
from ..schematic import read
from ..template import TEMPLATE
from .frame import (CellError, Sketch, Slot, band, check_slots, inner_ptap, nmos_side_column, open_cell,
                    pmos_implant, port_trunk, rail_sources, sites_for, thick_oxide, vdd_well)

SUPPLIES = ("VDD", "VSS")


@dataclass(frozen=True)
class Floorplan:
    """The signal ports of a cell on VDD and its devices, left to right in each row, with the model each takes."""

    ports: tuple
    nmos: tuple
    pmos: tuple


INVERTER = Floorplan(("A", "Y"), (("MN0", "sg13_lv_nmos"),), (("MP0", "sg13_lv_pmos"),))
BUFFER = Floorplan(("A", "X"), (("MN0", "sg13_lv_nmos"), ("MN1", "sg13_lv_nmos")),
                   (("MP0", "sg13_lv_pmos"), ("MP1", "sg13_lv_pmos")))

# The down-shifter's input stage is thick oxide, since A swings to VDDH. It stands at the left
# end of each row, so that the ThickGateOx of both rows keeps its inset from the same edge.
FLOORPLANS = {
    "wevolt_inv_1": INVERTER,
    "wevolt_inv_2": INVERTER,
    "wevolt_buf_1": BUFFER,
    "wevolt_buf_2": BUFFER,
    "wevolt_tiehi": Floorplan(("L_HI",), (("MN0", "sg13_lv_nmos"),), (("MP0", "sg13_lv_pmos"),)),
    "wevolt_tielo": Floorplan(("L_LO",), (("MN0", "sg13_lv_nmos"),), (("MP0", "sg13_lv_pmos"),)),
    "wevolt_downshift_1": Floorplan(("A", "Y"), (("MN0", "sg13_hv_nmos"), ("MN1", "sg13_lv_nmos")),
                                    (("MP0", "sg13_hv_pmos"), ("MP1", "sg13_lv_pmos"))),
}


@dataclass(frozen=True)
class Spot:
    device: object
    x: float
    y: float


def build(schematic_path, rules=None):
    """Draw the cell at the narrowest width at which the channel routes, at the least offsets of its rows whose
    ports are landable, or else at the least offsets that route."""
    schematic = read(schematic_path)
    r = rules or kit_rules()
    floorplan = _check(schematic, r)
    site = int(round(TEMPLATE.site_width / r.grid))
    least = sites_for(max(_row_extent(schematic, floorplan.nmos, r, 0), _row_extent(schematic, floorplan.pmos, r, 0)))
    last = None
    for sites in range(least, least + 3):
        width = snap(sites * TEMPLATE.site_width)
        routed = []
        for nmos_step in range(site + 1):
            for pmos_step in range(site + 1):
                spots = _spots(schematic, floorplan, r, snap(nmos_step * r.grid), snap(pmos_step * r.grid))
                if max(_right_limit(spot, r) for spot in spots["nmos"] + spots["pmos"]) > width + 1e-9:
                    continue
                try:
                    _, _, routing = _routing(_devices(Sketch(schematic.name, r), spots), floorplan, width, r)
                except router.NetError as error:
                    raise CellError(f"{schematic.name}: the channel cannot route its nets: {error}") from None
                except router.RouteError as error:
                    last = error
                    continue
                if _landable(routing, floorplan, r):
                    return _draw(schematic, floorplan, spots, width, r)
                routed.append(spots)
        if routed:
            return _draw(schematic, floorplan, routed[0], width, r)
    raise CellError(f"{schematic.name}: the channel does not route at {least} to {least + 2} sites at any "
                    f"offset of the rows; the last attempt said: {last}")


def _landable(routing, floorplan, r):
    """True when each port has a branch that centres on a Metal2 track or stands off every track by more
    than half a branch width and Vn.c.

    OpenROAD's pin access found no access pattern for wevolt_tiehi in flipped rows with its only output
    branch 0.06 to 0.105 um off a track, and found one from 0.11 um.
    """
    t = TEMPLATE
    clear = dimensions(r).branch_width / 2 + r("Vn.c")

    def clean(x):
        offset = (x - t.m2_offset) % t.site_width
        off_track = min(offset, t.site_width - offset)
        return off_track < 1e-6 or off_track > clear + 1e-6

    for port in floorplan.ports:
        xs = [branch.x for branch in routing.branches if branch.net == port]
        if xs and not any(clean(x) for x in xs):
            return False
    return True


def _check(schematic, r):
    name = schematic.name
    if name not in FLOORPLANS:
        raise CellError(f"{name}: no floorplan for this cell")
    floorplan = FLOORPLANS[name]
    if set(schematic.ports) != set(floorplan.ports + SUPPLIES):
        raise CellError(f"{name}: ports {schematic.ports} are not {floorplan.ports + SUPPLIES}")
    groups = tuple(((Slot(device),), model) for device, model in floorplan.nmos + floorplan.pmos)
    check_slots(schematic, groups, r)
    return floorplan


def _insets(thick, polarity, r):
    """Least distance from a side edge to a device's Activ."""
    t = TEMPLATE
    if thick:
        return snap(t.tgo_inset + r("TGO.a"))
    return t.nmos_inset if polarity == "n" else t.device_inset


def _right_limit(spot, r):
    return snap(spot.x + mos_length(spot.device, r) + _insets(spot.device.thick, spot.device.polarity, r))


def _row_spots(schematic, slots, r, shift):
    spots = []
    x = None
    for name, _ in slots:
        device = schematic.device(name)
        inset = _insets(device.thick, device.polarity, r)
        if x is None:
            x = snap(inset + shift)
        else:
            previous = spots[-1].device
            gap = r("Act.b") if previous.thick == device.thick else r("TGO.a") + r("TGO.b")
            x = snap(spots[-1].x + mos_length(previous, r) + gap)
        spots.append(Spot(device, x, band(device.polarity, device.thick)[0]))
    return spots


def _row_extent(schematic, slots, r, shift):
    return max(_right_limit(spot, r) for spot in _row_spots(schematic, slots, r, shift))


def _spots(schematic, floorplan, r, nmos_shift, pmos_shift):
    return {"nmos": _row_spots(schematic, floorplan.nmos, r, nmos_shift),
            "pmos": _row_spots(schematic, floorplan.pmos, r, pmos_shift)}


def _devices(canvas, spots):
    placed = {}
    for kind, row in spots.items():
        placed[kind] = [draw_mos(canvas, spot.device, spot.x, spot.y, None, "source", TEMPLATE.gate_contact_gap)
                        for spot in row]
    return placed


def _thick_oxide(canvas, placed):
    """ThickGateOx over each run of neighbouring HV devices in a row."""
    for kind, row in placed.items():
        runs = []
        for item in row:
            if not item.device.thick:
                continue
            if runs and runs[-1][-1] is row[row.index(item) - 1]:
                runs[-1].append(item)
            else:
                runs.append([item])
        for run in runs:
            thick_oxide(canvas, run, TEMPLATE.tgo_inset if kind == "nmos" else None, None)


def _draw(schematic, floorplan, spots, width, r):
    t = TEMPLATE
    canvas = open_cell(schematic.name, width, r)

    # rings
    nmos_side_column(canvas, left=True)
    nmos_side_column(canvas, left=False)
    inner_ptap(canvas, 0, width)
    pmos_implant(canvas, *vdd_well(canvas, 0, width))

    # devices and supplies
    placed = _devices(canvas, spots)
    _thick_oxide(canvas, placed)
    strip = snap(r("V1.a") / 2 + r("V1.c"))
    rail_sources(canvas, placed["nmos"], 0, strip, SUPPLIES)
    rail_sources(canvas, placed["pmos"], (t.top_ntap[0] + t.top_ntap[1]) / 2, strip, SUPPLIES)

    # channel and pins
    pins, channel, routing = _routing(placed, floorplan, width, r)
    routing.draw(canvas.cell, r)
    for trunk in routing.trunks:
        if trunk.net in floorplan.ports:
            port_trunk(canvas, trunk, t)
    canvas.placed = placed
    canvas.pins = pins
    canvas.channel = channel
    canvas.routing = routing
    return canvas


def _routing(placed, floorplan, width, r):
    t = TEMPLATE
    pins = [router.Pin(term.net, term.x, side, term.y)
            for kind, side in (("nmos", "bottom"), ("pmos", "top"))
            for item in placed[kind] for term in item.terminals if term.net not in SUPPLIES]
    edge = snap(r("M1.b") / 2)
    channel = router.Channel(tracks=tuple(t.track_y(index) for index in t.channel_tracks), x_min=edge,
                             x_max=snap(width - edge))
    return pins, channel, router.route(pins, channel, r, ports=floorplan.ports)
