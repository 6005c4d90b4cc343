import math
import tomllib
from dataclasses import dataclass
from pathlib import Path


class TurnOnError(Exception):
    pass


PORTS = ("anode", "trig", "iovdd", "iovss")
DEVICES = ("unit", "p1", "series", "n1", "divider", "resistor")


@dataclass(frozen=True)
class Size:
    w: float
    l: float


@dataclass(frozen=True)
class Design:
    cell: str
    diodes: int
    unit: Size
    p1: Size
    series: Size
    n1: Size
    divider: Size
    resistor: Size


# STATED DESIGN

def read_size(entry, where):
    if not isinstance(entry, dict) or set(entry) != {"w", "l"}:
        raise TurnOnError(f"{where} must give exactly w and l in um")
    values = {}
    for key in ("w", "l"):
        value = entry[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise TurnOnError(f"{where}.{key} is {value!r}, not a positive number of um")
        values[key] = float(value)
    return Size(**values)


def read_design(path, cell):
    path = Path(path)
    if not path.is_file():
        raise TurnOnError(f"stated design {path} does not exist")
    try:
        table = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise TurnOnError(f"cannot read stated design {path}: {error}") from None

    entry = table.get(cell)
    if not isinstance(entry, dict):
        raise TurnOnError(f"{path} states no design for {cell}")
    expected = {"diodes", *DEVICES}
    if set(entry) != expected:
        missing = sorted(expected - set(entry))
        unknown = sorted(set(entry) - expected)
        raise TurnOnError(f"{path}: {cell} lacks {missing} or has unknown keys {unknown}")

    diodes = entry["diodes"]
    if isinstance(diodes, bool) or not isinstance(diodes, int) or diodes < 1:
        raise TurnOnError(f"{path}: {cell}.diodes is {diodes!r}, not a positive whole number")
    sizes = {name: read_size(entry[name], f"{path}: {cell}.{name}") for name in DEVICES}
    return Design(cell, diodes, **sizes)


# REFERENCE NETLIST
# The unit is given by its emitter, so its area and perimeter follow as the
# kit's pnpMPA takes them.

def um(value):
    return f"{value:.6g}u"


def pnp_size(unit):
    return f"a={unit.w * unit.l:.6g}p p={um(2 * (unit.w + unit.l))}"


def reference_netlist(design, name):
    lines = [f".subckt {name} {' '.join(PORTS)}"]

    emitter = "anode"
    for index in range(1, design.diodes + 1):
        base = "cathode" if index == design.diodes else f"base{index}"
        lines.append(f"xd{index} iovss {base} {emitter} pnpMPA {pnp_size(design.unit)}")
        emitter = base

    def mos(name, drain, gate, source, bulk, model, size):
        return f"{name} {drain} {gate} {source} {bulk} {model} w={um(size.w)} l={um(size.l)} ng=1"

    lines += [
        mos("xp1", "p1_drain", "gate", "cathode", "cathode", "sg13_hv_pmos", design.p1),
        mos("xseries", "trig", "half", "p1_drain", "p1_drain", "sg13_hv_pmos", design.series),
        mos("xn1", "trig", "gate", "iovss", "iovss", "sg13_hv_nmos", design.n1),
        f"xrgate iovdd gate iovss rppd w={um(design.resistor.w)} l={um(design.resistor.l)}",
        mos("xdivider_top", "half", "half", "iovdd", "iovdd", "sg13_hv_pmos", design.divider),
        mos("xdivider_bottom", "iovss", "iovss", "half", "half", "sg13_hv_pmos", design.divider),
        ".ends",
    ]
    return "\n".join(lines) + "\n"


# SWEEP READING

def crossing(voltages, currents, level):
    if level <= 0:
        raise TurnOnError(f"the current level {level!r} must be positive")
    if len(voltages) != len(currents) or len(voltages) < 2:
        raise TurnOnError("a sweep needs at least two points with one current each")
    if any(later <= earlier for earlier, later in zip(voltages, voltages[1:])):
        raise TurnOnError("the sweep voltages do not rise at every step")
    if currents[0] >= level:
        raise TurnOnError(
            f"the sweep starts above the level: {currents[0]:.4g} A at {voltages[0]:.4g} V, level {level:.4g} A"
        )

    above = [index for index, current in enumerate(currents) if current >= level]
    if not above:
        raise TurnOnError(
            f"the sweep never reaches the level: at most {max(currents):.4g} A up to {voltages[-1]:.4g} V, "
            f"level {level:.4g} A"
        )
    first = above[0]
    below = [index for index in range(first, len(currents)) if currents[index] < level]
    if below:
        raise TurnOnError(
            f"the sweep crosses the level more than once: it falls back to {currents[below[0]]:.4g} A "
            f"at {voltages[below[0]]:.4g} V after reaching it at {voltages[first]:.4g} V"
        )

    # Interpolate in log current, where the diode string is close to straight.
    low, high = currents[first - 1], currents[first]
    if low > 0:
        fraction = (math.log(level) - math.log(low)) / (math.log(high) - math.log(low))
    else:
        fraction = (level - low) / (high - low)
    return voltages[first - 1] + fraction * (voltages[first] - voltages[first - 1])


def value_at(voltages, values, volts):
    for voltage, value in zip(voltages, values):
        if abs(voltage - volts) < 1e-9:
            return value
    raise TurnOnError(f"the sweep has no point at {volts} V")
