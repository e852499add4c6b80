import argparse
import itertools
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy

from .liberty import LIMITS, LibertyError, corners, input_states, sensitising_states
from .library import CELLS
from .measure.ngspice import FAILURE, SimulationError, _environment, kit_header, read_values, subcircuit_ports

# the grid of every table, input slew (10 to 90 %) in ns by output load in fF
SLEWS_NS = (0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.0, 2.0)
LOADS_FF = (0.5, 1, 2, 5, 10, 20, 50, 100)

# the point at which the pins' capacitance is taken
CAPACITANCE_SLEW_NS = 0.1
CAPACITANCE_LOAD_FF = 5

# simulated time after each input ramp for the cell to settle, by family
SETTLE_NS = {"logic": 4.0, "tie": 4.0, "upshift": 12.0, "downshift": 6.0, "clamp": 12.0}
START_NS = 0.02
MAX_STEP_NS = 0.01
OPTIONS = ".option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-17"

# an output within this share of its swing of a rail has settled there
SETTLED = 0.02


class CharacterisationError(Exception):
    pass


@dataclass(frozen=True)
class Arc:
    """An input that switches an output, with the other inputs held at one of the levels that let it."""

    cell: str
    pin: str
    output: str
    side: tuple
    inverting: bool

    @property
    def label(self):
        held = "".join(f"_{name}{level}" for name, level in self.side)
        return f"{self.pin}_{self.output}{held}"


def arcs(spec):
    """Every input to output arc of a cell, one for each state of the other inputs in which the input
    switches the output."""
    return [Arc(spec.name, pin, output, side, inverting) for output in spec.outputs for pin in spec.inputs
            for side, inverting in sensitising_states(spec, pin, output)]


def levels(spec, corner):
    """The voltage of each supply pin and the swing of each signal pin at a corner."""
    supply = {"VDD": corner["vdd"], "VDDH": corner["vddh"], "VSS": 0.0}
    swings = {port.name: supply[port.supply] for port in spec.signals}
    return {name: supply[name] for name in spec.supplies}, swings


def node(port):
    return port.lower()


def circuit(spec, netlist, header):
    """The lines that read the models and the netlist and place the cell, after checking the netlist's
    port order."""
    ports = subcircuit_ports(netlist, spec.name)
    if [port.upper() for port in ports] != [port.upper() for port in spec.port_order]:
        raise CharacterisationError(f"{netlist} gives {spec.name} the ports {' '.join(ports)}, but its schematic "
                                    f"has {' '.join(spec.port_order)}")
    return [f".include \"{Path(header).resolve()}\"", f".include \"{Path(netlist).resolve()}\"", OPTIONS,
            f"xcell {' '.join(node(port) for port in spec.port_order)} {spec.name}"]


def supply_lines(supplies):
    return [f"v{node(name)} {node(name)} 0 {value:g}" for name, value in supplies.items()]


def ramp_ns(slew_ns):
    """A straight ramp whose 10 to 90 % time is the slew."""
    return slew_ns / 0.8


def pulse(name, top, base="0"):
    """A source that ramps from base to top at the start and back after half a window, both by the
    parameter ramp."""
    return (f"v{node(name)} {node(name)} 0 pwl(0 {base} {{start}} {base} {{start+ramp}} {top} "
            f"{{start+half}} {top} {{start+half+ramp}} {base})")


def window(spec, slew_ns):
    """The start, half window and stop of a point, in ns."""
    half = ramp_ns(slew_ns) + SETTLE_NS[spec.family]
    return START_NS, half, START_NS + 2 * half


def vectors(spec, pin, output):
    wanted = [f"v({node(pin)})", f"v({node(output)})", f"i(v{node(pin)})"]
    return wanted + [f"i(v{node(name)})" for name in spec.supplies if name != "VSS"]


