import argparse
import itertools
import json
import math
import sys
import tomllib
from pathlib import Path

from .lef import DATABASE_UNITS, LefError, cell_size, four_places, read_cell
from .library import CELLS
from .rules import RuleError, kit_rules
from .template import TEMPLATE
from .tables import LibertyError
from .verilog import Parser, VerilogError

LIMITS = "signoff/wevolt.limits.toml"


def corners(limits_path=LIMITS):
    try:
        text = Path(limits_path).read_text()
    except OSError as error:
        raise LibertyError(f"cannot read the corners in {limits_path}: {error.strerror}") from None
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise LibertyError(f"cannot read the corners in {limits_path}: {error}") from None
    found = {}
    for corner in table.get("corner", []):
        try:
            if corner["name"] in found:
                raise LibertyError(f"{limits_path} names the corner {corner['name']} twice")
            found[corner["name"]] = {"process": corner["process"], "vdd": float(corner["vdd"]),
                                     "temp": float(corner["temp"]), "vddh": float(corner["params"]["vddh"])}
        except (KeyError, TypeError, ValueError):
            raise LibertyError(f"a corner in {limits_path} lacks process, vdd, temp or params.vddh") from None
    if not found:
        raise LibertyError(f"{limits_path} names no corner")
    return found


def voltage_ranges(found):
    """The least and the greatest level of each supply over the specification's corners."""
    levels = {"VDD": [corner["vdd"] for corner in found.values()], "VDDH": [corner["vddh"] for corner in found.values()]}
    return {supply: (min(values), max(values)) for supply, values in levels.items()}


def _liberty_function(function):
    return function.replace("&", "*").replace("|", "+")


SHIFTERS = {"upshift": "LH", "downshift": "HL"}
CROSSING = (*SHIFTERS, "clamp")


def related_power(spec, port):
    """The pg_pin that a signal pin relates to: its own supply where the cell has that supply, else, for an
    input, the one power pin of the cell, whose stage then takes the pin at the other level."""
    if port.supply in spec.supplies:
        return port.supply
    if port.direction != "input":
        raise LibertyError(f"the output {port.name} of {spec.name} is at {port.supply}, which is no supply pin of "
                           f"the cell, so no stage of it drives that level")
    powers = [supply for supply in spec.supplies if supply != "VSS"]
    if len(powers) != 1:
        raise LibertyError(f"{port.name} of {spec.name} is at {port.supply}, which is no supply pin of the cell, "
                           f"and the cell has {len(powers)} power pins to relate it to, not one")
    return powers[0]


def _range(ranges, supply):
    return "(%s, %s)" % tuple(four_places(value) for value in ranges[supply])


def shifter_ports(spec, ranges):
    """The data input and the output of a level shifter, refused unless the output's range lies wholly above
    the input's for an up-shifter and wholly below it for a down-shifter."""
    data = [port for port in spec.signals if port.direction == "input" and port.name != spec.enable]
    outputs = [port for port in spec.signals if port.direction == "output"]
    if len(data) != 1 or len(outputs) != 1:
        raise LibertyError(f"{spec.name} is a level shifter with the data inputs "
                           f"{' '.join(port.name for port in data) or 'none'} and the outputs "
                           f"{' '.join(port.name for port in outputs) or 'none'}, not one of each")
    (data,), (output,) = data, outputs
    low, high = ranges[data.supply], ranges[output.supply]
    found = "LH" if high[0] > low[1] else "HL" if high[1] < low[0] else "neither way"
    if found != SHIFTERS[spec.family]:
        raise LibertyError(f"{spec.name} is recorded as an {SHIFTERS[spec.family]} level shifter, but it takes "
                           f"{data.name} at {data.supply} {_range(ranges, data.supply)} to {output.name} at "
                           f"{output.supply} {_range(ranges, output.supply)}, which shifts {found}")
    return data, output


