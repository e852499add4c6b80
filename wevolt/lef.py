import argparse
import math
import re
import sys
from pathlib import Path

import klayout.db as db

from wevolt.extract import ExtractError, extract_layout
from wevolt.library import CELLS
from wevolt.rules import RuleError, kit_rules

METALS = ("Metal1", "Metal2", "Metal3")
DIRECTIONS = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}
USES = {"VDD": "POWER", "VDDH": "POWER", "VSS": "GROUND"}
ABUTMENT = ("VDD", "VSS")
ANTENNA_MODEL = "OXIDE1"
DATABASE_UNITS = 1000
LIBRARY_FILE = "wevolt.lef"


class LefError(Exception):
    pass


MACRO_CLASS = {"fill": "CORE SPACER", "tap": "CORE WELLTAP"}


def number(value):
    text = f"{value / DATABASE_UNITS:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def four_places(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


def microns(value):
    return number(round(value * DATABASE_UNITS))


def nanometres(value, dbu):
    return round(value * dbu * DATABASE_UNITS)


def shape(polygon, dbu):
    points = [(nanometres(point.x, dbu), nanometres(point.y, dbu)) for point in polygon.each_point_hull()]
    if polygon.is_box():
        xs, ys = sorted({x for x, _ in points}), sorted({y for _, y in points})
        return ("RECT", (xs[0], ys[0], xs[-1], ys[-1]))
    start = points.index(min(points))
    return ("POLYGON", sum(points[start:] + points[:start], ()))


def region_shapes(region, dbu):
    """LEF shapes of a region, each polygon cut into horizontal slabs as the kit's own LEF gives them."""
    return [shape(db.Polygon(piece), dbu) for polygon in region.merged().each()
            for piece in polygon.decompose_trapezoids()]


def shape_lines(shapes, indent):
    return [f"{indent}{kind} {' '.join(number(value) for value in values)} ;" for kind, values in sorted(set(shapes))]


def read_cell(gds_path, name):
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise LefError(f"cannot read the GDS file {gds_path}: {error}") from None
    cell = layout.cell(name)
    if cell is None:
        raise LefError(f"the GDS file {gds_path} has no cell {name}")
    return layout, cell


def region(cell, rules, name):
    layout = cell.layout()
    index = layout.find_layer(*rules.layer(name))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def labels(cell, rules, name):
    layout = cell.layout()
    index = layout.find_layer(*rules.layer(name))
    if index is None:
        return []
    found = []
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        if shapes.shape().is_text():
            text = shapes.shape().text.transformed(shapes.trans())
            found.append((text.string, db.Point(text.x, text.y)))
        shapes.next()
    return found


def cell_size(cell, rules, template, gds_path):
    dbu = cell.layout().dbu
    outlines = list(region(cell, rules, "prBoundary.boundary").each())
    if len(outlines) != 1:
        raise LefError(f"{cell.name} in {gds_path} has {len(outlines)} outlines on prBoundary.boundary, not one")
    outline = outlines[0]
    if not outline.is_box():
        raise LefError(f"the outline of {cell.name} in {gds_path} is not a rectangle")
    box = outline.bbox()
    left, bottom, right, top = (nanometres(value, dbu) for value in (box.left, box.bottom, box.right, box.top))
    if (left, bottom) != (0, 0):
        raise LefError(f"the outline of {cell.name} in {gds_path} starts at ({number(left)}, {number(bottom)}), "
                       f"not at the origin")

    site_width = round(template.site_width * DATABASE_UNITS)
    if top != round(template.row_height * DATABASE_UNITS):
        raise LefError(f"the outline of {cell.name} in {gds_path} is {number(top)} high, not the row height {microns(template.row_height)}")
    if right % site_width:
        raise LefError(f"the outline of {cell.name} in {gds_path} is {number(right)} wide, not a multiple of the site width {microns(template.site_width)}")
    return right, top


def _where(point, dbu):
    return f"({number(nanometres(point.x, dbu))}, {number(nanometres(point.y, dbu))})"


