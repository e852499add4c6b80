import argparse
import os
import re
import subprocess
import sys
import tempfile
from collections import Counter, defaultdict
from dataclasses import dataclass, replace
from pathlib import Path

import klayout.db as db

CELL = "sg13g2_LevelUp"
PORTS = ("i", "iovdd", "o", "vdd", "vss")
GROUND = "vss"
LAYOUT = "ihp-sg13g2/libs.ref/sg13g2_io/gds/sg13g2_io.gds"
SCHEMATIC = "ihp-sg13g2/libs.ref/sg13g2_io/cdl/sg13g2_io.cdl"
MAGICRC = "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"

# GDS layer numbers whose top-cell texts name nets, as the sign-off reads them
LABELLED = {1, 5, 8, 10, 30, 31, 40, 46, 50, 67, 126, 134}
METALS = {8, 10, 30, 50, 67, 126, 134}
PIN, TEXT = 2, 25
TIES = {"ptap1", "ntap1"}
MOS = re.compile(r"sg13_[lh]v_[np]mos")
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}

# Magic runs the sign-off's extraction settings. The script reports its own end, since Magic exits 0 after a Tcl error.
SCRIPT = """crashbackups stop
if {[catch {
drc off
gds read flat.gds
if {[cellname list exists flat] eq 0} { error {the cell was not read} }
load flat
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o flat.spice
} problem]} { puts "Error: $problem" } else { puts "\\nSCRIPT FINISHED" }
quit -noprompt
"""


class ReferenceCellError(Exception):
    pass


@dataclass(frozen=True)
class Transistor:
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: float
    length: float
    parameters: str = ""

    @property
    def ends(self):
        return tuple(sorted((self.drain, self.source)))

    def renamed(self, name):
        return replace(self, drain=name(self.drain), gate=name(self.gate), source=name(self.source), bulk=name(self.bulk))


class Joins:
    """Net names that stand for one net, each led to one representative."""

    def __init__(self):
        self.parent = {}

    def find(self, name):
        self.parent.setdefault(name, name)
        while self.parent[name] != name:
            self.parent[name] = self.parent[self.parent[name]]
            name = self.parent[name]
        return name

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def number(text):
    match = NUMBER.fullmatch(text.strip().lower())
    if not match:
        raise ReferenceCellError(f"cannot read the number {text!r}")
    return float(match[1]) * SCALE.get(match[2] or "", 1.0)


def microns(text):
    return round(number(text) * 1e6, 4)


def statements(text):
    """Lines with comments dropped and continuations joined, each split into words."""
    found = []
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+") and found:
            found[-1].extend(" ".join(words)[1:].split())
        else:
            found.append(words)
    return found


def parameters(words):
    return dict(word.lower().split("=", 1) for word in words if "=" in word)


def kit_path(relative):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ReferenceCellError("PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2")
    return Path(root) / relative


