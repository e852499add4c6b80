import sys

from .ngspice import command_line, each_cell, figure_name, part
from .search import highest_passing

LOWEST_MHZ = 10.0
HIGHEST_MHZ = 5000.0
RESOLUTION = 1.01
EDGE = 20e-12
SETTLING_PERIODS = 16
JUDGED_PERIODS = 4


def stimulus(cell, period):
    """The parameters of the square wave, which swings to the input's own supply."""
    return f".param tperiod={period:.6e} tedge={EDGE:.3e} in_high={part(cell).input_supply}"


def swing_deck(fixture, cell, frequency_mhz):
    period = 1e-6 / frequency_mhz
    supply = part(cell).supply_node
    stop = (SETTLING_PERIODS + JUDGED_PERIODS) * period
    lines = [stimulus(cell, period), fixture,
             f".tran {period / 200:.4e} {stop:.6e} 0 {period / 50:.4e}",
             f".meas tran supply avg v({supply}) from=0 to={stop:.6e}"]
    for k in range(SETTLING_PERIODS, SETTLING_PERIODS + JUDGED_PERIODS):
        window = f"from={k * period:.6e} to={(k + 1) * period:.6e}"
        lines += [f".meas tran top{k} max v(out) {window}", f".meas tran bottom{k} min v(out) {window}"]
    return "\n".join(lines)


def extremes(values):
    """The lowest peak and the highest trough of the output over the judged periods."""
    periods = range(SETTLING_PERIODS, SETTLING_PERIODS + JUDGED_PERIODS)
    return min(values[f"top{k}"] for k in periods), max(values[f"bottom{k}"] for k in periods)


def full_swing(values):
    top, bottom = extremes(values)
    return top >= 0.9 * values["supply"] and bottom <= 0.1 * values["supply"]


def swing(setup, fixture, cell, frequency_mhz):
    wanted = ["supply", *(f"{side}{k}" for side in ("top", "bottom")
                          for k in range(SETTLING_PERIODS, SETTLING_PERIODS + JUDGED_PERIODS))]
    name = f"toggle_{figure_name(cell)}_{frequency_mhz:.4f}"
    return setup.run(name, cell, swing_deck(fixture, cell, frequency_mhz), wanted)


def toggle_rate(setup, fixture, cell):
    return highest_passing(lambda mhz: full_swing(swing(setup, fixture, cell, mhz)),
                           LOWEST_MHZ, HIGHEST_MHZ, RESOLUTION)


def input_capacitance(setup, fixture, cell):
    """The charge that the input source gives over one rising edge and its settling, over the input's swing."""
    period = 4e-9
    body = "\n".join([stimulus(cell, period), fixture, f".tran 1p {period / 2:.3e} 0 5p",
                      f".meas tran charge integ i(vin) from=0 to={period / 2:.3e}",
                      f".meas tran level avg v({part(cell).input_node}) from=0 to=1n"])
    values = setup.run(f"input_{figure_name(cell)}", cell, body, ["charge", "level"])
    return -values["charge"] / values["level"] * 1e15


def report(setup, fixture, cell):
    print(toggle_rate(setup, fixture, cell).lines(f"{figure_name(cell)}_mhz", "MHz"))
    print(f"{figure_name(cell)}_input_ff = {input_capacitance(setup, fixture, cell):.4g}")


def main(argv=None):
    setup, options = command_line("python -m wevolt.measure.toggle",
                                  "Highest toggle rate with full swing into 10 fF, and the input capacitance.", argv)
    return each_cell(setup, options, report)


if __name__ == "__main__":
    sys.exit(main())