def evaluate(function, values, spec):
    """The value of a record's function for the pins' values, with the operators of Verilog."""
    try:
        words = Parser(function, spec).parse()
    except VerilogError as error:
        raise LibertyError(str(error)) from None
    expression = "".join("~" if word == "!" else str(values.get(word, word)) for word in words)
    return eval(expression, {"__builtins__": {}}) & 1


def sensitising_states(spec, pin, output):
    """Each state of the other inputs in which the pin switches the output, with whether it inverts there.
    A pin that inverts in some states and not in others is refused, since one timing sense describes it."""
    others = [name for name in spec.inputs if name != pin]
    found = []
    for levels in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, levels))
        low, high = (evaluate(spec.functions[output], {**side, pin: level}, spec) for level in (0, 1))
        if low != high:
            found.append((tuple(side.items()), low > high))
    if len({inverting for _, inverting in found}) > 1:
        raise LibertyError(f"{pin} to {output} of {spec.name} is positive in some states and negative in others, "
                           f"which no one timing sense describes")
    return found


def arc_senses(spec):
    """The timing sense of each input to output pair that has an arc."""
    senses = {}
    for output in spec.outputs:
        for pin in spec.inputs:
            if states := sensitising_states(spec, pin, output):
                senses[(pin, output)] = "negative_unate" if states[0][1] else "positive_unate"
    return senses


def clamp_condition(spec, output):
    """The clamp attribute of an isolation cell's output: which level of the enable pin holds it, and at what."""
    if not spec.enable:
        raise LibertyError(f"{spec.name} is a clamp, but its record names no enable pin")
    function = spec.functions[output]
    data = [pin for pin in spec.inputs if pin != spec.enable]
    held = {}
    for level in (1, 0):
        outputs = {evaluate(function, {spec.enable: level, **dict(zip(data, values))}, spec)
                   for values in itertools.product((0, 1), repeat=len(data))}
        if len(outputs) == 1:
            held[level] = outputs.pop()
    if len(held) != 1:
        raise LibertyError(f"the function {function!r} of {spec.name} does not hold {output} at one level "
                           f"while {spec.enable} is at one level and pass the data while it is at the other")
    (level, value), = held.items()
    condition = spec.enable if level else f"!{spec.enable}"
    return f"clamp_{value}_function", condition


TEMPLATES = {"delay": "delay_template", "power": "energy_template"}
TIMING_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")


def number(value):
    return f"{value:.5g}"


def table_lines(kind, template, rows, indent):
    body = [f'{indent}    "{", ".join(number(value) for value in row)}"' for row in rows]
    return [f"{indent}{kind} ({template}) {{", f"{indent}  values ( \\",
            *(line + (", \\" if index < len(body) - 1 else " ) ;") for index, line in enumerate(body)),
            f"{indent}}}"]


def condition(state):
    return " * ".join(pin if level else f"!{pin}" for pin, level in state.items())


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def input_states(spec):
    return [dict(zip(spec.inputs, levels)) for levels in itertools.product((0, 1), repeat=len(spec.inputs))]


