import argparse
import math
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from wevolt.library import CELLS
from wevolt.measure import margin, qcrit, sequence, toggle, write
from wevolt.measure.ngspice import Setup, SimulationError, bench, kit_header

CORNERS = {"tt": ("tt", 25, 1.2, 3.3), "ss": ("ss", 125, 1.08, 3.0), "sf": ("sf", 125, 1.08, 3.6)}
SAMPLES = 30
GRID = 0.005
FINGER = {"lv_nmos": 1.435, "lv_pmos": 1.35, "hv_pmos": 0.97}


def fingers(width, model):
    """The fewest fingers that the model's band holds, into which width splits on the grid."""
    count = math.ceil(round(width / FINGER[model], 6))
    if abs(width / count / GRID - round(width / count / GRID)) > 1e-6:
        raise ValueError(f"{width} um does not split into {count} fingers on the {GRID} um grid")
    return count


def inverters(n0=1.0, p0=2.0, n6=0.5, p6=1.0):
    return [f"n0 a_n A VSS VSS sg13_lv_nmos w={n0}u l=0.13u ng={fingers(n0, 'lv_nmos')}",
            f"p0 a_n A VDD VDD sg13_lv_pmos w={p0}u l=0.13u ng={fingers(p0, 'lv_pmos')}",
            f"n6 a_b a_n VSS VSS sg13_lv_nmos w={n6}u l=0.13u ng={fingers(n6, 'lv_nmos')}",
            f"p6 a_b a_n VDD VDD sg13_lv_pmos w={p6}u l=0.13u ng={fingers(p6, 'lv_pmos')}"]


# Every variant carries the inverter from A_N to A_B, driving nothing where the keepers sit on VSS, so that
# each has every node that the benches probe.
INVERTER = inverters()


def latch(pull_down, fingers_down, load_x, load_xb, output_nmos, output_fingers, keeper=None, sources=("VSS", "VSS"),
          output_pmos=1.94, inverter=INVERTER):
    lines = inverter + [
        f"n1 xb a_n VSS VSS sg13_hv_nmos w={pull_down}u l=0.45u ng={fingers_down}",
        f"n2 x A VSS VSS sg13_hv_nmos w={pull_down}u l=0.45u ng={fingers_down}",
        f"p1 x xb VDDH VDDH sg13_hv_pmos w={load_x}u l=0.40u ng={fingers(load_x, 'hv_pmos')}",
        f"p2 xb x VDDH VDDH sg13_hv_pmos w={load_xb}u l=0.40u ng={fingers(load_xb, 'hv_pmos')}",
        f"n3 Y x VSS VSS sg13_hv_nmos w={output_nmos}u l=0.45u ng={output_fingers}",
        f"p3 Y x VDDH VDDH sg13_hv_pmos w={output_pmos}u l=0.40u ng={fingers(output_pmos, 'hv_pmos')}",
    ]
    if keeper:
        width, length = keeper
        lines += [f"n4 x xb {sources[0]} VSS sg13_hv_nmos w={width}u l={length}u ng=1",
                  f"n5 xb x {sources[1]} VSS sg13_hv_nmos w={width}u l={length}u ng=1"]
    return lines


# the first cell, the remedies of the first landing's review, the keeper latch on VSS with its neighbours,
# and the chosen cell with its neighbours
VARIANTS = {
    "first cell": latch(2.85, 3, 0.45, 0.45, 1.0, 1),
    "latch 1.6 times": latch(4.56, 5, 0.72, 0.72, 1.0, 1),
    "latch 1.6 times, keepers 0.3/1.5 on VSS": latch(4.56, 5, 0.72, 0.72, 1.0, 1, (0.3, 1.5)),
    "keepers on VSS": latch(5.5, 5, 0.8, 0.72, 1.5, 2, (0.3, 1.5)),
    "keepers on VSS, 0.3/1.0": latch(5.5, 5, 0.8, 0.72, 1.5, 2, (0.3, 1.0)),
    "keepers on VSS, MP1 0.9 um": latch(5.5, 5, 0.9, 0.72, 1.5, 2, (0.3, 1.5)),
    "keepers on A_N and A_B, MN3 1.5 um in two fingers": latch(5.5, 5, 0.8, 0.72, 1.5, 2, (0.3, 1.5), ("a_n", "a_b")),
    "chosen, keepers on A_N and A_B": latch(5.5, 5, 0.8, 0.72, 1.1, 1, (0.3, 1.5), ("a_n", "a_b")),
    "keepers on A_N and A_B, pull-downs 4.4 um": latch(4.4, 4, 0.8, 0.72, 1.1, 1, (0.3, 1.5), ("a_n", "a_b")),
    "keepers on A_N and A": latch(5.5, 5, 0.8, 0.72, 1.1, 1, (0.3, 1.5), ("a_n", "A")),
}


