from dataclasses import dataclass


@dataclass(frozen=True)
class Port:
    name: str
    direction: str
    supply: str


@dataclass(frozen=True)
class CellSpec:
    name: str
    ports: tuple
    functions: dict
    supplies: tuple
    family: str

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


def _cell(name, family, signals, functions, supplies):
    ports = tuple(Port(port, direction, supply) for port, direction, supply in signals)
    ports += tuple(Port(supply, "inout", supply) for supply in supplies)
    return CellSpec(name, ports, functions, supplies, family)


CELLS = {
    cell.name: cell
    for cell in (
        _cell("wevolt_upshift_1", "upshift", [("A", "input", "VDD"), ("Y", "output", "VDDH")],
              {"Y": "A"}, ("VDD", "VDDH", "VSS")),
        _cell("wevolt_upshift_2", "upshift", [("A", "input", "VDD"), ("Y", "output", "VDDH")],
              {"Y": "A"}, ("VDD", "VDDH", "VSS")),
        _cell("wevolt_downshift_1", "downshift", [("A", "input", "VDDH"), ("Y", "output", "VDD")],
              {"Y": "A"}, ("VDD", "VSS")),
        _cell("wevolt_clamp_1", "clamp", [("A", "input", "VDDH"), ("ISO", "input", "VDDH"), ("Y", "output", "VDDH")],
              {"Y": "A & !ISO"}, ("VDD", "VDDH", "VSS")),
        _cell("wevolt_inv_1", "logic", [("A", "input", "VDD"), ("Y", "output", "VDD")],
              {"Y": "!A"}, ("VDD", "VSS")),
        _cell("wevolt_inv_2", "logic", [("A", "input", "VDD"), ("Y", "output", "VDD")],
              {"Y": "!A"}, ("VDD", "VSS")),
        _cell("wevolt_buf_1", "logic", [("A", "input", "VDD"), ("X", "output", "VDD")],
              {"X": "A"}, ("VDD", "VSS")),
        _cell("wevolt_buf_2", "logic", [("A", "input", "VDD"), ("X", "output", "VDD")],
              {"X": "A"}, ("VDD", "VSS")),
        _cell("wevolt_tiehi", "tie", [("L_HI", "output", "VDD")], {"L_HI": "1"}, ("VDD", "VSS")),
        _cell("wevolt_tielo", "tie", [("L_LO", "output", "VDD")], {"L_LO": "0"}, ("VDD", "VSS")),
        _cell("wevolt_tap", "tap", [], {}, ("VDD", "VSS")),
        _cell("wevolt_fill_1", "fill", [], {}, ("VDD", "VSS")),
        _cell("wevolt_fill_2", "fill", [], {}, ("VDD", "VSS")),
        _cell("wevolt_fill_4", "fill", [], {}, ("VDD", "VSS")),
    )
}
