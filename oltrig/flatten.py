from dataclasses import dataclass
from pathlib import Path

from oltrig.netlist import NetlistError, read_statements, split_parameters


class FlattenError(Exception):
    pass


GROUND = {"0", "gnd"}


@dataclass(frozen=True)
class Definition:
    name: str
    ports: tuple
    statements: tuple
    where: str


# DEFINITIONS
# ngspice folds the case of names, so a subcircuit defined twice in any case
# is refused rather than read one way here and simulated the other way.

def read_definitions(paths):
    definitions = {}
    for path in paths:
        try:
            statements = read_statements(path)
        except NetlistError as error:
            raise FlattenError(str(error)) from None
        current = None
        for statement in statements:
            where = f"{path}:{statement.line}"
            keyword = statement.tokens[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise FlattenError(f"{where}: .subckt inside .subckt {current[0]}")
                if len(statement.tokens) < 3:
                    raise FlattenError(f"{where}: .subckt line without a name or ports")
                ports = statement.tokens[2:]
                if any("=" in port or port.lower() == "params:" for port in ports):
                    raise FlattenError(f"{where}: .subckt {statement.tokens[1]} takes parameters")
                current = (statement.tokens[1], tuple(ports), [], where)
            elif keyword == ".ends":
                if current is None:
                    raise FlattenError(f"{where}: .ends without .subckt")
                name, ports, body, start = current
                key = name.lower()
                if key in definitions:
                    raise FlattenError(f"{start}: .subckt {name} is also defined at {definitions[key].where}")
                lowered = [port.lower() for port in ports]
                if len(set(lowered)) != len(lowered):
                    raise FlattenError(f"{start}: .subckt {name} repeats a port")
                definitions[key] = Definition(name, ports, tuple(body), start)
                current = None
            elif keyword.startswith("."):
                raise FlattenError(f"{where}: cannot flatten a {statement.tokens[0]} line")
            elif current is None:
                raise FlattenError(f"{where}: {statement.tokens[0]} lies outside every .subckt")
            else:
                current[2].append(statement)
        if current is not None:
            raise FlattenError(f"{path}: .subckt {current[0]} has no .ends")
    return definitions


# EXPANSION
# An inner net of an instance takes the instance's path with dots, which is
# also the name ngspice gives it below the device under test.

def expand(definitions, definition, connections, path, lines, stack):
    def rename(node):
        key = node.lower()
        if key in GROUND:
            return node
        if key in connections:
            return connections[key]
        return path + key

    for statement in definition.statements:
        tokens = statement.tokens
        name = tokens[0]
        kind = name[0].lower()
        where = f"{definition.where.rsplit(':', 1)[0]}:{statement.line}"
        if kind in ("r", "c"):
            if len(tokens) < 4:
                raise FlattenError(f"{where}: {name} needs two nodes and a value")
            lines.append(" ".join([name[0].lower() + path + name[1:].lower(), rename(tokens[1]), rename(tokens[2]), *tokens[3:]]))
            continue
        if kind != "x":
            raise FlattenError(f"{where}: cannot flatten {name}, which is not a subcircuit, resistor or capacitor")
        try:
            positional, parameters = split_parameters(tokens[1:])
        except NetlistError as error:
            raise FlattenError(f"{where}: {error}") from None
        if len(positional) < 2:
            raise FlattenError(f"{where}: {name} has no nodes or no model")
        model = positional[-1]
        nodes = positional[:-1]
        child = definitions.get(model.lower())
        if child is None:
            lines.append(" ".join([path + name.lower(), *(rename(node) for node in nodes), *tokens[1 + len(nodes):]]))
            continue
        if parameters:
            raise FlattenError(f"{where}: {name} passes parameters to {model}")
        if len(nodes) != len(child.ports):
            raise FlattenError(f"{where}: {name} gives {len(nodes)} nodes to {model}, which has {len(child.ports)} ports")
        if child.name.lower() in stack:
            raise FlattenError(f"{where}: {model} instances itself")
        inner = {port.lower(): rename(node) for port, node in zip(child.ports, nodes)}
        expand(definitions, child, inner, f"{path}{name.lower()}.", lines, stack + (child.name.lower(),))


def flatten(paths, cell):
    definitions = read_definitions([Path(path) for path in paths])
    top = definitions.get(cell.lower())
    if top is None:
        raise FlattenError(f"no .subckt {cell} in {', '.join(str(path) for path in paths)}")
    lines = []
    connections = {port.lower(): port.lower() for port in top.ports}
    expand(definitions, top, connections, "", lines, (top.name.lower(),))
    names = [line.split()[0] for line in lines]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise FlattenError(f"{cell} flattens to repeated names {', '.join(repeated)}")
    ports = " ".join(port.lower() for port in top.ports)
    return "\n".join([f".subckt {top.name} {ports}", *lines, ".ends"]) + "\n"
