import re
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from pathlib import Path


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Statement:
    line: int
    tokens: tuple


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple
    statements: tuple


# STATEMENTS

def read_statements(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist {path} does not exist")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"cannot read netlist {path}: {error}") from None

    statements = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = re.split(r";|\s\$", line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and statements:
            first, tokens = statements[-1]
            statements[-1] = (first, tokens + tuple(line[1:].split()))
        else:
            statements.append((number, tuple(line.split())))
    return [Statement(number, tokens) for number, tokens in statements if tokens]


# SUBCIRCUITS

def read_subcircuit(path, cell):
    path = Path(path)
    statements = read_statements(path)

    found = []
    current = None
    for statement in statements:
        keyword = statement.tokens[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{path}:{statement.line}: .subckt inside .subckt {current[0]}")
            if len(statement.tokens) < 2:
                raise NetlistError(f"{path}:{statement.line}: .subckt line without a name")
            current = (statement.tokens[1], statement, [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{path}:{statement.line}: .ends without .subckt")
            found.append(current)
            current = None
        elif current is not None:
            current[2].append(statement)
    if current is not None:
        raise NetlistError(f"{path}: .subckt {current[0]} has no .ends")

    if not found:
        raise NetlistError(f"{path} has no .subckt line")
    matches = [item for item in found if item[0] == cell]
    if not matches:
        names = ", ".join(sorted(name for name, _, _ in found))
        raise NetlistError(f"{path} has no .subckt {cell} line (it defines {names})")
    if len(matches) > 1:
        raise NetlistError(f"{path} defines .subckt {cell} {len(matches)} times")

    _, header, body = matches[0]
    ports = []
    for token in header.tokens[2:]:
        if "=" in token or token.lower() == "params:":
            break
        ports.append(token)
    if not ports:
        raise NetlistError(f"{path}: .subckt {cell} has no ports")
    repeated = sorted({port for port in ports if ports.count(port) > 1})
    if repeated:
        raise NetlistError(f"{path}: .subckt {cell} repeats port {', '.join(repeated)}")
    return Subcircuit(cell, tuple(ports), tuple(body))


# VALUES

SCALE = {
    "t": Decimal("1e12"),
    "g": Decimal("1e9"),
    "meg": Decimal("1e6"),
    "k": Decimal("1e3"),
    "m": Decimal("1e-3"),
    "u": Decimal("1e-6"),
    "n": Decimal("1e-9"),
    "p": Decimal("1e-12"),
    "f": Decimal("1e-15"),
}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?([a-z]*)", re.IGNORECASE)


def parse_value(text):
    match = NUMBER.fullmatch(text)
    if match is None:
        raise NetlistError(f"{text!r} is not a number")
    try:
        value = Decimal(match.group(1))
    except InvalidOperation:
        raise NetlistError(f"{text!r} is not a number") from None
    suffix = (match.group(2) or "").lower()
    return value * SCALE[suffix] if suffix else value


def split_parameters(tokens):
    positional = []
    parameters = {}
    for token in tokens:
        if "=" in token:
            key, _, value = token.partition("=")
            parameters[key.lower()] = value
        elif parameters:
            raise NetlistError(f"node or model {token} after the parameters")
        else:
            positional.append(token)
    return positional, parameters
