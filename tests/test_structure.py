import dataclasses
import itertools
from pathlib import Path

import gdstk
import klayout.db as db
import pytest

from wevolt import build, structure
from wevolt.library import CELLS as SPECS
from wevolt.rules import kit_rules
from wevolt.schematic import read
from wevolt.structure import StructureError
from wevolt.template import TEMPLATE

CELLS = Path(__file__).resolve().parents[1] / "cells"
UP, TAP, FILL = "wevolt_upshift_1", "wevolt_tap", "wevolt_fill_1"
DOWNSHIFT = "wevolt_downshift_1"
NAMES = (UP, TAP, FILL)
DRAWN = tuple(SPECS)
ON_VDDH = tuple(name for name in DRAWN if "VDDH" in SPECS[name].supplies)
FILLS = tuple(name for name in DRAWN if SPECS[name].family == "fill")
SIDE_ORIENTATIONS = ("R0", "MY")
STEP = kit_rules().grid
EPS = 1e-9
HEIGHT = TEMPLATE.row_height


def gates_of(*names):
    """The gate count of each device kind that the schematics of the named cells give."""
    total = {}
    for name in names:
        for model, count in structure.fingers(read(CELLS / f"{name}.cdl")).items():
            total[model] = total.get(model, 0) + count
    return total


@pytest.fixture(scope="module")
def r():
    return kit_rules()


@pytest.fixture(scope="module")
def cells(canvases):
    return {name: structure.from_gdstk(canvases[name].cell) for name in DRAWN}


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


def dbox(shapes, x0, y0, x1, y1):
    """A box in database units from corners in um."""
    d = shapes.dbu
    return db.Box(round(x0 / d), round(y0 / d), round(x1 / d), round(y1 / d))


def with_layer(shapes, name, region):
    return dataclasses.replace(shapes, regions={**shapes.regions, name: region.merged()})


def cut(shapes, name, x0, y0, x1, y1):
    """A copy of the shapes with a box cut out of one layer."""
    return with_layer(shapes, name, shapes[name] - db.Region(dbox(shapes, x0, y0, x1, y1)))


def oriented(cells, name, orientation, flipped, x=0.0):
    if flipped:
        orientation = structure.ROW_FLIP[orientation]
    return structure.place(cells[name], orientation, x, 0.0)


# reading


def test_from_gdstk_reads_every_layer_and_the_boundary(cells):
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


def test_read_cell_matches_from_gdstk(tmp_path, up, canvases):
    path = tmp_path / f"{UP}.gds"
    build.write(canvases[UP], path)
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


# closed rings


@pytest.mark.parametrize("name", DRAWN)
def test_rings_of_each_drawn_cell(cells, name):
    assert structure.ring_problems(cells[name], gates_of(name)) == []


@pytest.mark.parametrize("a, b", [pytest.param(a, b, id=f"{a}-{b}") for a, b in itertools.product(DRAWN, repeat=2)])
def test_rings_of_every_pair_and_flip(cells, a, b):
    found = {}
    for (oa, ob), flipped in itertools.product(itertools.product(SIDE_ORIENTATIONS, repeat=2), (False, True)):
        left = oriented(cells, a, oa, flipped)
        right = oriented(cells, b, ob, flipped, left.um(left.box.width()))
        problems = structure.ring_problems(structure.combine(f"{a}|{b}", [left, right]), gates_of(a, b))
        if problems:
            found[(oa, ob, flipped)] = problems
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
    problems = structure.ring_problems(opened, gates_of(UP))
    assert problems, "a PMOS whose ntap1 ring is cut open was not reported"
    assert all("PMOS gate" in problem and "lies in no closed ntap1 ring" in problem for problem in problems)
    # only the thick-oxide PMOS of the island are reported
    pmos, _ = structure.gates(up)
    assert len(problems) == (pmos & db.Region(box)).count()


def test_cut_vdd_well_ring_reported(up):
    # the VDD well's ntap1 ring at the left edge, cut across its top segment
    top = TEMPLATE.top_ntap
    opened = cut(up, "Activ.drawing", 1.0, top[0] - STEP, 1.2, top[1] + STEP)
    problems = structure.ring_problems(opened, gates_of(UP))
    assert problems and all("lies in no closed ntap1 ring" in problem for problem in problems)


def test_cut_ptap1_ring_reported(up):
    # the lower ring under the VSS rail, cut below the input inverter's NMOS
    opened = cut(up, "Activ.drawing", 0.6, -0.2, 1.1, 0.2)
    problems = structure.ring_problems(opened, gates_of(UP))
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
    assert structure.ring_problems(shapes, gates_of(*[UP] * count)) == []


