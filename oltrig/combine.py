from dataclasses import dataclass

from oltrig.netlist import NetlistError, read_subcircuit, split_parameters


class CombineError(Exception):
    pass


GROUND = {"0", "gnd"}


@dataclass(frozen=True)
class Part:
    netlist: str
    cell: str
    prefix: str
    connections: dict  # port of the part: net of the joined cell


# STATEMENTS
# A kit device keeps its model and parameters, and a parasitic capacitor or
# resistor its value. Inner nets and names take the part's prefix.

def nodes_and_rest(statement, where):
    tokens = statement.tokens
    kind = tokens[0][0].lower()
    if kind == "x":
        try:
            positional, _ = split_parameters(tokens[1:])
        except NetlistError as error:
            raise CombineError(f"{where}: {error}") from None
        if len(positional) < 2:
            raise CombineError(f"{where}: {tokens[0]} has no nodes or no model")
        count = len(positional) - 1
        return tokens[1:1 + count], tokens[1 + count:]
    if kind in ("c", "r"):
        if len(tokens) < 4:
            raise CombineError(f"{where}: {tokens[0]} needs two nodes and a value")
        return tokens[1:3], tokens[3:]
    raise CombineError(f"{where}: cannot place {tokens[0]}, which is not a kit device, capacitor or resistor")


def place(part, ports, taken):
    try:
        subcircuit = read_subcircuit(part.netlist, part.cell)
    except NetlistError as error:
        raise CombineError(str(error)) from None

    unconnected = [port for port in subcircuit.ports if port not in part.connections]
    unknown = [port for port in part.connections if port not in subcircuit.ports]
    if unconnected or unknown:
        raise CombineError(f"{part.cell}: ports {unconnected} are not connected and {unknown} are not its ports")
    stray = sorted({net for net in part.connections.values() if net not in ports})
    if stray:
        raise CombineError(f"{part.cell} connects to {', '.join(stray)}, not ports of the joined cell")

    def rename(node):
        if node.lower() in GROUND:
            return node
        if node in part.connections:
            return part.connections[node]
        inner = f"{part.prefix}_{node}"
        if inner in ports:
            raise CombineError(f"inner net {node} of {part.cell} would become port {inner}")
        return inner

    lines = []
    for statement in subcircuit.statements:
        where = f"{part.netlist}:{statement.line}"
        nodes, rest = nodes_and_rest(statement, where)
        name = statement.tokens[0]
        joined = f"{name[0]}{part.prefix}_{name[1:]}"
        if joined.lower() in taken:
            raise CombineError(f"{where}: {name} would repeat the name {joined}")
        taken.add(joined.lower())
        lines.append(" ".join([joined, *(rename(node) for node in nodes), *rest]))
    return lines


# JOINED CELL

def join(parts, cell, ports):
    prefixes = [part.prefix for part in parts]
    if len(set(prefixes)) != len(prefixes):
        raise CombineError(f"parts repeat a prefix: {', '.join(prefixes)}")
    if len(set(ports)) != len(ports):
        raise CombineError(f"{cell} repeats a port")

    taken = set()
    body = []
    for part in parts:
        body += place(part, ports, taken)
    used = {net for part in parts for net in part.connections.values()}
    idle = [port for port in ports if port not in used]
    if idle:
        raise CombineError(f"no part connects to port {', '.join(idle)} of {cell}")

    sources = ", ".join(f"{part.cell} from {part.netlist}" for part in parts)
    return "\n".join([f"* {cell}, joined from {sources}", f".subckt {cell} {' '.join(ports)}", *body, ".ends"]) + "\n"
