from dataclasses import dataclass

import klayout.db as db

from .devices import MODELS
from .extract import open_layout
from .rules import kit_rules

LAYERS = ("Activ.drawing", "GatPoly.drawing", "pSD.drawing", "NWell.drawing", "ThickGateOx.drawing")
BOUNDARY = "prBoundary.boundary"
ORIENTATIONS = {"R0": db.Trans.R0, "MX": db.Trans.M0, "MY": db.Trans.M90, "R180": db.Trans.R180}
ROW_FLIP = {"R0": "MX", "MY": "R180", "MX": "R0", "R180": "MY"}


class StructureError(Exception):
    pass


@dataclass(frozen=True)
class Shapes:
    """Merged regions of a cell or a composed row, in database units, with its placement boundary."""
    name: str
    dbu: float
    box: db.Box
    regions: dict

    def __getitem__(self, layer):
        if layer not in self.regions:
            raise StructureError(f"{self.name}: layer {layer} is not read")
        return self.regions[layer]

    def um(self, value):
        return round(float(value) * self.dbu, 6)

    def where(self, box):
        return f"({self.um(box.left)}, {self.um(box.bottom)}; {self.um(box.right)}, {self.um(box.top)})"


def _region(layout, cell, name, rules):
    index = layout.find_layer(*rules.layer(name))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def from_layout(layout, name, rules=None):
    r = rules or kit_rules()
    cell = layout.cell(name)
    if cell is None:
        raise StructureError(f"the layout holds no cell {name}")
    boundary = _region(layout, cell, BOUNDARY, r)
    if boundary.is_empty():
        raise StructureError(f"{name}: no {BOUNDARY} shape, so the cell has no edges")
    regions = {layer: _region(layout, cell, layer, r) for layer in LAYERS}
    if regions["Activ.drawing"].is_empty():
        raise StructureError(f"{name}: no Activ.drawing shapes")
    return Shapes(name, layout.dbu, boundary.bbox(), regions)


def read_cell(path, name, rules=None):
    return from_layout(open_layout(path, StructureError), name, rules)


def from_gdstk(cell, rules=None):
    r = rules or kit_rules()
    layout = db.Layout()
    layout.dbu = r.grid
    target = layout.create_cell(cell.name)
    for polygon in cell.get_polygons():
        index = layout.layer(polygon.layer, polygon.datatype)
        points = [db.DPoint(float(x), float(y)) for x, y in polygon.points]
        target.shapes(index).insert(db.DPolygon(points))
    return from_layout(layout, cell.name, r)


def place(shapes, orientation="R0", x=0.0, y=0.0):
    """The shapes turned by orientation, with the lower left corner of the boundary at (x, y) um."""
    if orientation not in ORIENTATIONS:
        raise StructureError(f"unknown orientation {orientation!r}; use one of {sorted(ORIENTATIONS)}")
    turn = db.Trans(ORIENTATIONS[orientation])
    box = shapes.box.transformed(turn)
    shift = db.Vector(round(x / shapes.dbu) - box.left, round(y / shapes.dbu) - box.bottom)
    move = db.Trans(shift) * turn
    regions = {layer: region.transformed(move) for layer, region in shapes.regions.items()}
    return Shapes(shapes.name, shapes.dbu, shapes.box.transformed(move), regions)


def combine(name, parts):
    if not parts:
        raise StructureError(f"{name}: nothing to combine")
    dbu = parts[0].dbu
    if any(abs(part.dbu - dbu) > 1e-12 for part in parts):
        raise StructureError(f"{name}: the parts have different database units")
    box = db.Box()
    regions = {}
    for part in parts:
        box += part.box
        for layer, region in part.regions.items():
            regions.setdefault(layer, db.Region()).insert(region)
    return Shapes(name, dbu, box, {layer: region.merged() for layer, region in regions.items()})


def row(parts, y=0.0, flipped=False, name="row"):
    """Cells side by side from x = 0, each (shapes, "R0" or "MY"); a flipped row is mirrored about its own axis."""
    placed = []
    x = 0.0
    for shapes, orientation in parts:
        if flipped:
            orientation = ROW_FLIP.get(orientation, orientation)
        item = place(shapes, orientation, x, y)
        placed.append(item)
        x += item.um(item.box.width())
    return combine(name, placed)


def ties(shapes):
    """The ptap1 and ntap1 regions: Activ pieces with no GatPoly over them, split by implant and well."""
    pieces = shapes["Activ.drawing"].not_overlapping(shapes["GatPoly.drawing"])
    psd, nwell = shapes["pSD.drawing"], shapes["NWell.drawing"]
    ptap = ((pieces & psd) - nwell).merged()
    ntap = ((pieces & nwell) - psd).merged()
    return ptap, ntap


