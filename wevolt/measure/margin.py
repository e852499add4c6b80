import sys

from .ngspice import SimulationError, command_line, each_cell, figure_name, part
from .search import worst

START = 1e-9
WINDOW = 10e-9


def delay_deck(fixture, cell, wave=None):
    """One rising input edge at START and one falling edge a WINDOW later, both judged at half of each supply."""
    supply = part(cell).supply_node
    stop = START + 2 * WINDOW
    lines = [f".param tstart={START:.3e} twindow={WINDOW:.3e}", fixture, ".control",
             f"tran 2p {stop:.3e} 0 10p",
             "meas tran supply_in avg v(low) from=0 to=0.5n",
             f"meas tran supply_out avg v({supply}) from=0 to=0.5n",
             "let half_in = supply_in / 2",
             "let half_out = supply_out / 2",
             "meas tran rise trig v(in) val=$&half_in rise=1 targ v(out) val=$&half_out rise=1",
             "meas tran fall trig v(in) val=$&half_in fall=1 targ v(out) val=$&half_out fall=1"]
    if wave:
        lines.append(f"wrdata {wave} v(in) v(out) v({supply})")
    lines.append(".endc")
    return "\n".join(lines)


def slower_edge(values):
    """Each edge in ns, an edge that never came counted as the whole window, and the slower of the two."""
    edges = {edge: WINDOW * 1e9 if values[edge] is None else values[edge] * 1e9 for edge in ("rise", "fall")}
    for edge, value in edges.items():
        if value <= 0:
            raise SimulationError(f"the {edge} delay came out as {value:g} ns, before its input edge")
    return edges, worst(edges, greatest=True)[1]


def delay(setup, fixture, cell, wave=None):
    values = setup.run(f"margin_{figure_name(cell)}", cell, delay_deck(fixture, cell, wave), [],
                       optional=["rise", "fall"])
    return slower_edge(values)


def report(setup, fixture, cell):
    edges, slower = delay(setup, fixture, cell)
    name = figure_name(cell)
    print(f"{name}_rise_ns = {edges['rise']:.4g}")
    print(f"{name}_fall_ns = {edges['fall']:.4g}")
    print(f"{name}_delay_ns = {slower:.4g}")
    if slower >= WINDOW * 1e9:
        print(f"bound: {name}_delay_ns is the whole window of {WINDOW * 1e9:g} ns, an edge never came")

def main(argv=None):
    setup, options = command_line("python -m wevolt.measure.margin",
                                  "Delay of each edge into 20 fF, and the slower of the two.", argv)
    return each_cell(setup, options, report)


if __name__ == "__main__":
    sys.exit(main())