def point_lines(spec, pin, output, index, slew_ns, load_ff):
    start, half, stop = window(spec, slew_ns)
    return [f"echo running point_{index} at {slew_ns:g} ns and {load_ff:g} fF",
            f"alterparam ramp = {ramp_ns(slew_ns) * 1e-9:.6e}", f"alterparam half = {half * 1e-9:.6e}",
            f"alterparam load = {load_ff * 1e-15:.6e}", "reset",
            f"tran {MAX_STEP_NS * 1e-10:.3e} {stop * 1e-9:.6e} 0 {MAX_STEP_NS * 1e-9:.3e}",
            f"wrdata point_{index} {' '.join(vectors(spec, pin, output))}"]


def sweep_deck(spec, corner, arc, netlist, header, points):
    """One ngspice deck that runs every point of an arc's grid in turn."""
    supplies, swings = levels(spec, corner)
    lines = [f"* {arc.label} of {spec.name}", *circuit(spec, netlist, header),
             f".param start={START_NS * 1e-9:.6e} ramp=1e-11 half=1e-9 load=1e-15", *supply_lines(supplies),
             pulse(arc.pin, f"{swings[arc.pin]:g}")]
    lines += [f"v{node(name)} {node(name)} 0 {swings[name] * level:g}" for name, level in arc.side]
    lines += [f"cload {node(arc.output)} 0 {{load}}", ".control", "set wr_singlescale", "set wr_vecnames"]
    for index, (slew_ns, load_ff) in enumerate(points):
        lines += point_lines(spec, arc.pin, arc.output, index, slew_ns, load_ff)
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def static_deck(spec, corner, netlist, header):
    """Leakage in every input state, then the capacitance runs of each input in every state of the others."""
    supplies, swings = levels(spec, corner)
    lines = [f"* leakage and capacitance of {spec.name}", *circuit(spec, netlist, header),
             f".param start={START_NS * 1e-9:.6e} ramp={ramp_ns(CAPACITANCE_SLEW_NS) * 1e-9:.6e} "
             f"half={window(spec, CAPACITANCE_SLEW_NS)[1] * 1e-9:.6e}"]
    lines += [f".param base_{node(pin)}=0 top_{node(pin)}=0" for pin in spec.inputs]
    lines += supply_lines(supplies)
    lines += [pulse(pin, f"{{top_{node(pin)}}}", f"{{base_{node(pin)}}}") for pin in spec.inputs]
    lines += [f"cload {node(output)} 0 {CAPACITANCE_LOAD_FF * 1e-15:.6e}" for output in spec.outputs]
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    # the inputs' sources count too, since the gate leakage of a held input is drawn through its driver
    power = " + ".join([*(f"{value:g} * i(v{node(name)})" for name, value in supplies.items() if name != "VSS"),
                        *(f"v({node(pin)}) * i(v{node(pin)})" for pin in spec.inputs)])

    # leakage
    for index, state in enumerate(input_states(spec)):
        for pin, level in state.items():
            lines += [f"alterparam base_{node(pin)} = {swings[pin] * level:g}",
                      f"alterparam top_{node(pin)} = {swings[pin] * level:g}"]
        lines += ["reset", "op", f"let leakage_{index} = -({power})", f"print leakage_{index}"]

    # capacitance
    _, _, stop = window(spec, CAPACITANCE_SLEW_NS)
    for pin, state, name in capacitance_runs(spec):
        for other, level in state.items():
            lines += [f"alterparam base_{node(other)} = {swings[other] * level:g}",
                      f"alterparam top_{node(other)} = {swings[other] * level:g}"]
        lines += [f"alterparam base_{node(pin)} = 0", f"alterparam top_{node(pin)} = {swings[pin]:g}", "reset",
                  f"tran {MAX_STEP_NS * 1e-10:.3e} {stop * 1e-9:.6e} 0 {MAX_STEP_NS * 1e-9:.3e}",
                  f"wrdata {name} v({node(pin)}) i(v{node(pin)})"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def capacitance_runs(spec):
    runs = []
    for pin in spec.inputs:
        others = [name for name in spec.inputs if name != pin]
        for index, levels_held in enumerate(itertools.product((0, 1), repeat=len(others))):
            runs.append((pin, dict(zip(others, levels_held)), f"capacitance_{node(pin)}_{index}"))
    return runs


def grid():
    return [(slew, load) for slew in SLEWS_NS for load in LOADS_FF]


# reading ngspice's output

def check_log(log):
    path = Path(log)
    if not path.is_file():
        raise CharacterisationError(f"ngspice wrote no log {path}")
    text = path.read_text(errors="replace")
    running = ""
    for line in text.splitlines():
        if line.startswith("running point_"):
            running = f" while {line.strip()}"
        elif FAILURE.search(line):
            raise CharacterisationError(f"ngspice: {line.strip()[:160]}{running}; see {path}")
    return text


def read_table(path, names, stop_ns):
    """The columns of a wrdata file written with one time scale and vector names, refused unless every row
    is numeric, time rises, and the run reached its stop time."""
    path = Path(path)
    if not path.is_file():
        raise CharacterisationError(f"ngspice wrote no {path.name} in {path.parent}; the run stopped before it")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise CharacterisationError(f"{path} is empty")
    header = lines[0].split()
    wanted = ["time", *names]
    if header != wanted:
        raise CharacterisationError(f"{path} holds the columns {' '.join(header)}, not {' '.join(wanted)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            row = []
        if len(row) != len(wanted) or not all(math.isfinite(value) for value in row):
            raise CharacterisationError(f"{path} line {number} is not {len(wanted)} finite numbers: {line.strip()[:80]!r}")
        rows.append(row)
    if len(rows) < 2:
        raise CharacterisationError(f"{path} holds {len(rows)} time points")
    table = numpy.array(rows)
    if numpy.any(numpy.diff(table[:, 0]) <= 0):
        raise CharacterisationError(f"{path}: time does not rise from row to row")
    if table[-1, 0] < stop_ns * 1e-9 * (1 - 1e-6):
        raise CharacterisationError(f"{path} ends at {table[-1, 0] * 1e9:.4g} ns, before the stop time of "
                                    f"{stop_ns:.4g} ns; the run was cut")
    return {name: table[:, column] for column, name in enumerate(wanted)}


# measurements

def clipped(time, values, after, before):
    """The samples within (after, before), with the waveform interpolated at both ends."""
    inside = (time > after) & (time < before)
    times = numpy.concatenate(([after], time[inside], [before]))
    return times, numpy.interp(times, time, values)


def crossing(time, voltage, level, rising, after, before, what, last=False):
    """The first time, or the last, within (after, before) at which the voltage passes the level in the given
    direction, interpolated between time points."""
    times, values = clipped(time, voltage, after, before)
    if rising:
        passing = numpy.nonzero((values[:-1] < level) & (values[1:] >= level))[0]
    else:
        passing = numpy.nonzero((values[:-1] > level) & (values[1:] <= level))[0]
    if not len(passing):
        direction = "rise" if rising else "fall"
        raise CharacterisationError(f"{what} does not {direction} through {level:.4g} V between "
                                    f"{after * 1e9:.4g} and {before * 1e9:.4g} ns")
    first = passing[-1] if last else passing[0]
    share = (level - values[first]) / (values[first + 1] - values[first])
    return times[first] + share * (times[first + 1] - times[first])


def integral(time, values, after, before):
    """The integral of a waveform over (after, before), with the ends interpolated."""
    times, samples = clipped(time, values, after, before)
    return float(numpy.sum((samples[1:] + samples[:-1]) * numpy.diff(times)) / 2)


def settled(time, voltage, at, target, swing, what):
    value = float(numpy.interp(at, time, voltage))
    if abs(value - target) > SETTLED * swing:
        raise CharacterisationError(f"{what} is at {value:.4g} V at {at * 1e9:.4g} ns, not within "
                                    f"{SETTLED * 100:g} % of its swing of {target:.4g} V; it has not settled")


@dataclass(frozen=True)
class Edge:
    """What one input edge did: the delay and slew of the output's edge in ns, and the energy from the
    supplies in fJ, with leakage and the charge of the load taken out."""

    output_rising: bool
    delay: float
    slew: float
    energy: float


def edge(waves, spec, corner, arc, load_ff, begin, end, input_rising, leakage_nw):
    """Measure the edge of the input that starts at begin, within (begin, end) in seconds."""
    supplies, swings = levels(spec, corner)
    time = waves["time"]
    pin, output = waves[f"v({node(arc.pin)})"], waves[f"v({node(arc.output)})"]
    swing_in, swing_out = swings[arc.pin], swings[arc.output]
    output_rising = input_rising != arc.inverting
    what = f"{arc.output} of {spec.name} ({arc.label}, {load_ff:g} fF)"

    start_level, end_level = (0.0, swing_out) if output_rising else (swing_out, 0.0)
    settled(time, output, begin, start_level, swing_out, what)
    settled(time, output, end, end_level, swing_out, what)
    at_input = crossing(time, pin, swing_in / 2, input_rising, begin, end, f"{arc.pin} of {spec.name}")
    at_output = crossing(time, output, swing_out / 2, output_rising, begin, end, what)

    # a coupled glitch at a fast input edge can pass the first slew threshold early, so the slew is taken
    # from the last passing before the output's midpoint to the first after it
    first, second = (0.1, 0.9) if output_rising else (0.9, 0.1)
    early = crossing(time, output, first * swing_out, output_rising, begin, at_output, what, last=True)
    late = crossing(time, output, second * swing_out, output_rising, at_output, end, what)

    drawn = sum(-value * integral(time, waves[f"i(v{node(name)})"], begin, end)
                for name, value in supplies.items() if name != "VSS")
    energy = drawn - leakage_nw * 1e-9 * (end - begin)
    if output_rising:
        energy -= load_ff * 1e-15 * swing_out ** 2
    return Edge(output_rising, (at_output - at_input) * 1e9, (late - early) * 1e9, energy * 1e15)


def point_edges(waves, spec, corner, arc, slew_ns, load_ff, leakage):
    """The rising and the falling edge of the input at one grid point, with the leakage of the states
    before and after each, in nW."""
    start, half, stop = (value * 1e-9 for value in window(spec, slew_ns))
    before, after = leakage
    rise = edge(waves, spec, corner, arc, load_ff, start, start + half, True, (before + after) / 2)
    fall = edge(waves, spec, corner, arc, load_ff, start + half, stop, False, (before + after) / 2)
    return rise, fall


def input_capacitance(waves, spec, corner, pin):
    """Charge over swing of the rising and of the falling edge, in fF."""
    _, swings = levels(spec, corner)
    start, half, stop = (value * 1e-9 for value in window(spec, CAPACITANCE_SLEW_NS))
    current = waves[f"i({'v' + node(pin)})"]
    rise = -integral(waves["time"], current, start, start + half) / swings[pin]
    fall = integral(waves["time"], current, start + half, stop) / swings[pin]
    for value, sense in ((rise, "rising"), (fall, "falling")):
        if not value > 0:
            raise CharacterisationError(f"the {sense} edge of {pin} of {spec.name} takes a charge of "
                                        f"{value * 1e15:.4g} fF times its swing, which is no capacitance")
    return rise * 1e15, fall * 1e15


def greatest_capacitance(found):
    """The pin's figures from its (rise, fall) capacitance in each state of the other inputs: the greatest of
    each edge, and the greater of the two."""
    if not found:
        raise CharacterisationError("no state of the other inputs was measured")
    rise, fall = max(value[0] for value in found), max(value[1] for value in found)
    return {"rise_capacitance": rise, "fall_capacitance": fall, "capacitance": max(rise, fall)}


def slowest(measured):
    """For each grid point and each output edge, the edge of the side state whose delay is greatest.
    measured maps each side state to its list of (rise, fall) edges by grid point."""
    if not measured:
        raise CharacterisationError("no side state was measured")
    counts = {len(points) for points in measured.values()}
    if len(counts) != 1:
        raise CharacterisationError(f"the side states hold {sorted(counts)} grid points, not one count")
    chosen = []
    for index in range(counts.pop()):
        pair = []
        for edge_index in (0, 1):
            edges = [(points[index][edge_index], state) for state, points in measured.items()]
            pair.append(max(edges, key=lambda item: item[0].delay))
        chosen.append(tuple(pair))
    return chosen


# runs

@dataclass(frozen=True)
class Job:
    cell: str
    corner: str
    arc: Arc = None

    @property
    def name(self):
        return f"{self.cell}_{self.arc.label}" if self.arc else f"{self.cell}_static"


def run_ngspice(folder, deck):
    folder = Path(folder)
    (folder / "deck.sp").write_text(deck)
    # ngspice prints its errors on stderr and the point markers on stdout, which is block-buffered into a
    # file, so stdout is line-buffered to keep an error after the point that made it
    with open(folder / "deck.log", "w") as output:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "deck.sp"], cwd=folder, env=_environment(folder, own_init=True),
                              stdout=output, stderr=subprocess.STDOUT)
    text = check_log(folder / "deck.log")
    if done.returncode:
        raise CharacterisationError(f"ngspice ended with exit code {done.returncode}; see {folder / 'deck.log'}")
    return text