def doubled(pull_down, fingers_down, load_x, load_xb, keeper, inverter=INVERTER):
    """A latch with keepers of length 1.5 um on A_N and A_B, driving twice the first cell's output stage."""
    return latch(pull_down, fingers_down, load_x, load_xb, 2.2, 2, (keeper, 1.5), ("a_n", "a_b"), 3.88, inverter)


# the first cell's latch, its loads alone, the chosen latch 1.4 times with its neighbours, and 1.8 times
SECOND_DRIVE = {
    "first cell's latch": doubled(5.5, 5, 0.8, 0.72, 0.3),
    "loads 1.2 times": doubled(5.5, 5, 0.97, 0.87, 0.36),
    "loads 1.5 times": doubled(5.5, 5, 1.2, 1.08, 0.3),
    "chosen, latch 1.4 times": doubled(7.7, 7, 1.12, 1.0, 0.42),
    "latch 1.4 times, keepers 0.3 um": doubled(7.7, 7, 1.12, 1.0, 0.3),
    "latch 1.4 times, loads 2 times": doubled(7.7, 7, 1.6, 1.44, 0.42),
    "latch 1.4 times, inverters 1.5 times": doubled(7.7, 7, 1.12, 1.0, 0.42, inverters(1.5, 3.0, 0.75, 1.5)),
    "latch 1.8 times": doubled(9.9, 9, 1.44, 1.3, 0.54),
}

STUDIES = {"wevolt_upshift_1": VARIANTS, "wevolt_upshift_2": SECOND_DRIVE}
OUT = {"wevolt_upshift_1": "build/variants", "wevolt_upshift_2": "build/variants_2"}

# The second drive's toggle rate is also taken into 20 fF, the load that twice the drive is meant for.
HEAVY_LOAD = {"wevolt_upshift_2": 20}


def wiring(extracted):
    """The coupling capacitors of an extraction of the cell, on the schematic's net names."""
    lines = [line.split() for line in Path(extracted).read_text().splitlines() if line.startswith("C")]
    if not lines:
        raise SimulationError(f"{extracted} holds no capacitor")
    return [" ".join(words[:4]) for words in lines]


def netlist(folder, name, cell, devices, capacitors):
    """The variant with the wiring capacitors of its own nets; a net that it lacks takes none."""
    path = folder / "cell.spice"
    folder.mkdir(parents=True, exist_ok=True)
    body = [f"X{line}" for line in devices]
    ports = CELLS[cell].port_order
    nets = {net for line in devices for net in line.split()[1:5]} | set(ports)
    capacitors = [line for line in capacitors if set(line.split()[1:3]) <= nets]
    path.write_text("\n".join([f"* {name}", f".subckt {cell} {' '.join(ports)}", *body, *capacitors, f".ends {cell}"]) + "\n")
    return path


def loaded(fixture, load):
    """The toggle bench with another load on the output."""
    if load is None:
        return fixture
    changed = fixture.replace("Cload out 0 10f", f"Cload out 0 {load}f")
    if changed == fixture:
        raise SimulationError("the toggle bench holds no 10 fF load to change")
    return changed


def setup(folder, netlist, corner, temperature=None, vdd=None, vddh=None, seed=None):
    process, own_temperature, own_vdd, own_vddh = CORNERS[corner]
    folder.mkdir(parents=True, exist_ok=True)
    header = kit_header(folder, process, own_temperature if temperature is None else temperature,
                        own_vdd if vdd is None else vdd, {"vddh": own_vddh if vddh is None else vddh}, seed)
    return Setup(header, (netlist,), folder / "runs")


def measure(job):
    kind, folder, cell, netlist, corner, extra = job
    fixtures = Path("benches")
    if kind == "toggle":
        fixture = loaded(bench(fixtures / "toggle.sp"), extra)
        return toggle.toggle_rate(setup(folder, netlist, corner), fixture, cell).value
    if kind == "input":
        return toggle.input_capacitance(setup(folder, netlist, corner), bench(fixtures / "toggle.sp"), cell)
    if kind == "write":
        runs = setup(folder, netlist, corner, extra)
        return write.least_vdd(runs, bench(fixtures / "write.sp"), cell).value
    if kind in ("x", "xb", "out", "a_n"):
        return qcrit.node_charge(setup(folder, netlist, corner), bench(fixtures / "qcrit.sp"), cell, kind).value
    if kind == "margin":
        temperature, seed = extra
        runs = setup(folder, netlist, corner, temperature, 1.08, 3.6, seed)
        return margin.delay(runs, bench(fixtures / "margin.sp"), cell)[1]
    if kind == "sequence":
        runs = setup(folder, netlist, corner)
        return sequence.worst_current(runs, bench(fixtures / "sequence.sp"), cell, CORNERS[corner][1])[1]
    raise ValueError(kind)


