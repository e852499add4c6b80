import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ..library import CELLS
from .search import SearchError

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?=\s|$)")
FAILURE = re.compile(r"(?i)^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|no such vector|"
                     r"undefined parameter|unable to open|could not find|cannot open|too (few|many) parameters|"
                     r"is not a valid|failed!|=\s*failed\s*$|no convergence")
MODELS = "ihp-sg13g2/libs.tech/ngspice"


class SimulationError(Exception):
    pass


BENCH_NODES = ("in", "out", "low", "high", "vss")
SUPPLY_NODES = {"vdd": "low", "vddh": "high"}


@dataclass(frozen=True)
class Part:
    """A cell as the benches see it, with its ports on the bench nodes in, out, low, high and vss, and any
    further port tied to one of them. Each supply is a bench source, so an input may swing to VDDH on a cell
    that has no VDDH port. An isolating cell names the port that isolates it, tied asserted but where a bench
    drives it."""

    cell: str
    pins: dict
    storage: tuple = ()
    struck: tuple = ()
    output_supply: str = "vddh"
    input_supply: str = "vdd"
    tied: dict = field(default_factory=dict)
    isolation: str = ""

    def __post_init__(self):
        for supply in (self.output_supply, self.input_supply):
            if supply not in SUPPLY_NODES:
                raise SimulationError(f"{self.cell}: a supply is vdd or vddh, not {supply!r}")
        for port, node in self.tied.items():
            if node not in BENCH_NODES:
                raise SimulationError(f"{self.cell} ties {port} to {node!r}, which is no bench node")
        if self.isolation and self.isolation not in self.tied:
            raise SimulationError(f"{self.cell} isolates with {self.isolation}, which is not a tied port")

    @property
    def supply_node(self):
        """The bench node of the output's own supply."""
        return SUPPLY_NODES[self.output_supply]

    @property
    def input_node(self):
        """The bench node of the input's own supply."""
        return SUPPLY_NODES[self.input_supply]

    @property
    def nodes(self):
        """Y, then every storing and struck node, each once."""
        return tuple(dict.fromkeys(("out", *self.storage, *self.struck)))


# the kit's reference cells
KIT_PARTS = {
    "sg13g2_LevelUp": Part("sg13g2_LevelUp", {"in": "i", "out": "o", "low": "vdd", "high": "iovdd", "vss": "vss"},
                           ("net4", "net3"), ("net4", "net3", "out", "net2")),
    "sg13g2_buf_1": Part("sg13g2_buf_1", {"in": "A", "out": "X", "low": "VDD", "vss": "VSS"}, output_supply="vdd"),
}

# latch and struck nodes
LATCHES = {
    "wevolt_upshift_1": (("x", "xb"), ("x", "xb", "out", "a_n", "a_b")),
    "wevolt_upshift_2": (("x", "xb"), ("x", "xb", "out", "a_n", "a_b")),
}
BENCHED = ("wevolt_upshift_1", "wevolt_upshift_2", "wevolt_downshift_1", "wevolt_clamp_1")
SUPPLY_PORTS = {"VDD": "low", "VDDH": "high", "VSS": "vss"}


def library_part(cell):
    """The bench's view of a library cell, from its record: its data input and output, its supplies on the
    bench's supply nodes, and its enable pin tied asserted."""
    record = CELLS[cell]
    data = [pin for pin in record.inputs if pin != record.enable]
    if len(data) != 1 or len(record.outputs) != 1:
        raise SimulationError(f"{cell} has the inputs {' '.join(data) or 'none'} and the outputs "
                              f"{' '.join(record.outputs) or 'none'}, but a bench drives one input and reads one output")
    pins = {"in": data[0], "out": record.outputs[0]}
    pins |= {SUPPLY_PORTS[supply]: supply for supply in record.supplies}
    by_name = {port.name: port.supply.lower() for port in record.ports}
    storage, struck = LATCHES.get(cell, ((), ()))
    tied = {record.enable: "high"} if record.enable else {}
    return Part(cell, pins, storage, struck, by_name[record.outputs[0]], by_name[data[0]], tied, record.enable)


