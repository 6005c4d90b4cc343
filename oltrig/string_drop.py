import math
from dataclasses import dataclass
from pathlib import Path

from oltrig.spice import SpiceError, read_raw

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15

# Both sweeps force the current on a log grid: a behavioural source pushes
# 10 ** v(control) amperes, and v(control) steps from LOWEST to HIGHEST.
LOWEST = -9.0
HIGHEST = -2.0
STEPS_PER_DECADE = 20
STEPS = round((HIGHEST - LOWEST) * STEPS_PER_DECADE)

# The unit is ideal over the lowest decade at every corner and temperature,
# so n is the slope of V_EB against ln I_E across it and beta is I_C / I_B
# at its geometric centre.
IDEAL = (1e-9, 1e-8)

# A grid point stands for its nominal current within this relative error.
MATCH = 1e-6

PLOT = "DC transfer characteristic"


class StringDropError(Exception):
    pass


# EQUATION (1)

def thermal_voltage(temp):
    if not math.isfinite(temp) or temp <= -ZERO_CELSIUS:
        raise StringDropError(f"temperature {temp!r} C is not above absolute zero")
    return BOLTZMANN * (temp + ZERO_CELSIUS) / CHARGE


def equation_one(diodes, v1, n, beta, temp):
    if isinstance(diodes, bool) or not isinstance(diodes, int) or diodes < 1:
        raise StringDropError(f"the diode count {diodes!r} is not a positive whole number")
    for name, value in (("V_1", v1), ("n", n), ("beta", beta)):
        if not math.isfinite(value) or value <= 0:
            raise StringDropError(f"{name} = {value!r} is not a positive number")
    return diodes * v1 - n * thermal_voltage(temp) * math.log(beta + 1) * diodes * (diodes - 1) / 2


# SWEEPS

@dataclass(frozen=True)
class UnitSweep:
    currents: list
    voltages: list
    collector: list
    base: list


@dataclass(frozen=True)
class Unit:
    temp: float
    n: float
    beta: float
    sweep: UnitSweep


def grid_currents(columns, path):
    control = columns["v(control)"]
    if len(control) < 2:
        raise StringDropError(f"{path} holds fewer than two points")
    if any(later <= earlier for earlier, later in zip(control, control[1:])):
        raise StringDropError(f"{path}: the forced current does not rise at every step")
    return [10 ** value for value in control]


def read_columns(path, names):
    try:
        columns = read_raw(path, PLOT)
    except SpiceError as error:
        raise StringDropError(str(error)) from None
    missing = [name for name in names if name not in columns]
    if missing:
        raise StringDropError(f"{path} lacks {', '.join(missing)}")
    return columns


def read_unit_sweep(path, prefix=""):
    emitter, collector, base = f"v({prefix}emitter)", f"i(v{prefix}collector)", f"i(v{prefix}base)"
    columns = read_columns(path, ("v(control)", emitter, collector, base))
    currents = grid_currents(columns, path)
    return UnitSweep(currents, columns[emitter], columns[collector], columns[base])


def read_string_sweep(path):
    columns = read_columns(path, ("v(control)", "v(anode)", "v(xdut.cathode)"))
    currents = grid_currents(columns, path)
    drops = [anode - cathode for anode, cathode in zip(columns["v(anode)"], columns["v(xdut.cathode)"])]
    return currents, drops


def covers(currents, low, high, what):
    if currents[0] > low * (1 + MATCH):
        raise StringDropError(f"{what} starts at {currents[0]:.4g} A and never reaches the lower current {low:.4g} A")
    if currents[-1] < high * (1 - MATCH):
        raise StringDropError(f"{what} ends at {currents[-1]:.4g} A and never reaches the upper current {high:.4g} A")


def interpolate(currents, values, current):
    # Straight lines in ln I between grid points.
    covers(currents, current, current, "the sweep")
    for index in range(1, len(currents)):
        if currents[index] >= current * (1 - MATCH):
            low, high = currents[index - 1], currents[index]
            if high <= current * (1 + MATCH):
                return values[index]
            fraction = (math.log(current) - math.log(low)) / (math.log(high) - math.log(low))
            return values[index - 1] + fraction * (values[index] - values[index - 1])
    return values[-1]


# UNIT READING

