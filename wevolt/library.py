import tomllib
from dataclasses import dataclass
from pathlib import Path

from .cells import gate, island, support
from .schematic import SchematicError, read

SCHEMATICS = Path(__file__).resolve().parents[1] / "cells"
RAILS = ("VDD", "VDDH")


class RecordError(Exception):
    pass


@dataclass(frozen=True)
class Record:
    """What the schematic cannot say of a cell: the plan that draws it, its function, the supply of each
    signal pin in the order of the .SUBCKT line, and the pin that isolates it."""

    name: str
    plan: object
    family: str
    functions: dict
    pin_supplies: dict
    enable: str = ""


@dataclass(frozen=True)
class Port:
    name: str
    direction: str
    supply: str


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    functions: dict
    supplies: tuple
    family: str
    plan: object = None
    enable: str = ""

    @property
    def signals(self):
        return tuple(port for port in self.ports if port.direction in ("input", "output"))

    @property
    def inputs(self):
        return tuple(port.name for port in self.ports if port.direction == "input")

    @property
    def outputs(self):
        return tuple(port.name for port in self.ports if port.direction == "output")

    @property
    def port_order(self):
        return tuple(port.name for port in self.ports)


RECORDS = (
    Record("wevolt_upshift_1", island.UPSHIFT, "upshift", {"Y": "A"}, {"A": "VDD", "Y": "VDDH"}),
    Record("wevolt_upshift_2", island.UPSHIFT, "upshift", {"Y": "A"}, {"A": "VDD", "Y": "VDDH"}),
    Record("wevolt_downshift_1", gate.DOWNSHIFT, "downshift", {"Y": "A"}, {"A": "VDDH", "Y": "VDD"}),
    Record("wevolt_clamp_1", island.CLAMP, "clamp", {"Y": "A & !ISO"}, {"A": "VDDH", "ISO": "VDDH", "Y": "VDDH"},
           enable="ISO"),
    Record("wevolt_inv_1", gate.INVERTER, "logic", {"Y": "!A"}, {"A": "VDD", "Y": "VDD"}),
    Record("wevolt_inv_2", gate.INVERTER, "logic", {"Y": "!A"}, {"A": "VDD", "Y": "VDD"}),
    Record("wevolt_buf_1", gate.BUFFER, "logic", {"X": "A"}, {"A": "VDD", "X": "VDD"}),
    Record("wevolt_buf_2", gate.BUFFER, "logic", {"X": "A"}, {"A": "VDD", "X": "VDD"}),
    Record("wevolt_tiehi", gate.TIE, "tie", {"L_HI": "1"}, {"L_HI": "VDD"}),
    Record("wevolt_tielo", gate.TIE, "tie", {"L_LO": "0"}, {"L_LO": "VDD"}),
    Record("wevolt_tap", support.TAP, "tap", {}, {}),
    Record("wevolt_fill_1", support.fill(1), "fill", {}, {}),
    Record("wevolt_fill_2", support.fill(2), "fill", {}, {}),
    Record("wevolt_fill_4", support.fill(4), "fill", {}, {}),
)


def function_inputs(expression):
    """The pin names that a function expression reads."""
    words = "".join(character if character.isalnum() or character == "_" else " " for character in expression)
    return [word for word in words.split() if not word.isdigit()]


