from dataclasses import dataclass

from ..template import DERIVED, TEMPLATE
from .frame import CellError, open_cell, site_contacts


def _blocks(canvas, contacted, template=TEMPLATE):
    """Solid ptap1 and ntap1 blocks from side edge to side edge, so that both neighbours' edges merge."""
    t = template
    r = canvas.rules
    width = canvas.width
    ptap_top = t.inner_ptap[1]
    ntap_low, ntap_high = t.inner_ntap[0], t.top_ntap[1]

    # ptap1 block on the lower ring
    canvas.rect("Activ.drawing", 0, -t.lower_ring_half, width, ptap_top)
    canvas.rect("pSD.drawing", -t.psd_overhang, -t.lower_psd_half, width + t.psd_overhang, ptap_top + t.psd_overhang)

    # ntap1 block in the VDD well
    canvas.rect("NWell.drawing", -t.well_overhang, t.nwell[0], width + t.well_overhang, t.nwell[1])
    canvas.rect("Activ.drawing", 0, ntap_low, width, ntap_high)

    # contacts on site centres with narrow straps, which keep M1.b to a neighbour's wide Metal1
    half = r("Cnt.a") / 2
    strap = DERIVED.strap_half
    top_row = (t.top_ntap[0] + t.top_ntap[1]) / 2
    if site_contacts(canvas, 0, width, top_row, t) == 0:
        raise CellError(f"{canvas.cell.name}: the ntap1 block holds no contact")
    index = 0
    while t.site_centre_x(index) + strap <= width - r("M1.b") / 2 + DERIVED.same:
        x = t.site_centre_x(index)
        index += 1
        if contacted:
            canvas.contact_column(x, t.lower_ring_half + r("Cnt.b"), ptap_top - r("Cnt.c"))
            canvas.contact_column(x, ntap_low + r("Cnt.c"), top_row - half - r("Cnt.b"))
            canvas.rect("Metal1.drawing", x - strap, 0, x + strap, ptap_top - r("Cnt.c") + r("M1.c1"))
            canvas.rect("Metal1.drawing", x - strap, ntap_low + r("Cnt.c") - r("M1.c1"), x + strap, t.row_height)
        else:
            canvas.rect("Metal1.drawing", x - strap, top_row - half - r("M1.c1"), x + strap, t.row_height)
    return canvas


@dataclass(frozen=True)
class Support:
    """A tap or fill cell of so many sites, which holds no devices. A tap contacts both blocks."""

    sites: int
    contacted: bool

    def build(self, schematic, rules=None):
        kind = "tap" if self.contacted else "fill"
        if schematic.devices:
            raise CellError(f"{schematic.name}: a {kind} cell holds no devices, but the schematic has "
                            f"{[device.name for device in schematic.devices]}")
        canvas = open_cell(schematic.name, self.sites * TEMPLATE.site_width, rules)
        return _blocks(canvas, self.contacted)


def fill(sites):
    return Support(sites, contacted=False)


TAP = Support(2, contacted=True)