def read_schematic(path):
    """The MOS devices of the kit's CDL, with each tie's nets joined to the port that it ties."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise ReferenceCellError(f"cannot read the PDK's IO schematic {path}: {error.strerror}") from None

    lines, inside = [], False
    for words in statements(text):
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == CELL:
            inside, ports = True, words[2:]
        elif inside and head == ".ends":
            break
        elif inside:
            lines.append(words)
    if not inside:
        raise ReferenceCellError(f"{path} has no .SUBCKT {CELL}")
    if sorted(ports) != sorted(PORTS):
        raise ReferenceCellError(f"{path}: {CELL} has the ports {' '.join(ports)}, not {' '.join(PORTS)}")

    devices, ties = [], {}
    for words in lines:
        nodes = [word for word in words[1:] if "=" not in word and word != "/"]
        values = parameters(words)
        if words[0][0] in "Mm" and len(nodes) == 5:
            count = number(values.get("m", "1"))
            devices.append(Transistor(nodes[4], *nodes[:4], round(microns(values["w"]) * count, 4), microns(values["l"])))
        elif words[0][0] in "Xx" and nodes[-1] in TIES:
            inner, port = sorted(nodes[:2], key=lambda net: net in PORTS)
            ties[inner] = port
        else:
            raise ReferenceCellError(f"{path}: {CELL} holds {words[0]}, which this extraction does not compare")
    return [device.renamed(lambda net: ties.get(net, net)) for device in devices]


def flattened(path):
    """The cell flattened into a new layout, and {label0x: text} of its net labels.

    Each label gets a name of its own, since Magic would join like-named pieces across an open.
    The metals' pin and text shapes are on no mask and must bridge no gap, so only their texts are kept.
    """
    path = Path(path)
    if not path.is_file():
        raise ReferenceCellError(f"the PDK's IO layout {path} is missing")
    layout, options = db.Layout(), db.LoadLayoutOptions()
    options.warn_level = 0
    try:
        layout.read(str(path), options)
    except RuntimeError as error:
        raise ReferenceCellError(f"{path} is not a readable GDS: {str(error).splitlines()[0][:200]}") from None
    if not layout.has_cell(CELL) or layout.cell(CELL).bbox().empty():
        raise ReferenceCellError(f"{path} holds no cell {CELL} with shapes")
    cell = layout.cell(CELL)
    if ghosts := sorted(layout.cell(index).name for index in cell.called_cells() if layout.cell(index).is_ghost_cell()):
        raise ReferenceCellError(f"{path}: {CELL} places cells that the file does not hold: {', '.join(ghosts)}")

    flat = db.Layout()
    flat.dbu = layout.dbu
    top = flat.create_cell("flat")
    labels = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer < 0:
            continue
        target = top.shapes(flat.layer(info.layer, info.datatype))
        if not (info.layer in METALS and info.datatype in (PIN, TEXT)):
            region = db.Region(cell.begin_shapes_rec(index))
            region.remove_properties()
            target.insert(region)
        if info.layer in LABELLED:
            for text in db.Texts(cell.shapes(index)).each():
                key = f"label{len(labels)}x"
                labels[key] = text.string
                target.insert(db.Text(key, text.trans))
        else:
            target.insert(db.Texts(cell.begin_shapes_rec(index)))
    return flat, labels


def run_magic(folder, magicrc):
    (folder / "extract.tcl").write_text(SCRIPT)
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), "extract.tcl"]
    try:
        done = subprocess.run(command, cwd=folder, env=os.environ | {"OMP_NUM_THREADS": "1"}, stdin=subprocess.DEVNULL,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
    except FileNotFoundError:
        raise ReferenceCellError("Magic is not installed (no magic on PATH)") from None

    lines = [line.strip() for line in done.stdout.splitlines() if line.strip()]
    trouble = [line for line in lines if re.search(r"\berror\b|\bfatal\b", line, re.I)]
    if done.returncode or trouble or "SCRIPT FINISHED" not in lines:
        reason = (trouble or lines[-1:] or ["no output"])[0][:200]
        raise ReferenceCellError(f"Magic did not extract {CELL} (exit {done.returncode}): {reason}")
    if not (folder / "flat.ext").exists() or not (folder / "flat.spice").exists():
        raise ReferenceCellError(f"Magic wrote no extraction of {CELL}")
    return (folder / "flat.ext").read_text(errors="replace"), (folder / "flat.spice").read_text(errors="replace")


def read_extraction(ext, spice):
    """Magic's transistors and capacitors in farads, on its own node names."""
    transistors, capacitors = [], []
    for words in statements(spice):
        letter = words[0][0].upper()
        if letter == "X":
            nodes = [word for word in words[1:] if "=" not in word]
            values = parameters(words)
            if len(nodes) != 5 or "w" not in values or "l" not in values:
                raise ReferenceCellError(f"Magic wrote a device that is no four-terminal MOS: {' '.join(words)[:120]}")
            rest = " ".join(words[6:])
            transistors.append(Transistor(nodes[4], *nodes[:4], microns(values["w"]), microns(values["l"]), rest))
        elif letter == "C":
            capacitors.append((words[1], words[2], number(words[3])))
    found = len(re.findall(r"^device \S+ (?!Ignore|None)", ext, re.M))
    if found != len(transistors):
        raise ReferenceCellError(f"Magic found {found} devices but wrote {len(transistors)}, perhaps one with a missing terminal")
    return transistors, capacitors


def merged(transistors):
    """Parallel fingers as one device: {(model, gate, ends, bulk, length): the summed width}."""
    widths = defaultdict(float)
    for one in transistors:
        widths[one.model, one.gate, one.ends, one.bulk, one.length] += one.width
    return {key: round(width, 4) for key, width in widths.items()}


def sizes(transistors):
    return Counter((model, width, length) for (model, _, _, _, length), width in merged(transistors).items())


def compare_sizes(drawn, wanted):
    extra, missing = sizes(drawn) - sizes(wanted), sizes(wanted) - sizes(drawn)
    if extra or missing:
        def shown(found):
            return ", ".join(f"{model} W={width:g} L={length:g}" for model, width, length in sorted(found.elements())) or "none"
        raise ReferenceCellError(f"the extracted devices differ from the schematic's by model and size: only the layout has "
                                 f"{shown(extra)}, and only the schematic has {shown(missing)}")


def port_nets(labels, ext, joins):
    """{port: Magic's node}, each port on one net of its own, and the substrate and sub! joined to the ground."""
    nodes = set(re.findall(r'^(?:node|substrate) "([^"]+)"', ext, re.M))
    for first, second in re.findall(r'^equiv "([^"]+)" "([^"]+)"', ext, re.M):
        nodes |= {first, second}
        joins.join(first, second)
    found = defaultdict(set)
    for key, text in labels.items():
        if key in nodes:
            found[text.lower()].add(joins.find(key))
    ports = {}
    for port in PORTS:
        if not found[port]:
            raise ReferenceCellError(f"the port {port} has no label on a drawn shape of {CELL}")
        if len(found[port]) > 1:
            raise ReferenceCellError(f"the port {port} is open: its labels lie on {len(found[port])} nets")
        ports[port] = found[port].pop()
    if len(set(ports.values())) < len(ports):
        raise ReferenceCellError(f"ports of {CELL} are shorted in the layout")

    substrate = re.findall(r'^substrate "([^"]+)"', ext, re.M)
    for node in {joins.find(node) for node in substrate} | found["sub!"]:
        if node != ports[GROUND] and node in ports.values():
            raise ReferenceCellError(f"the substrate of {CELL} lies on a port other than {GROUND}")
        joins.join(node, ports[GROUND])
    return ports


