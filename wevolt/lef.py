import argparse
import sys
from pathlib import Path

import gdstk

from wevolt.library import CELLS
from wevolt.rules import RuleError, kit_rules

METALS = ("Metal1", "Metal2", "Metal3")
DIRECTIONS = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}
USES = {"VDD": "POWER", "VDDH": "POWER", "VSS": "GROUND"}
ABUTMENT = ("VDD", "VSS")
DATABASE_UNITS = 1000
LIBRARY_FILE = "wevolt.lef"


class LefError(Exception):
    pass


MACRO_CLASS = {"fill": "CORE SPACER", "tap": "CORE WELLTAP"}


def number(nanometres):
    text = f"{nanometres / DATABASE_UNITS:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def microns(value):
    return number(round(value * DATABASE_UNITS))


def where(point):
    return f"({microns(point[0])}, {microns(point[1])})"


def grid_points(polygon):
    return tuple((round(x * DATABASE_UNITS), round(y * DATABASE_UNITS)) for x, y in polygon.points)


def rectangle(points):
    xs = sorted({x for x, _ in points})
    ys = sorted({y for _, y in points})
    if len(points) != 4 or len(xs) != 2 or len(ys) != 2:
        return None
    if set(points) != {(x, y) for x in xs for y in ys}:
        return None
    return (xs[0], ys[0], xs[1], ys[1])


def counterclockwise(points):
    doubled_area = sum(x0 * y1 - x1 * y0 for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]))
    if doubled_area < 0:
        points = points[::-1]
    start = points.index(min(points))
    return points[start:] + points[:start]


def shape(polygon):
    points = grid_points(polygon)
    box = rectangle(points)
    if box:
        return ("RECT", box)
    return ("POLYGON", sum(counterclockwise(points), ()))


def shape_lines(shapes, indent):
    return [f"{indent}{kind} {' '.join(number(value) for value in values)} ;" for kind, values in sorted(set(shapes))]


def read_cell(gds_path, name):
    try:
        library = gdstk.read_gds(str(gds_path), unit=1e-6)
    except OSError as error:
        raise LefError(f"cannot read the GDS file {gds_path}: {error}") from None
    for cell in library.cells:
        if cell.name == name:
            return cell
    raise LefError(f"the GDS file {gds_path} has no cell {name}")


def polygons(cell, rules, name):
    layer, datatype = rules.layer(name)
    return cell.get_polygons(layer=layer, datatype=datatype)


def labels(cell, rules, name):
    layer, texttype = rules.layer(name)
    return cell.get_labels(layer=layer, texttype=texttype)


def cell_size(cell, rules, template, gds_path):
    outlines = polygons(cell, rules, "prBoundary.boundary")
    if len(outlines) != 1:
        raise LefError(f"{cell.name} in {gds_path} has {len(outlines)} outlines on prBoundary.boundary, not one")
    box = rectangle(grid_points(outlines[0]))
    if not box:
        raise LefError(f"the outline of {cell.name} in {gds_path} is not a rectangle")
    left, bottom, right, top = box
    if (left, bottom) != (0, 0):
        raise LefError(f"the outline of {cell.name} in {gds_path} starts at {where(outlines[0].bounding_box()[0])}, not at the origin")

    site_width = round(template.site_width * DATABASE_UNITS)
    if top != round(template.row_height * DATABASE_UNITS):
        raise LefError(f"the outline of {cell.name} in {gds_path} is {number(top)} high, not the row height {microns(template.row_height)}")
    if right % site_width:
        raise LefError(f"the outline of {cell.name} in {gds_path} is {number(right)} wide, not a multiple of the site width {microns(template.site_width)}")
    return right, top


