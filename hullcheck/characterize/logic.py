# Cell functions and their arcs

import itertools
import re
from dataclasses import dataclass


class LogicError(Exception):
    pass


_TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*|[!&|^()])")
_PRECEDENCE = {"|": 1, "^": 2, "&": 3}


def parse(function, inputs):
    """A function such as '!((A1 & A2) | B1)' as a tree of tuples; names must be inputs."""
    tokens, position = [], 0
    while position < len(function.rstrip()):
        match = _TOKEN.match(function, position)
        if not match:
            raise LogicError(f"cannot read function '{function}' at '{function[position:]}'")
        tokens.append(match.group(1))
        position = match.end()
    tree, rest = _expression(tokens, 0, function, inputs)
    if rest != len(tokens):
        raise LogicError(f"cannot read function '{function}': '{' '.join(tokens[rest:])}' left over")
    return tree


def _expression(tokens, index, function, inputs, floor=1):
    left, index = _operand(tokens, index, function, inputs)
    while index < len(tokens) and tokens[index] in _PRECEDENCE and _PRECEDENCE[tokens[index]] >= floor:
        operator = tokens[index]
        right, index = _expression(tokens, index + 1, function, inputs, _PRECEDENCE[operator] + 1)
        left = (operator, left, right)
    return left, index


def _operand(tokens, index, function, inputs):
    if index >= len(tokens):
        raise LogicError(f"cannot read function '{function}': it ends early")
    token = tokens[index]
    if token == "!":
        inner, index = _operand(tokens, index + 1, function, inputs)
        return ("!", inner), index
    if token == "(":
        inner, index = _expression(tokens, index + 1, function, inputs)
        if index >= len(tokens) or tokens[index] != ")":
            raise LogicError(f"cannot read function '{function}': a bracket is not closed")
        return inner, index + 1
    if token in inputs:
        return token, index + 1
    raise LogicError(f"function '{function}' names {token}, which is not an input")


def evaluate(tree, values):
    if isinstance(tree, str):
        return values[tree]
    if tree[0] == "!":
        return not evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"&": left and right, "|": left or right, "^": left != right}[tree[0]]


@dataclass
class Arc:
    """An input to an output in one side state: the other inputs' levels, and the sense."""
    pin: str
    output: str
    side: dict
    sense: str

    def when(self):
        """The side state as a Liberty condition, in pin order."""
        return " & ".join(name if level else f"!{name}" for name, level in self.side.items())


def arcs(cell):
    """Every arc of a combinational cell, one for each side state in which the pin sets the output."""
    found = []
    for output in cell.outputs:
        tree = parse(cell.function[output], cell.inputs)
        for pin in cell.inputs:
            others = [name for name in cell.inputs if name != pin]
            senses = set()
            states = []
            for levels in itertools.product((False, True), repeat=len(others)):
                side = dict(zip(others, levels))
                low = evaluate(tree, {**side, pin: False})
                high = evaluate(tree, {**side, pin: True})
                if low == high:
                    continue
                sense = "positive_unate" if high else "negative_unate"
                senses.add(sense)
                states.append((side, sense))
            if not states:
                raise LogicError(f"{cell.name}: output {output} does not depend on {pin}")
            if len(senses) > 1:
                raise LogicError(f"{cell.name}: {pin} to {output} is not unate, which is not characterised")
            found += [Arc(pin, output, side, sense) for side, sense in states]
    return found


def states(cell):
    """Every input state, as {pin: level}, with each output's level."""
    trees = {output: parse(cell.function[output], cell.inputs) for output in cell.outputs}
    for levels in itertools.product((False, True), repeat=len(cell.inputs)):
        values = dict(zip(cell.inputs, levels))
        yield values, {output: evaluate(tree, values) for output, tree in trees.items()}
