import argparse
import sys
from pathlib import Path

import gdstk

from .cells.frame import CellError
from .devices import DeviceError
from .library import CELLS
from .router import RouteError
from .schematic import SchematicError, read


def draw(name, cells="cells"):
    """Draw a cell from its schematic in the folder cells, which must have the record's ports and directions."""
    if name not in CELLS:
        raise CellError(f"{name}: no generator for this cell")
    record = CELLS[name]
    path = Path(cells) / f"{name}.cdl"
    schematic = read(path)
    if schematic.name != name:
        raise CellError(f"{name}: the schematic {path} describes the cell {schematic.name}")
    expected = tuple((port.name, port.direction) for port in record.ports)
    if schematic.pins != expected:
        raise CellError(f"{name}: the schematic {path} has the ports {schematic.ports} with directions "
                        f"{schematic.directions}, which are not the cell's {expected}")
    return record.plan.build(schematic)


def write(canvas, path):
    library = gdstk.Library("wevolt", unit=1e-6, precision=5e-9)
    library.add(canvas.cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))


def build(names, cells, out):
    """Draw every named cell, then write each; a refused cell leaves no output. Returns the drawn canvases."""
    drawn = {name: draw(name, cells) for name in names}
    for name, canvas in drawn.items():
        write(canvas, Path(out) / f"{name}.gds")
    return drawn


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wevolt.build", description="Draw cells into GDS files.")
    parser.add_argument("--cells", default="cells", help="folder of the CDL schematics")
    parser.add_argument("--out", default="build/gds", help="folder for CELL.gds")
    parser.add_argument("names", nargs="*", help="cells to draw (default: every cell of the library)")
    options = parser.parse_args(argv)

    try:
        drawn = build(options.names or list(CELLS), options.cells, options.out)
    except (CellError, DeviceError, RouteError, SchematicError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name in drawn:
        print(f"wrote {Path(options.out) / name}.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