def check_labels(cell, spec, rules, gds_path):
    """Each port labelled once or more on its own pin shapes, and every pin shape labelled."""
    dbu = cell.layout().dbu
    labelled = set()
    unlabelled = []
    for metal in METALS:
        pins = region(cell, rules, f"{metal}.pin").merged()

        # pin without metal
        uncovered = pins - region(cell, rules, f"{metal}.drawing")
        if not uncovered.is_empty():
            corner = uncovered.bbox().p1
            raise LefError(f"the {metal} pin shape of {cell.name} at {_where(corner, dbu)} in {gds_path} is not on drawn {metal}")

        # name each pin shape by its labels
        groups = list(pins.each())
        owners = [None] * len(groups)
        for text, point in labels(cell, rules, f"{metal}.text"):
            if text not in spec.port_order:
                raise LefError(f"the label {text} on {metal} in {gds_path} is not a port of {cell.name}")
            found = [index for index, group in enumerate(groups) if group.inside(point)]
            if not found:
                raise LefError(f"the label {text} of {cell.name} at {_where(point, dbu)} in {gds_path} is not on a {metal} pin shape")
            for index in found:
                if owners[index] not in (None, text):
                    raise LefError(f"the {metal} pin shapes of {owners[index]} and {text} in {cell.name} touch in {gds_path}")
                owners[index] = text
            labelled.add(text)
        unlabelled += [(metal, group) for group, owner in zip(groups, owners) if owner is None]

    for name in spec.port_order:
        if name not in labelled:
            raise LefError(f"the port {name} of {cell.name} has no label on a pin shape in {gds_path}")
    if unlabelled:
        metal, group = unlabelled[0]
        raise LefError(f"the {metal} pin shape of {cell.name} at {_where(group.bbox().p1, dbu)} in {gds_path} has no label")


def port_shapes(cell, spec, rules, gds_path):
    """Every shape on Metal1 to Metal3 of each port's net, joined through vias as a router sees them."""
    check_labels(cell, spec, rules, gds_path)
    try:
        extraction = extract_layout(cell.layout(), cell.name, rules, devices=False)
    except ExtractError as error:
        raise LefError(f"{gds_path}: {error}") from None
    pieces = {}
    for name in extraction.labelled():
        joined = [port for port in name.split(",") if port in spec.port_order]
        if len(joined) > 1:
            raise LefError(f"the ports {' and '.join(joined)} of {cell.name} are one net in {gds_path}")
        for port in joined:
            pieces[port] = pieces.get(port, 0) + 1
    for port, count in pieces.items():
        if count > 1:
            raise LefError(f"the port {port} of {cell.name} is labelled on {count} pieces of metal that the "
                           f"cell does not join in {gds_path}")

    ports = {}
    for name in spec.port_order:
        net = extraction.net(name)
        ports[name] = {metal: extraction.shapes(net, metal.lower()) for metal in METALS}
    return ports


def antenna_areas(cell, spec, rules, gds_path):
    """The gate area and the source and drain area that each signal pin's net reaches, in um2, from the
    extraction of the cell's own layout."""
    if not spec.signals:
        return {}
    try:
        extraction = extract_layout(cell.layout(), cell.name, rules)
        nets = {port.name: extraction.net(port.name) for port in spec.signals}
    except ExtractError as error:
        raise LefError(f"{gds_path}: {error}") from None

    areas = {}
    for port in spec.signals:
        gate = extraction.gate_area(nets[port.name])
        diffusion = extraction.diffusion_area(nets[port.name])
        if port.direction == "input" and not gate:
            raise LefError(f"the input {port.name} of {cell.name} reaches no transistor gate in {gds_path}")
        if port.direction == "output" and not diffusion:
            raise LefError(f"the output {port.name} of {cell.name} reaches no source or drain diffusion in {gds_path}")
        areas[port.name] = (gate, diffusion)
    return areas


def antenna_lines(areas, layers):
    gate, diffusion = areas
    lines = []
    if gate:
        lines.append(f"    ANTENNAMODEL {ANTENNA_MODEL} ;")
        lines += [f"      ANTENNAGATEAREA {four_places(gate)} LAYER {metal} ;" for metal in layers]
    if diffusion:
        lines += [f"    ANTENNADIFFAREA {four_places(diffusion)} LAYER {metal} ;" for metal in layers]
    return lines


def _blocks(text, keyword, owner):
    found = {}
    for name, body in re.findall(rf"^\s*{keyword} (\S+)\n(.*?)^\s*END \1\n", text, re.M | re.S):
        if name in found:
            raise LefError(f"{owner} holds {keyword} {name} twice")
        found[name] = body
    return found


def _pin_areas(head, keyword, cell, pin):
    given = {}
    for value, layer in re.findall(rf"^\s*{keyword} (\S+) LAYER (\S+) ;", head, re.M):
        try:
            area = float(value)
        except ValueError:
            area = math.nan
        if not (math.isfinite(area) and area > 0):
            raise LefError(f"{keyword} {value} of {cell} {pin} in the LEF is not a positive number")
        given[layer] = area
    return given


