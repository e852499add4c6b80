import sys

from .ngspice import SimulationError, command_line, each_cell, figure_name, part
from .search import worst

START = 1e-9
SETTLE = 200e-9

# Each case is the edge of ISO and the longest time step. With steps of 20 ps on the fast edge and 10 ns on the
# slow one, the glitch of the clamp of 5091f16 in tests/cases/benches/clamp.spice reads 0.5 % and 18 % low at tt.
CASES = {"fast": (20e-12, 5e-12), "slow": (500e-9, 100e-12)}


def span(seconds):
    return f"{seconds * 1e12:g} ps" if seconds < 1e-9 else f"{seconds * 1e9:g} ns"


def release_deck(fixture, case):
    """ISO released at START over the case's edge, and the highest output from then until SETTLE after the edge."""
    edge, step = CASES[case]
    end = START + edge + SETTLE
    lines = [f".param tstart={START:.3e} tedge={edge:.3e}", fixture, ".control",
             f"tran {step:.3e} {end + 10 * step:.6e} 0 {step:.3e}",
             f"meas tran output max v(out) from={START:.6e} to={end:.6e}", ".endc"]
    return "\n".join(lines)


def highest_output(setup, fixture, cell, case):
    isolation = part(cell).isolation
    if not isolation:
        raise SimulationError(f"{cell} has no isolating port for the release bench to drive")
    values = setup.run(f"release_{figure_name(cell)}_{case}", cell, release_deck(fixture, case), ["output"],
                       driven=(isolation,))
    return values["output"]


def report(setup, fixture, cell):
    outputs = {case: highest_output(setup, fixture, cell, case) for case in CASES}
    case, output = worst(outputs, greatest=True)
    name = figure_name(cell)
    print(f"{name}_release_y_v = {output:.4g}")
    print(f"worst: {name}_release_y_v in the {case} release, ISO falling over {span(CASES[case][0])}")


def main(argv=None):
    setup, options = command_line("python -m wevolt.measure.release",
                                  "Highest output while ISO is released with A low, over a fast and a slow edge.", argv)
    return each_cell(setup, options, report)


if __name__ == "__main__":
    sys.exit(main())
