import math
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import numpy

from .rules import kit_rules
from .template import TEMPLATE

LAYERS = ("Activ.drawing", "GatPoly.drawing", "Cont.drawing", "pSD.drawing", "NWell.drawing",
          "ThickGateOx.drawing", "Metal1.drawing")
BOUNDARY = "prBoundary.boundary"
EDGE_LAYERS = ("Activ.drawing", "pSD.drawing", "NWell.drawing", "Metal1.drawing")
ORIENTATIONS = {"R0": db.Trans.R0, "MX": db.Trans.M0, "MY": db.Trans.M90, "R180": db.Trans.R180}
ROW_FLIP = {"R0": "MX", "MY": "R180", "MX": "R0", "R180": "MY"}

# knight moves besides the eight neighbours keep the raster walk within 3 % of the true path
STEPS = ((0, 1), (1, 0), (1, 1), (1, -1), (1, 2), (2, 1), (1, -2), (2, -1))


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


@dataclass(frozen=True)
class TiePiece:
    kind: str
    box: tuple
    reach: float
    point: tuple


@dataclass(frozen=True)
class EdgeProfile:
    left: dict
    right: dict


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
    path = Path(path)
    if not path.is_file():
        raise StructureError(f"{path}: no such layout file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise StructureError(f"{path}: cannot read the layout: {error}") from None
    return from_layout(layout, name, rules)


def from_gdstk(cell, rules=None, dbu=0.005):
    r = rules or kit_rules()
    layout = db.Layout()
    layout.dbu = dbu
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


def islands(shapes):
    """NWell polygons that hold a thick-oxide PMOS gate: the VDDH islands."""
    pmos, _ = gates(shapes)
    thick = pmos & shapes["ThickGateOx.drawing"]
    return shapes["NWell.drawing"].interacting(thick)


def _segment_distance(first, second):
    def point_to_segment(px, py, ax, ay, bx, by):
        dx, dy = bx - ax, by - ay
        length = dx * dx + dy * dy
        t = 0.0 if length == 0 else max(0.0, min(1.0, ((px - ax) * dx + (py - ay) * dy) / length))
        return math.hypot(px - ax - t * dx, py - ay - t * dy)

    a = (first.p1.x, first.p1.y, first.p2.x, first.p2.y)
    b = (second.p1.x, second.p1.y, second.p2.x, second.p2.y)
    return min(point_to_segment(a[0], a[1], *b), point_to_segment(a[2], a[3], *b),
               point_to_segment(b[0], b[1], *a), point_to_segment(b[2], b[3], *a))


def least_distance(first, second, dbu):
    """Least distance in um between two regions; zero where they touch or overlap."""
    if first.is_empty() or second.is_empty():
        raise StructureError("least distance asked of an empty region")
    if not first.interacting(second).is_empty():
        return 0.0
    reach = (first.bbox() + second.bbox()).enlarged(1, 1)
    limit = reach.width() + reach.height()
    pairs = first.separation_check(second, limit, False, db.Metrics.Euclidian, None, None, None, False)
    found = [_segment_distance(pair.first, pair.second) for pair in pairs.each()]
    if not found:
        raise StructureError("the separation check found no edge pair between two disjoint regions")
    return round(min(found) * dbu, 6)


def _span_at(points, y):
    crossings = []
    for index, (x0, y0) in enumerate(points):
        x1, y1 = points[(index + 1) % len(points)]
        if y0 == y1 or not min(y0, y1) <= y <= max(y0, y1):
            continue
        crossings.append(x0 + (x1 - x0) * (y - y0) / (y1 - y0))
    return min(crossings), max(crossings)


def _raster(region, origin, pitch, shape):
    """Pixels whose centres lie inside the region, rows along y from the origin."""
    rows, columns = shape
    mask = numpy.zeros(shape, dtype=bool)

    def first_at_or_above(value, start, count):
        return min(count, max(0, math.ceil((value - start) / pitch - 0.5)))

    for polygon in region.each():
        for piece in polygon.decompose_trapezoids():
            points = [(point.x, point.y) for point in piece.each_point()]
            low = min(y for _, y in points)
            high = max(y for _, y in points)
            row_first = first_at_or_above(low, origin[1], rows)
            row_last = first_at_or_above(high, origin[1], rows)
            for index in range(row_first, row_last):
                left, right = _span_at(points, origin[1] + (index + 0.5) * pitch)
                column_first = first_at_or_above(left, origin[0], columns)
                column_last = first_at_or_above(right, origin[0], columns)
                mask[index, column_first:column_last] = True
    return mask


def _passed_cells(step_row, step_column):
    if abs(step_row) == 1 and abs(step_column) == 1:
        return ((0, step_column), (step_row, 0))
    if abs(step_column) == 2:
        return ((0, step_column // 2), (step_row, step_column // 2))
    if abs(step_row) == 2:
        return ((step_row // 2, 0), (step_row // 2, step_column))
    return ()


def _lines(mask, pitch_um):
    """For each step, the pixels ordered along straight lines, cut where the line leaves the mask."""
    rows, columns = mask.shape
    row, column = numpy.nonzero(mask)
    count = len(row)
    number = numpy.full(mask.shape, -1, dtype=numpy.int64)
    number[row, column] = numpy.arange(count)
    lines = []
    for step_row, step_column in STEPS:
        linked = numpy.ones(count, dtype=bool)
        for offset_row, offset_column in ((step_row, step_column),) + _passed_cells(step_row, step_column):
            target_row, target_column = row + offset_row, column + offset_column
            inside = (target_row >= 0) & (target_row < rows) & (target_column >= 0) & (target_column < columns)
            linked &= inside
            linked[inside] &= mask[target_row[inside], target_column[inside]]
        following = numpy.full(count, -1, dtype=numpy.int64)
        following[linked] = number[row[linked] + step_row, column[linked] + step_column]
        order = numpy.lexsort((step_row * row + step_column * column, step_column * row - step_row * column))
        start = numpy.ones(count, dtype=bool)
        start[1:] = following[order[:-1]] != order[1:]
        segment = numpy.cumsum(start) - 1
        position = numpy.arange(count) - numpy.flatnonzero(start)[segment]
        length = pitch_um * math.hypot(step_row, step_column)
        lines.append((order, segment, position, length))
        sizes = numpy.bincount(segment)
        lines.append((order[::-1], segment[-1] - segment[::-1], (sizes[segment] - 1 - position)[::-1], length))
    return lines


def _sweep(distance, line):
    """Carry distances along every line in one direction: d[k] = min over j <= k of d[j] + (k - j) step."""
    order, segment, position, length = line
    values = distance[order]
    finite = values[numpy.isfinite(values)]
    if finite.size == 0:
        return False
    along = position * length
    bound = finite.max() + along.max()

    # one running minimum over all lines, each line offset below the last so no value crosses a cut
    offset = (2 * bound + 1) * segment
    best = numpy.minimum.accumulate(values - along - offset) + offset + along
    best[best > bound + 0.5] = numpy.inf
    improved = best < values - 1e-9
    distance[order[improved]] = best[improved]
    return bool(improved.any())


def _walk(mask, sources, pitch_um):
    distance = numpy.full(int(mask.sum()), numpy.inf)
    number = numpy.full(mask.shape, -1, dtype=numpy.int64)
    number[mask] = numpy.arange(distance.size)
    distance[number[sources & mask]] = 0.0
    lines = _lines(mask, pitch_um)
    for _ in range(10000):
        changed = [_sweep(distance, line) for line in lines]
        if not any(changed):
            return number, distance
    raise StructureError("the geodesic walk did not settle")


def tie_pieces(shapes, grid=0.01):
    """Every ptap1 and ntap1 piece with the longest walk inside it from any point to its nearest contact."""
    pitch = max(1, round(grid / shapes.dbu))
    pitch_um = pitch * shapes.dbu
    ptap, ntap = ties(shapes)
    if ptap.is_empty() and ntap.is_empty():
        raise StructureError(f"{shapes.name}: no ptap1 or ntap1 tie")
    contacts = shapes["Cont.drawing"]
    pieces = []
    for kind, region in (("ptap1", ptap), ("ntap1", ntap)):
        for polygon in region.each():
            piece = db.Region(polygon)
            box = polygon.bbox()
            where = (shapes.um(box.left), shapes.um(box.bottom), shapes.um(box.right), shapes.um(box.top))
            over = contacts & piece
            if over.is_empty():
                pieces.append(TiePiece(kind, where, math.inf, None))
                continue
            origin = (box.left, box.bottom)
            shape = (math.ceil(box.height() / pitch), math.ceil(box.width() / pitch))
            mask = _raster(piece, origin, pitch, shape)
            sources = _raster(over, origin, pitch, shape)
            if not (sources & mask).any():
                raise StructureError(f"{shapes.name}: the contacts of the {kind} at {where} fall between "
                                     f"the {grid} um raster points; use a finer grid")
            number, distance = _walk(mask, sources, pitch_um)
            farthest = int(numpy.argmax(distance))
            row, column = numpy.argwhere(number == farthest)[0]
            point = (shapes.um(box.left + (column + 0.5) * pitch), shapes.um(box.bottom + (row + 0.5) * pitch))
            pieces.append(TiePiece(kind, where, round(float(distance[farthest]), 4), point))
    return sorted(pieces, key=lambda item: (-item.reach, item.kind, item.box))


def tie_reach(shapes, grid=0.01):
    """The tie piece whose farthest point walks longest to a contact; math.inf for a piece with none."""
    return tie_pieces(shapes, grid)[0]


def ring_problems(shapes):
    problems = []
    ptap, ntap = ties(shapes)
    ptap_holes, ntap_holes = ptap.holes(), ntap.holes()
    pmos, nmos = gates(shapes)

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
    return problems


def tgo_inset(shapes):
    """Least distance in um from any ThickGateOx shape to each edge of the boundary."""
    oxide = shapes["ThickGateOx.drawing"]
    if oxide.is_empty():
        raise StructureError(f"{shapes.name}: no ThickGateOx.drawing shapes")
    edge = shapes.box
    least = {"bottom": math.inf, "top": math.inf, "left": math.inf, "right": math.inf}
    for polygon in oxide.each():
        box = polygon.bbox()
        found = {"bottom": box.bottom - edge.bottom, "top": edge.top - box.top,
                 "left": box.left - edge.left, "right": edge.right - box.right}
        for side, value in found.items():
            least[side] = min(least[side], value)
    return {side: shapes.um(value) for side, value in least.items()}


def _merge_spans(spans):
    merged = []
    for low, high in sorted(spans):
        if merged and low <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], high))
        else:
            merged.append((low, high))
    return tuple(merged)


def edge_profile(shapes, reach=None):
    """For each side edge, the y spans (um) of the shapes on each layer that touch it or come within reach."""
    reach = TEMPLATE.well_overhang if reach is None else reach
    if reach < 0:
        raise StructureError(f"negative reach {reach}")
    distance = round(reach / shapes.dbu)
    box = shapes.box
    sides = {}
    for side, x in (("left", box.left), ("right", box.right)):
        band = db.Region(db.Box(x - distance, box.bottom - box.height(), x + distance, box.top + box.height()))
        sides[side] = {}
        for layer in EDGE_LAYERS:
            spans = [(polygon.bbox().bottom, polygon.bbox().top) for polygon in (shapes[layer] & band).each()]
            sides[side][layer] = tuple((shapes.um(low), shapes.um(high)) for low, high in _merge_spans(spans))
    return EdgeProfile(sides["left"], sides["right"])


def _overlaps(first, second):
    return min(first[1], second[1]) - max(first[0], second[0]) > 0


def _island_spans(shapes):
    return tuple((shapes.um(polygon.bbox().bottom), shapes.um(polygon.bbox().top))
                 for polygon in islands(shapes).each())


def abutment_problems(left, right, rules=None):
    """Problems where the right edge of left meets the left edge of right, both as already oriented."""
    r = rules or kit_rules()
    problems = []
    facing = (edge_profile(left).right["NWell.drawing"], edge_profile(right).left["NWell.drawing"])

    # facing well spans
    # A VDDH cell keeps no VDD well at the edge beside its island, which sits island_inset inside it, so a
    # neighbour's overhang may face that bare edge beside an island as tall as the span. The spacings of the
    # overhang to the island, to other wells and to ptap1 are checked below.
    beside = (_island_spans(right), _island_spans(left))
    for own, other, name, side, islands_there in ((facing[0], facing[1], left.name, "right", beside[0]),
                                                  (facing[1], facing[0], right.name, "left", beside[1])):
        for span in own:
            if any(_overlaps(span, item) for item in other):
                continue
            if not other and any(low <= span[0] and high >= span[1] for low, high in islands_there):
                continue
            problems.append(f"{name}: NWell at y {span[0]} to {span[1]} on its {side} edge faces no NWell "
                            f"of the neighbour")

    # NW.b1 to the neighbour's VDDH islands, NW.b to wells that do not merge, NW.f to its ptap1
    width = left.um(left.box.width())
    pair = (place(left, "R0", 0, left.um(left.box.bottom)), place(right, "R0", width, right.um(right.box.bottom)))
    for own, other in (pair, pair[::-1]):
        wells = own["NWell.drawing"]
        if wells.is_empty():
            continue
        apart = other["NWell.drawing"].not_interacting(wells)
        ptap, _ = ties(other)
        for region, rule, what in ((islands(other), "NW.b1", "the VDDH island"), (apart, "NW.b", "NWell"),
                                   (ptap, "NW.f", "the ptap1")):
            if region.is_empty():
                continue
            gap = least_distance(wells, region, own.dbu)
            if gap < r(rule) - 1e-9:
                problems.append(f"{own.name}: NWell comes {gap} um from {what} of {other.name}, "
                                f"below {rule} ({r(rule)} um)")
    return problems