def check_record(record, schematic):
    """Refuse a record that names a pin the schematic lacks, takes a pin in another direction than the
    schematic's *.PININFO, lists the pins' supplies in another order than the .SUBCKT line, leaves an
    output without a function or an input unread, or puts a pin on a supply the library does not have."""
    name = record.name
    if schematic.name != name:
        raise RecordError(f"{name}: the schematic describes the cell {schematic.name}")
    if not schematic.directions:
        raise RecordError(f"{name}: the schematic has no *.PININFO line, so its pins have no direction")
    directions = dict(schematic.pins)
    read_pins = [pin for text in record.functions.values() for pin in function_inputs(text)]
    named = [*record.pin_supplies, *record.functions, *read_pins, *([record.enable] if record.enable else [])]
    if missing := sorted({pin for pin in named if pin not in directions}):
        raise RecordError(f"{name}: the record names {', '.join(missing)}, which the schematic's ports "
                          f"{' '.join(schematic.ports)} lack")

    # directions
    wanted = {pin: "output" for pin in record.functions}
    wanted |= {pin: "input" for pin in read_pins}
    if record.enable:
        wanted[record.enable] = "input"
    for pin, direction in wanted.items():
        if directions[pin] != direction:
            raise RecordError(f"{name}: the record takes {pin} as an {direction}, but the schematic's *.PININFO "
                              f"gives it as an {directions[pin]}")

    # outputs driven, inputs read
    if unset := [pin for pin in schematic.ports if directions[pin] == "output" and pin not in record.functions]:
        raise RecordError(f"{name}: the record gives no function for the output {', '.join(unset)}")
    if unread := [pin for pin in schematic.ports if directions[pin] == "input" and pin not in read_pins
                  and pin != record.enable]:
        raise RecordError(f"{name}: no function reads the input {', '.join(unread)}, and it is not the enable pin")

    # signal pins in order, on rails
    signals = [pin for pin in schematic.ports if directions[pin] != "inout"]
    if list(record.pin_supplies) != signals:
        raise RecordError(f"{name}: the record gives supplies for {' '.join(record.pin_supplies) or 'no pin'}, but "
                          f"the schematic's signal pins are {' '.join(signals) or 'none'}, in that order")
    if strays := [f"{pin} on {supply}" for pin, supply in record.pin_supplies.items() if supply not in RAILS]:
        raise RecordError(f"{name}: the record puts {', '.join(strays)}, but the library's rails are "
                          f"{' and '.join(RAILS)}")


def cell_of(record, schematic):
    check_record(record, schematic)
    ports = tuple(Port(pin, direction, record.pin_supplies.get(pin, pin)) for pin, direction in schematic.pins)
    return Cell(record.name, ports, record.functions, schematic.supplies, record.family, record.plan, record.enable)


def load(records=RECORDS, folder=SCHEMATICS):
    cells = {}
    for record in records:
        if record.name in cells:
            raise RecordError(f"{record.name} has two records")
        try:
            schematic = read(Path(folder) / f"{record.name}.cdl")
        except SchematicError as error:
            raise RecordError(str(error)) from None
        cells[record.name] = cell_of(record, schematic)
    return cells


CELLS = load()


def configuration_differences(path, cells=None):
    """Where the sign-off configuration's cell lists differ from the records: a cell on one side only or twice,
    a [[cell]] whose ports are not the schematic's in its order, and a [[cell]] whose levels and bias do not
    put on VDDH the pins and the supply that the record puts there."""
    cells = CELLS if cells is None else cells
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"cannot read the sign-off configuration {path}: {error}") from None
    try:
        listed = list(table["library"]["cells"])
        entries = [(entry["name"], entry["ports"].split(), entry.get("levels", {}), entry.get("bias", {}))
                   for entry in table["cell"]]
    except (KeyError, TypeError, AttributeError):
        raise RecordError(f"{path} has no [library] cells list or a [[cell]] without name and ports") from None

    found = [f"{name} is in [library] cells {listed.count(name)} times" for name in dict.fromkeys(listed)
             if listed.count(name) > 1]
    names = [name for name, *_ in entries]
    found += [f"{name} has {names.count(name)} [[cell]] entries" for name in dict.fromkeys(names)
              if names.count(name) > 1]
    for name in cells:
        if name not in listed:
            found.append(f"{name} has a record but is not in [library] cells")
        if name not in names:
            found.append(f"{name} has a record but no [[cell]] entry")
    found += [f"{name} is in [library] cells but has no record" for name in dict.fromkeys(listed) if name not in cells]

    for name, ports, levels, bias in entries:
        if name not in cells:
            found.append(f"[[cell]] {name} has no record")
            continue
        cell = cells[name]
        if ports != list(cell.port_order):
            found.append(f"[[cell]] {name} gives the ports {' '.join(ports)}, but its schematic has "
                         f"{' '.join(cell.port_order)}")

        # pins and supply on VDDH
        high = sorted(port.name for port in cell.signals if port.supply == "VDDH")
        levelled = sorted(pin for pin, level in levels.items() if "vddh" in str(level).lower())
        if levelled != high:
            found.append(f"[[cell]] {name} gives VDDH levels to {' '.join(levelled) or 'no pin'}, but its record "
                         f"puts {' '.join(high) or 'no pin'} on VDDH")
        biased = sorted(bias)
        supplied = ["VDDH"] if "VDDH" in cell.supplies else []
        if biased != supplied:
            found.append(f"[[cell]] {name} biases {' '.join(biased) or 'no supply'}, but its schematic has "
                         f"{' '.join(supplied) or 'no VDDH'} as a supply pin")
    return found
