import dataclasses
import itertools
import math
from pathlib import Path

import gdstk
import klayout.db as db
import pytest

from wevolt import build, structure
from wevolt.rules import kit_rules
from wevolt.structure import StructureError
from wevolt.template import TEMPLATE

CELLS = Path(__file__).resolve().parents[1] / "cells"
UP, TAP, FILL = "wevolt_upshift_1", "wevolt_tap", "wevolt_fill_1"
NAMES = (UP, TAP, FILL)
SIDE_ORIENTATIONS = ("R0", "MY")
STEP = 0.005  # the kit's grid and the database unit of the drawn cells
EPS = 1e-9
HEIGHT = TEMPLATE.row_height

# the up-shifter's right edge lies beside its VDDH island and carries no VDD well
BARE_EDGES = {(UP, "right")}


@pytest.fixture(scope="module")
def r():
    return kit_rules()


@pytest.fixture(scope="module")
def cells():
    return {name: structure.from_gdstk(build.draw(name, CELLS).cell) for name in NAMES}


@pytest.fixture(scope="module")
def up(cells):
    return cells[UP]


# synthetic cells


def layer(name):
    number, datatype = kit_rules().layer(name)
    return {"layer": number, "datatype": datatype}


def synthetic(name, boxes, width=10.0, height=HEIGHT, boundary=True):
    """A gdstk cell of (layer, x0, y0, x1, y1) rectangles in the order given, read into Shapes."""
    cell = gdstk.Cell(name)
    if boundary:
        cell.add(gdstk.rectangle((0, 0), (width, height), **layer("prBoundary.boundary")))
    for name_, x0, y0, x1, y1 in boxes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), **layer(name_)))
    return structure.from_gdstk(cell)


def ptap_bar(x0, y0, x1, y1):
    return [("Activ.drawing", x0, y0, x1, y1), ("pSD.drawing", x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)]


def ntap_bar(x0, y0, x1, y1):
    return [("Activ.drawing", x0, y0, x1, y1), ("NWell.drawing", x0 - 0.24, y0 - 0.24, x1 + 0.24, y1 + 0.24)]


def contact(x0, y0, x1, y1):
    return [("Cont.drawing", x0, y0, x1, y1)]


def dbox(shapes, x0, y0, x1, y1):
    """A box in database units from corners in um."""
    d = shapes.dbu
    return db.Box(round(x0 / d), round(y0 / d), round(x1 / d), round(y1 / d))


def with_layer(shapes, name, region):
    return dataclasses.replace(shapes, regions={**shapes.regions, name: region.merged()})


def cut(shapes, name, x0, y0, x1, y1):
    """A copy of the shapes with a box cut out of one layer."""
    return with_layer(shapes, name, shapes[name] - db.Region(dbox(shapes, x0, y0, x1, y1)))


def pair_cases():
    for (a, b), (oa, ob), flipped in itertools.product(itertools.product(NAMES, repeat=2),
                                                       itertools.product(SIDE_ORIENTATIONS, repeat=2),
                                                       (False, True)):
        yield pytest.param(a, oa, b, ob, flipped, id=f"{a}-{oa}|{b}-{ob}{'-flipped' if flipped else ''}")


def oriented(cells, name, orientation, flipped, x=0.0):
    if flipped:
        orientation = structure.ROW_FLIP[orientation]
    return structure.place(cells[name], orientation, x, 0.0)


# reading


def test_from_gdstk_reads_every_layer_and_the_boundary(cells, r):
    for name, shapes in cells.items():
        assert shapes.name == name
        assert shapes.dbu == pytest.approx(STEP)
        assert shapes.um(shapes.box.height()) == pytest.approx(HEIGHT)
        assert shapes.um(shapes.box.left) == 0 and shapes.um(shapes.box.bottom) == 0
        for name_ in structure.LAYERS:
            assert isinstance(shapes[name_], db.Region)
        assert not shapes["Activ.drawing"].is_empty()
    assert cells[TAP].um(cells[TAP].box.width()) == pytest.approx(2 * TEMPLATE.site_width)
    assert cells[FILL].um(cells[FILL].box.width()) == pytest.approx(TEMPLATE.site_width)


def test_read_cell_matches_from_gdstk(tmp_path, up):
    canvas = build.draw(UP, CELLS)
    path = tmp_path / f"{UP}.gds"
    build.write(canvas, path)
    read = structure.read_cell(path, UP)
    assert read.box == up.box
    for name in structure.LAYERS:
        assert (read[name] ^ up[name]).is_empty(), name


def test_unread_layer_refused(up):
    with pytest.raises(StructureError, match="Metal9.drawing is not read"):
        up["Metal9.drawing"]


def test_read_cell_missing_path_refused(tmp_path):
    with pytest.raises(StructureError, match="no such layout file"):
        structure.read_cell(tmp_path / "absent.gds", UP)


