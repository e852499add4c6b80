import math
import re
from pathlib import Path

import klayout.db as db

from ..devices import MODELS
from ..extract import identify, read_layout

STORAGE = ("X", "XB")
DIFFUSION = ("nsd_fet", "psd_fet")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?(meg|mil|[tgkmunpfa])?", re.IGNORECASE)
PARAMETER = re.compile(r"[a-z_][a-z0-9_]*=(.+)", re.IGNORECASE)
CONTROL = re.compile(r"[\x00-\x08\x0b-\x1f\x7f]")


class SpacingError(Exception):
    pass


def _segment_distance(first, second):
    def point_to_segment(px, py, ax, ay, bx, by):
        dx, dy = bx - ax, by - ay
        length = dx * dx + dy * dy
        t = 0.0 if length == 0 else max(0.0, min(1.0, ((px - ax) * dx + (py - ay) * dy) / length))
        return math.hypot(px - ax - t * dx, py - ay - t * dy)

    a = (first.p1.x, first.p1.y, first.p2.x, first.p2.y)
    b = (second.p1.x, second.p1.y, second.p2.x, second.p2.y)
    return min(point_to_segment(a[0], a[1], *b), point_to_segment(a[2], a[3], *b),
               point_to_segment(b[0], b[1], *a), point_to_segment(b[2], b[3], *a))


def least_distance(first, second, dbu):
    """Least distance in um between two regions; zero where they touch or overlap."""
    if first.is_empty() or second.is_empty():
        raise SpacingError("least distance asked of an empty region")
    if not first.interacting(second).is_empty():
        return 0.0
    reach = (first.bbox() + second.bbox()).enlarged(1, 1)
    limit = reach.width() + reach.height()
    pairs = first.separation_check(second, limit, False, db.Metrics.Euclidian, None, None, None, False)
    found = [_segment_distance(pair.first, pair.second) for pair in pairs.each()]
    if not found:
        raise SpacingError("the separation check found no edge pair between two disjoint regions")
    return round(min(found) * dbu, 6)


def node_diffusion(extraction, net, name):
    """The source and drain Activ that the layout joins to one net."""
    region = db.Region()
    for layer in DIFFUSION:
        region += extraction.shapes(net, layer)
    if region.is_empty():
        raise SpacingError(f"{extraction.name}: net {name} reaches no transistor source or drain")
    return region.merged()


def stray_diffusion(extraction):
    """Refuse contacted Activ that is neither a transistor's source or drain nor a tap.

    The kit's connections join no other Activ to a net, so a junction drawn onto a storage node that way
    would be left out of the node's diffusion and of the figure.
    """
    layers = extraction.layers
    known = layers["nsd_fet"] + layers["psd_fet"] + layers["ntap"] + layers["ptap"] + layers["gatpoly"]
    stray = (layers["activ"] - known).interacting(layers["cont"])
    if not stray.is_empty():
        box = stray.bbox().to_dtype(extraction.dbu)
        raise SpacingError(f"{extraction.name}: contacted Activ within ({box.left:g}, {box.bottom:g}; "
                           f"{box.right:g}, {box.top:g}) is neither a transistor's source or drain nor a tap, "
                           f"so the bench cannot tell which node it joins")


def node_spacing(gds_path, cell, schematic_path, storage=STORAGE, rules=None):
    """Least distance in um between the source and drain Activ of the two storage nodes.

    The nodes are the layout's own nets, paired with the schematic's names by comparing how each
    joins the devices, so no probe point or label on the nodes is needed.
    """
    extraction = read_layout(gds_path, cell, rules)
    stray_diffusion(extraction)
    nets = identify(extraction, schematic_path)
    regions = []
    for name in storage:
        if name not in nets:
            raise SpacingError(f"{schematic_path}: {cell} has no net {name}")
        regions.append(node_diffusion(extraction, nets[name], name))
    return least_distance(*regions, extraction.dbu)


