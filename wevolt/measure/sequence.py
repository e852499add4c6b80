import sys
from dataclasses import dataclass

from .ngspice import command_line, each_cell, figure_name, part, probe
from .search import worst

SWITCH = 1e-6
RAMP = 10e-6
SETTLE = 1e-6
HOLD = 1.0
HOT = 125.0

# The ramp runs with steps of at most 1 ns. With the long steps of the hold, the implicit
# integration damps the latch's own unstable mode, and a latch that would resolve in a
# nanosecond stays balanced between its states, drawing current that no real cell draws.
RAMP_STEP = 1e-9

# each case steps VDD, VDDH and the input from a first level to a second, then holds
CASES = {
    "vdd_off_after_high": {"low": ("vdd", 0), "high": ("vddh", "vddh"), "in": ("vdd", 0)},
    "vdd_off_after_low": {"low": ("vdd", 0), "high": ("vddh", "vddh"), "in": (0, 0)},
    "vddh_on_without_vdd": {"low": (0, 0), "high": (0, "vddh"), "in": (0, 0)},
}

# An input of the VDDH domain keeps its level while VDD goes off, and may rise with VDDH. An input
# held at half of VDDH finds a stage whose pull-up and pull-down conduct at once.
VDDH_INPUT_CASES = {
    "vdd_off_after_high": {"low": ("vdd", 0), "high": ("vddh", "vddh"), "in": ("vddh", "vddh")},
    "vdd_off_after_low": {"low": ("vdd", 0), "high": ("vddh", "vddh"), "in": (0, 0)},
    "vdd_off_with_input_half": {"low": ("vdd", 0), "high": ("vddh", "vddh"), "in": ("vddh/2", "vddh/2")},
    "vddh_on_with_input_high": {"low": (0, 0), "high": (0, "vddh"), "in": (0, "vddh")},
    "vddh_on_with_input_low": {"low": (0, 0), "high": (0, "vddh"), "in": (0, 0)},
}


@dataclass(frozen=True)
class Held:
    """The VDDH current in nA, the greater at the end of the ramp and after the hold, and the highest output in V
    over the ramp, its settling and the hold."""

    current: float
    output: float


def cases(cell):
    return VDDH_INPUT_CASES if part(cell).input_supply == "vddh" else CASES


def _levels(cell, case, held):
    steps = cases(cell)[case]
    pairs = {source: (second, second) if held else (first, second) for source, (first, second) in steps.items()}
    return " ".join(f"{source}_first={first} {source}_second={second}" for source, (first, second) in pairs.items())


def _temperature(temperature):
    return [] if temperature is None else [f"option temp={temperature:g}"]


def ramp_deck(fixture, cell, case, temperature=None):
    """The supplies step at SWITCH over RAMP, and the cell settles for SETTLE."""
    end = SWITCH + RAMP + SETTLE
    lines = [f".param tswitch={SWITCH:.3e} tramp={RAMP:.3e} {_levels(cell, case, False)}", fixture, ".control",
             *_temperature(temperature), f"tran {RAMP_STEP:.3e} {end + 10 * RAMP_STEP:.6e} 0 {RAMP_STEP:.3e}",
             f"meas tran current find i(vhigh) at={end:.6e}", f"meas tran output max v(out) from=0 to={end:.6e}"]
    lines += [f"meas tran level_{node} find v({probe(cell, node)}) at={end:.6e}" for node in part(cell).nodes]
    return "\n".join([*lines, ".endc"]), ["current", "output", *(f"level_{node}" for node in part(cell).nodes)]


def hold_deck(fixture, cell, case, levels, temperature=None):
    """The second levels held for HOLD, from the node levels that the ramp ended at."""
    lines = [f".param tswitch={SWITCH:.3e} tramp={RAMP:.3e} {_levels(cell, case, True)}", fixture]
    lines += [f".ic v({probe(cell, node)})={levels[node]:.6e}" for node in part(cell).nodes]
    lines += [".control", *_temperature(temperature), f"tran {HOLD / 1000:.3e} {HOLD * 1.001:.6e} 0 {HOLD / 100:.3e}",
              f"meas tran current find i(vhigh) at={HOLD:.6e}",
              f"meas tran output max v(out) from=0 to={HOLD:.6e}", ".endc"]
    return "\n".join(lines)


def held_state(setup, fixture, cell, case, temperature=None):
    label = f"{figure_name(cell)}_{case}_" + ("corner" if temperature is None else f"{temperature:g}C")
    body, wanted = ramp_deck(fixture, cell, case, temperature)
    ramp = setup.run(f"ramp_{label}", cell, body, wanted)
    levels = {node: ramp[f"level_{node}"] for node in part(cell).nodes}
    held = setup.run(f"hold_{label}", cell, hold_deck(fixture, cell, case, levels, temperature), ["current", "output"])
    return Held(max(abs(ramp["current"]), abs(held["current"])) * 1e9, max(ramp["output"], held["output"]))


def held_states(setup, fixture, cell, corner_temperature):
    """Every case of the cell, at the corner's temperature and at 125 C."""
    temperatures = [None] + [HOT] * (abs(corner_temperature - HOT) > 0.01)
    return {(case, temperature): held_state(setup, fixture, cell, case, temperature)
            for case in cases(cell) for temperature in temperatures}


def greatest(states, quantity):
    """The case and temperature with the greatest current or output, and that value."""
    return worst({key: getattr(state, quantity) for key, state in states.items()}, greatest=True)


def worst_current(setup, fixture, cell, corner_temperature):
    return greatest(held_states(setup, fixture, cell, corner_temperature), "current")


def _place(key):
    case, temperature = key
    place = "the corner's temperature" if temperature is None else f"{temperature:g} C"
    return f"{case.replace('_', ' ')} at {place}"


def report(setup, fixture, cell, corner_temperature):
    states = held_states(setup, fixture, cell, corner_temperature)
    name = figure_name(cell)
    key, current = greatest(states, "current")
    print(f"{name}_vddh_na = {current:.4g}")
    print(f"worst: {name}_vddh_na in {_place(key)}")
    if part(cell).isolation:
        key, output = greatest(states, "output")
        print(f"{name}_y_v = {output:.4g}")
        print(f"worst: {name}_y_v in {_place(key)}")


def main(argv=None):
    setup, options = command_line(
        "python -m wevolt.measure.sequence", "VDDH current after each supply sequence, held for 1 s, and the "
        "output of an isolating cell.", argv,
        lambda parser: parser.add_argument("--temperature", type=float, required=True,
                                           help="the corner's temperature in C"))
    return each_cell(setup, options,
                     lambda setup, fixture, cell: report(setup, fixture, cell, options.temperature))


if __name__ == "__main__":
    sys.exit(main())
