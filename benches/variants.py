import argparse
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from wevolt.measure import margin, qcrit, sequence, toggle, write
from wevolt.measure.ngspice import Setup, SimulationError, bench, kit_header

CELL = "wevolt_upshift_1"
PORTS = "A Y VDD VDDH VSS"
CORNERS = {"tt": ("tt", 25, 1.2, 3.3), "ss": ("ss", 125, 1.08, 3.0), "sf": ("sf", 125, 1.08, 3.6)}
SAMPLES = 30

# Every variant carries the inverter from A_N to A_B, driving nothing where the keepers sit on VSS, so that
# each has every node that the benches probe.
INVERTER = ["n0 a_n A VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1", "p0 a_n A VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=2",
            "n6 a_b a_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1", "p6 a_b a_n VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1"]


def latch(pull_down, fingers, load_x, load_xb, output_nmos, output_fingers, keeper=None, sources=("VSS", "VSS")):
    lines = INVERTER + [
        f"n1 xb a_n VSS VSS sg13_hv_nmos w={pull_down}u l=0.45u ng={fingers}",
        f"n2 x A VSS VSS sg13_hv_nmos w={pull_down}u l=0.45u ng={fingers}",
        f"p1 x xb VDDH VDDH sg13_hv_pmos w={load_x}u l=0.40u ng=1",
        f"p2 xb x VDDH VDDH sg13_hv_pmos w={load_xb}u l=0.40u ng=1",
        f"n3 Y x VSS VSS sg13_hv_nmos w={output_nmos}u l=0.45u ng={output_fingers}",
        "p3 Y x VDDH VDDH sg13_hv_pmos w=1.94u l=0.40u ng=2",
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


def wiring(extracted):
    """The coupling capacitors of an extraction of the cell, on the schematic's net names."""
    lines = [line.split() for line in Path(extracted).read_text().splitlines() if line.startswith("C")]
    if not lines:
        raise SimulationError(f"{extracted} holds no capacitor")
    return [" ".join(words[:4]) for words in lines]


def netlist(folder, name, devices, capacitors):
    """The variant with the wiring capacitors of its own nets; a net that it lacks takes none."""
    path = folder / "cell.spice"
    folder.mkdir(parents=True, exist_ok=True)
    body = [f"X{line}" for line in devices]
    nets = {net for line in devices for net in line.split()[1:5]} | set(PORTS.split())
    capacitors = [line for line in capacitors if set(line.split()[1:3]) <= nets]
    path.write_text("\n".join([f"* {name}", f".subckt {CELL} {PORTS}", *body, *capacitors, f".ends {CELL}"]) + "\n")
    return path


def setup(folder, cell, corner, temperature=None, vdd=None, vddh=None, seed=None):
    process, own_temperature, own_vdd, own_vddh = CORNERS[corner]
    folder.mkdir(parents=True, exist_ok=True)
    header = kit_header(folder, process, own_temperature if temperature is None else temperature,
                        own_vdd if vdd is None else vdd, {"vddh": own_vddh if vddh is None else vddh}, seed)
    return Setup(header, (cell,), folder / "runs")


def measure(job):
    kind, folder, cell, corner, extra = job
    fixtures = Path("benches")
    if kind == "toggle":
        return toggle.toggle_rate(setup(folder, cell, corner), bench(fixtures / "toggle.sp"), CELL).value
    if kind == "input":
        return toggle.input_capacitance(setup(folder, cell, corner), bench(fixtures / "toggle.sp"), CELL)
    if kind == "write":
        runs = setup(folder, cell, corner, extra)
        return write.least_vdd(runs, bench(fixtures / "write.sp"), CELL).value
    if kind in ("x", "xb", "out", "a_n"):
        return qcrit.node_charge(setup(folder, cell, corner), bench(fixtures / "qcrit.sp"), CELL, kind).value
    if kind == "margin":
        temperature, seed = extra
        runs = setup(folder, cell, corner, temperature, 1.08, 3.6, seed)
        return margin.delay(runs, bench(fixtures / "margin.sp"), CELL)[1]
    if kind == "sequence":
        runs = setup(folder, cell, corner)
        return sequence.worst_current(runs, bench(fixtures / "sequence.sp"), CELL, CORNERS[corner][1])[1]
    raise ValueError(kind)


def jobs(name, folder, cell):
    yield from (("toggle", folder / f"toggle_{corner}", cell, corner, None) for corner in ("tt", "ss"))
    yield from ((node, folder / f"{node}_{corner}", cell, corner, None)
                for node in ("x", "xb", "out", "a_n") for corner in CORNERS)
    yield "input", folder / "input", cell, "tt", None
    yield from (("write", folder / f"write_{temperature}", cell, "sf", temperature) for temperature in (-40, 27, 125))
    yield from (("sequence", folder / f"sequence_{corner}", cell, corner, None) for corner in CORNERS)
    for temperature in (-40, 125):
        for seed in (None, *range(1, SAMPLES + 1)):
            yield "margin", folder / f"margin_{temperature}_{seed or 0}", cell, "sf", (temperature, seed)


def row(name, results):
    figures = {(kind, corner, extra): value for (kind, _, _, corner, extra), value in results}
    nominal = max(figures["margin", "sf", (temperature, None)] for temperature in (-40, 125))
    samples = [value for (kind, _, extra), value in figures.items() if kind == "margin" and extra[1]]

    def by_corner(kind, corners):
        return " / ".join(f"{figures[kind, corner, None]:.4g}" for corner in corners)

    least_vdd = max(figures["write", "sf", temperature] for temperature in (-40, 27, 125))
    return (f"| {name} | {by_corner('toggle', ('tt', 'ss'))} | {nominal:.3g} | {max(samples):.3g} "
            f"({sum(value > 3.0 for value in samples)} past 3 ns) | {least_vdd:.3g} | {by_corner('x', CORNERS)} | "
            f"{by_corner('xb', CORNERS)} | {by_corner('out', CORNERS)} | {by_corner('a_n', CORNERS)} | "
            f"{by_corner('sequence', CORNERS)} | {figures['input', 'tt', None]:.3g} |")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/variants.py",
                                     description="The up-shifter's benches on schematic variants with the cell's wiring.")
    parser.add_argument("--extracted", required=True, help="the cell's extraction, whose capacitors every variant takes")
    parser.add_argument("--scale", type=float, default=1.0, help="factor on every wiring capacitor")
    parser.add_argument("--out", default="build/variants", help="folder for the runs")
    parser.add_argument("-j", type=int, default=os.cpu_count(), help="ngspice runs at once")
    options = parser.parse_args(argv)

    capacitors = wiring(options.extracted)
    capacitors = [" ".join([*line.split()[:3], f"{float(line.split()[3]) * options.scale:.6e}"]) for line in capacitors]
    plan = []
    for index, (name, devices) in enumerate(VARIANTS.items()):
        folder = Path(options.out) / f"variant{index}"
        plan += [(name, job) for job in jobs(name, folder, netlist(folder, name, devices, capacitors))]
    with ProcessPoolExecutor(options.j) as pool:
        values = list(pool.map(measure, [job for _, job in plan]))

    print("| variant | toggle tt / ss (MHz) | slower edge at sf (ns) | worst of 60 samples (ns) | least VDD that writes "
          "at sf (V) | X tt / ss / sf (fC) | XB (fC) | Y (fC) | A_N (fC) | VDDH with VDD off, tt / ss / sf (nA) "
          "| input (fF) |")
    print("| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |")
    for name in VARIANTS:
        print(row(name, [(job, value) for (owner, job), value in zip(plan, values) if owner == name]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
