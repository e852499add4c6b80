from pathlib import Path

import gdstk
import pytest

from polygon_digest import DigestError, cell_digest, digest_lines, gds_digest, read_digest
from wevolt.library import CELLS

GOLDEN = Path(__file__).with_name("cases") / "golden" / "polygons_3692b56.txt"
UP = "wevolt_upshift_1"


@pytest.fixture(scope="module")
def golden():
    return read_digest(GOLDEN)


def test_golden_digest_names_every_cell(golden):
    assert sorted(golden) == sorted(CELLS)


@pytest.mark.parametrize("name", sorted(CELLS))
def test_every_shape_stays_where_3692b56_drew_it(library_gds, golden, name):
    assert gds_digest(library_gds / f"{name}.gds", name) == golden[name]


def test_digest_lines_read_back(library_gds, tmp_path):
    path = tmp_path / "digest.txt"
    path.write_text("\n".join(digest_lines(library_gds, [UP, "wevolt_tap"])) + "\n")
    assert read_digest(path) == {UP: gds_digest(library_gds / f"{UP}.gds", UP),
                                 "wevolt_tap": gds_digest(library_gds / "wevolt_tap.gds", "wevolt_tap")}


# what the digest must see


def one_cell(*rectangles, labels=()):
    cell = gdstk.Cell("probe")
    for layer, corner, other in rectangles:
        cell.add(gdstk.rectangle(corner, other, layer=layer))
    for text, origin in labels:
        cell.add(gdstk.Label(text, origin, layer=8, texttype=25))
    return cell


def test_shape_moved_one_grid_step_is_seen():
    still = cell_digest(one_cell((8, (0, 0), (1, 0.3)), (8, (2, 0), (3, 0.3))))
    moved = cell_digest(one_cell((8, (0, 0), (1, 0.3)), (8, (2.005, 0), (3.005, 0.3))))
    assert still != moved


def test_shape_on_another_layer_is_seen():
    assert cell_digest(one_cell((8, (0, 0), (1, 1)))) != cell_digest(one_cell((10, (0, 0), (1, 1))))


def test_label_moved_or_renamed_is_seen():
    base = cell_digest(one_cell(labels=[("A", (1, 1))]))
    assert base != cell_digest(one_cell(labels=[("A", (1, 1.005))]))
    assert base != cell_digest(one_cell(labels=[("Y", (1, 1))]))


@pytest.mark.parametrize("setting", [{"anchor": "sw"}, {"rotation": 1.5708}, {"magnification": 2.0},
                                     {"x_reflection": True}], ids=["anchor", "rotation", "magnification", "reflection"])
def test_label_drawn_otherwise_is_seen(setting):
    base = one_cell(labels=[("A", (1, 1))])
    other = gdstk.Cell("probe")
    other.add(gdstk.Label("A", (1, 1), layer=8, texttype=25, **setting))
    assert cell_digest(base) != cell_digest(other)


def test_shape_added_is_seen():
    one = cell_digest(one_cell((8, (0, 0), (1, 1))))
    two = cell_digest(one_cell((8, (0, 0), (1, 1)), (8, (0, 0), (1, 1))))
    assert one != two


def test_drawing_order_and_corner_order_are_not_seen():
    first = cell_digest(one_cell((8, (0, 0), (1, 1)), (8, (2, 0), (3, 1))))
    second = cell_digest(one_cell((8, (3, 1), (2, 0)), (8, (1, 0), (0, 1))))
    assert first == second


# refused inputs


@pytest.mark.parametrize("text, message", [
    ("", "holds no digest"),
    ("wevolt_tap polygon 1/0 3\n", "not 'CELL KIND LAYER/DATATYPE COUNT DIGEST'"),
    ("wevolt_tap shape 1/0 3 ab\n", "not 'CELL KIND LAYER/DATATYPE COUNT DIGEST'"),
    ("wevolt_tap polygon 1:0 3 ab\n", "is not LAYER/DATATYPE"),
    ("wevolt_tap polygon 1/0 3 ab\nwevolt_tap polygon 1/0 4 cd\n", "is given twice"),
], ids=["empty", "cut", "unknown kind", "garbled layer", "twice"])
def test_garbled_digest_refused(tmp_path, text, message):
    path = tmp_path / "digest.txt"
    path.write_text(text)
    with pytest.raises(DigestError, match=message):
        read_digest(path)


def test_missing_gds_refused(tmp_path):
    with pytest.raises(DigestError, match="cannot read"):
        gds_digest(tmp_path / "wevolt_tap.gds", "wevolt_tap")


def test_gds_with_a_further_cell_refused(library_gds, tmp_path):
    library = gdstk.read_gds(str(library_gds / "wevolt_tap.gds"))
    library.add(gdstk.Cell("stray"))
    path = tmp_path / "wevolt_tap.gds"
    library.write_gds(str(path))
    with pytest.raises(DigestError, match="holds 2 cells, not wevolt_tap alone"):
        gds_digest(path, "wevolt_tap")


def test_gds_without_the_cell_refused(library_gds):
    with pytest.raises(DigestError, match="holds 0 cells named wevolt_inv_1"):
        gds_digest(library_gds / "wevolt_tap.gds", "wevolt_inv_1")
