import re
from dataclasses import dataclass
from pathlib import Path

from .devices import MODELS, Device

SCALE = {"": 1.0, "u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}
DIRECTIONS = {"I": "input", "O": "output", "B": "inout"}


class SchematicError(Exception):
    pass


@dataclass(frozen=True)
class Schematic:
    name: str
    ports: tuple
    devices: tuple
    directions: tuple = ()

    @property
    def pins(self):
        """Each port with its direction from the *.PININFO line, in the order of the .SUBCKT line."""
        return tuple(zip(self.ports, self.directions))

    @property
    def signals(self):
        return tuple(port for port, direction in self.pins if direction != "inout")

    @property
    def supplies(self):
        return tuple(port for port, direction in self.pins if direction == "inout")

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise SchematicError(f"{self.name}: no device {name} in the schematic")

    @property
    def nets(self):
        found = set(self.ports)
        for device in self.devices:
            found.update((device.drain, device.gate, device.source, device.bulk))
        return found


def _microns(text, where):
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([unpm]?)", text.strip().lower())
    if not match:
        raise SchematicError(f"{where}: cannot read the size {text!r}")
    return round(float(match.group(1)) * SCALE[match.group(2)], 6)


def _pininfo(words, where):
    found = {}
    for word in words:
        port, _, letter = word.rpartition(":")
        if not port or letter.upper() not in DIRECTIONS:
            raise SchematicError(f"{where}: cannot read {word!r} in *.PININFO; a pin is NAME:I, NAME:O or NAME:B")
        if port in found:
            raise SchematicError(f"{where}: *.PININFO gives {port} twice")
        found[port] = DIRECTIONS[letter.upper()]
    return found


def parse(text, source="schematic"):
    lines = []
    pininfo = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.upper().startswith("*.PININFO"):
            if pininfo is not None:
                raise SchematicError(f"{source}:{number}: a second *.PININFO line")
            pininfo = (number, _pininfo(line.split()[1:], f"{source}:{number}"))
            continue
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise SchematicError(f"{source}:{number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
            continue
        lines.append((number, line))

    name, ports, devices, closed = None, (), [], False
    for number, line in lines:
        where = f"{source}:{number}"
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if name is not None:
                raise SchematicError(f"{where}: a second .SUBCKT; one cell a file")
            if len(words) < 2:
                raise SchematicError(f"{where}: .SUBCKT without a name")
            name, ports = words[1], tuple(words[2:])
        elif head == ".ends":
            if name is None:
                raise SchematicError(f"{where}: .ENDS before .SUBCKT")
            closed = True
        elif head.startswith("m"):
            if name is None or closed:
                raise SchematicError(f"{where}: device outside the .SUBCKT")
            if len(words) < 6:
                raise SchematicError(f"{where}: a MOS needs drain, gate, source, bulk and model")
            drain, gate, source, bulk, model = words[1:6]
            if model not in MODELS:
                raise SchematicError(f"{where}: unknown device {model}")
            values = {}
            for word in words[6:]:
                if "=" not in word:
                    raise SchematicError(f"{where}: cannot read {word!r}")
                key, value = word.split("=", 1)
                values[key.lower()] = value
            unknown = set(values) - {"w", "l", "ng"}
            if unknown:
                raise SchematicError(f"{where}: parameters {sorted(unknown)} are not used by the generators")
            if "w" not in values or "l" not in values:
                raise SchematicError(f"{where}: a MOS needs w and l")
            fingers = values.get("ng", "1")
            if not fingers.isdigit() or int(fingers) < 1:
                raise SchematicError(f"{where}: ng must be a whole number of fingers")
            devices.append(Device(words[0], model, drain, gate, source, bulk,
                                  _microns(values["w"], where), _microns(values["l"], where), int(fingers)))
        else:
            raise SchematicError(f"{where}: the generators read MOS devices only, not {words[0]!r}")
    if name is None:
        raise SchematicError(f"{source}: no .SUBCKT")
    if not closed:
        raise SchematicError(f"{source}: .SUBCKT {name} has no .ENDS")
    names = [device.name for device in devices]
    if len(set(names)) != len(names):
        raise SchematicError(f"{source}: a device name is used twice")
    directions = ()
    if pininfo is not None:
        number, found = pininfo
        if set(found) != set(ports):
            raise SchematicError(f"{source}:{number}: *.PININFO names {sorted(found)}, but .SUBCKT {name} has the "
                                 f"ports {sorted(ports)}")
        directions = tuple(found[port] for port in ports)
    return Schematic(name, ports, tuple(devices), directions)


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SchematicError(f"cannot read the schematic {path}: {error.strerror}") from None
    return parse(text, str(path))