def simulate(job, corner, netlists, folder):
    """Run one job's deck and read its waveforms or printed values."""
    spec = CELLS[job.cell]
    netlist = Path(netlists) / f"{job.cell}.spice"
    work = Path(folder) / job.corner / job.name
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    header = kit_header(work, corner["process"], corner["temp"], corner["vdd"], {"vddh": corner["vddh"]})
    if job.arc:
        points = grid()
        text = run_ngspice(work, sweep_deck(spec, corner, job.arc, netlist, header, points))
        names = vectors(spec, job.arc.pin, job.arc.output)
        waves = [read_table(work / f"point_{index}", names, window(spec, slew)[2])
                 for index, (slew, _) in enumerate(points)]
        remove_waveforms(work, [f"point_{index}" for index in range(len(points))])
        return waves
    text = run_ngspice(work, static_deck(spec, corner, netlist, header))
    states = input_states(spec)
    printed = read_values(text, [f"leakage_{index}" for index in range(len(states))], work / "deck.log")
    stop = window(spec, CAPACITANCE_SLEW_NS)[2]
    waves = {name: read_table(work / name, [f"v({node(pin)})", f"i(v{node(pin)})"], stop)
             for pin, _, name in capacitance_runs(spec)}
    remove_waveforms(work, list(waves))
    return [printed[f"leakage_{index}"] * 1e9 for index in range(len(states))], waves