def jobs(folder, cell, netlist):
    yield from (("toggle", folder / f"toggle_{corner}", cell, netlist, corner, None) for corner in ("tt", "ss"))
    if cell in HEAVY_LOAD:
        load = HEAVY_LOAD[cell]
        yield from (("toggle", folder / f"toggle_{load}ff_{corner}", cell, netlist, corner, load)
                    for corner in ("tt", "ss"))
    yield from ((node, folder / f"{node}_{corner}", cell, netlist, corner, None)
                for node in ("x", "xb", "out", "a_n") for corner in CORNERS)
    yield "input", folder / "input", cell, netlist, "tt", None
    yield from (("write", folder / f"write_{temperature}", cell, netlist, "sf", temperature)
                for temperature in (-40, 27, 125))
    yield from (("sequence", folder / f"sequence_{corner}", cell, netlist, corner, None) for corner in CORNERS)
    for temperature in (-40, 125):
        for seed in (None, *range(1, SAMPLES + 1)):
            yield "margin", folder / f"margin_{temperature}_{seed or 0}", cell, netlist, "sf", (temperature, seed)


def row(name, results, load=None):
    figures = {(kind, corner, extra): value for (kind, _, _, _, corner, extra), value in results}
    nominal = max(figures["margin", "sf", (temperature, None)] for temperature in (-40, 125))
    samples = [value for (kind, _, extra), value in figures.items() if kind == "margin" and extra[1]]

    def by_corner(kind, corners):
        return " / ".join(f"{figures[kind, corner, None]:.4g}" for corner in corners)

    least_vdd = max(figures["write", "sf", temperature] for temperature in (-40, 27, 125))
    heavy = ""
    if load is not None:
        heavy = " / ".join(f"{figures['toggle', corner, load]:.4g}" for corner in ("tt", "ss")) + " | "
    return (f"| {name} | {by_corner('toggle', ('tt', 'ss'))} | {heavy}{nominal:.3g} | {max(samples):.3g} "
            f"({sum(value > 3.0 for value in samples)} past 3 ns) | {least_vdd:.3g} | {by_corner('x', CORNERS)} | "
            f"{by_corner('xb', CORNERS)} | {by_corner('out', CORNERS)} | {by_corner('a_n', CORNERS)} | "
            f"{by_corner('sequence', CORNERS)} | {figures['input', 'tt', None]:.3g} |")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/variants.py",
                                     description="The up-shifter's benches on schematic variants with the cell's wiring.")
    parser.add_argument("--cell", choices=STUDIES, default="wevolt_upshift_1", help="the cell whose variants run")
    parser.add_argument("--extracted", required=True, help="the cell's extraction, whose capacitors every variant takes")
    parser.add_argument("--scale", type=float, default=1.0, help="factor on every wiring capacitor")
    parser.add_argument("--out", help="folder for the runs, by default build/variants for the first cell and "
                                      "build/variants_2 for the second")
    parser.add_argument("-j", type=int, default=os.cpu_count(), help="ngspice runs at once")
    options = parser.parse_args(argv)
    variants = STUDIES[options.cell]
    load = HEAVY_LOAD.get(options.cell)

    capacitors = wiring(options.extracted)
    capacitors = [" ".join([*line.split()[:3], f"{float(line.split()[3]) * options.scale:.6e}"]) for line in capacitors]
    plan = []
    for index, (name, devices) in enumerate(variants.items()):
        folder = Path(options.out or OUT[options.cell]) / f"variant{index}"
        path = netlist(folder, name, options.cell, devices, capacitors)
        plan += [(name, job) for job in jobs(folder, options.cell, path)]
    with ProcessPoolExecutor(options.j) as pool:
        values = list(pool.map(measure, [job for _, job in plan]))

    heavy = "" if load is None else f"toggle tt / ss into {load} fF (MHz) | "
    print(f"| variant | toggle tt / ss (MHz) | {heavy}slower edge at sf (ns) | worst of 60 samples (ns) | least VDD that "
          "writes at sf (V) | X tt / ss / sf (fC) | XB (fC) | Y (fC) | A_N (fC) | VDDH with VDD off, tt / ss / sf (nA) "
          "| input (fF) |")
    print("| --- " * (11 + (load is not None)) + "|")
    for name in variants:
        print(row(name, [(job, value) for (owner, job), value in zip(plan, values) if owner == name], load))
    return 0


if __name__ == "__main__":
    sys.exit(main())
