import importlib.util
import math
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from wevolt import build
from wevolt.extract import identify, read_layout
from wevolt.measure import spacing
from wevolt.rules import kit_rules

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "spacing.py"
CELLS = ROOT / "cells"
CELL = "wevolt_upshift_1"
CASE = "wevolt_case"
LIMIT = 2.0
STEP = 0.005
GATE = 0.13

# the form that Magic writes for the sign-off, cut down to the latch
MAGIC = f"""* {CELL}, extracted by Magic
.subckt {CELL} A Y VDD VDDH VSS
X2 VSS a_n xb VSS sg13_hv_nmos ad=0.1805p pd=1.33u as=0.323p ps=2.58u w=0.95u l=0.45u pre_layout=0
X3 VSS A x VSS sg13_hv_nmos ad=0.1805p pd=1.33u as=0.1805p ps=1.33u w=0.95u l=0.45u pre_layout=0
X9 xb x VDDH VDDH sg13_hv_pmos ad=0.153p pd=1.58u as=0.153p ps=1.58u w=0.45u l=0.4u pre_layout=0
X12 x xb VDDH VDDH sg13_hv_pmos ad=0.153p pd=1.58u as=0.153p ps=1.58u w=0.45u l=0.4u pre_layout=0
X5 Y x VSS VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0
Cw26 x xb 1.30327e-15
.ends {CELL}
"""


