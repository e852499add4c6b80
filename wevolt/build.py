import argparse
import sys
from pathlib import Path

import gdstk

from .cells import gate, island, support
from .cells.frame import CellError
from .devices import DeviceError
from .router import RouteError
from .schematic import SchematicError

GENERATORS = {
    "wevolt_upshift_1": lambda path: island.build(path),
    "wevolt_upshift_2": lambda path: island.build(path),
    "wevolt_downshift_1": lambda path: gate.build(path),
    "wevolt_clamp_1": lambda path: island.build(path),
    "wevolt_inv_1": lambda path: gate.build(path),
    "wevolt_inv_2": lambda path: gate.build(path),
    "wevolt_buf_1": lambda path: gate.build(path),
    "wevolt_buf_2": lambda path: gate.build(path),
    "wevolt_tiehi": lambda path: gate.build(path),
    "wevolt_tielo": lambda path: gate.build(path),
    "wevolt_tap": lambda path: support.tap(path),
    "wevolt_fill_1": lambda path: support.fill(path, 1),
    "wevolt_fill_2": lambda path: support.fill(path, 2),
    "wevolt_fill_4": lambda path: support.fill(path, 4),
}


def draw(name, cells="cells"):
    if name not in GENERATORS:
        raise CellError(f"{name}: no generator for this cell")
    path = Path(cells) / f"{name}.cdl"
    canvas = GENERATORS[name](path)
    if canvas.cell.name != name:
        raise CellError(f"{name}: the schematic {path} describes the cell {canvas.cell.name}")
    return canvas


def write(canvas, path):
    library = gdstk.Library("wevolt", unit=1e-6, precision=5e-9)
    library.add(canvas.cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wevolt.build", description="Draw cells into GDS files.")
    parser.add_argument("--cells", default="cells", help="folder of the CDL schematics")
    parser.add_argument("--out", default="build/gds", help="folder for CELL.gds")
    parser.add_argument("names", nargs="*", help="cells to draw (default: every drawn cell)")
    options = parser.parse_args(argv)

    # draw every cell before writing any, so that a refused cell leaves no output
    drawn = []
    for name in options.names or list(GENERATORS):
        try:
            drawn.append((name, draw(name, options.cells)))
        except (CellError, DeviceError, RouteError, SchematicError, OSError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
    for name, canvas in drawn:
        write(canvas, Path(options.out) / f"{name}.gds")
        print(f"wrote {Path(options.out) / name}.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
