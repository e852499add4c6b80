import math
import re
from dataclasses import dataclass, field


class LibertyError(Exception):
    pass


@dataclass
class Group:
    """A Liberty group: its kind, its arguments, its attributes by name, and its groups in order."""

    kind: str
    arguments: list
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def find(self, kind, *arguments):
        found = [group for group in self.groups if group.kind == kind and group.arguments[:len(arguments)] == list(arguments)]
        return found


LIBERTY_TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))', re.S)


def liberty_tokens(text, source):
    found = []
    position = 0
    while position < len(text.rstrip()):
        match = LIBERTY_TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise LibertyError(f"{source} line {line}: cannot read {text[position:position + 40].strip()!r}")
        position = match.end()
        if match[2]:
            found.append(("string", match[2][1:-1].replace("\\\n", "")))
        elif match[3]:
            found.append(("mark", match[3]))
        elif match[5]:
            found.append(("word", match[5]))
    return found


def read_library(text, source="the Liberty text"):
    """The top group of a Liberty file, refused unless it is one library group and every group is closed."""
    tokens = liberty_tokens(text, source)
    position = 0

    def error(problem):
        raise LibertyError(f"{source}: {problem}")

    def take(kind=None, value=None):
        nonlocal position
        if position >= len(tokens):
            error("ends inside a group")
        token = tokens[position]
        if (kind and token[0] != kind) or (value and token[1] != value):
            error(f"has {token[1]!r} where {value or kind} should be")
        position += 1
        return token[1]

    def values_until(end):
        found = []
        while tokens[position:position + 1] != [("mark", end)]:
            if position >= len(tokens):
                error("ends inside a list")
            token = take()
            if token != ",":
                found.append(token)
        take("mark", end)
        return found

    def body(made):
        take("mark", "{")
        while tokens[position:position + 1] != [("mark", "}")]:
            name = take()
            following = take("mark")
            if following == ":":
                made.attributes[name] = take()
                take("mark", ";")
            elif following == "(":
                arguments = values_until(")")
                if tokens[position:position + 1] == [("mark", "{")]:
                    made.groups.append(body(Group(name, arguments)))
                else:
                    take("mark", ";")
                    made.attributes.setdefault(name, []).append(arguments)
            else:
                error(f"has {following!r} after {name}")
        take("mark", "}")
        return made

    if take("word") != "library":
        error("does not begin with a library group")
    take("mark", "(")
    top = body(Group("library", values_until(")")))
    if position != len(tokens):
        error(f"goes on after the library group with {tokens[position][1]!r}")
    return top


def table_values(group, source):
    """The rows of a table group as numbers."""
    try:
        (rows,) = group.attributes["values"]
        rows = [[float(value) for value in row.split(",")] for row in rows]
    except (KeyError, ValueError, TypeError):
        raise LibertyError(f"{source}: the {group.kind} table holds no values that read as numbers") from None
    if not all(math.isfinite(value) for row in rows for value in row):
        raise LibertyError(f"{source}: the {group.kind} table holds a value that is not a finite number")
    return rows


def template_index(library, template, source):
    found = library.find("lu_table_template", template) + library.find("power_lut_template", template)
    if len(found) != 1:
        raise LibertyError(f"{source} defines the template {template} {len(found)} times")
    try:
        return [[float(value) for value in found[0].attributes[key][0][0].split(",")] for key in ("index_1", "index_2")]
    except (KeyError, ValueError, IndexError):
        raise LibertyError(f"{source}: the template {template} has no numeric index_1 and index_2") from None
