from dataclasses import dataclass

from ..devices import metal_reach, ring, snap
from ..template import DERIVED, TEMPLATE
from .frame import (CellError, Slot, draw_row, inner_ptap, nmos_side_column, pmos_implant, row_length, sites_for,
                    thick_oxide, vdd_well, vss_strap)
from .generator import Family


@dataclass(frozen=True)
class Placement:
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


@dataclass(frozen=True)
class Island(Family):
    """A cell with a VDDH island, and the devices of each group left to right.

    A cell with no LV group has no VDD well. Its guard ring then closes on the left as on the right,
    strapped to VSS from the lower ring up. The search keeps the width and takes the first offsets of
    the HV groups at which the channel routes. The HV PMOS group slides first, through the room that the
    island has over the HV NMOS row and one site more, since that costs no width. The HV NMOS group then
    slides by up to one site.
    """

    nmos_lv: tuple
    nmos_hv: tuple
    pmos_lv: tuple
    pmos_hv: tuple

    def groups(self):
        return ((self.nmos_lv, "sg13_lv_nmos"), (self.nmos_hv, "sg13_hv_nmos"),
                (self.pmos_lv, "sg13_lv_pmos"), (self.pmos_hv, "sg13_hv_pmos"))

    @property
    def vdd_well(self):
        return bool(self.nmos_lv or self.pmos_lv)

    def placements(self, schematic, r):
        yield self.offsets(schematic, r)

    def offsets(self, schematic, r):
        site = int(round(TEMPLATE.site_width / r.grid))
        for nmos_step in range(site + 1):
            nmos_shift = snap(nmos_step * r.grid)
            room = self.island_room(schematic, self.place(schematic, r, 0, nmos_shift), r)
            for pmos_step in range(int(round(room / r.grid)) + site + 1):
                yield self.place(schematic, r, snap(pmos_step * r.grid), nmos_shift)

    def scope(self, schematic, r):
        return "at any offset of the HV groups"

    def place(self, schematic, r, pmos_shift, nmos_shift):
        t = TEMPLATE
        column = t.guard_column
        tgo_gap = DERIVED.thick_gap
        strip = DERIVED.strip_half
        strap_half = DERIVED.strap_half
        lv_pmos_x = max(t.device_inset, t.nmos_inset)
        lv_nmos_x = t.nmos_inset

        # PMOS band: the input inverter's PMOS starts with its NMOS so that the two gates share a branch
        if self.vdd_well:
            lv_pmos_end = lv_pmos_x + row_length(schematic, self.pmos_lv, r)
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
        if self.vdd_well:
            lv_nmos_end = lv_nmos_x + row_length(schematic, self.nmos_lv, r)
            strap_x = snap(lv_nmos_end - r("Cnt.c") - r("Cnt.a") / 2 + strip + r("M1.b") + strap_half)
        else:
            lv_nmos_end = snap(guard_left + column)
            strap_x = snap(guard_left + column / 2)
        hv_nmos_x = snap(max(lv_nmos_end + tgo_gap, strap_x + strap_half + r("M1.b") + metal_reach(r)) + nmos_shift)
        hv_nmos_end = hv_nmos_x + row_length(schematic, self.nmos_hv, r)

        # The island reaches at least to the end of the HV NMOS row, so that the VDDH stack in its
        # right column stands over the row's outer source column and no drain branch meets it.
        island_ring_right = snap(max(self.pmos_ring_right(schematic, hv_pmos_x, r), hv_nmos_end))
        island_right_edge = snap(island_ring_right + t.well_overhang)

        # width
        least = max(island_right_edge + t.island_inset,
                    hv_nmos_end + tgo_gap + t.guard_inset + column,
                    island_right_edge + r("NW.f") + column + t.guard_inset)
        width = snap(sites_for(least) * t.site_width)
        guard_right = snap(width - t.guard_inset - column)
        return Placement(width, lv_nmos_x, hv_nmos_x, strap_x, lv_pmos_x, well_ring_right, guard_left, guard_right,
                         island_edge, island_ring, island_ring_right, island_right_edge, hv_pmos_x)

    def pmos_ring_right(self, schematic, hv_pmos_x, r):
        length = row_length(schematic, self.pmos_hv, r)
        return snap(hv_pmos_x + length + DERIVED.thick_gap + TEMPLATE.guard_column)

    def island_room(self, schematic, placement, r):
        return max(0.0, snap(placement.island_ring_right - self.pmos_ring_right(schematic, placement.hv_pmos_x, r)))

    def rings_and_guard(self, canvas, placement, r):
        t = TEMPLATE
        column = t.guard_column
        margin = t.psd_overhang
        strap_half = DERIVED.strap_half
        width = placement.width

        # NMOS ring and guard columns
        inner_ptap(canvas, 0, width)
        if self.vdd_well:
            nmos_side_column(canvas, left=True)
            vss_strap(canvas, placement.strap_x)
        else:
            canvas.rect("Activ.drawing", 0, -t.lower_ring_half, placement.guard_left + column, t.inner_ptap[1])
            canvas.rect("pSD.drawing", -margin, -t.lower_psd_half, placement.guard_left + column + margin,
                        t.inner_ptap[1] + margin)
        canvas.rect("Activ.drawing", placement.guard_right, -t.lower_ring_half, width, t.inner_ptap[1])
        canvas.rect("pSD.drawing", placement.guard_right - margin, -t.lower_psd_half, width + margin,
                    t.inner_ptap[1] + margin)

        # guard ring around the VDDH island
        left, right, top = placement.guard_left, placement.guard_right, t.guard_strip[1]
        canvas.rect("Activ.drawing", right, t.inner_ptap[1], right + column, top)
        canvas.rect("Activ.drawing", left, t.inner_ptap[0], left + column, top)
        canvas.rect("Activ.drawing", left, t.guard_strip[0], right + column, top)
        canvas.rect("pSD.drawing", right - margin, t.inner_ptap[0], right + column + margin, top + margin)
        canvas.rect("pSD.drawing", left - margin, t.inner_ptap[0], left + column + margin, top + margin)
        canvas.rect("pSD.drawing", left - margin, t.guard_strip[0] - margin, right + column + margin, top + margin)

        # guard contacts and VSS strap
        clear = snap(t.track_y(t.channel_tracks[-1]) + DERIVED.strip_half + r("M1.b"))
        contact_high = top - r("Cnt.c")
        middle = (t.guard_strip[0] + t.guard_strip[1]) / 2
        left_centre, right_centre = left + column / 2, right + column / 2
        left_low = clear if self.vdd_well else t.lower_ring_half + r("Cnt.b")
        canvas.contact_column(left_centre, left_low, contact_high - r("Cnt.a") - r("Cnt.b"))
        canvas.contact_column(right_centre, t.lower_ring_half + r("Cnt.b"), contact_high - r("Cnt.a") - r("Cnt.b"))
        canvas.contact_row(left_centre + r("Cnt.a") / 2 + r("Cnt.b"), right_centre - r("Cnt.a") / 2 - r("Cnt.b"),
                           middle)
        canvas.contact(left_centre, middle)
        canvas.contact(right_centre, middle)
        canvas.rect("Metal1.drawing", left_centre - strap_half, clear if self.vdd_well else 0,
                    left_centre + strap_half, contact_high)
        canvas.rect("Metal1.drawing", right_centre - strap_half, 0, right_centre + strap_half, contact_high)
        canvas.rect("Metal1.drawing", left_centre - strap_half, t.guard_strip[0] + r("Cnt.c"),
                    right_centre + strap_half, contact_high)

        # VDD well and the VDDH island
        if self.vdd_well:
            pmos_implant(canvas, *vdd_well(canvas, 0, placement.well_ring_right))
        canvas.rect("NWell.drawing", placement.island_edge, t.nwell[0], placement.island_right_edge, t.nwell[1])
        ring(canvas, placement.island_ring, t.inner_ntap[0], placement.island_ring_right, t.top_ntap[1], "ntap1",
             column)
        pmos_implant(canvas, placement.island_ring + column, placement.island_ring_right - column)

    def devices(self, canvas, schematic, placement, r):
        t = TEMPLATE
        lv_pmos = draw_row(canvas, schematic, self.pmos_lv, placement.lv_pmos_x, t.lv_pmos[0], r)
        hv_pmos = draw_row(canvas, schematic, self.pmos_hv, placement.hv_pmos_x, t.hv_pmos[0], r)
        thick_oxide(canvas, hv_pmos, None, None)
        lv_nmos = draw_row(canvas, schematic, self.nmos_lv, placement.lv_nmos_x, t.lv_nmos[0], r)
        hv_nmos = draw_row(canvas, schematic, self.nmos_hv, placement.hv_nmos_x, t.hv_nmos[0], r)
        thick_oxide(canvas, hv_nmos, t.tgo_inset, None)
        return {"nmos": lv_nmos + hv_nmos, "pmos": lv_pmos + hv_pmos}

    def own_supplies(self, canvas, placed, placement, r):
        t = TEMPLATE

        # inner ptap1 contacts for LU.d
        for x in ptap_straps(placed["nmos"], placement, r):
            vss_strap(canvas, x)

        # VDDH track and stack
        half = t.vddh_width / 2
        canvas.rect("Metal3.drawing", 0, t.vddh_y - half, placement.width, t.vddh_y + half)
        canvas.rect("Metal3.pin", 0, t.vddh_y - half, placement.width, t.vddh_y + half)
        canvas.label("Metal3.text", "VDDH", placement.width / 2, t.vddh_y)
        stack_x, (m2_x0, m2_x1) = stack(placement, r)
        ring_y = snap((t.inner_ntap[0] + t.inner_ntap[1]) / 2)
        landing = DERIVED.via1_landing_half
        strip = DERIVED.strip_half
        canvas.rect("Metal1.drawing", stack_x - landing, ring_y - strip, stack_x + landing, ring_y + strip)
        canvas.via1(stack_x, ring_y)
        canvas.rect("Metal2.drawing", m2_x0, t.vddh_y - DERIVED.via2_end, m2_x1, ring_y + DERIVED.via2_end)
        canvas.via2(stack_x, t.vddh_y)

    def channel_ends(self, placement, r):
        t = TEMPLATE
        x_min = r("M1.b") / 2 if self.vdd_well else placement.strap_x + DERIVED.strap_half + r("M1.b")
        x_max = placement.guard_right + t.guard_column / 2 - DERIVED.strap_half - r("M1.b")
        return snap(x_min), snap(x_max), (stack(placement, r)[1],)


