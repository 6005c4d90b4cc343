import math
import re
from dataclasses import dataclass, field
from pathlib import Path


class LibertyError(Exception):
    pass


@dataclass
class Group:
    kind: str
    name: str
    attributes: dict = field(default_factory=dict)
    children: list = field(default_factory=list)

    def find(self, kind, name=None):
        return [child for child in self.children if child.kind == kind and (name is None or child.name == name)]


# PARSER
# Groups are `kind (name) { ... }`, simple attributes `key : value ;` and
# complex ones `key (value, ...) ;`. Comments and line continuations go first.

TOKEN = re.compile(r'\s*(?:(\{)|(\})|("(?:[^"\\]|\\.)*")|([A-Za-z_][\w.]*)\s*(\()|([A-Za-z_][\w.]*)\s*:\s*([^;{}]*);|;)', re.S)


def parse(text, source):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")
    root = Group("library_file", str(source))
    stack = [root]
    position = 0
    while position < len(text):
        if text[position:].strip() == "":
            break
        match = TOKEN.match(text, position)
        if match is None:
            line = text.count("\n", 0, position) + 1
            raise LibertyError(f"{source}:{line}: cannot read {text[position:position + 30].strip()!r}")
        position = match.end()
        opening, closing, _, call, _, key, value = match.groups()
        if closing:
            if len(stack) == 1:
                raise LibertyError(f"{source}: a group closes that never opened")
            stack.pop()
        elif opening:
            line = text.count("\n", 0, position) + 1
            raise LibertyError(f"{source}:{line}: a brace without a group")
        elif key:
            stack[-1].attributes.setdefault(key, []).append(value.strip().strip('"'))
        elif call:
            end = text.find(")", position)
            if end < 0:
                raise LibertyError(f"{source}: {call} ( has no closing parenthesis")
            arguments = text[position:end]
            position = end + 1
            rest = re.match(r"\s*(\{|;)", text[position:])
            if rest is None:
                line = text.count("\n", 0, position) + 1
                raise LibertyError(f"{source}:{line}: {call} (...) is followed by neither a group nor ;")
            position += rest.end()
            if rest.group(1) == "{":
                group = Group(call, arguments.strip().strip('"'))
                stack[-1].children.append(group)
                stack.append(group)
            else:
                stack[-1].attributes.setdefault(call, []).append(arguments)
    if len(stack) != 1:
        raise LibertyError(f"{source}: group {stack[-1].kind} ({stack[-1].name}) is never closed")
    return root


def numbers(text, what):
    values = []
    for item in text.replace('"', " ").replace(",", " ").split():
        try:
            value = float(item)
        except ValueError:
            raise LibertyError(f"{what}: {item!r} is not a number") from None
        if not math.isfinite(value):
            raise LibertyError(f"{what}: {item!r} is not a finite number")
        values.append(value)
    return values


def only(items, what):
    if len(items) != 1:
        raise LibertyError(f"{what}: found {len(items)}, not exactly one")
    return items[0]


# TIMING TABLES
# The kit's delay for one arc at one input transition and one load, taken
# from a point of the table's own grid, so no interpolation is involved.

def read_library(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"Liberty file {path} does not exist")
    root = parse(path.read_text(), path)
    return only(root.find("library"), f"{path}: library group")


def table_value(library, cell, pin, related_pin, table, transition, load):
    what = f"{cell} {related_pin} to {pin} {table}"
    cell_group = only(library.find("cell", cell), f"{what}: cell {cell}")
    pin_group = only(cell_group.find("pin", pin), f"{what}: pin {pin}")
    arcs = [
        timing for timing in pin_group.find("timing")
        if timing.attributes.get("related_pin") == [related_pin]
        and timing.attributes.get("timing_type", ["combinational"]) == ["combinational"]
    ]
    arc = only(arcs, f"{what}: combinational arc")
    values_group = only(arc.find(table), f"{what}: table")

    index_1 = numbers(only(values_group.attributes.get("index_1", []), f"{what}: index_1"), f"{what} index_1")
    index_2 = numbers(only(values_group.attributes.get("index_2", []), f"{what}: index_2"), f"{what} index_2")
    rows = re.findall(r'"([^"]*)"', only(values_group.attributes.get("values", []), f"{what}: values"))
    grid = [numbers(row, f"{what} values") for row in rows]
    if len(grid) != len(index_1) or any(len(row) != len(index_2) for row in grid):
        raise LibertyError(f"{what}: values are not {len(index_1)} x {len(index_2)}")

    row = [index for index, value in enumerate(index_1) if math.isclose(value, transition, rel_tol=1e-9)]
    column = [index for index, value in enumerate(index_2) if math.isclose(value, load, rel_tol=1e-9)]
    if not row or not column:
        raise LibertyError(f"{what}: transition {transition} and load {load} are not a point of the table's grid")
    return grid[row[0]][column[0]]


def pin_capacitance(library, cell, pin):
    what = f"{cell} pin {pin}"
    cell_group = only(library.find("cell", cell), f"{what}: cell {cell}")
    pin_group = only(cell_group.find("pin", pin), f"{what}: pin {pin}")
    return only(numbers(only(pin_group.attributes.get("capacitance", []), f"{what}: capacitance"), what), what)


def threshold(library, key):
    value = numbers(only(library.attributes.get(key, []), f"library attribute {key}"), key)
    return only(value, key)