def fit_unit(sweep, temp):
    low, high = IDEAL
    covers(sweep.currents, low, high, "the unit sweep")
    if any(voltage <= 0 for voltage in sweep.voltages):
        raise StringDropError("V_EB of the unit sweep is not positive at every point, so the unit is not forward biased")
    rise = interpolate(sweep.currents, sweep.voltages, high) - interpolate(sweep.currents, sweep.voltages, low)
    n = rise / (thermal_voltage(temp) * math.log(high / low))
    if not n > 0:
        raise StringDropError(f"V_EB does not rise over the ideal decade (n = {n:.4g})")
    return Unit(temp, n, beta_at(sweep, math.sqrt(low * high)), sweep)


def beta_at(sweep, current):
    collector = interpolate(sweep.currents, sweep.collector, current)
    base = interpolate(sweep.currents, sweep.base, current)
    if collector <= 0 or base <= 0:
        raise StringDropError(f"at {current:.4g} A the unit's collector current is {collector:.4g} A and its base current {base:.4g} A, not both positive")
    return collector / base


def local_n(unit, current):
    # Slope over the decade that starts at the given current.
    step = interpolate(unit.sweep.currents, unit.sweep.voltages, current * 10) - interpolate(unit.sweep.currents, unit.sweep.voltages, current)
    return step / (thermal_voltage(unit.temp) * math.log(10))


def unit_for(units, corner, temp):
    if (corner, temp) not in units:
        raise StringDropError(f"no unit sweep at corner {corner}, {temp} C")
    return units[(corner, temp)]


# COMPARISON
# The difference is Eq. (1) less the simulated drop.

@dataclass(frozen=True)
class Point:
    current: float
    equation: float
    simulated: float

    @property
    def difference(self):
        return self.equation - self.simulated


def compare(diodes, unit, currents, drops):
    covers(currents, 10 ** LOWEST, 10 ** HIGHEST, "the string sweep")
    return [
        Point(current, equation_one(diodes, interpolate(unit.sweep.currents, unit.sweep.voltages, current), unit.n, unit.beta, unit.temp), drop)
        for current, drop in zip(currents, drops)
    ]


def agreement(points, limit):
    runs = []
    start = None
    for index, point in enumerate(points):
        inside = abs(point.difference) <= limit
        if inside and start is None:
            start = index
        if not inside and start is not None:
            runs.append((points[start].current, points[index - 1].current))
            start = None
    if start is not None:
        runs.append((points[start].current, points[-1].current))
    return runs


def first_above(points, limit):
    return next((point.current for point in points if abs(point.difference) > limit), None)


def largest_below(points, ceiling):
    chosen = [point for point in points if point.current < ceiling * (1 - MATCH)]
    if not chosen:
        raise StringDropError(f"no point of the sweep lies below {ceiling:.4g} A")
    return max(chosen, key=lambda point: abs(point.difference))


# DOCUMENT COMPARISON
# A rerun may differ from the committed document only in table cells under a
# header in mV, and there by at most the tolerance.

def table_cells(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


def is_separator(line):
    return line.startswith("|") and set(line.replace("|", "").strip()) <= {"-", ":"} and "-" in line


def compare_documents(committed, fresh, tolerance=0.1):
    old_lines = committed.splitlines()
    new_lines = fresh.splitlines()
    differences = []
    if len(old_lines) != len(new_lines):
        return [f"the document has {len(old_lines)} lines, the rerun {len(new_lines)}"]

    millivolts = set()
    for number, (old, new) in enumerate(zip(old_lines, new_lines), start=1):
        if number < len(old_lines) and is_separator(old_lines[number]) and old.startswith("|"):
            millivolts = {index for index, cell in enumerate(table_cells(old)) if cell.endswith("(mV)")}
        if old == new:
            continue
        if not (old.startswith("|") and new.startswith("|")):
            differences.append(f"line {number}: {old!r} became {new!r}")
            continue
        old_cells, new_cells = table_cells(old), table_cells(new)
        if len(old_cells) != len(new_cells):
            differences.append(f"line {number}: {len(old_cells)} cells became {len(new_cells)}")
            continue
        for index, (before, after) in enumerate(zip(old_cells, new_cells)):
            if before == after:
                continue
            if index not in millivolts:
                differences.append(f"line {number}, cell {index + 1}: {before!r} became {after!r}")
                continue
            try:
                change = abs(float(after) - float(before))
            except ValueError:
                differences.append(f"line {number}, cell {index + 1}: {before!r} became {after!r}, not a number of mV")
                continue
            if change > tolerance + 1e-9:
                differences.append(f"line {number}, cell {index + 1}: {before} mV became {after} mV, {change:.3f} mV apart")
    return differences


def read_document(path):
    path = Path(path)
    if not path.is_file():
        raise StringDropError(f"{path} does not exist")
    return path.read_text()
