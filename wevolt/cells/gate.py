from dataclasses import dataclass

from ..devices import draw_mos, mos_length, snap
from ..router import dimensions
from ..template import DERIVED, TEMPLATE
from .frame import Slot, band, inner_ptap, nmos_side_column, pmos_implant, sites_for, thick_oxide, vdd_well
from .generator import Family


@dataclass(frozen=True)
class Spot:
    device: object
    x: float
    y: float


@dataclass(frozen=True)
class Rows:
    """The cell's width and where each device of both rows stands."""

    width: float
    spots: dict


@dataclass(frozen=True)
class Gate(Family):
    """A cell on VDD, with its devices left to right in each row and the model each takes.

    The search takes the least width and then the least row offsets whose ports are landable, or else the
    least offsets that route, and tries two sites more before it gives up.
    """

    nmos: tuple
    pmos: tuple

    def groups(self):
        return tuple(((Slot(device),), model) for device, model in self.nmos + self.pmos)

    def least_sites(self, schematic, r):
        return sites_for(max(row_extent(schematic, self.nmos, r, 0), row_extent(schematic, self.pmos, r, 0)))

    def placements(self, schematic, r):
        least = self.least_sites(schematic, r)
        for sites in range(least, least + 3):
            yield self.offsets(schematic, snap(sites * TEMPLATE.site_width), r)

    def offsets(self, schematic, width, r):
        steps = int(round(TEMPLATE.site_width / r.grid))
        for nmos_step in range(steps + 1):
            for pmos_step in range(steps + 1):
                spots = {"nmos": row_spots(schematic, self.nmos, r, snap(nmos_step * r.grid)),
                         "pmos": row_spots(schematic, self.pmos, r, snap(pmos_step * r.grid))}
                if max(right_limit(spot, r) for spot in spots["nmos"] + spots["pmos"]) <= width + DERIVED.same:
                    yield Rows(width, spots)

    def scope(self, schematic, r):
        least = self.least_sites(schematic, r)
        return f"at {least} to {least + 2} sites at any offset of the rows"

    def prefers(self, pins, ports, r):
        return landable(pins, ports, r)

    def rings_and_guard(self, canvas, rows, r):
        nmos_side_column(canvas, left=True)
        nmos_side_column(canvas, left=False)
        inner_ptap(canvas, 0, rows.width)
        pmos_implant(canvas, *vdd_well(canvas, 0, rows.width))

    def devices(self, canvas, schematic, rows, r):
        placed = {kind: [draw_mos(canvas, spot.device, spot.x, spot.y, None, "source", TEMPLATE.gate_contact_gap)
                         for spot in row]
                  for kind, row in rows.spots.items()}

        # thick oxide over HV runs
        for kind, row in placed.items():
            runs = []
            for index, item in enumerate(row):
                if not item.device.thick:
                    continue
                if runs and runs[-1][-1] is row[index - 1]:
                    runs[-1].append(item)
                else:
                    runs.append([item])
            for run in runs:
                thick_oxide(canvas, run, TEMPLATE.tgo_inset if kind == "nmos" else None, None)
        return placed

    def channel_ends(self, rows, r):
        edge = snap(r("M1.b") / 2)
        return edge, snap(rows.width - edge), ()


def landable(pieces, ports, r):
    """True when each port has a branch that centres on a Metal2 track or stands off every track by more
    than half a branch width and Vn.c. A branch stands at the x of its pin, so the pins serve as well.

    OpenROAD's pin access found no access pattern for wevolt_tiehi in flipped rows with its only output
    branch 0.06 to 0.105 um off a track, and found one from 0.11 um.
    """
    t = TEMPLATE
    clear = dimensions(r).branch_width / 2 + r("Vn.c")

    def clean(x):
        offset = (x - t.m2_offset) % t.site_width
        off_track = min(offset, t.site_width - offset)
        return off_track < DERIVED.aligned or off_track > clear + DERIVED.aligned

    for port in ports:
        xs = [piece.x for piece in pieces if piece.net == port]
        if xs and not any(clean(x) for x in xs):
            return False
    return True


def insets(thick, polarity, r):
    """Least distance from a side edge to a device's Activ."""
    t = TEMPLATE
    if thick:
        return snap(t.tgo_inset + r("TGO.a"))
    return t.nmos_inset if polarity == "n" else t.device_inset


def right_limit(spot, r):
    return snap(spot.x + mos_length(spot.device, r) + insets(spot.device.thick, spot.device.polarity, r))


def row_spots(schematic, slots, r, shift):
    spots = []
    for name, _ in slots:
        device = schematic.device(name)
        if not spots:
            x = snap(insets(device.thick, device.polarity, r) + shift)
        else:
            previous = spots[-1].device
            gap = r("Act.b") if previous.thick == device.thick else DERIVED.thick_gap
            x = snap(spots[-1].x + mos_length(previous, r) + gap)
        spots.append(Spot(device, x, band(device.polarity, device.thick)[0]))
    return spots


def row_extent(schematic, slots, r, shift):
    return max(right_limit(spot, r) for spot in row_spots(schematic, slots, r, shift))


INVERTER = Gate((("MN0", "sg13_lv_nmos"),), (("MP0", "sg13_lv_pmos"),))
BUFFER = Gate((("MN0", "sg13_lv_nmos"), ("MN1", "sg13_lv_nmos")), (("MP0", "sg13_lv_pmos"), ("MP1", "sg13_lv_pmos")))
TIE = Gate((("MN0", "sg13_lv_nmos"),), (("MP0", "sg13_lv_pmos"),))

# The down-shifter's input stage is thick oxide, since A swings to VDDH. It stands at the left
# end of each row, so that the ThickGateOx of both rows keeps its inset from the same edge.
DOWNSHIFT = Gate((("MN0", "sg13_hv_nmos"), ("MN1", "sg13_lv_nmos")), (("MP0", "sg13_hv_pmos"), ("MP1", "sg13_lv_pmos")))
