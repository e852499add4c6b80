import sys

from .ngspice import command_line, each_cell, figure_name, part
from .search import lowest_passing

START = 1e-9
WINDOW = 300e-9
LOWEST_V = 0.6
HIGHEST_V = 1.32
RESOLUTION = 1.005


def write_deck(fixture, cell, vdd):
    """A rising and a falling input edge at VDD = vdd, each given WINDOW to reach half of the output's supply."""
    supply = part(cell).supply_node
    stop = START + 2 * WINDOW
    return "\n".join([
        f".param vwrite={vdd:.4f} tstart={START:.3e} twindow={WINDOW:.3e}", fixture, ".control",
        f"tran 10p {stop:.4e} 0 1n",
        f"meas tran supply_out avg v({supply}) from=0 to=0.5n",
        "let half_out = supply_out / 2",
        f"meas tran rise when v(out)=$&half_out rise=1 from={START:.3e} to={START + WINDOW:.4e}",
        f"meas tran fall when v(out)=$&half_out fall=1 from={START + WINDOW:.4e} to={stop:.4e}",
        ".endc"])


def writes(setup, fixture, cell, vdd):
    values = setup.run(f"write_{figure_name(cell)}_{vdd:.4f}", cell, write_deck(fixture, cell, vdd), ["supply_out"],
                       optional=["rise", "fall"])
    return values["rise"] is not None and values["fall"] is not None


def least_vdd(setup, fixture, cell):
    return lowest_passing(lambda vdd: writes(setup, fixture, cell, vdd), LOWEST_V, HIGHEST_V, RESOLUTION)


def report(setup, fixture, cell):
    print(least_vdd(setup, fixture, cell).lines(f"{figure_name(cell)}_vdd_v", "V"))


def main(argv=None):
    setup, options = command_line("python -m wevolt.measure.write",
                                  "Least VDD at which the input writes the latch both ways within 300 ns.", argv)
    return each_cell(setup, options, report)


if __name__ == "__main__":
    sys.exit(main())