def stack(placement, r):
    """The x range of the Metal2 that joins the VDDH track to the island ring."""
    x = snap(placement.island_ring_right - TEMPLATE.guard_column / 2)
    return x, (snap(x - DERIVED.via2_half), snap(x + DERIVED.via2_half))


def ptap_straps(nmos, placement, r):
    """Source columns that bring the inner ptap1 segment within LU.d of a contact all along the row.

    A column whose strap would come within M1.b of a gate pad is not used. Between two contacts the
    greatest column within reach of the left one is taken, until every gap is closed.
    """
    reach = 2 * r("LU.d")
    half = DERIVED.strap_half
    pads = [(item.gate_pad[0] - r("M1.b") - half, item.gate_pad[2] + r("M1.b") + half) for item in nmos]
    free = sorted(x for item in nmos for x, net in item.columns
                  if net == "VSS" and not any(low < x < high for low, high in pads))
    contacts = [placement.strap_x, placement.guard_right + TEMPLATE.guard_column / 2]
    chosen = []
    left = contacts[0]
    while contacts[1] - left > reach:
        within = [x for x in free if left < x <= left + reach]
        if not within:
            raise CellError(f"no free source column within {reach} um of the inner ptap1 contact at x = {left}")
        left = within[-1]
        chosen.append(left)
    return chosen