def check_antenna_data(text, cells):
    """Refuse a library LEF in which a signal input of one of the cells lacks the antenna model or its gate
    area on a layer of its PORT, or an output lacks its diffusion area on such a layer."""
    macros = _blocks(text, "MACRO", "the LEF")
    for cell in cells.values():
        if cell.name not in macros:
            raise LefError(f"the LEF holds no MACRO {cell.name}")
        pins = _blocks(macros[cell.name], "PIN", f"MACRO {cell.name}")
        for port in cell.signals:
            if port.name not in pins:
                raise LefError(f"MACRO {cell.name} of the LEF holds no PIN {port.name}")
            head, _, shapes = pins[port.name].partition("PORT")
            layers = re.findall(r"^\s*LAYER (\S+) ;", shapes, re.M)
            if not layers:
                raise LefError(f"PIN {port.name} of {cell.name} in the LEF has no PORT layer")

            # one model, named before its gate areas
            models = re.findall(r"^\s*ANTENNAMODEL (\S+) ;", head, re.M)
            if any(model != ANTENNA_MODEL for model in models) or len(models) > 1:
                raise LefError(f"PIN {port.name} of {cell.name} in the LEF names the antenna models "
                               f"{' '.join(models)}, not {ANTENNA_MODEL} alone")
            if port.direction == "input" and not models:
                raise LefError(f"the input {port.name} of {cell.name} in the LEF has no ANTENNAMODEL {ANTENNA_MODEL}")
            gates = _pin_areas(head, "ANTENNAGATEAREA", cell.name, port.name)
            if gates and (not models or head.index("ANTENNAGATEAREA") < head.index("ANTENNAMODEL")):
                raise LefError(f"the gate areas of {cell.name} {port.name} in the LEF come before any ANTENNAMODEL")
            diffusions = _pin_areas(head, "ANTENNADIFFAREA", cell.name, port.name)

            # each layer of the port
            wanted, given = {"input": ("ANTENNAGATEAREA", gates), "output": ("ANTENNADIFFAREA", diffusions)}[port.direction]
            for layer in dict.fromkeys(layers):
                if layer not in given:
                    raise LefError(f"the {port.direction} {port.name} of {cell.name} in the LEF has no {wanted} "
                                   f"on {layer}, a layer of its PORT")


def obstruction_shapes(cell, rules, ports):
    dbu = cell.layout().dbu
    obstructions = {}
    for metal in METALS:
        pinned = db.Region()
        for shapes in ports.values():
            pinned += shapes[metal]
        rest = (region(cell, rules, f"{metal}.drawing") - pinned).merged()
        if not rest.is_empty():
            obstructions[metal] = region_shapes(rest, dbu)
    return obstructions


def pin_lef(port, shapes, dbu, antenna=None):
    lines = [
        f"  PIN {port.name}",
        f"    DIRECTION {DIRECTIONS[port.direction]} ;",
        f"    USE {USES.get(port.name, 'SIGNAL')} ;",
    ]
    if antenna:
        lines += antenna_lines(antenna, [metal for metal in METALS if not shapes[metal].is_empty()])
    if port.name in ABUTMENT:
        lines.append("    SHAPE ABUTMENT ;")
    lines.append("    PORT")
    for metal in METALS:
        if not shapes[metal].is_empty():
            lines.append(f"      LAYER {metal} ;")
            lines += shape_lines(region_shapes(shapes[metal], dbu), "        ")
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
    layout, cell = read_cell(gds_path, cell_spec.name)
    width, height = cell_size(cell, rules, template, gds_path)
    ports = port_shapes(cell, cell_spec, rules, gds_path)
    obstructions = obstruction_shapes(cell, rules, ports)
    antennas = antenna_areas(cell, cell_spec, rules, gds_path)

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
        lines += pin_lef(port, ports[port.name], cell.layout().dbu, antennas.get(port.name))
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
    parser.add_argument("cells", nargs="*", metavar="CELL", help="cells to write (default: every cell of the library)")
    args = parser.parse_args(argv)
    args.cells = args.cells or list(CELLS)

    from wevolt.template import TEMPLATE

    try:
        text = library_lef({name: args.gds / f"{name}.gds" for name in args.cells}, TEMPLATE)
        check_antenna_data(text, {name: CELLS[name] for name in args.cells})
    except (LefError, RuleError) as error:
        sys.exit(f"wevolt.lef: {error}")
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / LIBRARY_FILE).write_text(text)


if __name__ == "__main__":
    main()