def role_nets(transistors):
    """{Magic's node: the schematic's name} of the inner nets, found by what each one does in the circuit."""
    def only(found, role):
        found = set(found) - set(PORTS)
        if len(found) != 1:
            raise ReferenceCellError(f"{role} is not one net in the layout (found {', '.join(sorted(found)) or 'none'})")
        return found.pop()

    inverter = [one for one in transistors if one.model.startswith("sg13_lv_") and one.gate == "i"]
    if {one.model for one in inverter} != {"sg13_lv_nmos", "sg13_lv_pmos"}:
        raise ReferenceCellError("the layout has no LV inverter on i")
    net2 = only(set.intersection(*(set(one.ends) for one in inverter)), "net2, the output of the LV inverter on i,")
    net4 = only((one.gate for one in transistors if "o" in one.ends), "net4, the gate of the output pair,")
    net3 = only((one.gate for one in transistors if one.model == "sg13_hv_pmos" and net4 in one.ends and one.gate != net4),
                "net3, the gate of the HV PMOS that drives net4,")
    if len({net2, net3, net4}) < 3:
        raise ReferenceCellError("net2, net3 and net4 are not three nets in the layout")
    return {net2: "net2", net3: "net3", net4: "net4"}


def netlist(transistors, capacitors):
    devices = sorted(transistors, key=lambda one: (one.model, one.gate, one.ends, one.width, one.parameters))
    lines = [f"* {CELL}, extracted by Magic from the PDK's IO library", f".subckt {CELL} {' '.join(PORTS)}"]
    lines += [f"X{n} {one.drain} {one.gate} {one.source} {one.bulk} {one.model} {one.parameters} pre_layout=0"
              for n, one in enumerate(devices)]
    lines += [f"Cw{n} {first} {second} {farads:.6g}" for n, ((first, second), farads) in enumerate(sorted(capacitors.items()))]
    return "\n".join([*lines, f".ends {CELL}", ""])


def extract_levelup(folder: Path, layout: Path | None = None, schematic: Path | None = None) -> Path:
    """Write folder/sg13g2_LevelUp.spice, the kit's LevelUp extracted flat by Magic at the sign-off's settings."""
    target = Path(folder) / f"{CELL}.spice"
    target.unlink(missing_ok=True)
    wanted = read_schematic(schematic or kit_path(SCHEMATIC))
    magicrc = kit_path(MAGICRC)
    if not magicrc.is_file():
        raise ReferenceCellError(f"the PDK's Magic setup {magicrc} is missing")
    flat, labels = flattened(layout or kit_path(LAYOUT))

    with tempfile.TemporaryDirectory(prefix="levelup-") as scratch:
        scratch = Path(scratch)
        options = db.SaveLayoutOptions()
        options.format, options.write_context_info = "GDS2", False
        flat.write(str(scratch / "flat.gds"), options)
        ext, spice = run_magic(scratch, magicrc)
    transistors, found = read_extraction(ext, spice)
    if not all(MOS.fullmatch(one.model) for one in transistors):
        raise ReferenceCellError(f"Magic found devices that {CELL} does not hold: {sorted({one.model for one in transistors})}")

    joins = Joins()
    ports = port_nets(labels, ext, joins)
    names = {node: port for port, node in ports.items()}
    transistors = [one.renamed(lambda node: names.get(joins.find(node), joins.find(node))) for one in transistors]
    compare_sizes(transistors, wanted)
    names |= role_nets(transistors)
    transistors = [one.renamed(lambda node: names.get(node, node)) for one in transistors]

    nets = {node for one in transistors for node in (one.drain, one.gate, one.source, one.bulk)}
    nets |= {names.get(joins.find(node), joins.find(node)) for first, second, _ in found for node in (first, second)}
    if stray := sorted(nets - set(names.values())):
        raise ReferenceCellError(f"the layout has nets that the schematic does not name: {', '.join(stray)}")
    if merged(transistors) != merged(wanted):
        raise ReferenceCellError(f"the extracted devices of {CELL} are wired otherwise than in the schematic")
    capacitors = defaultdict(float)
    for first, second, farads in found:
        pair = tuple(sorted((names[joins.find(first)], names[joins.find(second)])))
        if pair[0] != pair[1] and farads > 0:
            capacitors[pair] += farads

    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(netlist(transistors, capacitors))
    return target


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wevolt.measure.reference",
                                     description=f"Extract the PDK's {CELL} with Magic at the sign-off's settings.")
    parser.add_argument("folder", type=Path, help=f"folder to write {CELL}.spice into")
    options = parser.parse_args(argv)
    try:
        path = extract_levelup(options.folder)
    except ReferenceCellError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