def remove_waveforms(folder, names):
    # the waveforms take about 300 MB over all runs, and the sign-off's faults copy build/; the deck and
    # its log stay, so a run can be repeated
    for name in names:
        (Path(folder) / name).unlink()


def state_index(spec, state):
    return input_states(spec).index({pin: state[pin] for pin in spec.inputs})


def cell_figures(spec, corner, static, sweeps):
    """The Liberty figures of one cell at one corner from its static run and its arcs' sweeps."""
    leakage, capacitance_waves = static
    states = input_states(spec)
    figures = {"leakage": [{"when": state, "value": value} for state, value in zip(states, leakage)],
               "pins": {}, "arcs": []}
    for pin in spec.inputs:
        found = [input_capacitance(capacitance_waves[name], spec, corner, pin)
                 for one, _, name in capacitance_runs(spec) if one == pin]
        figures["pins"][pin] = greatest_capacitance(found)

    points = grid()
    by_pair = {}
    for arc, waves in sweeps.items():
        side = dict(arc.side)
        low = leakage[state_index(spec, {**side, arc.pin: 0})]
        high = leakage[state_index(spec, {**side, arc.pin: 1})]
        edges = [point_edges(wave, spec, corner, arc, slew, load, (low, high))
                 for wave, (slew, load) in zip(waves, points, strict=True)]
        by_pair.setdefault((arc.pin, arc.output, arc.inverting), {})[arc.side] = edges
    for (pin, output, inverting), measured in by_pair.items():
        chosen = slowest(measured)
        tables = {}
        # the input's rising edge comes first at every point
        first, second = ("fall", "rise") if inverting else ("rise", "fall")
        for edge_index, prefix in ((0, first), (1, second)):
            rows = [[chosen[row * len(LOADS_FF) + column][edge_index][0] for column in range(len(LOADS_FF))]
                    for row in range(len(SLEWS_NS))]
            tables[f"cell_{prefix}"] = [[one.delay for one in row] for row in rows]
            tables[f"{prefix}_transition"] = [[one.slew for one in row] for row in rows]
            tables[f"{prefix}_power"] = [[one.energy for one in row] for row in rows]
        figures["arcs"].append({"pin": pin, "output": output,
                                "sense": "negative_unate" if inverting else "positive_unate", **tables})
    return figures


