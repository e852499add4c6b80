import argparse
import json
import math
import sys
from pathlib import Path

import klayout.db as db

from wevolt.rules import RuleError
from wevolt.structure import StructureError, least_distance, read_cell

STORAGE = ("X", "XB")


class SpacingError(Exception):
    pass


def figure_name(cell):
    return f"{cell.removeprefix('wevolt_')}_nodes_um"


def _point(path, net, point):
    numbers = isinstance(point, list) and len(point) == 2 and all(
        isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) for value in point)
    if not numbers:
        raise SpacingError(f"{path}: probe point {point!r} of net {net} is not two numbers")
    return float(point[0]), float(point[1])


def read_probes(path):
    """The probe points of X and XB in um, from the nodes file that the build writes beside the GDS."""
    path = Path(path)
    if not path.is_file():
        raise SpacingError(f"{path}: no such nodes file")
    try:
        table = json.loads(path.read_text())
    except OSError as error:
        raise SpacingError(f"{path}: cannot read the nodes file: {error.strerror}") from None
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise SpacingError(f"{path}: the nodes file is not JSON: {error}") from None
    if not isinstance(table, dict):
        raise SpacingError(f"{path}: the nodes file holds no table of nets")
    probes = {}
    for net in STORAGE:
        points = table.get(net)
        if not isinstance(points, list) or not points:
            raise SpacingError(f"{path}: no probe points for net {net}")
        probes[net] = [_point(path, net, point) for point in points]
    return probes


def storage_terminals(path, cell):
    """Source and drain terminals on X and XB in the cell's subcircuit of an extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise SpacingError(f"{path}: no such netlist")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    body = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            body = []
        elif keyword == ".ends" and body is not None:
            break
        elif body is not None:
            body.append(words)
    if body is None:
        raise SpacingError(f"{path}: no subcircuit {cell}")

    # magic writes each transistor as an instance of the kit's model and lowers the case of inner nets
    count = {net: 0 for net in STORAGE}
    for words in body:
        if words[0][0] in "MmXx" and len(words) >= 6 and words[5].startswith("sg13_"):
            for terminal in (words[1], words[3]):
                if terminal.upper() in count:
                    count[terminal.upper()] += 1
    for net, found in count.items():
        if not found:
            raise SpacingError(f"{path}: the extracted {cell} has no transistor source or drain on net {net}")
    return count


def diffusion(shapes):
    return (shapes["Activ.drawing"] - shapes["GatPoly.drawing"]).merged()


def node_pieces(shapes, pieces, net, points):
    found = db.Region()
    for x, y in points:
        probe = db.Point(round(x / shapes.dbu), round(y / shapes.dbu))
        holding = [polygon for polygon in pieces.each() if polygon.inside(probe)]
        if not holding:
            raise SpacingError(f"{shapes.name}: the probe point ({x}, {y}) of net {net} lies on no diffusion piece")
        for polygon in holding:
            found.insert(polygon)
    return found.merged()


def node_spacing(shapes, probes):
    """Least distance in um between the diffusion pieces under the X probes and those under the XB probes."""
    pieces = diffusion(shapes)
    first = node_pieces(shapes, pieces, "X", probes["X"])
    second = node_pieces(shapes, pieces, "XB", probes["XB"])
    return least_distance(first, second, shapes.dbu)


def measure(gds_dir, cell, netlist, rules=None):
    gds_dir = Path(gds_dir)
    storage_terminals(netlist, cell)
    shapes = read_cell(gds_dir / f"{cell}.gds", cell, rules)
    probes = read_probes(gds_dir / f"{cell}.nodes.json")
    return node_spacing(shapes, probes)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/spacing.py",
                                     description="Least distance between the Activ of the storage nodes X and XB.")
    parser.add_argument("--netlist", required=True,
                        help="extracted netlist that must hold X and XB as separate nets with diffusion")
    parser.add_argument("gds_dir", help="folder of CELL.gds and CELL.nodes.json")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    options = parser.parse_args(argv)

    # measure every cell, then fail if any could not be measured
    failed = False
    for cell in options.cells:
        try:
            value = measure(options.gds_dir, cell, options.netlist)
        except (SpacingError, StructureError, RuleError) as error:
            print(f"error: {error}", file=sys.stderr)
            failed = True
            continue
        print(f"{figure_name(cell)} = {value}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