PARTS = {**{cell: library_part(cell) for cell in BENCHED}, **KIT_PARTS}


def part(cell):
    if cell not in PARTS:
        raise SimulationError(f"no bench knows the ports of {cell}; known cells are {', '.join(PARTS)}")
    return PARTS[cell]


def figure_name(cell):
    return cell.removeprefix("wevolt_").replace("sg13g2_", "kit_").lower()


def subcircuit_ports(netlist, cell):
    """The ports of .subckt CELL in a netlist file, continuation lines joined."""
    path = Path(netlist)
    if not path.is_file():
        raise SimulationError(f"the netlist {path} does not exist")
    text = re.sub(r"\n\+", " ", path.read_text(errors="replace"))
    found = [line.split()[2:] for line in text.splitlines()
             if re.match(rf"(?i)\s*\.subckt\s+{re.escape(cell)}(\s|$)", line)]
    if len(found) != 1:
        raise SimulationError(f"{path} holds {len(found)} definitions of .subckt {cell}, not one")
    ports = [word for word in found[0] if "=" not in word]
    if not ports:
        raise SimulationError(f"{path}: .subckt {cell} has no ports")
    return ports


def wrapper(netlist, cell, driven=()):
    """A .subckt dut in out low high vss that places the cell, so that one bench serves every cell. Each driven
    port is a tied port that the deck drives instead, from a further dut port named as the port in lower case."""
    known = part(cell)
    ports = subcircuit_ports(netlist, cell)
    if untied := [port for port in driven if port not in known.tied]:
        raise SimulationError(f"{cell} has no tied port {' '.join(untied)} for the bench to drive")
    by_port = {port.lower(): node for node, port in known.pins.items()}
    by_port |= {port.lower(): node for port, node in known.tied.items()}
    by_port |= {port.lower(): port.lower() for port in driven}
    placed = [*known.pins.values(), *known.tied]
    if missing := [port for port in placed if port.lower() not in [one.lower() for one in ports]]:
        raise SimulationError(f"{netlist}: {cell} has no port {' '.join(missing)}, which the benches place; "
                              f"its ports are {' '.join(ports)}")
    if unknown := [port for port in ports if port.lower() not in by_port]:
        raise SimulationError(f"{netlist}: {' '.join(unknown)} of {cell} is neither on a bench node nor tied to one")
    nodes = " ".join(by_port[port.lower()] for port in ports)
    outer = " ".join([*BENCH_NODES, *(port.lower() for port in driven)])
    return f".subckt dut {outer}\nxcell {nodes} {cell}\n.ends dut\n"


def probe(cell, node):
    """The name of a node of the cell in a deck that places it as xdut."""
    return node if node in ("in", "out", "low", "high") else f"xdut.xcell.{node}"