def check_figures(spec, figures, grid):
    """Refuse figures that lack a table, a capacitance or a leakage state that the cell needs, or that hold a
    value that is not a finite number, a slew or capacitance of zero or less, or a table of another shape."""
    def finite(value, what):
        if not is_number(value):
            raise LibertyError(f"{what} of {spec.name} is {value!r}, not a finite number")
        return value

    slews, loads = grid
    try:
        for pin in spec.inputs:
            for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
                if not finite(figures["pins"][pin][key], f"the {key} of {pin}") > 0:
                    raise LibertyError(f"the {key} of {pin} of {spec.name} is {figures['pins'][pin][key]}, not positive")
        states = [dict(entry["when"]) for entry in figures["leakage"]]
        for entry in figures["leakage"]:
            finite(entry["value"], "a leakage figure")
        wanted = input_states(spec)
        if sorted(map(sorted, map(dict.items, states))) != sorted(map(sorted, map(dict.items, wanted))):
            raise LibertyError(f"the leakage figures of {spec.name} hold the states {states}, not each input state once")
        pairs = arc_senses(spec)
        found = {(arc["pin"], arc["output"]): arc["sense"] for arc in figures["arcs"]}
        if len(found) != len(figures["arcs"]) or found != pairs:
            raise LibertyError(f"the figures of {spec.name} hold the arcs {sorted(found.items())}, but its "
                               f"function gives {sorted(pairs.items())}")
        for arc in figures["arcs"]:
            for kind in (*TIMING_TABLES, *POWER_TABLES):
                rows = arc[kind]
                if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
                    raise LibertyError(f"the {kind} table of {arc['pin']} to {arc['output']} of {spec.name} is not "
                                       f"{len(slews)} by {len(loads)}")
                for row in rows:
                    for value in row:
                        finite(value, f"a {kind} entry of {arc['pin']} to {arc['output']}")
                        if kind.endswith("transition") and value <= 0:
                            raise LibertyError(f"the {kind} table of {arc['pin']} to {arc['output']} of "
                                               f"{spec.name} holds a slew of {value}")
            # one edge may give energy back to a supply, but a cycle of both edges must draw some
            for row_rise, row_fall in zip(arc["rise_power"], arc["fall_power"]):
                for rise, fall in zip(row_rise, row_fall):
                    if rise + fall < 0:
                        raise LibertyError(f"{arc['pin']} to {arc['output']} of {spec.name} gives a rise plus "
                                           f"fall energy of {rise + fall:.4g} fJ, below zero")
    except (KeyError, TypeError) as error:
        raise LibertyError(f"the figures of {spec.name} lack {error}") from None


def greatest_load(spec, figures, output):
    """The greatest load of the grid up to which no arc of the output gives a transition beyond the last
    input slew, so that the cells it drives are never timed past their tables."""
    loads, top = figures["loads"], figures["slews"][-1]
    tables = [arc[kind] for arc in figures["arcs"] if arc["output"] == output
              for kind in ("rise_transition", "fall_transition")]
    within = 0
    for column in range(len(loads)):
        if any(row[column] > top for table in tables for row in table):
            break
        within = column + 1
    if not within:
        raise LibertyError(f"{output} of {spec.name} gives a transition above the last input slew of {top} ns "
                           f"at the least load of the grid")
    return loads[within - 1]


def timing_lines(spec, figures, output):
    lines = []
    for arc in figures["arcs"]:
        if arc["output"] != output:
            continue
        lines += ["      timing () {", f"        related_pin : \"{arc['pin']}\" ;",
                  f"        timing_sense : {arc['sense']} ;", "        timing_type : combinational ;"]
        for kind in TIMING_TABLES:
            lines += table_lines(kind, TEMPLATES["delay"], arc[kind], "        ")
        lines += ["      }", "      internal_power () {", f"        related_pin : \"{arc['pin']}\" ;"]
        for kind in POWER_TABLES:
            lines += table_lines(kind, TEMPLATES["power"], arc[kind], "        ")
        lines.append("      }")
    return lines