@pytest.mark.parametrize("content", [b"not a layout at all\n", b"\x00\x06\x00\x02\x02\x58" + b"\x01" * 40])
def test_read_cell_garbled_file_refused(tmp_path, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    with pytest.raises(StructureError, match="cannot read the layout"):
        structure.read_cell(path, UP)


def test_read_cell_unknown_cell_refused(tmp_path):
    path = tmp_path / f"{UP}.gds"
    build.write(build.draw(FILL, CELLS), path)
    with pytest.raises(StructureError, match=f"holds no cell {UP}"):
        structure.read_cell(path, UP)


def test_layout_without_boundary_refused(tmp_path):
    library = gdstk.Library("wevolt", unit=1e-6, precision=5e-9)
    cell = library.new_cell("bare")
    cell.add(gdstk.rectangle((0, 0), (1, 1), **layer("Activ.drawing")))
    path = tmp_path / "bare.gds"
    library.write_gds(str(path))
    with pytest.raises(StructureError, match="no prBoundary.boundary shape"):
        structure.read_cell(path, "bare")
    with pytest.raises(StructureError, match="no prBoundary.boundary shape"):
        structure.from_gdstk(cell)


def test_layout_without_activ_refused():
    with pytest.raises(StructureError, match="no Activ.drawing"):
        synthetic("empty", [("NWell.drawing", 0, 0, 1, 1)])


# placing


@pytest.mark.parametrize("orientation", sorted(structure.ORIENTATIONS))
def test_place_puts_the_lower_left_corner_at_the_point(up, orientation):
    placed = structure.place(up, orientation, 4.8, -9.24)
    assert placed.um(placed.box.left) == pytest.approx(4.8)
    assert placed.um(placed.box.bottom) == pytest.approx(-9.24)
    assert placed.box.width() == up.box.width() and placed.box.height() == up.box.height()
    for name in structure.LAYERS:
        assert placed[name].area() == up[name].area()


def test_place_mirrors(up):
    oxide = up["ThickGateOx.drawing"].bbox()
    mx = structure.place(up, "MX")["ThickGateOx.drawing"].bbox()
    my = structure.place(up, "MY")["ThickGateOx.drawing"].bbox()
    assert mx.top == up.box.top - oxide.bottom and mx.left == oxide.left
    assert my.right == up.box.right - oxide.left and my.bottom == oxide.bottom


@pytest.mark.parametrize("orientation", ["R90", "r0", "", None])
def test_unknown_orientation_refused(up, orientation):
    with pytest.raises(StructureError, match="unknown orientation"):
        structure.place(up, orientation)
    with pytest.raises(StructureError, match="unknown orientation"):
        structure.row([(up, orientation)])


def test_row_sets_cells_side_by_side(cells):
    parts = [(cells[UP], "R0"), (cells[TAP], "MY"), (cells[FILL], "R0")]
    built = structure.row(parts, y=9.24)
    width = sum(cells[name].box.width() for name in (UP, TAP, FILL))
    assert built.box == db.Box(0, round(9.24 / STEP), width, round(2 * 9.24 / STEP))
    x = 0.0
    placed = []
    for shapes, orientation in parts:
        placed.append(structure.place(shapes, orientation, x, 9.24))
        x += shapes.um(shapes.box.width())
    expected = structure.combine("row", placed)
    for name in structure.LAYERS:
        assert (built[name] ^ expected[name]).is_empty(), name


def test_flipped_row_flips_each_cell(cells):
    parts = [(cells[UP], "R0"), (cells[TAP], "MY")]
    built = structure.row(parts, flipped=True)
    expected = structure.combine("row", [structure.place(cells[UP], "MX"),
                                         structure.place(cells[TAP], "R180", cells[UP].um(cells[UP].box.width()))])
    for name in structure.LAYERS:
        assert (built[name] ^ expected[name]).is_empty(), name


def test_combine_refuses_nothing_and_mixed_units(up):
    with pytest.raises(StructureError, match="nothing to combine"):
        structure.combine("none", [])
    other = dataclasses.replace(up, dbu=0.001)
    with pytest.raises(StructureError, match="different database units"):
        structure.combine("mixed", [up, other])


# ties, gates, islands


def test_ties_gates_and_islands_of_the_up_shifter(up):
    ptap, ntap = structure.ties(up)
    pmos, nmos = structure.gates(up)
    assert not ptap.is_empty() and not ntap.is_empty()
    assert not pmos.is_empty() and not nmos.is_empty()
    assert (ptap & up["NWell.drawing"]).is_empty() and (ntap & up["pSD.drawing"]).is_empty()
    assert (pmos - up["NWell.drawing"]).is_empty() and (nmos & up["NWell.drawing"]).is_empty()
    island = structure.islands(up)
    assert island.count() == 1
    # the island holds the thick-oxide PMOS, and lies island_inset or more inside each side edge
    assert not (island & pmos & up["ThickGateOx.drawing"]).is_empty()
    box = island.bbox()
    assert up.um(box.left - up.box.left) >= TEMPLATE.island_inset - EPS
    assert up.um(up.box.right - box.right) >= TEMPLATE.island_inset - EPS


@pytest.mark.parametrize("name", [TAP, FILL])
def test_support_cells_hold_no_gate_and_no_island(cells, name):
    pmos, nmos = structure.gates(cells[name])
    assert pmos.is_empty() and nmos.is_empty()
    assert structure.islands(cells[name]).is_empty()


# least distance


def regions(dbu, *boxes):
    return db.Region([db.Box(*(round(value / dbu) for value in box)) for box in boxes])


@pytest.mark.parametrize("first, second, expected", [
    # two boxes at unequal distances from a third: the least is taken
    ([(0, 0, 1, 1), (10, 0, 11, 1)], [(3, 0, 4, 1)], 2.0),
    ([(0, 0, 1, 1), (5.5, 0, 6, 1)], [(3, 0, 4, 1)], 1.5),
    # corner to corner, Euclidean
    ([(0, 0, 1, 1)], [(4, 5, 5, 6)], 5.0),
    ([(0, 0, 1, 1), (0, 20, 1, 21)], [(4, 5, 5, 6), (1.3, 1.4, 2, 2)], 0.5),
    # a box in the hole of a ring: nearest to its left side
    ([(0, 0, 10, 2), (0, 8, 10, 10), (0, 2, 2, 8), (8, 2, 10, 8)], [(3, 4, 5, 5)], 1.0),
    # touching and overlapping
    ([(0, 0, 1, 1)], [(1, 0, 2, 1)], 0.0),
    ([(0, 0, 1, 1)], [(1, 1, 2, 2)], 0.0),
    ([(0, 0, 2, 2)], [(1, 1, 3, 3)], 0.0),
])
def test_least_distance_in_both_orders(first, second, expected):
    a, b = regions(STEP, *first), regions(STEP, *second)
    assert structure.least_distance(a, b, STEP) == pytest.approx(expected, abs=1e-6)
    assert structure.least_distance(b, a, STEP) == pytest.approx(expected, abs=1e-6)


def test_least_distance_of_an_empty_region_refused():
    with pytest.raises(StructureError, match="empty region"):
        structure.least_distance(db.Region(), regions(STEP, (0, 0, 1, 1)), STEP)
    with pytest.raises(StructureError, match="empty region"):
        structure.least_distance(regions(STEP, (0, 0, 1, 1)), db.Region(), STEP)


# edges


@pytest.mark.parametrize("a, oa, b, ob, flipped", list(pair_cases()))
def test_abutment_of_every_pair_and_flip(cells, a, oa, b, ob, flipped):
    left = oriented(cells, a, oa, flipped)
    right = oriented(cells, b, ob, flipped)
    assert structure.abutment_problems(left, right) == []


@pytest.mark.parametrize("name, side", [(name, side) for name in NAMES for side in ("left", "right")
                                         if (name, side) not in BARE_EDGES])
def test_nwell_reaches_past_each_side_edge(cells, name, side):
    shapes = cells[name]
    box = shapes.box
    wells = shapes["NWell.drawing"]
    edge = box.left if side == "left" else box.right
    line = db.Region(db.Box(edge - 1, box.bottom, edge + 1, box.top))
    crossing = wells.interacting(line)
    assert not crossing.is_empty(), f"{name}: no NWell at its {side} edge"
    reach = (edge - crossing.bbox().left) if side == "left" else (crossing.bbox().right - edge)
    assert shapes.um(reach) == pytest.approx(TEMPLATE.well_overhang, abs=1e-6)
    spans = getattr(structure.edge_profile(shapes), side)["NWell.drawing"]
    assert spans == ((TEMPLATE.nwell[0], TEMPLATE.nwell[1]),)


@pytest.mark.parametrize("name, side", sorted(BARE_EDGES))
def test_bare_edge_lies_beside_an_inset_island(cells, name, side):
    shapes = cells[name]
    assert getattr(structure.edge_profile(shapes), side)["NWell.drawing"] == ()
    island = structure.islands(shapes).bbox()
    inset = (island.left - shapes.box.left) if side == "left" else (shapes.box.right - island.right)
    assert shapes.um(inset) >= TEMPLATE.island_inset - EPS


@pytest.mark.parametrize("name", NAMES)
@pytest.mark.parametrize("side", ["left", "right"])
def test_only_ptap1_psd_reaches_past_each_side_edge(cells, name, side):
    # pSD past both side edges, but never over the NWell there
    shapes = cells[name]
    box = shapes.box
    edge = box.left if side == "left" else box.right
    crossing = shapes["pSD.drawing"].interacting(db.Region(db.Box(edge - 1, box.bottom, edge + 1, box.top)))
    assert not crossing.is_empty()
    reach = (edge - crossing.bbox().left) if side == "left" else (crossing.bbox().right - edge)
    assert shapes.um(reach) == pytest.approx(TEMPLATE.psd_overhang, abs=1e-6)
    overhang = round(TEMPLATE.well_overhang / shapes.dbu)
    band = db.Region(db.Box(edge - overhang, box.bottom - box.height(), edge + overhang, box.top + box.height()))
    assert (crossing & shapes["NWell.drawing"] & band).is_empty()


def test_edge_profile_of_a_mirrored_cell_swaps_its_sides(cells):
    for name, shapes in cells.items():
        profile = structure.edge_profile(shapes)
        mirrored = structure.edge_profile(structure.place(shapes, "MY"))
        assert mirrored.left == profile.right and mirrored.right == profile.left, name


def test_edge_profile_of_a_flipped_cell_mirrors_its_spans(cells):
    for name, shapes in cells.items():
        profile = structure.edge_profile(shapes)
        flipped = structure.edge_profile(structure.place(shapes, "MX"))
        for side in ("left", "right"):
            for name_, spans in getattr(profile, side).items():
                mirrored = tuple(sorted((round(HEIGHT - high, 6), round(HEIGHT - low, 6)) for low, high in spans))
                assert getattr(flipped, side)[name_] == mirrored, (name, side, name_)


def test_edge_profile_reach_limit():
    # NWell one grid step inside the reach is seen at the edge, one step past it is not
    reach = TEMPLATE.well_overhang
    near = synthetic("near", [("Activ.drawing", 1, 1, 2, 2), ("NWell.drawing", 10 - reach + STEP, 5, 10, 8)],
                     width=10)
    far = synthetic("far", [("Activ.drawing", 1, 1, 2, 2), ("NWell.drawing", 5, 5, 10 - reach - STEP, 8)],
                    width=10)
    assert structure.edge_profile(near).right["NWell.drawing"] == ((5.0, 8.0),)
    assert structure.edge_profile(far).right["NWell.drawing"] == ()


def test_edge_profile_negative_reach_refused(up):
    with pytest.raises(StructureError, match="negative reach"):
        structure.edge_profile(up, -STEP)


def island_cell(name, island_right):
    """A cell 5 um wide whose VDDH island (thick-oxide PMOS in NWell) ends at island_right."""
    left = island_right - 3
    return synthetic(name, [
        ("NWell.drawing", left, 5.06, island_right, 8.33),
        ("Activ.drawing", left + 1, 6, left + 2, 7),
        ("pSD.drawing", left + 0.8, 5.8, left + 2.2, 7.2),
        ("GatPoly.drawing", left + 1.4, 5.8, left + 1.6, 7.2),
        ("ThickGateOx.drawing", left + 0.5, 5.5, left + 2.5, 7.5),
    ], width=5)


def well_cell(name, well_left, well_right=5.0):
    """A cell 5 um wide with a VDD well from well_left to well_right, neither within reach of the left edge."""
    return synthetic(name, [("NWell.drawing", well_left, 5.06, well_right, 8.33),
                            ("Activ.drawing", 3, 6, 4, 7)], width=5)


@pytest.mark.parametrize("below, reported", [(STEP, True), (0.0, False)])
def test_abutment_nw_b1_limit_in_both_orders(r, below, reported):
    # the island ends 1 um from its cell's edge, so the neighbour's well starts NW.b1 - 1 um past the edge
    gap = round(r("NW.b1") - below, 3)
    island = island_cell("island", 4.0)
    neighbour = well_cell("neighbour", round(gap - 1.0, 3))
    problems = structure.abutment_problems(island, neighbour, r)
    assert bool(problems) == reported
    assert all(f"comes {gap} um from the VDDH island" in problem for problem in problems)

    # the same gap with the island on the right: the island mirrored, the well ending 1 um + gap short
    mirrored_island = structure.place(island, "MY")
    well_left = well_cell("neighbour", 0.5, round(5.0 - (gap - 1.0), 3))
    problems = structure.abutment_problems(well_left, mirrored_island, r)
    assert bool(problems) == reported
    assert all("NW.b1" in problem for problem in problems)


@pytest.mark.parametrize("overlap, reported", [(STEP, False), (0.0, True)])
def test_abutment_facing_well_limit(overlap, reported):
    # the neighbour's edge well overlaps the cell's edge well by one grid step, or only touches it
    left = synthetic("left", [("Activ.drawing", 1, 1, 2, 2), ("NWell.drawing", 3, 5.06, 5.24, 8.33)], width=5)
    top = round(8.33 - overlap, 3)
    right = synthetic("right", [("Activ.drawing", 1, 1, 2, 2), ("NWell.drawing", -0.24, top, 2, 9.0)], width=5)
    problems = structure.abutment_problems(left, right)
    if reported:
        assert problems == ["left: NWell at y 5.06 to 8.33 on its right edge faces no NWell of the neighbour",
                            f"right: NWell at y {top} to 9.0 on its left edge faces no NWell of the neighbour"]
    else:
        assert problems == []


def test_a_well_may_face_the_bare_edge_beside_an_island(r):
    left = TEMPLATE.island_inset
    island = synthetic("island", [
        ("NWell.drawing", left, 5.06, left + 2.5, 8.33),
        ("Activ.drawing", left + 1, 6, left + 1.5, 7),
        ("pSD.drawing", left + 0.9, 5.9, left + 1.6, 7.1),
        ("GatPoly.drawing", left + 1.2, 5.9, left + 1.3, 7.1),
        ("ThickGateOx.drawing", left + 0.5, 5.5, left + 2.0, 7.5),
    ], width=5)
    neighbour = well_cell("neighbour", -TEMPLATE.well_overhang)
    assert structure.abutment_problems(neighbour, island, r) == []
    assert structure.abutment_problems(structure.place(island, "MY"), structure.place(neighbour, "MY"), r) == []


def test_a_well_facing_a_bare_edge_without_an_island_is_reported(r):
    bare = synthetic("bare", [("Activ.drawing", 1, 1, 2, 2)], width=5)
    neighbour = well_cell("neighbour", -TEMPLATE.well_overhang)
    problems = structure.abutment_problems(neighbour, bare, r)
    assert problems == ["neighbour: NWell at y 5.06 to 8.33 on its right edge faces no NWell of the neighbour"]
    problems = structure.abutment_problems(structure.place(bare, "MY"), structure.place(neighbour, "MY"), r)
    assert problems == ["neighbour: NWell at y 5.06 to 8.33 on its left edge faces no NWell of the neighbour"]


def test_a_well_beside_an_island_at_another_height_is_reported(r):
    island = synthetic("island", [
        ("NWell.drawing", 2.5, 1.0, 4.0, 3.0),
        ("Activ.drawing", 3.0, 1.5, 3.5, 2.5),
        ("pSD.drawing", 2.9, 1.4, 3.6, 2.6),
        ("GatPoly.drawing", 3.2, 1.4, 3.3, 2.6),
        ("ThickGateOx.drawing", 2.7, 1.2, 3.8, 2.8),
    ], width=5)
    neighbour = well_cell("neighbour", -TEMPLATE.well_overhang)
    problems = structure.abutment_problems(neighbour, island, r)
    assert problems == ["neighbour: NWell at y 5.06 to 8.33 on its right edge faces no NWell of the neighbour"]


def side_metal(shapes):
    """Metal1 of the cell without its rails, so that straps and trunks show their own edges."""
    box = shapes.box
    half = round(TEMPLATE.rail_width / 2 / shapes.dbu)
    rails = db.Region()
    for y in (box.bottom, box.top):
        rails.insert(db.Box(box.left - box.width(), y - half, box.right + box.width(), y + half))
    return (shapes["Metal1.drawing"] - rails).merged()


def edge_gaps(shapes, region):
    box = shapes.box
    gaps = []
    for polygon in region.each():
        piece = polygon.bbox()
        gaps.append(shapes.um(min(piece.left - box.left, box.right - piece.right)))
    return gaps


@pytest.mark.parametrize("name", NAMES)
def test_metal1_keeps_half_a_space_from_each_side_edge(cells, r, name):
    # a neighbour's Metal1 keeps the same half space, so the two add up to the rule across the edge
    shapes = cells[name]
    metal = side_metal(shapes)
    assert min(edge_gaps(shapes, metal)) >= r("M1.b") / 2 - EPS
    opening = round(r("M1.e_w") / 2 / shapes.dbu)
    wide = metal.sized(-opening).sized(opening)
    if not wide.is_empty():
        assert min(edge_gaps(shapes, wide)) >= r("M1.e") / 2 - EPS

    # closer Metal1 runs no longer than M1.e_cr along the edge, where M1.e does not apply
    for polygon in metal.each():
        gap = edge_gaps(shapes, db.Region(polygon))[0]
        if gap < r("M1.e") / 2 - EPS:
            assert shapes.um(polygon.bbox().height()) <= r("M1.e_cr") + EPS, (name, gap)


def vddh_cell(name, extra=(), island=(5.06, 8.33)):
    """A cell 10 um wide, bare at its left edge, with a VDDH island from x 5 to 8 at the given height."""
    low, high = island
    return synthetic(name, [
        ("NWell.drawing", 5.0, low, 8.0, high),
        ("Activ.drawing", 6.0, low + 0.5, 6.5, high - 0.5),
        ("pSD.drawing", 5.9, low + 0.4, 6.6, high - 0.4),
        ("GatPoly.drawing", 6.2, low + 0.4, 6.3, high - 0.4),
        ("ThickGateOx.drawing", 5.5, low + 0.2, 7.5, high - 0.2),
        *extra,
    ], width=10)


def edge_well_neighbour():
    return well_cell("neighbour", 1.0, 5.0 + TEMPLATE.well_overhang)


@pytest.mark.parametrize("short, reported", [(STEP, True), (0.0, False)])
def test_a_well_just_inside_a_bare_edge_keeps_nw_b(r, short, reported):
    start = round(TEMPLATE.well_overhang + r("NW.b") - short, 3)
    cell = vddh_cell("vddh", [("NWell.drawing", start, 5.06, 3.0, 8.33)])
    for first, second in ((edge_well_neighbour(), cell),
                          (structure.place(cell, "MY"), structure.place(edge_well_neighbour(), "MY"))):
        problems = structure.abutment_problems(first, second, r)
        assert any("below NW.b (" in problem for problem in problems) == reported, problems


@pytest.mark.parametrize("short, reported", [(STEP, True), (0.0, False)])
def test_a_ptap1_inside_a_bare_edge_keeps_nw_f(r, short, reported):
    start = round(TEMPLATE.well_overhang + r("NW.f") - short, 3)
    cell = vddh_cell("vddh", [*ptap_bar(start, 5.0, start + 0.3, 8.5)])
    for first, second in ((edge_well_neighbour(), cell),
                          (structure.place(cell, "MY"), structure.place(edge_well_neighbour(), "MY"))):
        problems = structure.abutment_problems(first, second, r)
        assert any("below NW.f (" in problem for problem in problems) == reported, problems


def test_a_bare_edge_beside_a_shorter_island_is_reported(r):
    cell = vddh_cell("vddh", island=(1.0, 5.065))
    problems = structure.abutment_problems(edge_well_neighbour(), cell, r)
    assert "neighbour: NWell at y 5.06 to 8.33 on its right edge faces no NWell of the neighbour" in problems


# ThickGateOx inset


def test_tgo_inset_of_the_up_shifter(up, r):
    inset = structure.tgo_inset(up)
    assert set(inset) == {"bottom", "top", "left", "right"}
    for side, value in inset.items():
        assert value >= TEMPLATE.tgo_inset - EPS, side
        assert value >= r("TGO.e") / 2 - EPS, side


def stacked(up, shared):
    """The up-shifter's row at y = 0 and a mirrored row sharing its VSS rail (below) or its VDD rail (above)."""
    y = -HEIGHT if shared == "VSS" else HEIGHT
    return structure.row([(up, "R0")]), structure.row([(up, "R0")], y=y, flipped=True)


@pytest.mark.parametrize("shared, expected", [("VSS", "bottom"), ("VDD", "top")])
def test_tgo_separation_of_rows_sharing_a_rail(up, r, shared, expected):
    base, other = stacked(up, shared)
    if shared == "VSS":
        assert other.box.top == base.box.bottom
    else:
        assert other.box.bottom == base.box.top
    gap = structure.least_distance(base["ThickGateOx.drawing"], other["ThickGateOx.drawing"], up.dbu)
    assert gap >= r("TGO.e") - EPS
    assert gap == pytest.approx(2 * structure.tgo_inset(up)[expected], abs=1e-6)
    assert structure.least_distance(other["ThickGateOx.drawing"], base["ThickGateOx.drawing"], up.dbu) == gap


@pytest.mark.parametrize("shared", ["VSS", "VDD"])
@pytest.mark.parametrize("order", [("R0", "MY"), ("MY", "R0")])
def test_two_row_blocks_of_up_shifters(up, r, shared, order):
    # each row holds two up-shifters side by side; the second row is mirrored onto the shared rail
    y = -HEIGHT if shared == "VSS" else HEIGHT
    parts = [(up, orientation) for orientation in order]
    base = structure.row(parts, name="base")
    other = structure.row(parts, y=y, flipped=True, name="other")
    gap = structure.least_distance(base["ThickGateOx.drawing"], other["ThickGateOx.drawing"], up.dbu)
    assert gap >= r("TGO.e") - EPS
    width = up.um(up.box.width())
    for orientations, at in ((order, 0.0), ([structure.ROW_FLIP[o] for o in order], y)):
        left = structure.place(up, orientations[0], 0, at)
        right = structure.place(up, orientations[1], width, at)
        assert structure.abutment_problems(left, right, r) == []
        side = structure.least_distance(left["ThickGateOx.drawing"], right["ThickGateOx.drawing"], up.dbu)
        assert side >= r("TGO.e") - EPS
    block = structure.combine("block", [base, other])
    assert structure.ring_problems(block) == []
    assert structure.islands(block).count() == 4


def test_tgo_inset_takes_the_least_per_side_in_both_orders():
    # one oxide shape nearest the left and top edges, the other nearest the bottom and right edges
    first = [("ThickGateOx.drawing", 0.5, 2.0, 3.0, 8.0)]
    second = [("ThickGateOx.drawing", 4.0, 0.6, 9.2, 7.0)]
    activ = [("Activ.drawing", 1, 1, 2, 2)]
    expected = {"left": 0.5, "top": round(HEIGHT - 8.0, 6), "bottom": 0.6, "right": 0.8}
    for boxes in (first + second, second + first):
        shapes = synthetic("oxide", activ + boxes, width=10)
        inset = structure.tgo_inset(shapes)
        assert inset == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("name", [TAP, FILL])
def test_tgo_inset_without_oxide_refused(cells, name):
    with pytest.raises(StructureError, match="no ThickGateOx"):
        structure.tgo_inset(cells[name])


# tie reach


def latch_up_limit(r):
    return min(r("LU.d"), r("LU.d1"))


def test_latch_up_rules_are_six_um(r):
    assert r("LU.d") == pytest.approx(6.0)
    assert r("LU.d1") == pytest.approx(6.0)
    assert TEMPLATE.ring_contact_reach <= latch_up_limit(r) + EPS


@pytest.mark.parametrize("name", NAMES)
def test_tie_reach_of_each_drawn_cell_within_lu_d(cells, r, name):
    worst = structure.tie_reach(cells[name])
    assert math.isfinite(worst.reach)
    assert worst.reach <= r("LU.d") + EPS, worst
    assert worst.reach <= r("LU.d1") + EPS, worst
    pieces = structure.tie_pieces(cells[name])
    assert worst == pieces[0]
    assert all(piece.reach <= worst.reach for piece in pieces)
    assert {piece.kind for piece in pieces} == {"ptap1", "ntap1"}


def test_tie_reach_of_a_straight_bar_by_hand():
    # 10 um x 0.5 um ptap1 bar with one Cnt.a contact Cnt.c from its left end, centred across the bar
    shapes = synthetic("bar", ptap_bar(0, 0, 10, 0.5) + contact(0.07, 0.17, 0.23, 0.33), width=10)
    hand = math.hypot(10 - 0.23, 0.17)  # far corner to the nearest corner of the contact
    worst = structure.tie_reach(shapes)
    assert worst.kind == "ptap1"
    assert worst.reach == pytest.approx(hand, rel=0.03)
    assert worst.point[0] == pytest.approx(10, abs=0.01)


def test_tie_reach_of_an_l_shaped_bar_walks_round_the_corner():
    # a 6 um arm along x with the contact at its left end, and a 6 um arm up at its right end
    boxes = ptap_bar(0, 0, 6, 0.5) + ptap_bar(5.5, 0, 6, 6) + contact(0.07, 0.17, 0.23, 0.33)
    shapes = synthetic("ell", boxes, width=6)
    # from the top right corner (6, 6) round the inner corner (5.5, 0.5) to the contact corner (0.23, 0.33)
    hand = math.hypot(6 - 5.5, 6 - 0.5) + math.hypot(5.5 - 0.23, 0.5 - 0.33)
    straight = math.hypot(6 - 0.23, 6 - 0.33)
    worst = structure.tie_reach(shapes)
    assert worst.reach == pytest.approx(hand, rel=0.03)
    assert worst.reach > 1.2 * straight
    assert worst.point == pytest.approx((6, 6), abs=0.02)


@pytest.mark.parametrize("grid", [0.01, STEP])
@pytest.mark.parametrize("excess", [-1, 0, 1])
def test_tie_reach_limit(r, grid, excess):
    # a contact across the whole bar at its left end, so the walk runs straight along the bar
    length = round(0.16 + latch_up_limit(r) + excess * grid, 3)
    shapes = synthetic("limit", ptap_bar(0, 0, length, 0.3) + contact(0, 0, 0.16, 0.3), width=length)
    worst = structure.tie_reach(shapes, grid)
    assert worst.reach == pytest.approx(latch_up_limit(r) + excess * grid, abs=1e-6)
    assert (worst.reach > r("LU.d") + EPS) == (excess > 0)
    assert (worst.reach > r("LU.d1") + EPS) == (excess > 0)


@pytest.mark.parametrize("kinds", [("ptap1", "ptap1"), ("ptap1", "ntap1"), ("ntap1", "ptap1")])
def test_tie_reach_takes_the_longer_piece_in_both_orders(kinds):
    # the first piece is 3 um long, the second 5 um; each has one contact across its left end
    makers = {"ptap1": ptap_bar, "ntap1": ntap_bar}
    short = makers[kinds[0]](0, 1, 3.16, 1.3) + contact(0, 1, 0.16, 1.3)
    long = makers[kinds[1]](0, 4, 5.16, 4.3) + contact(0, 4, 0.16, 4.3)
    for boxes in (short + long, long + short):
        worst = structure.tie_reach(synthetic("two", boxes, width=6))
        assert worst.kind == kinds[1]
        assert worst.reach == pytest.approx(5.0, abs=1e-6)
        assert worst.box == pytest.approx((0, 4, 5.16, 4.3))


def test_tie_without_contact_reaches_infinity(r):
    shapes = synthetic("open", ptap_bar(0, 0, 2, 0.3), width=2)
    worst = structure.tie_reach(shapes)
    assert worst.reach == math.inf and worst.point is None
    assert not worst.reach <= r("LU.d")
    # beside a contacted piece the piece with no contact is still the worst
    boxes = ptap_bar(0, 0, 2, 0.3) + ptap_bar(0, 2, 5, 2.3) + contact(0, 2, 0.16, 2.3)
    pieces = structure.tie_pieces(synthetic("half", boxes, width=5))
    assert [piece.reach for piece in pieces] == [math.inf, pytest.approx(5 - 0.16, abs=1e-6)]


def test_tie_contact_between_raster_points_refused():
    # a contact narrower than the raster, between two pixel centres
    shapes = synthetic("fine", ptap_bar(0, 0, 2, 0.3) + contact(1.0, 0.11, 1.005, 0.115), width=2)
    with pytest.raises(StructureError, match="use a finer grid"):
        structure.tie_reach(shapes)


def test_cell_without_ties_refused():
    shapes = synthetic("plain", [("Activ.drawing", 0, 0, 2, 0.3)], width=2)
    with pytest.raises(StructureError, match="no ptap1 or ntap1 tie"):
        structure.tie_reach(shapes)


# closed rings


@pytest.mark.parametrize("name", NAMES)
def test_rings_of_each_drawn_cell(cells, name):
    assert structure.ring_problems(cells[name]) == []


def test_rings_of_every_pair_and_flip(cells):
    found = {}
    for (a, b), (oa, ob), flipped in itertools.product(itertools.product(NAMES, repeat=2),
                                                       itertools.product(SIDE_ORIENTATIONS, repeat=2),
                                                       (False, True)):
        left = oriented(cells, a, oa, flipped)
        right = oriented(cells, b, ob, flipped, left.um(left.box.width()))
        problems = structure.ring_problems(structure.combine(f"{a}|{b}", [left, right]))
        if problems:
            found[(a, oa, b, ob, flipped)] = problems
    assert found == {}


def ring_of_island(up):
    """The ntap1 ring of the VDDH island: its box in um."""
    _, ntap = structure.ties(up)
    ring = ntap.interacting(structure.islands(up))
    assert ring.count() == 1
    return ring.bbox()


def test_cut_ntap1_ring_reported(up):
    box = ring_of_island(up)
    left, middle = up.um(box.left), up.um((box.bottom + box.top) // 2)
    column = TEMPLATE.guard_column
    opened = cut(up, "Activ.drawing", left - STEP, middle - 0.1, left + column + STEP, middle + 0.1)
    problems = structure.ring_problems(opened)
    assert problems, "a PMOS whose ntap1 ring is cut open was not reported"
    assert all("PMOS gate" in problem and "lies in no closed ntap1 ring" in problem for problem in problems)
    # only the thick-oxide PMOS of the island are reported
    pmos, _ = structure.gates(up)
    assert len(problems) == (pmos & db.Region(box)).count()


def test_cut_vdd_well_ring_reported(up):
    # the VDD well's ntap1 ring at the left edge, cut across its top segment
    top = TEMPLATE.top_ntap
    opened = cut(up, "Activ.drawing", 1.0, top[0] - STEP, 1.2, top[1] + STEP)
    problems = structure.ring_problems(opened)
    assert problems and all("lies in no closed ntap1 ring" in problem for problem in problems)


def test_cut_ptap1_ring_reported(up):
    # the lower ring under the VSS rail, cut below the input inverter's NMOS
    opened = cut(up, "Activ.drawing", 0.6, -0.2, 1.1, 0.2)
    problems = structure.ring_problems(opened)
    assert any("NMOS gate" in problem and "lies in no closed ptap1 ring" in problem for problem in problems)


# VDDH guard


def guard_holes(shapes):
    """For each VDDH island, the ptap1 holes that hold it and the NWell they hold besides the island."""
    ptap, _ = structure.ties(shapes)
    found = []
    for island in structure.islands(shapes).each():
        own = db.Region(island)
        holes = [db.Region(hole) for hole in ptap.holes().each() if (own - db.Region(hole)).is_empty()]
        others = [((shapes["NWell.drawing"] - own) & hole).merged() for hole in holes]
        found.append((island.bbox(), holes, others))
    return found


def vdd_stack(up):
    """The up-shifter's row and a row mirrored above it, sharing its VDD rail."""
    base = structure.row([(up, "R0")], name="base")
    above = structure.row([(up, "R0")], y=HEIGHT, flipped=True, name="above")
    assert above.box.bottom == base.box.top
    return structure.combine("stack", [base, above])


@pytest.mark.parametrize("arrangement, count", [("cell", 1), ("rows sharing the VDD rail", 2)])
def test_guard_of_each_up_shifter_island(up, arrangement, count):
    shapes = up if count == 1 else vdd_stack(up)
    found = guard_holes(shapes)
    assert len(found) == count
    for _, holes, others in found:
        assert len(holes) == 1
        assert all(other.is_empty() for other in others)
    assert structure.ring_problems(shapes) == []


def guard_cut(shapes, island_box):
    """Cut the guard strip above an island (in the lower row), at the island's middle."""
    x = shapes.um((island_box.left + island_box.right) // 2)
    low, high = TEMPLATE.guard_strip
    return cut(shapes, "Activ.drawing", x - 0.2, low - STEP, x + 0.2, high + STEP)


def test_cut_guard_reported(up):
    island = structure.islands(up).bbox()
    problems = structure.ring_problems(guard_cut(up, island))
    assert problems == [f"{UP}: VDDH island NWell at {up.where(island)} lies in no closed ptap1 guard ring"]


def test_cut_guard_in_rows_sharing_the_vdd_rail_reported(up):
    stack = vdd_stack(up)
    lower = [island for island in structure.islands(stack).each() if island.bbox().top <= stack.box.center().y]
    assert len(lower) == 1
    island = lower[0].bbox()
    problems = structure.ring_problems(guard_cut(stack, island))
    assert problems == [f"stack: VDDH island NWell at {stack.where(island)} lies in no closed ptap1 guard ring"]


def test_guard_holding_other_nwell_reported(up):
    # a VDD well planted between the island and the guard's right column
    island = structure.islands(up).bbox()
    x = up.um(island.right) + 0.6
    planted = db.Region(dbox(up, x, 5.5, x + 0.3, 6.0))
    shapes = with_layer(up, "NWell.drawing", up["NWell.drawing"] + planted)
    problems = structure.ring_problems(shapes)
    assert len(problems) == 1
    assert "also holds NWell at" in problems[0] and up.where(planted.bbox()) in problems[0]
