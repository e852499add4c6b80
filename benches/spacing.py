import argparse
import sys
from pathlib import Path

from wevolt.extract import ExtractError
from wevolt.measure.spacing import SpacingError, node_spacing, storage_terminals
from wevolt.rules import RuleError


def figure_name(cell):
    return f"{cell.removeprefix('wevolt_')}_nodes_um"


def measure(gds_dir, cell, netlist, cells="cells"):
    storage_terminals(netlist, cell)
    return node_spacing(Path(gds_dir) / f"{cell}.gds", cell, Path(cells) / f"{cell}.cdl")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/spacing.py",
                                     description="Least distance between the Activ of the storage nodes X and XB.")
    parser.add_argument("--netlist", required=True,
                        help="flat extracted netlist that must hold X and XB as separate nets on transistors")
    parser.add_argument("--cells", default="cells", help="folder of the CDL schematics that name the nodes")
    parser.add_argument("gds_dir", help="folder of CELL.gds")
    parser.add_argument("names", nargs="+", metavar="CELL")
    options = parser.parse_args(argv)

    # measure every cell, then fail if any could not be measured
    failed = False
    for cell in options.names:
        try:
            value = measure(options.gds_dir, cell, options.netlist, options.cells)
        except (SpacingError, ExtractError, RuleError) as error:
            print(f"error: {error}", file=sys.stderr)
            failed = True
            continue
        print(f"{figure_name(cell)} = {value}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
