import sys

from .ngspice import command_line, each_cell, figure_name, part, probe
from .search import highest_passing, worst

LEAST_FC = 1.0
MOST_FC = 1000.0
RESOLUTION = 1.01
RISE = 10e-12
FALL = 150e-12
STRIKE = 1e-9
SETTLE = 2e-9


def peak_current(charge_fc):
    """The amplitude of a double exponential that carries the charge: Q = I0 (fall - rise)."""
    return charge_fc * 1e-15 / (FALL - RISE)


def strike_line(node, high, charge_fc):
    """A current drawn out of a high node, or driven into a low one, starting at STRIKE."""
    ends = f"{node} 0" if high else f"0 {node}"
    return (f"Istrike {ends} exp(0 {peak_current(charge_fc):.6e} {STRIKE:.3e} {RISE:.3e} "
            f"{STRIKE:.3e} {FALL:.3e})")


def state(setup, fixture, cell, level):
    """The levels of every struck and storing node with the input held, before any strike."""
    nodes = {node: probe(cell, node) for node in part(cell).nodes}
    lines = [f".param vin={level}", fixture, f".tran 5p {STRIKE + 20e-12:.4e} 0 20p",
             ".meas tran low_level avg v(low) from=0 to=1n", ".meas tran high_level avg v(high) from=0 to=1n"]
    lines += [f".meas tran level_{node} find v({name}) at={STRIKE:.3e}" for node, name in nodes.items()]
    wanted = ["low_level", "high_level", *(f"level_{node}" for node in nodes)]
    values = setup.run(f"state_{figure_name(cell)}_{level}", cell, "\n".join(lines), wanted)
    return {node: values[f"level_{node}"] for node in nodes} | {"vdd": values["low_level"], "vddh": values["high_level"]}


def strike_deck(fixture, cell, level, node, high, charge_fc):
    known = part(cell)
    end = STRIKE + SETTLE
    lines = [f".param vin={level}", fixture, strike_line(probe(cell, node), high, charge_fc),
             f".tran 2p {end + 20e-12:.4e} 0 10p",
             f".meas tran out_top max v(out) from={STRIKE:.3e} to={end:.3e}",
             f".meas tran out_bottom min v(out) from={STRIKE:.3e} to={end:.3e}"]
    lines += [f".meas tran end_{store} find v({probe(cell, store)}) at={end:.3e}" for store in known.storage]
    return "\n".join(lines), ["out_top", "out_bottom", *(f"end_{store}" for store in known.storage)]


def upset(values, before, storage, stores):
    """Y crossing half of VDDH, or, where the struck node stores state, a storage node on the wrong side 2 ns on."""
    half = before["vddh"] / 2
    if before["out"] > half and values["out_bottom"] < half or before["out"] < half and values["out_top"] > half:
        return True
    if not stores:
        return False
    return any((before[node] > half) != (values[f"end_{node}"] > half) for node in storage)


def critical_charge(setup, fixture, cell, node, level):
    known = part(cell)
    before = state(setup, fixture, cell, level)
    high = before[node] > before["vdd"] / 2

    def survives(charge_fc):
        body, wanted = strike_deck(fixture, cell, level, node, high, charge_fc)
        values = setup.run(f"strike_{figure_name(cell)}_{node}_{level}_{charge_fc:.4f}", cell, body, wanted)
        return not upset(values, before, known.storage, node in known.storage)

    return highest_passing(survives, LEAST_FC, MOST_FC, RESOLUTION)


def node_charge(setup, fixture, cell, node):
    """The least over both input states, with the state that gave it."""
    found = {level: critical_charge(setup, fixture, cell, node, level) for level in ("0", "vdd")}
    level, _ = worst({level: result.value for level, result in found.items()}, greatest=False)
    return found[level]


def node_word(node):
    return {"out": "y", "net4": "x", "net3": "xb", "net2": "a_n"}.get(node, node)


def report(setup, fixture, cell):
    for node in part(cell).struck:
        figure = f"{figure_name(cell)}_{node_word(node)}_fc"
        print(node_charge(setup, fixture, cell, node).lines(figure, "fC"))


def main(argv=None):
    setup, options = command_line("python -m wevolt.measure.qcrit",
                                  "Critical charge of each node, the least over both input states.", argv)
    return each_cell(setup, options, report)


if __name__ == "__main__":
    sys.exit(main())
