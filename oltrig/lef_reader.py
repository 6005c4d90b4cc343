from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
from pathlib import Path


class LefReadError(Exception):
    pass


@dataclass(frozen=True)
class Shape:
    layer: str
    points: tuple  # corners in database units

    def box(self):
        xs = sorted({x for x, _ in self.points})
        ys = sorted({y for _, y in self.points})
        if len(self.points) != 4 or len(xs) != 2 or len(ys) != 2:
            return None
        for (x0, y0), (x1, y1) in zip(self.points, self.points[1:] + self.points[:1]):
            if x0 != x1 and y0 != y1:
                return None
        return xs[0], ys[0], xs[1], ys[1]


@dataclass
class Pin:
    name: str
    direction: str = None
    use: str = None
    ports: list = field(default_factory=list)


@dataclass
class Macro:
    name: str
    lef_class: str = None
    origin: tuple = (0, 0)
    size: tuple = None
    site: str = None
    pins: dict = field(default_factory=dict)
    obstructions: list = field(default_factory=list)


@dataclass
class Library:
    path: Path
    units: int
    sites: dict
    macros: dict
    ended: bool


# TOKENS

class Tokens:

    def __init__(self, text, path):
        self.path = path
        self.items = []
        for number, line in enumerate(text.splitlines(), 1):
            line = line.split("#", 1)[0].replace(";", " ; ")
            self.items.extend((token, number) for token in line.split())
        self.position = 0

    def fail(self, message):
        line = self.items[min(self.position, len(self.items) - 1)][1] if self.items else 0
        raise LefReadError(f"garbled LEF {self.path} line {line}: {message}")

    def at_end(self):
        return self.position >= len(self.items)

    def peek(self, ahead=0):
        if self.position + ahead >= len(self.items):
            self.fail("unexpected end of file")
        return self.items[self.position + ahead][0]

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def statement(self):
        words = []
        while True:
            token = self.take()
            if token == ";":
                if not words:
                    self.fail("empty statement")
                return words
            words.append(token)

    def close(self, name):
        if self.take() != "END":
            self.fail("END expected")
        if name is not None and self.take() != name:
            self.fail(f"END {name} expected")


# READER