def _statements(path):
    """The netlist's lines with comments dropped and continuations joined, each with its first line number."""
    path = Path(path)
    if not path.is_file():
        raise SpacingError(f"{path}: no such netlist")
    try:
        data = path.read_bytes()
    except OSError as error:
        raise SpacingError(f"{path}: cannot read the netlist: {error.strerror}") from None
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        raise SpacingError(f"{path}: the netlist is not text (byte {error.start} is not UTF-8)") from None

    statements = []
    for number, line in enumerate(text.split("\n"), 1):
        line = line.removesuffix("\r")
        if CONTROL.search(line):
            raise SpacingError(f"{path}:{number}: control characters in the line; the netlist is not text")
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            if not statements:
                raise SpacingError(f"{path}:{number}: continuation with nothing before it")
            statements[-1][1].extend(line.strip()[1:].split())
            continue
        statements.append((number, words))
    return statements


def _parameters(words, where):
    for word in words:
        match = PARAMETER.fullmatch(word)
        if not match or not NUMBER.fullmatch(match.group(1)):
            raise SpacingError(f"{where}: cannot read the parameter {word!r}")


def _transistor(words, where):
    nodes = []
    for word in words[1:]:
        if "=" in word:
            break
        nodes.append(word)
    if len(nodes) != 5 or nodes[4].lower() not in MODELS:
        raise SpacingError(f"{where}: {words[0]} is not a four-terminal MOS of the kit "
                           f"(drain, gate, source, bulk, one of {', '.join(MODELS)})")
    _parameters(words[6:], where)
    drain, _, source, _, _ = nodes
    return drain, source


def _parasitic(words, where):
    if len(words) < 4 or any("=" in word for word in words[1:3]) or not NUMBER.fullmatch(words[3]):
        raise SpacingError(f"{where}: {words[0]} is not a resistor or capacitor with two nets and a value")
    _parameters(words[4:], where)


def storage_terminals(path, cell, storage=STORAGE):
    """Transistor source and drain terminals on each storage node in the cell's subcircuit of a flat netlist.

    Every line must read as a comment, a subcircuit bound, a MOS of the kit, or a parasitic resistor or
    capacitor. Names compare without case, as SPICE reads them; Magic writes inner nets in lower case.
    """
    circuits = {}
    current = None
    for number, words in _statements(path):
        where = f"{path}:{number}"
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise SpacingError(f"{where}: .subckt inside .subckt {current}, which has no .ends")
            if len(words) < 2:
                raise SpacingError(f"{where}: .subckt without a name")
            current = words[1]
            if current.lower() in circuits:
                raise SpacingError(f"{where}: a second .subckt {current}")
            circuits[current.lower()] = {}
        elif head == ".ends":
            if current is None:
                raise SpacingError(f"{where}: .ends outside a subcircuit")
            if len(words) > 2 or (len(words) == 2 and words[1].lower() != current.lower()):
                raise SpacingError(f"{where}: {' '.join(words)} does not close .subckt {current}")
            current = None
        elif head == ".end":
            if current is not None or len(words) > 1:
                raise SpacingError(f"{where}: cannot read {' '.join(words)!r} here")
        elif current is None:
            raise SpacingError(f"{where}: cannot read {words[0]!r} outside a subcircuit")
        elif head[0] in "xm":
            for terminal in _transistor(words, where):
                count = circuits[current.lower()]
                count[terminal.upper()] = count.get(terminal.upper(), 0) + 1
        elif head[0] in "rc":
            _parasitic(words, where)
        else:
            raise SpacingError(f"{where}: cannot read {words[0]!r}; the bench reads transistors of the kit and "
                               f"parasitic resistors and capacitors only")
    if current is not None:
        raise SpacingError(f"{path}: .subckt {current} has no .ends; the netlist is cut short")

    if cell.lower() not in circuits:
        raise SpacingError(f"{path}: no subcircuit {cell}")
    count = circuits[cell.lower()]
    for net in storage:
        if not count.get(net.upper()):
            raise SpacingError(f"{path}: the extracted {cell} has no transistor source or drain on net {net}")
    return {net: count[net.upper()] for net in storage}