# The XB pull-down and keeper sit left of the output NMOS and the X ones right of it, so that
# the drains of the two storage nodes lie apart by the storage node spacing. The keepers' sources
# are A_N and A_B, so their gates are contacted over the gate itself.
UPSHIFT = Island(
    nmos_lv=(Slot("MN0"), Slot("MN6")),
    nmos_hv=(Slot("MN5", gate_column="gate"), Slot("MN1"), Slot("MN3"), Slot("MN4", gate_column="gate"),
             Slot("MN2", "drain")),
    pmos_lv=(Slot("MP0"), Slot("MP6")),
    pmos_hv=(Slot("MP1"), Slot("MP3"), Slot("MP2")),
)

# The last NMOS starts with its drain, so that the row ends on a source column under the VDDH stack.
# MN0 and MP2 have the series nodes N_S and Y_S as sources, so their gates are contacted over the gate
# itself. MN4 has two fingers, whose second source column is free for a strap to the inner ptap1 segment.
CLAMP = Island(
    nmos_lv=(),
    nmos_hv=(Slot("MN0", gate_column="gate"), Slot("MN3"), Slot("MN1"), Slot("MN4"), Slot("MN2", "drain")),
    pmos_lv=(),
    pmos_hv=(Slot("MP0"), Slot("MP3"), Slot("MP4"), Slot("MP1"), Slot("MP2", gate_column="gate")),
)
