import argparse
import re
import sys
from pathlib import Path

from wevolt.library import CELLS, function_inputs
from wevolt.tables import LibertyError, read_library, table_values, template_index

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|([!&|^()]))")
CONSTANTS = {"1": "1'b1", "0": "1'b0"}
BINARY = ("|", "^", "&")

# the table entry that each specify delay takes
SPECIFY_SLEW_NS = 0.1
SPECIFY_LOAD_FF = 10


class VerilogError(Exception):
    pass


def tokens(function, cell_name):
    found = []
    position = 0
    while position < len(function.rstrip()):
        match = TOKEN.match(function, position)
        if not match:
            raise VerilogError(f"cannot read the function {function!r} of {cell_name} at {function[position:].strip()!r}")
        found.append(match.group(match.lastindex))
        position = match.end()
    return found


class Parser:
    """Checks a function against the grammar; the operators bind as in Verilog,
    so the tokens translate one for one."""

    def __init__(self, function, cell):
        self.function = function
        self.cell = cell
        self.tokens = tokens(function, cell.name)
        self.position = 0

    def error(self, problem):
        return VerilogError(f"the function {self.function!r} of {self.cell.name} {problem}")

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        if token is None:
            raise self.error("ends too early")
        self.position += 1
        return token

    def parse(self):
        self.expression(0)
        if self.peek() is not None:
            raise self.error(f"has {self.peek()!r} where it should end")
        return self.tokens

    def expression(self, level):
        if level == len(BINARY):
            self.operand()
            return
        self.expression(level + 1)
        while self.peek() == BINARY[level]:
            self.take()
            self.expression(level + 1)

    def operand(self):
        token = self.take()
        if token == "!":
            self.operand()
        elif token == "(":
            self.expression(0)
            if self.take() != ")":
                raise self.error("has an unclosed '('")
        elif token not in CONSTANTS and token not in self.cell.inputs:
            raise self.error(f"uses {token!r}, which is not an input of the cell")


def expression(function, cell):
    text = ""
    for token in Parser(function, cell).parse():
        if token in BINARY:
            text += f" {token} "
        elif token == "!":
            text += "~"
        else:
            text += CONSTANTS.get(token, token)
    return text


def specify_lines(cell_spec, library, source):
    """A specify path for each timing arc of the cell in the Liberty library, with the delays of its
    cell_rise and cell_fall tables at one input slew and load."""
    cells = library.find("cell", cell_spec.name)
    if len(cells) != 1:
        raise VerilogError(f"{source} holds {len(cells)} cells {cell_spec.name}, not one")
    lines = []
    for output in cell_spec.outputs:
        pins = cells[0].find("pin", output)
        if len(pins) != 1:
            raise VerilogError(f"{source}: {cell_spec.name} has {len(pins)} pins {output}, not one")
        for timing in pins[0].find("timing"):
            related = timing.attributes.get("related_pin")
            if related not in cell_spec.inputs:
                raise VerilogError(f"{source}: an arc of {output} of {cell_spec.name} relates to {related!r}, "
                                   f"which is no input of the cell")
            delays = []
            for kind in ("cell_rise", "cell_fall"):
                tables = timing.find(kind)
                if len(tables) != 1:
                    raise VerilogError(f"{source}: the arc from {related} to {output} of {cell_spec.name} has "
                                       f"{len(tables)} {kind} tables, not one")
                template = tables[0].arguments[0] if tables[0].arguments else ""
                slews, loads = template_index(library, template, source)
                if SPECIFY_SLEW_NS not in slews or SPECIFY_LOAD_FF not in loads:
                    raise VerilogError(f"{source}: the template {template} has no entry at {SPECIFY_SLEW_NS} ns "
                                       f"and {SPECIFY_LOAD_FF} fF")
                rows = table_values(tables[0], source)
                if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
                    raise VerilogError(f"{source}: the {kind} table of {related} to {output} of {cell_spec.name} "
                                       f"is not {len(slews)} by {len(loads)}, as its template {template} is")
                delays.append(rows[slews.index(SPECIFY_SLEW_NS)][loads.index(SPECIFY_LOAD_FF)])
            lines += [f"        // cell_rise and cell_fall of {library.arguments[0]} at input slew "
                      f"{SPECIFY_SLEW_NS:g} ns and load {SPECIFY_LOAD_FF:g} fF",
                      f"        ({related} => {output}) = ({delays[0]:.3f}, {delays[1]:.3f});"]
    found = sorted(re.findall(r"\((\w+) => (\w+)\)", "\n".join(lines)))
    wanted = sorted({(pin, output) for output in cell_spec.outputs
                     for pin in function_inputs(cell_spec.functions[output])})
    if found != wanted:
        raise VerilogError(f"{source} gives {cell_spec.name} the arcs {found}, but its functions read {wanted}")
    return ["", "    specify", *lines, "    endspecify"] if lines else []


def cell_verilog(cell_spec, library=None, source=""):
    extra = sorted(set(cell_spec.functions) - set(cell_spec.outputs))
    if extra:
        raise VerilogError(f"{cell_spec.name} has functions for {', '.join(extra)}, which are not outputs")
    missing = [name for name in cell_spec.outputs if name not in cell_spec.functions]
    if missing:
        raise VerilogError(f"{cell_spec.name} has no function for {', '.join(missing)}")

    # supply ports only under USE_POWER_PINS, so that a netlist without supply nets still binds
    signals = [port.name for port in cell_spec.signals]
    supplies = list(cell_spec.supplies)
    header = [f"module {cell_spec.name} ({', '.join(signals)}", "`ifdef USE_POWER_PINS",
              f"    {', ' if signals else ''}{', '.join(supplies)}", "`endif", ");"]
    body = [f"    {port.direction} {port.name};" for port in cell_spec.signals]
    body += ["`ifdef USE_POWER_PINS", *(f"    inout {supply};" for supply in supplies), "`endif"]
    assigns = [f"    assign {name} = {expression(cell_spec.functions[name], cell_spec)};" for name in cell_spec.outputs]
    if assigns:
        body += [""] + assigns
    if library is not None:
        body += specify_lines(cell_spec, library, source)

    return "\n".join([
        "// generated by python -m wevolt.verilog from wevolt.library and the Liberty file's delays; do not edit",
        "`timescale 1ns/1ps",
        "`celldefine",
        *header,
        *body,
        "endmodule",
        "`endcelldefine",
    ]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wevolt.verilog", description="Write the functional Verilog models of wevolt cells.")
    parser.add_argument("--out", type=Path, required=True, help="folder to write CELL.v into")
    parser.add_argument("--liberty", type=Path, required=True, help="the Liberty file whose delays the specify "
                                                                     "blocks take")
    parser.add_argument("cells", nargs="*", metavar="CELL", help="cells to write (default: every cell of the library)")
    args = parser.parse_args(argv)
    args.cells = args.cells or list(CELLS)

    unknown = [name for name in args.cells if name not in CELLS]
    if unknown:
        sys.exit(f"wevolt.verilog: not wevolt cells: {', '.join(unknown)}")
    try:
        try:
            library = read_library(args.liberty.read_text(), str(args.liberty))
        except OSError as error:
            raise VerilogError(f"cannot read {args.liberty}: {error.strerror}") from None
        texts = {name: cell_verilog(CELLS[name], library, str(args.liberty)) for name in args.cells}
    except (VerilogError, LibertyError) as error:
        sys.exit(f"wevolt.verilog: {error}")
    args.out.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (args.out / f"{name}.v").write_text(text)


if __name__ == "__main__":
    main()