def cell_liberty(spec, area, ranges, figures=None):
    for port in spec.signals:
        if port.supply not in ranges:
            raise LibertyError(f"{port.name} of {spec.name} is at {port.supply}, which no voltage_map names")
    lines = [f"  cell ({spec.name}) {{", f"    area : {four_places(area)} ;"]
    if figures:
        leakage = figures["leakage"]
        lines.append(f"    cell_leakage_power : {number(sum(entry['value'] for entry in leakage) / len(leakage))} ;")
        for entry in leakage if spec.inputs else ():
            lines += ["    leakage_power () {", f"      when : \"{condition(entry['when'])}\" ;",
                      f"      value : {number(entry['value'])} ;", "    }"]

    # synthesis maps no logic onto the cells that cross supplies
    if spec.family in CROSSING:
        lines.append("    dont_use : true ;")
    shifter = SHIFTERS.get(spec.family)
    if shifter:
        data, output = shifter_ports(spec, ranges)
        lines += ["    is_level_shifter : true ;", f"    level_shifter_type : {shifter} ;",
                  f"    input_voltage_range {_range(ranges, data.supply)} ;",
                  f"    output_voltage_range {_range(ranges, output.supply)} ;"]
    if spec.family == "clamp":
        lines.append("    is_isolation_cell : true ;")

    # supplies
    for supply in spec.supplies:
        kind = "primary_ground" if supply == "VSS" else "primary_power"
        lines += [f"    pg_pin ({supply}) {{", f"      voltage_name : {supply} ;", f"      pg_type : {kind} ;"]
        if supply == "VDD" and spec.family in CROSSING:
            lines.append("      std_cell_main_rail : true ;")
        lines.append("    }")

    # signals
    for port in spec.signals:
        related = related_power(spec, port)
        lines += [f"    pin ({port.name}) {{", f"      direction : {port.direction} ;",
                  f"      related_power_pin : {related} ;", "      related_ground_pin : VSS ;"]
        if shifter or port.supply != related:
            lines.append(f"      {port.direction}_signal_level : {port.supply} ;")
        if shifter and port.name == data.name:
            lines.append("      level_shifter_data_pin : true ;")
        if port.direction == "input" and spec.family == "clamp":
            role = "enable" if port.name == spec.enable else "data"
            lines.append(f"      isolation_cell_{role}_pin : true ;")
        if port.direction == "output":
            lines.append(f"      function : \"{_liberty_function(spec.functions[port.name])}\" ;")
        if port.direction == "output" and spec.family == "clamp":
            lines.append("      %s : \"%s\" ;" % clamp_condition(spec, port.name))
        if figures and port.direction == "input":
            lines += [f"      {key} : {number(figures['pins'][port.name][key])} ;"
                      for key in ("capacitance", "rise_capacitance", "fall_capacitance")]
        if figures and port.direction == "output":
            lines.append(f"      max_capacitance : {number(greatest_load(spec, figures, port.name))} ;")
            lines += timing_lines(spec, figures, port.name)
        lines.append("    }")
    lines.append("  }")
    return lines


