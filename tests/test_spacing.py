import importlib.util
import json
import math
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from wevolt import build
from wevolt.rules import kit_rules

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "spacing.py"
CELL = "wevolt_upshift_1"
CASE = "wevolt_case"
LIMIT = 2.0
STEP = 0.005


def load_bench():
    spec = importlib.util.spec_from_file_location("spacing_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


spacing = load_bench()


def write_netlist(path, cells, nets=("x", "xb")):
    lines = []
    for cell in cells:
        lines.append(f".subckt {cell} A Y VDD VDDH VSS")
        for index, net in enumerate(nets):
            lines.append(f"X{index} {net} A VSS VSS sg13_hv_nmos w=0.95u l=0.45u")
        lines.append(".ends")
    path.write_text("\n".join(lines) + "\n")
    return path


def run_bench(folder, *cells, netlist=None):
    if netlist is None:
        netlist = write_netlist(Path(folder) / "extracted.spice", cells)
    return subprocess.run([sys.executable, str(BENCH), "--netlist", str(netlist), str(folder), *cells], cwd=ROOT,
                          capture_output=True, text=True)


def figure(result, cell):
    assert result.returncode == 0, result.stderr
    name = spacing.figure_name(cell)
    values = [line.split("=", 1)[1].strip() for line in result.stdout.splitlines() if line.startswith(f"{name} =")]
    assert len(values) == 1, result.stdout
    return values[0]


def centre(box):
    return [round((box[0] + box[2]) / 2, 3), round((box[1] + box[3]) / 2, 3)]


def write_case(folder, activ, probes, gates=(), cell=CASE, name=None):
    r = kit_rules()
    library = gdstk.Library("case", unit=1e-6, precision=5e-9)
    top = library.new_cell(cell)

    def add(layer, box):
        number, datatype = r.layer(layer)
        top.add(gdstk.rectangle(box[:2], box[2:], layer=number, datatype=datatype))

    for box in activ:
        add("Activ.drawing", box)
    for box in gates:
        add("GatPoly.drawing", box)
    boxes = list(activ) + list(gates)
    add("prBoundary.boundary", (min(box[0] for box in boxes) - 1, min(box[1] for box in boxes) - 1,
                                max(box[2] for box in boxes) + 1, max(box[3] for box in boxes) + 1))

    name = name or cell
    library.write_gds(str(folder / f"{name}.gds"))
    text = probes if isinstance(probes, str) else json.dumps(probes)
    (folder / f"{name}.nodes.json").write_text(text)
    return folder


def write_pieces(folder, x_boxes, xb_boxes):
    probes = {"X": [centre(box) for box in x_boxes], "XB": [centre(box) for box in xb_boxes]}
    return write_case(folder, list(x_boxes) + list(xb_boxes), probes)


def box_distance(first, second):
    dx = max(0.0, second[0] - first[2], first[0] - second[2])
    dy = max(0.0, second[1] - first[3], first[1] - second[3])
    return math.hypot(dx, dy)


@pytest.fixture(scope="module")
def real_gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    assert build.main(["--cells", str(ROOT / "cells"), "--out", str(folder), CELL]) == 0
    return folder


def test_real_cell_meets_the_limit(real_gds):
    assert float(figure(run_bench(real_gds, CELL), CELL)) >= LIMIT


def test_real_cell_matches_the_hand_calculation(real_gds):
    r = kit_rules()
    end = r("Cnt.c") + r("Cnt.a") + r("Cnt.f")
    inner = r("Cnt.a") + 2 * r("Cnt.f")
    gap = r("Act.b")
    nmos_length, pmos_length = 0.45, 0.40

    # In the PMOS row MP1 | MP3 | MP2 the X drain is the right end of MP1 and the XB drain the right end of
    # MP2. Between them lie the Activ gap, MP3 (two fingers), the gap again, then MP2's end extension and gate.
    # 0.21 + (2 * 0.34 + 2 * 0.40 + 0.38) + 0.21 + 0.34 + 0.40 = 3.02 um
    mp3 = 2 * end + 2 * pmos_length + inner
    pmos_pair = gap + mp3 + gap + end + pmos_length

    # In the NMOS row MN1 | MN3 | MN2 the nearest drains are MN1's second (ending at its third gate) and
    # MN2's first (starting after its first gate).
    # 0.45 + 0.34 + 0.21 + (2 * 0.34 + 0.45) + 0.21 + 0.34 + 0.45 = 3.13 um
    mn3 = 2 * end + nmos_length
    nmos_pair = nmos_length + end + gap + mn3 + gap + end + nmos_length
    by_hand = min(pmos_pair, nmos_pair)
    assert by_hand == pytest.approx(3.02, abs=1e-6)

    # the same from the generator's placement, each drain column spreading Cnt.a / 2 + Cnt.f to the gate
    # on either side or to the Activ end, over every pair across the two bands as well
    canvas = build.draw(CELL, ROOT / "cells")
    reach = r("Cnt.a") / 2 + r("Cnt.f")
    drains = {"X": [], "XB": []}
    for item in canvas.placed["nmos"] + canvas.placed["pmos"]:
        for x, net in item.columns:
            if net in drains:
                drains[net].append((max(item.x0, x - reach), item.y0, min(item.x1, x + reach), item.y1))
    placed = min(box_distance(first, second) for first in drains["X"] for second in drains["XB"])
    assert placed == pytest.approx(by_hand, abs=1e-6)

    measured = float(figure(run_bench(real_gds, CELL), CELL))
    assert measured == pytest.approx(by_hand, abs=0.01)


def test_measure_reads_the_real_cell(real_gds):
    assert spacing.measure(real_gds, CELL, ROOT / "cells" / f"{CELL}.cdl") >= LIMIT


def test_storage_terminals_of_the_schematic():
    assert spacing.storage_terminals(ROOT / "cells" / f"{CELL}.cdl", CELL) == {"X": 2, "XB": 2}


def test_storage_terminals_read_continuation_lines(tmp_path):
    path = tmp_path / "extracted.spice"
    path.write_text(".subckt cell A Y\nX0 x A VSS VSS\n+ sg13_hv_nmos w=1u l=0.45u\nX1 VSS A xb VSS sg13_hv_nmos\n.ends\n")
    assert spacing.storage_terminals(path, "cell") == {"X": 1, "XB": 1}


def test_merged_storage_nodes_fail(tmp_path):
    # a layout that joins X and XB extracts to one net, so the spacing means nothing
    path = write_netlist(tmp_path / "extracted.spice", [CELL], nets=("x", "x"))
    with pytest.raises(spacing.SpacingError, match="net XB"):
        spacing.storage_terminals(path, CELL)


def test_a_netlist_without_the_cell_fails(tmp_path):
    path = write_netlist(tmp_path / "extracted.spice", ["other"])
    with pytest.raises(spacing.SpacingError, match=f"no subcircuit {CELL}"):
        spacing.storage_terminals(path, CELL)


def test_a_missing_netlist_fails(tmp_path, real_gds):
    result = run_bench(real_gds, CELL, netlist=tmp_path / "none.spice")
    assert result.returncode != 0
    assert "no such netlist" in result.stderr
    assert "_nodes_um" not in result.stdout


def test_the_netlist_option_is_required(real_gds):
    result = subprocess.run([sys.executable, str(BENCH), str(real_gds), CELL], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "--netlist" in result.stderr


def test_pieces_at_the_limit_pass(tmp_path):
    write_pieces(tmp_path, [(0, 0, 1, 1)], [(3, 0, 4, 1)])
    value = figure(run_bench(tmp_path, CASE), CASE)
    assert value == "2.0"
    assert float(value) >= LIMIT


def test_pieces_one_step_closer_fall_short(tmp_path):
    write_pieces(tmp_path, [(0, 0, 1, 1)], [(3 - STEP, 0, 4 - STEP, 1)])
    value = figure(run_bench(tmp_path, CASE), CASE)
    assert value == "1.995"
    assert float(value) < LIMIT


X_PIECES = [(0, 0, 1, 1), (10, 0, 11, 1), (1.5, 0, 2, 1)]
XB_PIECES = [(3.5, 0, 4.5, 1), (12, 3, 13, 4)]


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("swap", [False, True])
def test_least_of_unequal_pairs_in_either_order(tmp_path, reverse, swap):
    # X to XB pairs at 1.5, 2.5 and sqrt(5) um among others, and two X pieces 0.5 um apart that must not count
    first, second = list(X_PIECES), list(XB_PIECES)
    if reverse:
        first, second = first[::-1], second[::-1]
    if swap:
        first, second = second, first
    write_pieces(tmp_path, first, second)
    expected = min(box_distance(a, b) for a in X_PIECES for b in XB_PIECES)
    assert expected == pytest.approx(1.5)
    assert float(figure(run_bench(tmp_path, CASE), CASE)) == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("reverse", [False, True])
def test_diagonal_pair_is_the_least(tmp_path, reverse):
    x_pieces, xb_pieces = [(0, 0, 1, 1), (10, 0, 11, 1)], [(3.5, 0, 4.5, 1), (12, 3, 13, 4)]
    if reverse:
        x_pieces, xb_pieces = xb_pieces[::-1], x_pieces[::-1]
    write_pieces(tmp_path, x_pieces, xb_pieces)
    assert float(figure(run_bench(tmp_path, CASE), CASE)) == pytest.approx(math.sqrt(5), abs=1e-6)


def test_gate_splits_one_activ(tmp_path):
    probes = {"X": [[0.4, 0.5]], "XB": [[1.6, 0.5]]}
    write_case(tmp_path, [(0, 0, 2, 1)], probes, gates=[(0.8, -0.2, 1.25, 1.2)])
    assert float(figure(run_bench(tmp_path, CASE), CASE)) == pytest.approx(0.45, abs=1e-6)


@pytest.mark.parametrize("xb_piece", [(1, 0, 2, 1), (0.5, 0.5, 1.5, 1.5), (1, 1, 2, 2)],
                         ids=["abutting", "overlapping", "corner"])
def test_touching_pieces_measure_zero(tmp_path, xb_piece):
    write_pieces(tmp_path, [(0, 0, 1, 1)], [xb_piece])
    assert float(figure(run_bench(tmp_path, CASE), CASE)) == 0.0


def test_several_cells_in_one_run(tmp_path):
    write_pieces(tmp_path, [(0, 0, 1, 1)], [(3, 0, 4, 1)])
    result = run_bench(tmp_path, CASE, CASE)
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["case_nodes_um = 2.0", "case_nodes_um = 2.0"]


def assert_fails(result, words):
    assert result.returncode != 0
    assert words in result.stderr
    assert "_nodes_um =" not in result.stdout


def test_missing_gds_fails(tmp_path):
    write_pieces(tmp_path, [(0, 0, 1, 1)], [(3, 0, 4, 1)])
    (tmp_path / f"{CASE}.gds").unlink()
    assert_fails(run_bench(tmp_path, CASE), "no such layout file")


def test_missing_nodes_file_fails(tmp_path):
    write_pieces(tmp_path, [(0, 0, 1, 1)], [(3, 0, 4, 1)])
    (tmp_path / f"{CASE}.nodes.json").unlink()
    assert_fails(run_bench(tmp_path, CASE), "no such nodes file")


@pytest.mark.parametrize("text", ['{"X": [[0.5, 0.5]], "XB": [[3.5, 0.5]]', "", "[]"],
                         ids=["unclosed", "empty", "list"])
def test_garbled_nodes_file_fails(tmp_path, text):
    write_case(tmp_path, [(0, 0, 1, 1), (3, 0, 4, 1)], text)
    assert_fails(run_bench(tmp_path, CASE), "nodes file")


@pytest.mark.parametrize("net", ["X", "XB"])
def test_missing_net_fails(tmp_path, net):
    probes = {"X": [[0.5, 0.5]], "XB": [[3.5, 0.5]]}
    del probes[net]
    write_case(tmp_path, [(0, 0, 1, 1), (3, 0, 4, 1)], probes)
    assert_fails(run_bench(tmp_path, CASE), f"no probe points for net {net}")


def test_empty_net_fails(tmp_path):
    write_case(tmp_path, [(0, 0, 1, 1), (3, 0, 4, 1)], {"X": [], "XB": [[3.5, 0.5]]})
    assert_fails(run_bench(tmp_path, CASE), "no probe points for net X")


@pytest.mark.parametrize("point", ["[0.5]", "[0.5, 0.5, 0.0]", '["0.5", 0.5]', "[true, 0.5]", "[null, 0.5]",
                                   "[NaN, 0.5]", "0.5", '{"x": 0.5, "y": 0.5}'])
def test_point_not_two_numbers_fails(tmp_path, point):
    text = f'{{"X": [{point}], "XB": [[3.5, 0.5]]}}'
    write_case(tmp_path, [(0, 0, 1, 1), (3, 0, 4, 1)], text)
    assert_fails(run_bench(tmp_path, CASE), "is not two numbers")


@pytest.mark.parametrize("point", [[2.0, 0.5], [1.0, 0.5]], ids=["between", "on_gate"])
def test_probe_off_diffusion_fails(tmp_path, point):
    probes = {"X": [[0.4, 0.5]], "XB": [[3.5, 0.5], point]}
    write_case(tmp_path, [(0, 0, 1.5, 1), (3, 0, 4, 1)], probes, gates=[(0.8, -0.2, 1.25, 1.2)])
    assert_fails(run_bench(tmp_path, CASE), "lies on no diffusion piece")


def test_cell_not_in_gds_fails(tmp_path):
    write_case(tmp_path, [(0, 0, 1, 1), (3, 0, 4, 1)], {"X": [[0.5, 0.5]], "XB": [[3.5, 0.5]]},
               cell="wevolt_other", name=CASE)
    assert_fails(run_bench(tmp_path, CASE), f"the layout holds no cell {CASE}")


def test_one_failing_cell_fails_the_run(tmp_path):
    write_pieces(tmp_path, [(0, 0, 1, 1)], [(3, 0, 4, 1)])
    result = run_bench(tmp_path, CASE, "wevolt_absent")
    assert result.returncode != 0
    assert "wevolt_absent.gds: no such layout file" in result.stderr
    assert result.stdout.splitlines() == ["case_nodes_um = 2.0"]