def guard_cut(shapes, island_box):
    """Cut the guard strip above an island (in the lower row), at the island's middle."""
    x = shapes.um((island_box.left + island_box.right) // 2)
    low, high = TEMPLATE.guard_strip
    return cut(shapes, "Activ.drawing", x - 0.2, low - STEP, x + 0.2, high + STEP)


def test_cut_guard_reported(up):
    island = structure.islands(up).bbox()
    problems = structure.ring_problems(guard_cut(up, island), gates_of(UP))
    assert problems == [f"{UP}: VDDH island NWell at {up.where(island)} lies in no closed ptap1 guard ring"]


def test_cut_guard_in_rows_sharing_the_vdd_rail_reported(up):
    stack = vdd_stack(up)
    lower = [island for island in structure.islands(stack).each() if island.bbox().top <= stack.box.center().y]
    assert len(lower) == 1
    island = lower[0].bbox()
    problems = structure.ring_problems(guard_cut(stack, island), gates_of(UP, UP))
    assert problems == [f"stack: VDDH island NWell at {stack.where(island)} lies in no closed ptap1 guard ring"]


def test_guard_holding_other_nwell_reported(up):
    # a VDD well planted between the island and the guard's right column
    island = structure.islands(up).bbox()
    x = up.um(island.right) + 0.6
    planted = db.Region(dbox(up, x, 5.5, x + 0.3, 6.0))
    shapes = with_layer(up, "NWell.drawing", up["NWell.drawing"] + planted)
    problems = structure.ring_problems(shapes, gates_of(UP))
    held = [problem for problem in problems if "also holds NWell at" in problem]
    assert len(held) == 1 and up.where(planted.bbox()) in held[0]
    assert all("also holds" in problem or "below NW.b1" in problem for problem in problems)


# refused input


@pytest.mark.parametrize("layer", ["NWell.drawing", "pSD.drawing"])
def test_devices_without_their_classifying_layer_refused(up, layer):
    stripped = with_layer(up, layer, db.Region())
    with pytest.raises(StructureError, match="neither PMOS .* nor NMOS"):
        structure.ring_problems(stripped, gates_of(UP))


def test_devices_without_gate_poly_refused(up):
    stripped = with_layer(up, "GatPoly.drawing", db.Region())
    with pytest.raises(StructureError, match=r"has gates of 0 sg13_lv_nmos, 0 sg13_lv_pmos, 0 sg13_hv_nmos, "
                                             r"0 sg13_hv_pmos, but the schematics give 2, 3, 13, 4"):
        structure.ring_problems(stripped, gates_of(UP))


def test_devices_without_thick_oxide_refused(up):
    stripped = with_layer(up, "ThickGateOx.drawing", db.Region())
    with pytest.raises(StructureError, match=r"has gates of 15 sg13_lv_nmos, 7 sg13_lv_pmos, 0 sg13_hv_nmos"):
        structure.ring_problems(stripped, gates_of(UP))


@pytest.mark.parametrize("model", ["sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"])
@pytest.mark.parametrize("change", [-1, 1])
def test_gate_count_one_off_refused(up, model, change):
    expected = gates_of(UP)
    expected[model] += change
    with pytest.raises(StructureError, match="but the schematics give"):
        structure.ring_problems(up, expected)


@pytest.mark.parametrize("name", NAMES)
def test_cell_without_activ_refused(cells, name):
    stripped = with_layer(cells[name], "Activ.drawing", db.Region())
    with pytest.raises(StructureError, match="no Activ.drawing shapes"):
        structure.ring_problems(stripped, gates_of(name))


def test_fingers_of_the_up_shifter():
    assert gates_of(UP) == {"sg13_lv_nmos": 2, "sg13_lv_pmos": 3, "sg13_hv_nmos": 13, "sg13_hv_pmos": 4}
    assert set(gates_of(TAP).values()) == set(gates_of(FILL).values()) == {0}


# VDDH island to other NWell


def mirrored(cells, lower, upper, offset, rail):
    """Two cells in rows sharing a rail, the upper one mirrored about it and moved offset um to the right."""
    (a, oa), (b, ob) = lower, upper
    base = structure.place(cells[a], oa, 0.0, 0.0)
    if rail == "VDD":
        other = structure.place(cells[b], structure.ROW_FLIP[ob], offset, HEIGHT)
    else:
        other = structure.place(cells[b], structure.ROW_FLIP[ob], offset, -HEIGHT)
    return base, other


def stacked(cells, lower, upper, offset, rail):
    """The two cells of mirrored() as one layout."""
    (a, oa), (b, ob) = lower, upper
    return structure.combine(f"{a}-{oa}|{b}-{ob}|{rail}|{offset}", list(mirrored(cells, lower, upper, offset, rail)))


# the cells on VDDH with the tap and one fill, not every cell, to keep this test short
@pytest.mark.parametrize("rail", ["VDD", "VSS"])
@pytest.mark.parametrize("lower, upper", list(itertools.product(ON_VDDH + (TAP, FILL), repeat=2)))
def test_islands_keep_nw_b1_in_rows_sharing_a_rail_at_every_offset(cells, rail, lower, upper):
    site = TEMPLATE.site_width
    found = {}
    for oa, ob in itertools.product(("R0", "MY"), repeat=2):
        first = round(-cells[upper].um(cells[upper].box.width()) / site) + 1
        last = round(cells[lower].um(cells[lower].box.width()) / site) - 1
        for step in range(first, last + 1):
            shapes = stacked(cells, (lower, oa), (upper, ob), round(step * site, 3), rail)
            problems = structure.ring_problems(shapes, gates_of(lower, upper))
            if problems:
                found[(oa, ob, step)] = problems
    assert found == {}


def with_well(up, x0, x1, y0=None, y1=None):
    low, high = TEMPLATE.nwell
    planted = db.Region(dbox(up, x0, low if y0 is None else y0, x1, high if y1 is None else y1))
    return with_layer(up, "NWell.drawing", up["NWell.drawing"] + planted)


@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("closer, reported", [(0.0, False), (STEP, True)])
def test_well_beside_an_island_at_nw_b1(up, r, side, closer, reported):
    island = structure.islands(up).bbox()
    left, right = up.um(island.left), up.um(island.right)
    gap = r("NW.b1") - closer
    x0, x1 = (left - gap - 0.5, left - gap) if side == "left" else (right + gap, right + gap + 0.5)
    shapes = with_well(up, round(x0, 3), round(x1, 3), 5.5, 6.0)
    found = [problem for problem in structure.ring_problems(shapes, gates_of(UP)) if "below NW.b1" in problem]
    assert bool(found) == reported
    if reported:
        assert f"comes {round(gap, 3)} um from NWell" in found[0]


@pytest.mark.parametrize("order", ["near first", "far first"])
def test_island_spacing_names_each_well_too_close(up, r, order):
    island = structure.islands(up).bbox()
    right = up.um(island.right)
    near, far = round(right + r("NW.b1") - 0.4, 3), round(right + r("NW.b1") - 0.1, 3)
    wells = [(near, near + 0.3, 5.5, 6.0), (far, far + 0.3, 6.5, 7.0)]
    if order == "far first":
        wells.reverse()
    shapes = up
    for x0, x1, y0, y1 in wells:
        shapes = with_well(shapes, x0, x1, y0, y1)
    found = sorted(problem for problem in structure.ring_problems(shapes, gates_of(UP)) if "below NW.b1" in problem)
    assert len(found) == 2
    assert any(f"comes {round(r('NW.b1') - 0.4, 3)} um" in problem for problem in found)
    assert any(f"comes {round(r('NW.b1') - 0.1, 3)} um" in problem for problem in found)


# fill between VDDH islands


def island_cells(cells):
    return tuple(name for name, shapes in cells.items() if not structure.islands(shapes).is_empty())


def test_down_shifter_well_is_no_island(cells):
    shapes = cells[DOWNSHIFT]
    pmos, _ = structure.gates(shapes)
    assert not (pmos & shapes["ThickGateOx.drawing"]).is_empty()
    assert structure.islands(shapes).is_empty()


def test_thin_gate_makes_a_thick_gate_well_a_vdd_well(cells):
    up = cells[UP]
    island = structure.islands(up)
    assert island.count() == 1
    box = island.bbox()
    x0, x1 = up.um(box.left) + 0.5, up.um(box.left) + 0.7
    low, high = TEMPLATE.lv_pmos
    gate = dbox(up, x0, low, x1, high)
    planted = with_layer(up, "GatPoly.drawing", up["GatPoly.drawing"] + db.Region(gate))
    planted = with_layer(planted, "Activ.drawing", planted["Activ.drawing"] + db.Region(gate))
    planted = with_layer(planted, "pSD.drawing", planted["pSD.drawing"] + db.Region(gate))
    planted = with_layer(planted, "ThickGateOx.drawing", planted["ThickGateOx.drawing"] - db.Region(gate))
    assert structure.islands(planted).is_empty()


@pytest.mark.xfail(strict=True, reason="an island bridged to the VDD well holds thin-oxide PMOS, so it is taken for a "
                                       "VDD well and no island check judges it; the kit's deck flags such a bridge "
                                       "under NW.c, NW.f, pSD.c and NW.a")
def test_island_bridged_to_the_vdd_well_reported(up):
    bridge = db.Region(dbox(up, 3.5, 6.6, 5.4, 7.2))
    bridged = with_layer(up, "NWell.drawing", up["NWell.drawing"] + bridge)
    assert structure.ring_problems(bridged, gates_of(UP)) != []


def well_problems(shapes, rules):
    """NWell outside the VDDH islands that is narrower than NW.a or holds no ntap1 tie."""
    limit = rules("NW.a")
    _, ntap = structure.ties(shapes)
    problems = []
    for well in shapes["NWell.drawing"].not_interacting(structure.islands(shapes)).each():
        single = db.Region(well)
        if not single.width_check(round(limit / shapes.dbu), False, db.Metrics.Euclidian).is_empty():
            problems.append(f"{shapes.name}: NWell at {shapes.where(well.bbox())} is narrower than NW.a "
                            f"({limit} um)")
        if single.interacting(ntap).is_empty():
            problems.append(f"{shapes.name}: NWell at {shapes.where(well.bbox())} holds no ntap1 tie")
    return problems


def test_cells_on_vddh_are_the_cells_with_an_island(cells):
    assert island_cells(cells) == ON_VDDH
    assert UP in ON_VDDH and "wevolt_clamp_1" in ON_VDDH


def test_fill_between_island_cells(cells, r):
    islanded = island_cells(cells)
    assert UP in islanded and "wevolt_clamp_1" in islanded
    assert {"wevolt_fill_1", "wevolt_fill_2", "wevolt_fill_4"} <= set(FILLS)
    found = {}
    for (a, b), fill, (oa, of, ob), flipped in itertools.product(itertools.product(islanded, repeat=2), FILLS,
                                                                  itertools.product(SIDE_ORIENTATIONS, repeat=3),
                                                                  (False, True)):
        shapes = structure.row([(cells[a], oa), (cells[fill], of), (cells[b], ob)], flipped=flipped,
                               name=f"{a}|{fill}|{b}")
        problems = structure.ring_problems(shapes, gates_of(a, fill, b)) + well_problems(shapes, r)

        # the fill's own well is among those judged
        x0 = cells[a].um(cells[a].box.width())
        x1 = x0 + cells[fill].um(cells[fill].box.width())
        span = db.Region(dbox(shapes, x0, 0.0, x1, HEIGHT))
        if shapes["NWell.drawing"].not_interacting(structure.islands(shapes)).interacting(span).is_empty():
            problems.append(f"{shapes.name}: no VDD well over the fill")

        if problems:
            found[(a, oa, fill, of, b, ob, flipped)] = problems
    assert found == {}


def tied_well(width, tie=True):
    boxes = [("Activ.drawing", 0.2, 0.2, 0.6, 0.6), ("NWell.drawing", 3.0, 5.0, 3.0 + width, 8.0)]
    if tie:
        boxes.append(("Activ.drawing", 3.1, 5.5, 3.1 + width - 0.2, 6.0))
    return synthetic("well", boxes)


@pytest.mark.parametrize("narrower, reported", [(0.0, False), (STEP, True)])
def test_well_at_nw_a(r, narrower, reported):
    problems = well_problems(tied_well(round(r("NW.a") - narrower, 3)), r)
    assert bool(problems) == reported
    if reported:
        assert problems == [f"well: NWell at (3.0, 5.0; {round(3.0 + r('NW.a') - STEP, 3)}, 8.0) is narrower than "
                            f"NW.a ({r('NW.a')} um)"]


def test_untied_well_reported(r):
    assert well_problems(tied_well(r("NW.a"), tie=False), r) == [
        f"well: NWell at (3.0, 5.0; {round(3.0 + r('NW.a'), 3)}, 8.0) holds no ntap1 tie"]


# thick oxide


def oxide_inset_problems(shapes, inset):
    """Each cell edge that the ThickGateOx comes closer to than the inset."""
    oxide = shapes["ThickGateOx.drawing"]
    if oxide.is_empty():
        return []
    box, edge = oxide.bbox(), shapes.box
    distances = {"left": box.left - edge.left, "right": edge.right - box.right,
                 "bottom": box.bottom - edge.bottom, "top": edge.top - box.top}
    return [f"{shapes.name}: ThickGateOx comes {shapes.um(distance)} um from the {side} edge, under {inset} um"
            for side, distance in distances.items() if shapes.um(distance) < inset - EPS]


def oxide_gaps(first, second, limit):
    """Distances under the limit between the ThickGateOx of two placed cells, 0 where they touch or overlap."""
    one, other = first["ThickGateOx.drawing"], second["ThickGateOx.drawing"]
    if not one.interacting(other).is_empty():
        return [0.0]
    pairs = one.separation_check(other, round(limit / first.dbu), False, db.Metrics.Euclidian)
    return sorted(first.um(pair.distance()) for pair in pairs.each())


@pytest.mark.parametrize("name", DRAWN)
def test_thick_oxide_inset_from_each_edge(cells, name):
    assert oxide_inset_problems(cells[name], TEMPLATE.tgo_inset) == []


@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
@pytest.mark.parametrize("closer, reported", [(0.0, False), (STEP, True)])
def test_thick_oxide_planted_near_an_edge(cells, side, closer, reported):
    shapes = cells["wevolt_clamp_1"]
    width, inset, size = shapes.um(shapes.box.width()), round(TEMPLATE.tgo_inset - closer, 3), 0.5
    middle_x, middle_y = round(width / 2, 3), round(HEIGHT / 2, 3)
    x0, y0 = {"left": (inset, middle_y), "right": (round(width - inset - size, 3), middle_y),
              "bottom": (middle_x, inset), "top": (middle_x, round(HEIGHT - inset - size, 3))}[side]
    planted = with_layer(shapes, "ThickGateOx.drawing",
                         shapes["ThickGateOx.drawing"] + db.Region(dbox(shapes, x0, y0, x0 + size, y0 + size)))
    problems = oxide_inset_problems(planted, TEMPLATE.tgo_inset)
    if reported:
        assert problems == [f"wevolt_clamp_1: ThickGateOx comes {inset} um from the {side} edge, "
                            f"under {TEMPLATE.tgo_inset} um"]
    else:
        assert problems == []


def oxide_pair(gap):
    """Two synthetic cells whose ThickGateOx boxes stand gap um apart, one above the other."""
    lower = synthetic("lower", [("Activ.drawing", 1.0, 1.0, 2.0, 2.0), ("ThickGateOx.drawing", 0.5, 0.5, 2.5, 2.5)])
    upper = synthetic("upper", [("Activ.drawing", 1.0, 1.0, 2.0, 2.0),
                                ("ThickGateOx.drawing", 0.5, round(-1.5 - gap, 3), 2.5, round(0.5 - gap, 3))])
    return lower, upper


@pytest.mark.parametrize("shortfall, reported", [(0.0, False), (STEP, True)], ids=["at TGO.e", "one step short"])
def test_oxide_gap_at_tgo_e(r, shortfall, reported):
    gap = round(r("TGO.e") - shortfall, 3)
    lower, upper = oxide_pair(gap)
    expected = [gap] if reported else []
    assert oxide_gaps(lower, upper, r("TGO.e")) == expected
    assert oxide_gaps(upper, lower, r("TGO.e")) == expected


def test_overlapping_oxide_reported(r):
    lower, upper = oxide_pair(-0.1)
    assert oxide_gaps(lower, upper, r("TGO.e")) == [0.0]


def test_thick_oxide_keeps_tgo_e_in_rows_sharing_the_vss_rail_at_every_offset(cells, r):
    oxide = [name for name in DRAWN if not cells[name]["ThickGateOx.drawing"].is_empty()]
    assert UP in oxide and "wevolt_clamp_1" in oxide
    site = TEMPLATE.site_width
    found = {}
    for (lower, upper), (oa, ob) in itertools.product(itertools.product(oxide, repeat=2),
                                                      itertools.product(SIDE_ORIENTATIONS, repeat=2)):
        first = -round(cells[upper].um(cells[upper].box.width()) / site)
        last = round(cells[lower].um(cells[lower].box.width()) / site)
        for step in range(first, last + 1):
            base, other = mirrored(cells, (lower, oa), (upper, ob), round(step * site, 3), "VSS")
            gaps = oxide_gaps(base, other, r("TGO.e"))
            if gaps:
                found[(lower, oa, upper, ob, step)] = gaps
    assert found == {}