def kit_header(folder, process, temp, vdd, params, seed=None):
    """A model header like the sign-off's, for runs outside it. A seed draws one mismatch sample."""
    root = Path(os.environ.get("PDK_ROOT", "")) / MODELS / "models"
    if not root.is_dir():
        raise SimulationError(f"no ngspice models under {root}; set PDK_ROOT")
    end = "_mismatch" if seed else ""
    lines = [f".lib {root}/cornerMOSlv.lib mos_{process}{end}", f".lib {root}/cornerMOShv.lib mos_{process}{end}",
             f".option seed={seed or 1}", f".temp {temp}", f".param vdd={vdd}"]
    lines += [f".param {name}={value}" for name, value in params.items()]
    path = Path(folder) / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def _environment(folder, own_init=False):
    """The environment of one ngspice run. Under the sign-off its own init folder is kept; own_init writes
    this run's init in any case, so that a user's init cannot add threads or other models."""
    environment = dict(os.environ, OPENBLAS_NUM_THREADS="1", OMP_NUM_THREADS="1")
    if own_init or "SPICE_USERINIT_DIR" not in environment:
        osdi = sorted((Path(environment.get("PDK_ROOT", "")) / MODELS / "osdi").glob("*.osdi"))
        if not osdi:
            raise SimulationError("no OSDI models under PDK_ROOT, so ngspice can't load the kit's transistors")
        lines = ["set num_threads=1", "set ng_nomodcheck", *(f"osdi {path}" for path in osdi)]
        (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")
        environment["SPICE_USERINIT_DIR"] = str(folder)
    return environment


def read_values(text, wanted, log, optional=()):
    """The named figures that ngspice printed, each once. Any error line fails, but for a measure
    named in optional, which may find nothing and is then None."""
    for line in text.splitlines():
        if FAILURE.search(line) and not any(re.search(rf"(?i)\bmeasure\s+{name}\b|\bmeas\s+\w+\s+{name}\b", line)
                                            for name in optional):
            raise SimulationError(f"ngspice: {line.strip()[:160]}; see {log}")
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match and match[1].lower() in [*wanted, *optional]:
            name = match[1].lower()
            if name in found:
                raise SimulationError(f"ngspice printed {name} twice; see {log}")
            found[name] = float(match[2])
    if missing := [name for name in wanted if name not in found]:
        raise SimulationError(f"ngspice printed no {', '.join(missing)}; see {log}")
    return found | {name: None for name in optional if name not in found}


@dataclass
class Setup:
    """The model header, the netlists of the cells, and a folder of this worker's own for the decks."""

    header: Path
    netlists: tuple
    folder: Path
    runs: list = field(default_factory=list)

    def holder(self, cell):
        holding = [path for path in self.netlists if _defines(path, cell)]
        if len(holding) != 1:
            raise SimulationError(f"{len(holding)} of the netlists {', '.join(map(str, self.netlists))} define {cell}, not one")
        return holding[0]

    def run(self, name, cell, body, wanted, optional=(), driven=()):
        for path in (self.header, *self.netlists):
            if not Path(path).is_file():
                raise SimulationError(f"{path} does not exist")
        folder = Path(self.folder)
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / f"{name}.sp"
        includes = "".join(f".include \"{Path(path).resolve()}\"\n" for path in (self.header, *self.netlists))
        deck.write_text(f"* {name}\n{includes}{wrapper(self.holder(cell), cell, driven)}{body}\n.end\n")
        log = deck.with_suffix(".log")
        with open(log, "w") as output:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=_environment(folder),
                                  stdout=output, stderr=subprocess.STDOUT)
        text = log.read_text(errors="replace")
        if done.returncode:
            raise SimulationError(f"ngspice ended with exit code {done.returncode}; see {log}")
        values = read_values(text, [one.lower() for one in wanted], log, [one.lower() for one in optional])
        self.runs.append((name, values))
        return values


def _defines(path, cell):
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"the netlist {path} does not exist")
    return bool(re.search(rf"(?im)^\s*\.subckt\s+{re.escape(cell)}(\s|$)", path.read_text(errors="replace")))


def bench(path):
    """The fixture of a bench file, without its title line."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"the bench {path} does not exist")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise SimulationError(f"{path} has no title line")
    return "\n".join(lines[1:]) + "\n"


def command_line(program, description, argv, extra=None):
    """The options that every bench command takes from the sign-off's environment."""
    import argparse

    parser = argparse.ArgumentParser(prog=program, description=description)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="model header of the corner")
    parser.add_argument("--netlist", action="append", default=[], help="netlist of cells; may repeat")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"), help="this run's own folder")
    parser.add_argument("--bench", required=True, help="the bench's SPICE fixture")
    if extra:
        extra(parser)
    parser.add_argument("cells", nargs="+", metavar="CELL")
    options = parser.parse_args(argv)
    if not options.header or not options.folder or not options.netlist:
        parser.error("a header, a folder and at least one netlist are needed")
    setup = Setup(Path(options.header), tuple(Path(path) for path in options.netlist), Path(options.folder))
    return setup, options


def each_cell(setup, options, report):
    """Call report(setup, fixture, cell) for each cell. A failed simulation or search prints an error and gives 1."""
    try:
        fixture = bench(options.bench)
        for cell in options.cells:
            report(setup, fixture, cell)
    except (SimulationError, SearchError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0