def port_shapes(cell, spec, rules, gds_path):
    ports = {name: {} for name in spec.port_order}
    unlabelled = []
    for metal in METALS:
        pins = polygons(cell, rules, f"{metal}.pin")

        # pin without metal
        uncovered = gdstk.boolean(pins, polygons(cell, rules, f"{metal}.drawing"), "not")
        if uncovered:
            corner = uncovered[0].bounding_box()[0]
            raise LefError(f"the {metal} pin shape of {cell.name} at {where(corner)} in {gds_path} is not on drawn {metal}")

        # group touching pin shapes
        groups = gdstk.boolean(pins, [], "or")
        group_of = [next(index for index, group in enumerate(groups) if gdstk.boolean(pin, group, "and")) for pin in pins]

        # name each group by its label
        owners = [None] * len(groups)
        for label in labels(cell, rules, f"{metal}.text"):
            if label.text not in ports:
                raise LefError(f"the label {label.text} on {metal} in {gds_path} is not a port of {cell.name}")
            found = {group_of[index] for index, pin in enumerate(pins) if pin.contain(label.origin)}
            if not found:
                raise LefError(f"the label {label.text} of {cell.name} at {where(label.origin)} in {gds_path} is not on a {metal} pin shape")
            for index in found:
                if owners[index] not in (None, label.text):
                    raise LefError(f"the {metal} pin shapes of {owners[index]} and {label.text} in {cell.name} touch in {gds_path}")
                owners[index] = label.text

        for pin, index in zip(pins, group_of):
            if owners[index] is None:
                unlabelled.append((metal, pin))
            else:
                ports[owners[index]].setdefault(metal, []).append(shape(pin))

    for name, shapes in ports.items():
        if not shapes:
            raise LefError(f"the port {name} of {cell.name} has no label on a pin shape in {gds_path}")
    if unlabelled:
        metal, pin = unlabelled[0]
        corner = pin.bounding_box()[0]
        raise LefError(f"the {metal} pin shape of {cell.name} at {where(corner)} in {gds_path} has no label")
    return ports


def obstruction_shapes(cell, rules):
    obstructions = {}
    for metal in METALS:
        drawn = polygons(cell, rules, f"{metal}.drawing")
        rest = gdstk.boolean(drawn, polygons(cell, rules, f"{metal}.pin"), "not")
        if rest:
            obstructions[metal] = [shape(polygon) for polygon in rest]
    return obstructions


def pin_lef(port, shapes):
    lines = [
        f"  PIN {port.name}",
        f"    DIRECTION {DIRECTIONS[port.direction]} ;",
        f"    USE {USES.get(port.name, 'SIGNAL')} ;",
    ]
    if port.name in ABUTMENT:
        lines.append("    SHAPE ABUTMENT ;")
    lines.append("    PORT")
    for metal in METALS:
        if metal in shapes:
            lines.append(f"      LAYER {metal} ;")
            lines += shape_lines(shapes[metal], "        ")
    lines += ["    END", f"  END {port.name}"]
    return lines


def site_lef(template):
    return "\n".join([
        f"SITE {template.site_name}",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {microns(template.site_width)} BY {microns(template.row_height)} ;",
        f"END {template.site_name}",
    ]) + "\n"


def cell_lef(gds_path, cell_spec, template):
    rules = kit_rules()
    cell = read_cell(gds_path, cell_spec.name)
    width, height = cell_size(cell, rules, template, gds_path)
    ports = port_shapes(cell, cell_spec, rules, gds_path)
    obstructions = obstruction_shapes(cell, rules)

    lines = [
        f"MACRO {cell_spec.name}",
        f"  CLASS {MACRO_CLASS.get(cell_spec.family, 'CORE')} ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell_spec.name} 0 0 ;",
        f"  SIZE {number(width)} BY {number(height)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {template.site_name} ;",
    ]
    for port in cell_spec.ports:
        lines += pin_lef(port, ports[port.name])
    if obstructions:
        lines.append("  OBS")
        for metal in METALS:
            if metal in obstructions:
                lines.append(f"    LAYER {metal} ;")
                lines += shape_lines(obstructions[metal], "      ")
        lines.append("  END")
    lines.append(f"END {cell_spec.name}")
    return "\n".join(lines) + "\n"


def library_lef(gds_paths_by_cell, template):
    unknown = sorted(set(gds_paths_by_cell) - set(CELLS))
    if unknown:
        raise LefError(f"not wevolt cells: {', '.join(unknown)}")
    if not gds_paths_by_cell:
        raise LefError("no cells given")

    header = "\n".join([
        "# generated by wevolt.lef from the cells' GDS files; do not edit",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        "UNITS",
        f"  DATABASE MICRONS {DATABASE_UNITS} ;",
        "END UNITS",
    ]) + "\n"
    macros = [cell_lef(gds_paths_by_cell[name], CELLS[name], template) for name in sorted(gds_paths_by_cell)]
    return "\n".join([header, site_lef(template), *macros, "END LIBRARY\n"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wevolt.lef", description="Write the LEF of wevolt cells from their GDS files.")
    parser.add_argument("--gds", type=Path, required=True, help="folder holding CELL.gds for each cell")
    parser.add_argument("--out", type=Path, required=True, help=f"folder to write {LIBRARY_FILE} into")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    args = parser.parse_args(argv)

    from wevolt.template import TEMPLATE

    try:
        text = library_lef({name: args.gds / f"{name}.gds" for name in args.cells}, TEMPLATE)
    except (LefError, RuleError) as error:
        sys.exit(f"wevolt.lef: {error}")
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / LIBRARY_FILE).write_text(text)


if __name__ == "__main__":
    main()