def characterise(cells, found, netlists, folder, workers):
    """Every job of every cell at every corner, run by a pool of workers, each ngspice process with
    one thread; then the figures of each corner."""
    jobs = [Job(cell, corner) for corner in found for cell in cells]
    jobs += [Job(cell, corner, arc) for corner in found for cell in cells for arc in arcs(CELLS[cell])]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {job: pool.submit(simulate, job, found[job.corner], netlists, folder) for job in jobs}
        results = {}
        failures = []
        for job, future in futures.items():
            try:
                results[job] = future.result()
            except (CharacterisationError, SimulationError) as error:
                failures.append(f"{job.corner} {job.name}: {error}")
    if failures:
        raise CharacterisationError("\n".join(failures))
    figures = {}
    for corner in found:
        figures[corner] = {}
        for cell in cells:
            spec = CELLS[cell]
            sweeps = {job.arc: results[job] for job in jobs if job.cell == cell and job.corner == corner and job.arc}
            figures[corner][cell] = cell_figures(spec, found[corner], results[Job(cell, corner)], sweeps)
    return figures


def characterised(spec):
    """Cells with transistors: those with a signal pin."""
    return bool(spec.signals)


def workers_allowed():
    return len(os.sched_getaffinity(0))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wevolt.characterise",
                                     description="Characterise wevolt cells in ngspice at the specification's "
                                                 "corners, from the netlists that signoff extract writes.")
    parser.add_argument("--netlists", type=Path, required=True, help="folder holding CELL.spice for each cell")
    parser.add_argument("--out", type=Path, required=True, help="folder for the runs and CORNER.json")
    parser.add_argument("--limits", default=LIMITS, help="the specification's corners")
    parser.add_argument("--workers", type=int, default=workers_allowed(), help="ngspice processes at once")
    parser.add_argument("cells", nargs="*", metavar="CELL", help="cells to characterise (default: every cell "
                                                                 "with a signal pin)")
    options = parser.parse_args(argv)
    cells = options.cells or [name for name, spec in CELLS.items() if characterised(spec)]
    try:
        if unknown := [name for name in cells if name not in CELLS]:
            raise CharacterisationError(f"not wevolt cells: {', '.join(unknown)}")
        if not 1 <= options.workers <= workers_allowed():
            raise CharacterisationError(f"{options.workers} workers, but this run may use 1 to {workers_allowed()} cores")
        found = corners(options.limits)

        # figures of an earlier run must not outlive a failed one
        for corner in found:
            (options.out / f"{corner}.json").unlink(missing_ok=True)
        figures = characterise(cells, found, options.netlists, options.out, options.workers)
    except (CharacterisationError, LibertyError, SimulationError) as error:
        sys.exit(f"wevolt.characterise: {error}")
    for corner, cells_figures in figures.items():
        path = options.out / f"{corner}.json"
        path.write_text(json.dumps({"slews_ns": SLEWS_NS, "loads_ff": LOADS_FF, "cells": cells_figures}, indent=1) + "\n")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    runs = len(cells) * len(found) + sum(len(arcs(CELLS[cell])) for cell in cells) * len(found)
    print(f"wevolt.characterise: {runs} ngspice runs of {len(cells)} cells at {len(found)} corners took "
          f"{(used.ru_utime + used.ru_stime) / 60:.1f} core-minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