class Reader:

    def __init__(self, text, path, default_units):
        self.tokens = Tokens(text, path)
        self.units = None
        self.default_units = default_units

    def fail(self, message):
        self.tokens.fail(message)

    def scale(self):
        if self.units is None:
            if self.default_units is None:
                self.fail("a coordinate comes before UNITS DATABASE MICRONS")
            self.units = self.default_units
        return self.units

    def coordinate(self, word):
        try:
            value = Decimal(word) * self.scale()
        except InvalidOperation:
            self.fail(f"'{word}' is not a number")
        if value != value.to_integral_value():
            self.fail(f"{word} is off the database grid of 1/{self.scale()} um")
        return int(value)

    def size(self, words):
        if len(words) != 4 or words[2] != "BY":
            self.fail("SIZE w BY h expected")
        return self.coordinate(words[1]), self.coordinate(words[3])

    def read(self):
        tokens = self.tokens
        sites, macros = {}, {}
        ended = False
        while not tokens.at_end():
            keyword = tokens.peek()
            if keyword in ("VERSION", "BUSBITCHARS", "DIVIDERCHAR", "NAMESCASESENSITIVE"):
                tokens.statement()
            elif keyword == "UNITS":
                tokens.take()
                self.read_units()
            elif keyword == "PROPERTYDEFINITIONS":
                tokens.take()
                while not (tokens.peek() == "END" and tokens.peek(1) == keyword):
                    tokens.take()
                tokens.close(keyword)
            elif keyword == "SITE":
                tokens.take()
                name = tokens.take()
                sites[name] = self.site(name)
            elif keyword == "MACRO":
                tokens.take()
                name = tokens.take()
                if name in macros:
                    self.fail(f"MACRO {name} given twice")
                macros[name] = self.macro(name)
            elif keyword == "END" and tokens.peek(1) == "LIBRARY":
                tokens.position += 2
                if not tokens.at_end():
                    self.fail("text after END LIBRARY")
                ended = True
            else:
                self.fail(f"unexpected '{keyword}'")
        return Library(tokens.path, self.scale(), sites, macros, ended)

    def read_units(self):
        while self.tokens.peek() != "END":
            words = self.tokens.statement()
            if words[:2] == ["DATABASE", "MICRONS"]:
                if self.units is not None:
                    self.fail("UNITS after the first coordinate or given twice")
                if len(words) != 3 or not words[2].isdigit() or int(words[2]) == 0:
                    self.fail("DATABASE MICRONS needs a whole number")
                self.units = int(words[2])
        self.tokens.close("UNITS")

    def site(self, name):
        size = None
        while self.tokens.peek() != "END":
            words = self.tokens.statement()
            if words[0] == "SIZE":
                size = self.size(words)
            elif words[0] not in ("CLASS", "SYMMETRY", "ROWPATTERN"):
                self.fail(f"unexpected '{words[0]}' in SITE {name}")
        self.tokens.close(name)
        if size is None:
            self.fail(f"SITE {name} has no SIZE")
        return size

    def macro(self, name):
        macro = Macro(name)
        tokens = self.tokens
        while tokens.peek() != "END":
            keyword = tokens.peek()
            if keyword == "PIN":
                tokens.take()
                pin = tokens.take()
                if pin in macro.pins:
                    self.fail(f"PIN {pin} given twice in MACRO {name}")
                macro.pins[pin] = self.pin(pin)
            elif keyword == "OBS":
                tokens.take()
                macro.obstructions += self.geometry()
                tokens.close(None)
            else:
                words = tokens.statement()
                if words[0] == "SIZE":
                    macro.size = self.size(words)
                elif words[0] == "ORIGIN":
                    if len(words) != 3:
                        self.fail("ORIGIN x y expected")
                    macro.origin = (self.coordinate(words[1]), self.coordinate(words[2]))
                elif words[0] == "CLASS":
                    macro.lef_class = " ".join(words[1:])
                elif words[0] == "SITE":
                    macro.site = words[1] if len(words) > 1 else self.fail("SITE without a name")
                elif words[0] not in ("FOREIGN", "SYMMETRY", "PROPERTY", "EEQ", "SOURCE"):
                    self.fail(f"unexpected '{words[0]}' in MACRO {name}")
        tokens.close(name)
        if macro.size is None:
            self.fail(f"MACRO {name} has no SIZE")
        return macro

    def pin(self, name):
        pin = Pin(name)
        tokens = self.tokens
        while tokens.peek() != "END":
            if tokens.peek() == "PORT":
                tokens.take()
                pin.ports.append(self.geometry())
                tokens.close(None)
                continue
            words = tokens.statement()
            if words[0] == "DIRECTION":
                pin.direction = " ".join(words[1:])
            elif words[0] == "USE":
                pin.use = " ".join(words[1:])
            elif not (words[0].startswith("ANTENNA") or words[0] in (
                "SHAPE", "TAPERRULE", "NETEXPR", "SUPPLYSENSITIVITY", "GROUNDSENSITIVITY", "MUSTJOIN", "PROPERTY",
            )):
                self.fail(f"unexpected '{words[0]}' in PIN {name}")
        tokens.close(name)
        return pin

    def geometry(self):
        shapes = []
        layer = None
        while self.tokens.peek() != "END":
            words = self.tokens.statement()
            keyword = words[0]
            if keyword == "LAYER" and len(words) >= 2:
                layer = words[1]
            elif keyword in ("RECT", "POLYGON"):
                values = words[3:] if len(words) > 1 and words[1] == "MASK" else words[1:]
                if layer is None:
                    self.fail(f"{keyword} before LAYER")
                shapes.append(Shape(layer, self.corners(keyword, values)))
            elif keyword in ("VIA", "PATH"):
                self.fail(f"{keyword} statements are not read, write the shapes as RECT or POLYGON")
            elif keyword not in ("CLASS", "WIDTH"):
                self.fail(f"unexpected '{keyword}' in a port or an obstruction")
        return shapes

    def corners(self, keyword, values):
        numbers = [self.coordinate(value) for value in values]
        if keyword == "RECT":
            if len(numbers) != 4:
                self.fail("RECT x1 y1 x2 y2 expected")
            x0, x1 = sorted(numbers[0::2])
            y0, y1 = sorted(numbers[1::2])
            if x0 == x1 or y0 == y1:
                self.fail("RECT with no area")
            return (x0, y0), (x1, y0), (x1, y1), (x0, y1)
        if len(numbers) < 6 or len(numbers) % 2:
            self.fail("POLYGON needs three points or more")
        return tuple(zip(numbers[0::2], numbers[1::2]))


def read_lef(path, default_units=None):
    path = Path(path)
    if not path.is_file():
        raise LefReadError(f"LEF {path} does not exist")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise LefReadError(f"garbled LEF {path}: not a text file") from None
    except OSError as error:
        raise LefReadError(f"cannot read LEF {path}: {error}") from None
    return Reader(text, path, default_units).read()


def parse_lef(text, source, default_units=None):
    return Reader(text, source, default_units).read()