def load_bench():
    spec = importlib.util.spec_from_file_location("spacing_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()


def write_netlist(path, text=MAGIC):
    path.write_text(text)
    return path


def run_bench(capsys, gds_dir, *cells, netlist, schematics=CELLS):
    code = bench.main(["--netlist", str(netlist), "--cells", str(schematics), str(gds_dir), *cells])
    output = capsys.readouterr()
    return code, output.out, output.err


def figure(outcome, cell):
    code, out, err = outcome
    assert code == 0, err
    name = bench.figure_name(cell)
    values = [line.split("=", 1)[1].strip() for line in out.splitlines() if line.startswith(f"{name} =")]
    assert len(values) == 1, out
    return values[0]


def assert_fails(outcome, words):
    code, out, err = outcome
    assert code == 1
    assert words in err, err
    assert err.startswith("error: ")
    assert "_nodes_um" not in out


def case_netlist(folder, cell=CASE):
    return write_netlist(folder / "extracted.spice", f".subckt {cell} X XB\nM0 x G x B sg13_lv_nmos\n"
                                                     f"M1 xb G xb B sg13_lv_nmos\n.ends\n")


def write_case(folder, devices, cell=CASE, name=None, label_gates=True):
    """A cell of single-gate NMOS, each given as (Activ box in um, net left of the gate, net right of it).

    X joins on a Metal1 rail above the devices and XB on a Metal2 rail below them, each labelled, and the
    matching schematic goes beside the GDS.
    """
    r = kit_rules()
    layout = db.Layout()
    layout.dbu = 0.005
    top = layout.create_cell(cell)

    def add(layer, box):
        top.shapes(layout.layer(*r.layer(layer))).insert(db.DBox(*box))

    boxes = [box for box, _, _ in devices]
    left, right = min(box[0] for box in boxes), max(box[2] for box in boxes)
    rail_x, rail_xb = max(box[3] for box in boxes) + 1, min(box[1] for box in boxes) - 1
    add("Metal1.drawing", (left, rail_x, right, rail_x + 0.2))
    add("Metal2.drawing", (left, rail_xb - 0.2, right, rail_xb))
    top.shapes(layout.layer(*r.layer("Metal1.text"))).insert(db.DText("X", left + 0.1, rail_x + 0.1))
    top.shapes(layout.layer(*r.layer("Metal2.text"))).insert(db.DText("XB", left + 0.1, rail_xb - 0.1))

    gates = [f"G{index}" for index in range(len(devices))] if label_gates else []
    lines = [f".SUBCKT {cell} X XB {' '.join(gates)}".rstrip()]
    for index, ((x0, y0, x1, y1), first, second) in enumerate(devices):
        middle, height = round((x0 + x1) / 2, 3), round((y1 + y0) / 2, 3)
        gate = (round(middle - GATE / 2, 3), round(middle + GATE / 2, 3))
        add("Activ.drawing", (x0, y0, x1, y1))
        add("GatPoly.drawing", (gate[0], y0 - 0.2, gate[1], y1 + 0.5))

        # each gate labelled as a port of its own, so that the comparer can tell like devices apart
        if label_gates:
            add("Cont.drawing", (middle - 0.04, y1 + 0.3, middle + 0.04, y1 + 0.38))
            add("Metal1.drawing", (middle - 0.05, y1 + 0.28, middle + 0.05, y1 + 0.4))
            top.shapes(layout.layer(*r.layer("Metal1.text"))).insert(db.DText(f"G{index}", middle, y1 + 0.34))

        # contacts, pads and rail spurs
        for net, (low, high) in ((first, (x0, gate[0])), (second, (gate[1], x1))):
            centre = round((low + high) / 2, 3)
            add("Cont.drawing", (centre - 0.04, height - 0.04, centre + 0.04, height + 0.04))
            add("Metal1.drawing", (low, y0, high, y1))
            if net == "X":
                add("Metal1.drawing", (centre - 0.05, y1, centre + 0.05, rail_x))
            else:
                add("Via1.drawing", (centre - 0.04, y0 + 0.06, centre + 0.04, y0 + 0.14))
                add("Metal2.drawing", (centre - 0.05, rail_xb, centre + 0.05, y0 + 0.2))
        lines.append(f"M{index} {second} G{index} {first} B sg13_lv_nmos w={y1 - y0:g}u l={GATE}u ng=1")
    lines.append(".ENDS")

    layout.write(str(folder / f"{name or cell}.gds"))
    (folder / "cells").mkdir(exist_ok=True)
    (folder / "cells" / f"{cell}.cdl").write_text("\n".join(lines) + "\n")
    return folder


def write_pieces(folder, x_boxes, xb_boxes):
    return write_case(folder, [(box, "X", "X") for box in x_boxes] + [(box, "XB", "XB") for box in xb_boxes])


def run_case(capsys, folder, cell=CASE):
    return run_bench(capsys, folder, cell, netlist=case_netlist(folder, cell), schematics=folder / "cells")


def box_distance(first, second):
    dx = max(0.0, second[0] - first[2], first[0] - second[2])
    dy = max(0.0, second[1] - first[3], first[1] - second[3])
    return math.hypot(dx, dy)


@pytest.fixture(scope="module")
def real_gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    assert build.main(["--cells", str(CELLS), "--out", str(folder), CELL]) == 0
    return folder


@pytest.fixture(scope="module")
def real_netlist(tmp_path_factory):
    return write_netlist(tmp_path_factory.mktemp("netlist") / "extracted.spice")


@pytest.fixture(scope="module")
def real_figure(real_gds, real_netlist):
    result = subprocess.run([sys.executable, str(BENCH), "--netlist", str(real_netlist), str(real_gds), CELL],
                            cwd=ROOT, capture_output=True, text=True)
    return figure((result.returncode, result.stdout, result.stderr), CELL)


# the real cell


def test_real_cell_meets_the_limit(real_figure):
    assert float(real_figure) >= LIMIT


def test_real_cell_matches_the_hand_calculation(real_figure):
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

    # In the NMOS row MN1 | MN3 | MN4 the XB drain is the right end of MN1 and the X drain the right end of
    # the keeper MN4, whose source on A_N and 1.5 um gate lie between.
    # 0.21 + (2 * 0.34 + 0.45) + 0.21 + 0.34 + 1.50 = 3.39 um
    keeper_length = 1.5
    mn3 = 2 * end + nmos_length
    nmos_pair = gap + mn3 + gap + end + keeper_length
    by_hand = min(pmos_pair, nmos_pair)
    assert by_hand == pytest.approx(3.02, abs=1e-6)
    assert float(real_figure) == pytest.approx(by_hand, abs=0.01)


def test_real_cell_in_the_module(real_gds):
    value = spacing.node_spacing(real_gds / f"{CELL}.gds", CELL, CELLS / f"{CELL}.cdl")
    assert value == pytest.approx(3.02, abs=1e-6)


def test_real_cell_prints_one_figure(real_gds, real_netlist, capsys):
    code, out, err = run_bench(capsys, real_gds, CELL, netlist=real_netlist)
    assert code == 0, err
    assert out.splitlines() == ["upshift_1_nodes_um = 3.02"]
    assert err == ""


def test_bridge_from_x_to_xb_fails(real_gds, real_netlist, capsys, tmp_path):
    # a Metal1 bridge across the gap between the facing X and XB wires joins the two storage nodes
    extraction = read_layout(real_gds / f"{CELL}.gds", CELL)
    nets = identify(extraction, CELLS / f"{CELL}.cdl")
    x_metal, xb_metal = (extraction.shapes(nets[name], "metal1") for name in ("X", "XB"))
    width = round(0.2 / extraction.dbu)
    pairs = [(first.bbox(), second.bbox()) for first in x_metal.each() for second in xb_metal.each()]
    facing = [(first, second) for first, second in pairs
              if min(first.right, second.right) - max(first.left, second.left) >= width]

    # the nearest facing pair with no other Metal1 in the gap between
    layout = db.Layout()
    layout.read(str(real_gds / f"{CELL}.gds"))
    metal1 = layout.layer(*kit_rules().layer("Metal1.drawing"))
    drawn = db.Region(layout.cell(CELL).begin_shapes_rec(metal1))
    gaps = []
    for first, second in facing:
        left = max(first.left, second.left)
        gaps.append(db.Box(left, min(first.top, second.top), left + width, max(first.bottom, second.bottom)))
    gap = min((box for box in gaps if box.height() > 0 and (drawn & db.Region(box)).is_empty()), key=db.Box.height)
    layout.cell(CELL).shapes(metal1).insert(gap.enlarged(0, width))
    layout.write(str(tmp_path / f"{CELL}.gds"))
    assert_fails(run_bench(capsys, tmp_path, CELL, netlist=real_netlist), "does not join the devices")


def test_missing_gds_fails(tmp_path, real_netlist, capsys):
    assert_fails(run_bench(capsys, tmp_path, CELL, netlist=real_netlist), "no such layout file")


def test_garbled_gds_fails(tmp_path, real_gds, real_netlist, capsys):
    data = (real_gds / f"{CELL}.gds").read_bytes()
    (tmp_path / f"{CELL}.gds").write_bytes(data[:len(data) // 2])
    assert_fails(run_bench(capsys, tmp_path, CELL, netlist=real_netlist), "cannot read the layout")


def test_missing_schematic_fails(tmp_path, real_gds, real_netlist, capsys):
    outcome = run_bench(capsys, real_gds, CELL, netlist=real_netlist, schematics=tmp_path)
    assert_fails(outcome, "cannot read the schematic")


def test_schematic_of_another_cell_fails(tmp_path, real_gds, real_netlist, capsys):
    shutil.copy(CELLS / "wevolt_tap.cdl", tmp_path / f"{CELL}.cdl")
    outcome = run_bench(capsys, real_gds, CELL, netlist=real_netlist, schematics=tmp_path)
    assert_fails(outcome, f"describes wevolt_tap, not the layout's cell {CELL}")


def test_schematic_without_the_storage_nodes_fails(tmp_path, real_gds, real_netlist, capsys):
    text = (CELLS / f"{CELL}.cdl").read_text()
    (tmp_path / f"{CELL}.cdl").write_text(text.replace(" XB ", " XN ").replace(" XB\n", " XN\n"))
    outcome = run_bench(capsys, real_gds, CELL, netlist=real_netlist, schematics=tmp_path)
    assert_fails(outcome, f"{CELL} has no net XB")


def test_cell_not_in_gds_fails(tmp_path, real_gds, real_netlist, capsys):
    shutil.copy(real_gds / f"{CELL}.gds", tmp_path / f"{CASE}.gds")
    netlist = write_netlist(tmp_path / "extracted.spice", MAGIC.replace(CELL, CASE))
    assert_fails(run_bench(capsys, tmp_path, CASE, netlist=netlist), f"the layout holds no cell {CASE}")


def test_layout_without_activ_fails(tmp_path, capsys):
    write_pieces(tmp_path, [(0, 0, 1, 1)], [(3, 0, 4, 1)])
    layout = db.Layout()
    layout.read(str(tmp_path / f"{CASE}.gds"))
    layout.delete_layer(layout.find_layer(*kit_rules().layer("Activ.drawing")))
    layout.write(str(tmp_path / f"{CASE}.gds"))
    assert_fails(run_case(capsys, tmp_path), "no Activ.drawing shapes")


def test_one_failing_cell_fails_the_run(real_gds, real_netlist, capsys):
    code, out, err = run_bench(capsys, real_gds, CELL, "wevolt_absent", netlist=real_netlist)
    assert code == 1
    assert err == f"error: {real_netlist}: no subcircuit wevolt_absent\n"
    assert out.splitlines() == ["upshift_1_nodes_um = 3.02"]


# synthetic layouts


def test_pieces_at_the_limit_pass(tmp_path, capsys):
    write_pieces(tmp_path, [(0, 0, 1, 1)], [(3, 0, 4, 1)])
    value = figure(run_case(capsys, tmp_path), CASE)
    assert value == "2.0"
    assert float(value) >= LIMIT


def test_pieces_one_step_closer_fall_short(tmp_path, capsys):
    write_pieces(tmp_path, [(0, 0, 1, 1)], [(3 - STEP, 0, 4 - STEP, 1)])
    value = figure(run_case(capsys, tmp_path), CASE)
    assert value == "1.995"
    assert float(value) < LIMIT


X_PIECES = [(0, 0, 1, 1), (10, 0, 11, 1), (1.5, 0, 2, 1)]
XB_PIECES = [(3.5, 0, 4.5, 1), (12, 3, 13, 4)]


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("swap", [False, True])
def test_least_of_unequal_pairs_in_either_order(tmp_path, capsys, reverse, swap):
    # X to XB pairs at 1.5, 2.5 and sqrt(5) um among others, and two X pieces 0.5 um apart that must not count
    first, second = list(X_PIECES), list(XB_PIECES)
    if reverse:
        first, second = first[::-1], second[::-1]
    if swap:
        first, second = second, first
    write_pieces(tmp_path, first, second)
    expected = min(box_distance(a, b) for a in X_PIECES for b in XB_PIECES)
    assert expected == pytest.approx(1.5)
    assert float(figure(run_case(capsys, tmp_path), CASE)) == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("reverse", [False, True])
def test_diagonal_pair_is_the_least(tmp_path, capsys, reverse):
    x_pieces, xb_pieces = [(0, 0, 1, 1), (10, 0, 11, 1)], [(3.5, 0, 4.5, 1), (12, 3, 13, 4)]
    if reverse:
        x_pieces, xb_pieces = xb_pieces[::-1], x_pieces[::-1]
    write_pieces(tmp_path, x_pieces, xb_pieces)
    assert float(figure(run_case(capsys, tmp_path), CASE)) == pytest.approx(math.sqrt(5), abs=1e-6)


@pytest.mark.parametrize("order", [("X", "XB"), ("XB", "X")])
def test_short_piece_facing_the_middle_of_a_tall_one(tmp_path, capsys, order):
    tall, short = order
    write_case(tmp_path, [((0, 0, 1, 10), tall, tall), ((2, 4, 3, 5), short, short)])
    assert float(figure(run_case(capsys, tmp_path), CASE)) == pytest.approx(1.0, abs=1e-6)


def test_tall_narrow_piece_below_a_wide_short_one(tmp_path, capsys):
    write_pieces(tmp_path, [(0, 2, 4, 3)], [(0.5, -1, 1.1, 1.4)])
    assert float(figure(run_case(capsys, tmp_path), CASE)) == pytest.approx(0.6, abs=1e-6)


@pytest.mark.parametrize("order", [("X", "XB"), ("XB", "X")])
def test_gate_between_the_nodes(tmp_path, capsys, order):
    write_case(tmp_path, [((0, 0, 1, 1), *order)])
    assert float(figure(run_case(capsys, tmp_path), CASE)) == pytest.approx(GATE, abs=1e-6)


def test_abutting_diffusion_joins_the_nodes(tmp_path, capsys):
    write_pieces(tmp_path, [(0, 0, 1, 1)], [(1, 0, 2, 1)])
    assert_fails(run_case(capsys, tmp_path), "the labels X, XB sit on one net")


# the extracted netlist


def test_netlist_of_magic(real_netlist):
    assert spacing.storage_terminals(real_netlist, CELL) == {"X": 2, "XB": 2}


def test_netlist_continuation_and_case(tmp_path):
    path = write_netlist(tmp_path / "extracted.spice", ".SUBCKT cell A Y\n* note\nX0 x A VSS VSS\n"
                                                        "* between\n+ sg13_hv_nmos w=1u l=0.45u\n"
                                                        "M1 VSS A XB VSS SG13_HV_NMOS\n.ENDS\n.end\n")
    assert spacing.storage_terminals(path, "cell") == {"X": 1, "XB": 1}


def test_netlist_cut_before_ends_fails(tmp_path, real_gds, capsys):
    netlist = write_netlist(tmp_path / "extracted.spice", MAGIC.replace(f".ends {CELL}\n", ""))
    assert_fails(run_bench(capsys, real_gds, CELL, netlist=netlist), f"{CELL} has no .ends; the netlist is cut short")


def test_binary_netlist_fails_without_a_traceback(tmp_path, real_gds):
    netlist = tmp_path / "extracted.spice"
    netlist.write_bytes(MAGIC.encode()[:200] + bytes(range(128, 256)))
    result = subprocess.run([sys.executable, str(BENCH), "--netlist", str(netlist), str(real_gds), CELL],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stderr.startswith("error: ")
    assert "the netlist is not text (byte 200 is not UTF-8)" in result.stderr
    assert "Traceback" not in result.stderr
    assert result.stdout == ""


def test_netlist_with_control_characters_fails(tmp_path):
    path = write_netlist(tmp_path / "extracted.spice", MAGIC.replace("Cw26", "Cw\x0026"))
    with pytest.raises(spacing.SpacingError, match="control characters"):
        spacing.storage_terminals(path, CELL)


@pytest.mark.parametrize("old, new, message", [
    ("Cw26 x xb 1.30327e-15", "V1 x xb 1.2", "cannot read 'V1'"),
    ("Cw26 x xb 1.30327e-15", "Cw26 x xb", "not a resistor or capacitor"),
    ("Cw26 x xb 1.30327e-15", "Cw26 x xb 1.3q", "not a resistor or capacitor"),
    ("pre_layout=0\nX12", "pre_layout=zero\nX12", "cannot read the parameter 'pre_layout=zero'"),
    ("X9 xb x VDDH VDDH sg13_hv_pmos", "X9 xb x VDDH sg13_hv_pmos", "X9 is not a four-terminal MOS"),
    ("X9 xb x VDDH VDDH sg13_hv_pmos", "X9 xb x VDDH VDDH sg13_hv_pmos_x", "X9 is not a four-terminal MOS"),
    (f".ends {CELL}", ".ends wevolt_other", f"does not close .subckt {CELL}"),
    (f"* {CELL}, extracted by Magic", ".include models.lib", "cannot read '.include' outside a subcircuit"),
    (f"* {CELL}, extracted by Magic", "+ A Y", "continuation with nothing before it"),
    (f".ends {CELL}\n", f".ends {CELL}\n.subckt {CELL} A\n.ends\n", f"a second .subckt {CELL}"),
    (f".ends {CELL}\n", ".subckt wevolt_other A\n.ends\n", f".subckt inside .subckt {CELL}, which has no .ends"),
    ("Cw26 x xb 1.30327e-15", ".end\nCw26 x xb 1.30327e-15", "cannot read '.end' here"),
    (f".ends {CELL}\n", f".ends {CELL}\n.end of the netlist\n", "cannot read '.end of the netlist' here"),
], ids=["source", "no value", "value suffix", "parameter", "three nets", "model", "ends name", "include",
        "continuation", "twice", "nested", "end inside", "end with words"])
def test_unreadable_netlist_line_fails(tmp_path, old, new, message):
    assert MAGIC.count(old) == 1
    path = write_netlist(tmp_path / "extracted.spice", MAGIC.replace(old, new))
    with pytest.raises(spacing.SpacingError, match=message):
        spacing.storage_terminals(path, CELL)


@pytest.mark.parametrize("net", ["X", "XB"])
def test_merged_storage_nodes_fail(tmp_path, net):
    # a layout that joins X and XB extracts to one net under either name, so the spacing means nothing
    other = {"X": "xb", "XB": "x"}[net]
    text = MAGIC.replace(f" {net.lower()} ", f" {other} ")
    path = write_netlist(tmp_path / "extracted.spice", text)
    with pytest.raises(spacing.SpacingError, match=f"no transistor source or drain on net {net}$"):
        spacing.storage_terminals(path, CELL)


def test_storage_node_on_gates_only_fails(tmp_path):
    text = "\n".join(line for line in MAGIC.splitlines() if not line.startswith(("X3 ", "X12 ")))
    path = write_netlist(tmp_path / "extracted.spice", text + "\n")
    with pytest.raises(spacing.SpacingError, match="no transistor source or drain on net X$"):
        spacing.storage_terminals(path, CELL)


def test_netlist_without_the_cell_fails(tmp_path, real_gds, capsys):
    netlist = write_netlist(tmp_path / "extracted.spice", MAGIC.replace(CELL, "wevolt_other"))
    assert_fails(run_bench(capsys, real_gds, CELL, netlist=netlist), f"no subcircuit {CELL}")


def test_missing_netlist_fails(tmp_path, real_gds, capsys):
    assert_fails(run_bench(capsys, real_gds, CELL, netlist=tmp_path / "none.spice"), "no such netlist")


def test_empty_netlist_fails(tmp_path, real_gds, capsys):
    netlist = write_netlist(tmp_path / "extracted.spice", "")
    assert_fails(run_bench(capsys, real_gds, CELL, netlist=netlist), f"no subcircuit {CELL}")


def test_the_netlist_option_is_required(real_gds):
    result = subprocess.run([sys.executable, str(BENCH), str(real_gds), CELL], cwd=ROOT, capture_output=True,
                            text=True)
    assert result.returncode != 0
    assert "--netlist" in result.stderr


def test_like_devices_that_the_comparer_can_only_guess_at_fail(capsys, tmp_path):
    boxes = [(0, 0, 0.6, 0.5), (2, 0, 2.6, 0.5)]
    write_case(tmp_path, [(boxes[0], "X", "X"), (boxes[1], "X", "X"), ((5, 0, 5.6, 0.5), "XB", "XB")],
               label_gates=False)
    code, out, err = run_case(capsys, tmp_path)
    assert code == 1 and not out
    assert "does not join the devices as" in err and "nets not matched" in err


def test_contacted_activ_of_no_transistor_fails(capsys, tmp_path, real_gds, real_netlist):
    r = kit_rules()
    layout = db.Layout()
    layout.read(str(real_gds / f"{CELL}.gds"))
    top = layout.cell(CELL)
    top.shapes(layout.layer(*r.layer("Activ.drawing"))).insert(db.DBox(5.0, 4.9, 5.3, 5.05))
    top.shapes(layout.layer(*r.layer("Cont.drawing"))).insert(db.DBox(5.07, 4.94, 5.23, 5.1))
    folder = tmp_path / "gds"
    folder.mkdir()
    layout.write(str(folder / f"{CELL}.gds"))
    code, out, err = run_bench(capsys, folder, CELL, netlist=real_netlist)
    assert code == 1 and not out
    assert "is neither a transistor's source or drain nor a tap" in err