def library_liberty(corner_name, corner, areas, ranges, figures):
    """A corner's library. figures holds the grid and each characterised cell's figures, as
    python -m wevolt.characterise writes them."""
    try:
        slews, loads, measured = figures["slews_ns"], figures["loads_ff"], figures["cells"]
    except (KeyError, TypeError):
        raise LibertyError(f"the figures of {corner_name} lack the grid or the cells") from None
    for name, index in (("slews_ns", slews), ("loads_ff", loads)):
        if not isinstance(index, list) or not index or not all(is_number(value) and value > 0 for value in index) \
                or sorted(set(index)) != index:
            raise LibertyError(f"the {name} of the figures of {corner_name} are {index!r}, not rising finite "
                               f"numbers above zero")
    for name in areas:
        if CELLS[name].signals and name not in measured:
            raise LibertyError(f"the figures of {corner_name} hold no {name}")
        if name in measured:
            check_figures(CELLS[name], measured[name], (slews, loads))
    index = [f'    index_1 ("{", ".join(number(value) for value in slews)}") ;',
             f'    index_2 ("{", ".join(number(value) for value in loads)}") ;']
    lines = [
        "/* generated by python -m wevolt.liberty from the cells' GDS files, the corners of the",
        "   specification and the figures of python -m wevolt.characterise */",
        f"library (wevolt_{corner_name}) {{",
        "  technology (cmos) ;",
        "  delay_model : table_lookup ;",
        "  time_unit : \"1ns\" ;",
        "  voltage_unit : \"1V\" ;",
        "  current_unit : \"1uA\" ;",
        "  pulling_resistance_unit : \"1kohm\" ;",
        "  leakage_power_unit : \"1nW\" ;",
        "  capacitive_load_unit (1, ff) ;",
        "  slew_lower_threshold_pct_rise : 10 ;",
        "  slew_upper_threshold_pct_rise : 90 ;",
        "  slew_lower_threshold_pct_fall : 10 ;",
        "  slew_upper_threshold_pct_fall : 90 ;",
        "  input_threshold_pct_rise : 50 ;",
        "  input_threshold_pct_fall : 50 ;",
        "  output_threshold_pct_rise : 50 ;",
        "  output_threshold_pct_fall : 50 ;",
        "  nom_process : 1 ;",
        f"  nom_voltage : {four_places(corner['vdd'])} ;",
        f"  nom_temperature : {four_places(corner['temp'])} ;",
        f"  voltage_map (VDD, {four_places(corner['vdd'])}) ;",
        f"  voltage_map (VDDH, {four_places(corner['vddh'])}) ;",
        "  voltage_map (VSS, 0) ;",
        f"  /* models of the kit's {corner['process']} process */",
        f"  operating_conditions ({corner_name}) {{",
        "    process : 1 ;",
        f"    voltage : {four_places(corner['vdd'])} ;",
        f"    temperature : {four_places(corner['temp'])} ;",
        "  }",
        f"  default_operating_conditions : {corner_name} ;",
        f"  default_max_transition : {number(slews[-1])} ;",
        f"  lu_table_template ({TEMPLATES['delay']}) {{",
        "    variable_1 : input_net_transition ;",
        "    variable_2 : total_output_net_capacitance ;",
        *index,
        "  }",
        f"  power_lut_template ({TEMPLATES['power']}) {{",
        "    variable_1 : input_transition_time ;",
        "    variable_2 : total_output_net_capacitance ;",
        *index,
        "  }",
    ]
    for name, area in areas.items():
        cell_figures = measured.get(name)
        lines += cell_liberty(CELLS[name], area, ranges,
                              cell_figures and {**cell_figures, "loads": loads, "slews": slews})
    lines.append("}")
    return "\n".join(lines) + "\n"


def cell_areas(gds_folder, names):
    rules = kit_rules()
    areas = {}
    for name in names:
        if name not in CELLS:
            raise LibertyError(f"{name} is not a wevolt cell")
        path = Path(gds_folder) / f"{name}.gds"
        layout, cell = read_cell(path, name)
        width, height = cell_size(cell, rules, TEMPLATE, path)
        areas[name] = round(width * height / DATABASE_UNITS ** 2, 4)
    return areas


def read_figures(folder, corner_name):
    path = Path(folder) / f"{corner_name}.json"
    try:
        return json.loads(path.read_text())
    except OSError as error:
        raise LibertyError(f"cannot read the figures {path}: {error.strerror}") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise LibertyError(f"cannot read the figures {path}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wevolt.liberty",
                                     description="Write the Liberty files of wevolt cells, one for each corner.")
    parser.add_argument("--gds", type=Path, required=True, help="folder holding CELL.gds for each cell")
    parser.add_argument("--out", type=Path, required=True, help="folder to write wevolt_CORNER.lib into")
    parser.add_argument("--figures", type=Path, required=True,
                        help="folder holding CORNER.json from python -m wevolt.characterise")
    parser.add_argument("--limits", default=LIMITS, help="the specification's corners")
    parser.add_argument("cells", nargs="*", metavar="CELL", help="cells to write (default: every cell of the library)")
    options = parser.parse_args(argv)
    options.cells = options.cells or list(CELLS)

    try:
        areas = cell_areas(options.gds, options.cells)
        found = corners(options.limits)
        ranges = voltage_ranges(found)
        texts = {name: library_liberty(name, corner, areas, ranges, read_figures(options.figures, name))
                 for name, corner in found.items()}
    except (LibertyError, LefError, RuleError) as error:
        sys.exit(f"wevolt.liberty: {error}")
    options.out.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (options.out / f"wevolt_{name}.lib").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