def gates(shapes):
    channel = shapes["GatPoly.drawing"] & shapes["Activ.drawing"]
    psd, nwell = shapes["pSD.drawing"], shapes["NWell.drawing"]
    pmos = (channel & psd & nwell).merged()
    nmos = ((channel - nwell) - psd).merged()
    return pmos, nmos


def fingers(schematic):
    """Gates that a layout of the schematic draws, by device kind: one for each finger of each device."""
    count = dict.fromkeys(MODELS, 0)
    for device in schematic.devices:
        count[device.model] += device.fingers
    return count


def classified_gates(shapes, expected):
    """The PMOS and NMOS gates, refused unless every gate is classified and each kind counts as expected."""
    pmos, nmos = gates(shapes)
    stray = (shapes["GatPoly.drawing"] & shapes["Activ.drawing"]) - pmos - nmos
    if not stray.is_empty():
        raise StructureError(f"{shapes.name}: gates within {shapes.where(stray.bbox())} are neither PMOS (pSD in "
                             f"NWell) nor NMOS (neither pSD nor NWell)")
    thick = shapes["ThickGateOx.drawing"]
    found = {"sg13_lv_pmos": (pmos - thick).count(), "sg13_hv_pmos": (pmos & thick).count(),
             "sg13_lv_nmos": (nmos - thick).count(), "sg13_hv_nmos": (nmos & thick).count()}
    if found != expected:
        counts = ", ".join(f"{found[model]} {model}" for model in MODELS)
        wanted = ", ".join(f"{expected.get(model, 0)}" for model in MODELS)
        raise StructureError(f"{shapes.name}: the layout has gates of {counts}, but the schematics give "
                             f"{wanted}")
    return pmos, nmos


def islands(shapes):
    """NWell polygons whose PMOS gates are all thick oxide: the VDDH islands.

    The down-shifter's thick-oxide input PMOS stands in the VDD well beside thin-oxide PMOS, so a well
    that holds any thin-oxide gate is a VDD well. A VDD well of thick-oxide PMOS alone would be taken for
    an island and reported for its missing guard ring, never passed over.
    """
    pmos, _ = gates(shapes)
    thick = pmos & shapes["ThickGateOx.drawing"]
    thin = pmos - shapes["ThickGateOx.drawing"]
    return shapes["NWell.drawing"].interacting(thick).not_interacting(thin)


def ring_problems(shapes, expected, rules=None):
    """Gates outside a closed ring of their own tie, and VDDH islands outside a ptap1 guard of their own or
    closer than NW.b1 to other NWell.

    expected gives the gate count of each device kind, from fingers(); a layout that draws other gates, or
    gates of neither polarity, is refused rather than judged.
    """
    r = rules or kit_rules()
    if shapes["Activ.drawing"].is_empty():
        raise StructureError(f"{shapes.name}: no Activ.drawing shapes, so there are no rings to judge")
    problems = []
    ptap, ntap = ties(shapes)
    ptap_holes, ntap_holes = ptap.holes(), ntap.holes()
    pmos, nmos = classified_gates(shapes, expected)

    # gates inside their rings
    for gate in pmos.not_inside(ntap_holes).each():
        problems.append(f"{shapes.name}: PMOS gate at {shapes.where(gate.bbox())} lies in no closed ntap1 ring")
    for gate in nmos.not_inside(ptap_holes).each():
        problems.append(f"{shapes.name}: NMOS gate at {shapes.where(gate.bbox())} lies in no closed ptap1 ring")

    # VDDH islands inside a guard ring of their own
    nwell = shapes["NWell.drawing"]
    for island in islands(shapes).each():
        single = db.Region(island)
        holding = ptap_holes.covering(single)
        if holding.is_empty():
            problems.append(f"{shapes.name}: VDDH island NWell at {shapes.where(island.bbox())} lies in no "
                            f"closed ptap1 guard ring")
            continue
        for other in nwell.not_interacting(single).interacting(holding).each():
            problems.append(f"{shapes.name}: the ptap1 guard ring around the VDDH island at "
                            f"{shapes.where(island.bbox())} also holds NWell at {shapes.where(other.bbox())}")

    # The kit's deck joins VDD, VDDH and VSS through the channels of its Activ, so its NW.b1 takes every well
    # for one net and never fires between an island and a VDD well. The spacing is judged here instead.
    limit = r("NW.b1")
    for island in islands(shapes).each():
        single = db.Region(island)
        others = nwell.not_interacting(single)
        pairs = single.separation_check(others, round(limit / shapes.dbu), False, db.Metrics.Euclidian)
        for pair in pairs.each():
            problems.append(f"{shapes.name}: the VDDH island at {shapes.where(island.bbox())} comes "
                            f"{shapes.um(pair.distance())} um from NWell at {shapes.where(pair.second.bbox())}, "
                            f"below NW.b1 ({limit} um)")
    return problems
