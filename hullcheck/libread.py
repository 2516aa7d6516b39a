# Liberty reading

import re
from dataclasses import dataclass, field
from pathlib import Path


class LibertyReadError(Exception):
    pass


@dataclass
class Group:
    kind: str
    args: list
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]


_TOKEN = re.compile(r'\s*("(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+)')


def _tokens(text, path):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")
    position, found = 0, []
    while position < len(text):
        match = _TOKEN.match(text, position)
        if not match:
            if text[position:].strip():
                raise LibertyReadError(f"{path}: cannot read '{text[position:position + 40]}'")
            break
        found.append(match.group(1))
        position = match.end()
    return found


def read(path):
    """The top group of a Liberty file."""
    path = Path(path)
    if not path.is_file():
        raise LibertyReadError(f"{path}: no such Liberty file")
    tokens = _tokens(path.read_text(), path)
    group, index = _group(tokens, 0, path)
    return group


def _value(token):
    return token[1:-1] if token.startswith('"') else token


def _group(tokens, index, path):
    kind = tokens[index]
    if tokens[index + 1] != "(":
        raise LibertyReadError(f"{path}: group {kind} without arguments")
    args, index = _arguments(tokens, index + 2, path)
    if tokens[index] != "{":
        raise LibertyReadError(f"{path}: group {kind} without a body")
    group = Group(kind, args)
    index += 1
    while tokens[index] != "}":
        name = tokens[index]
        following = tokens[index + 1]
        if following == ":":
            group.attributes[name] = _value(tokens[index + 2])
            index += 3
            if tokens[index] == ";":
                index += 1
        elif following == "(":
            args, after = _arguments(tokens, index + 2, path)
            if tokens[after] == "{":
                child, index = _group(tokens, index, path)
                group.groups.append(child)
            else:
                group.complex.setdefault(name, []).append(args)
                index = after + 1 if tokens[after] == ";" else after
        else:
            raise LibertyReadError(f"{path}: cannot read '{name} {following}' in {kind}")
        if index >= len(tokens):
            raise LibertyReadError(f"{path}: group {kind} is not closed")
    return group, index + 1


def _arguments(tokens, index, path):
    args = []
    while tokens[index] != ")":
        if tokens[index] != ",":
            args.append(_value(tokens[index]))
        index += 1
        if index >= len(tokens):
            raise LibertyReadError(f"{path}: arguments are not closed")
    return args, index + 1


def table(group):
    """(index_1, index_2, values) of a table group, as lists of floats."""
    try:
        first = [float(value) for value in group.complex["index_1"][0][0].split(",")]
        second = [float(value) for value in group.complex["index_2"][0][0].split(",")]
        rows = [[float(value) for value in row.split(",")] for row in group.complex["values"][0]]
    except (KeyError, IndexError, ValueError) as error:
        raise LibertyReadError(f"table {group.kind} cannot be read ({error})") from None
    if len(rows) != len(first) or any(len(row) != len(second) for row in rows):
        raise LibertyReadError(f"table {group.kind} does not match its indices")
    return first, second, rows


def cell(library, name):
    for group in library.all("cell"):
        if group.args and group.args[0] == name:
            return group
    raise LibertyReadError(f"Liberty {library.args[0] if library.args else ''} has no cell {name}")


def timing(cell_group, output, related, when=None):
    """The timing group of an output from a related pin: the default (no when) unless one is named."""
    for pin in cell_group.all("pin"):
        if pin.args[0] != output:
            continue
        for group in pin.all("timing"):
            if group.attributes.get("related_pin") == related and group.attributes.get("when") == when:
                return group
    raise LibertyReadError(f"cell {cell_group.args[0]} has no timing {related} to {output}"
                           + (f" when {when}" if when else ""))


def lookup(group, name, slew, load):
    """The entry of a table at one exact grid point."""
    tables = [child for child in group.groups if child.kind == name]
    if not tables:
        raise LibertyReadError(f"no table {name}")
    first, second, rows = table(tables[0])
    if slew not in first or load not in second:
        raise LibertyReadError(f"{name}: ({slew}, {load}) is not a grid point")
    return rows[first.index(slew)][second.index(load)]
