import math
import os
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

from oltrig.netlist import NetlistError, parse_value, read_subcircuit, split_parameters
from oltrig.spice import SpiceError, run_deck
from oltrig.spice import read_raw as read_columns


class StressError(Exception):
    pass


# DEVICE RATINGS
# SG13G2 Process Specification, sections 2.1 NMOS and 2.2 PMOS (thin oxide,
# 1.65 V) and sections 2.4 HV-NMOS and 2.5 HV-PMOS (thick oxide, 3.3 V from
# the stated gate length up). The same limit applies to VGS, VGD and VDS.
THIN_OXIDE = {"sg13_lv_nmos", "sg13_lv_pmos"}
THICK_OXIDE = {"sg13_hv_nmos": Decimal("0.6e-6"), "sg13_hv_pmos": Decimal("0.5e-6")}
THIN_LIMIT = 1.65
THICK_LIMIT = 3.3

# Kit devices with no gate oxide to rate. An unknown model is an error, so a
# MOS of another name can never pass unchecked.
NOT_MOS = {
    "bondpad", "cap_cmim", "cap_rfcmim", "dantenna", "dpantenna", "ddnwpsub", "dpwdnw",
    "diodevdd_2kv", "diodevdd_4kv", "diodevss_2kv", "diodevss_4kv", "isolbox",
    "npn13g2", "npn13g2_5t", "npn13g2l", "npn13g2l_5t", "npn13g2v", "npn13g2v_5t",
    "ntap1", "ptap1", "pnpmpa", "rhigh", "rppd", "rsil", "schottky_nbl1",
}
PASSIVE = {"c", "r", "l"}


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    length: Decimal
    limit: float


# A port given FLOATING at a point gets no source there. The bench then reads
# the voltage that the cell itself sets on it.
FLOATING = None


@dataclass(frozen=True)
class Point:
    name: str
    voltages: dict


# A transient run drives each port from ngspice source text (a number is a
# DC level) or leaves it FLOATING. Its elements are further deck lines, such
# as a series resistor to a port or a junction that the netlist lacks.
@dataclass(frozen=True)
class Transient:
    name: str
    sources: dict
    stop: float
    step: float
    elements: tuple = ()


@dataclass(frozen=True)
class Stress:
    device: Device
    pair: str
    volts: float
    point: str
    time: float = None

    @property
    def ratio(self):
        return self.volts / self.device.limit

    def describe(self):
        device = self.device
        instant = "" if self.time is None else f", t {self.time * 1e6:.4f} us"
        return (
            f"{device.name} ({device.model}, L {micrometres(device.length)} um) "
            f"{self.pair.upper()} {self.volts:.4f} V of {device.limit} V, ratio {self.ratio:.4f}, "
            f"at {self.point}{instant}"
        )


@dataclass(frozen=True)
class Result:
    stresses: tuple
    values: dict

    @property
    def worst(self):
        return max(self.stresses, key=lambda stress: stress.ratio)

    @property
    def ratio(self):
        return self.worst.ratio

    @property
    def passed(self):
        return self.ratio <= 1.0

    def find(self, device, pair, point):
        for stress in self.stresses:
            if stress.device.name == device and stress.pair == pair and stress.point == point:
                return stress
        raise StressError(f"no {pair} of {device} at {point}")

    def current(self, point, source):
        key = f"i({source.lower()})"
        values = self.values[point]
        if key not in values:
            raise StressError(f"point {point} has no current {key}")
        return values[key]

    # Linear between the two time points round the instant, for a transient.
    def sample(self, run, name, time):
        columns = self.values.get(run)
        if columns is None or "time" not in columns:
            raise StressError(f"{run} is not a transient run of this result")
        if name not in columns:
            raise StressError(f"run {run} has no vector {name}")
        times = columns["time"]
        if not times[0] <= time <= times[-1]:
            raise StressError(f"run {run} holds no value of {name} at {time} s")
        for index in range(1, len(times)):
            if times[index] >= time:
                start, end = times[index - 1], times[index]
                weight = 0.0 if end == start else (time - start) / (end - start)
                values = columns[name]
                return values[index - 1] + weight * (values[index] - values[index - 1])
        return columns[name][-1]

    def report(self):
        lines = []
        for device in dict.fromkeys(stress.device for stress in self.stresses):
            own = [stress for stress in self.stresses if stress.device == device]
            lines.append(max(own, key=lambda stress: stress.ratio).describe())
        lines.append(f"worst: {self.worst.describe()}")
        return lines


def micrometres(length):
    return format((length * Decimal("1e6")).normalize(), "f")


# NETLIST

def read_devices(netlist, cell):
    try:
        subcircuit = read_subcircuit(netlist, cell)
    except NetlistError as error:
        raise StressError(str(error)) from None

    devices = []
    unrated = []
    for statement in subcircuit.statements:
        where = f"{netlist}:{statement.line}"
        name = statement.tokens[0]
        kind = name[0].lower()
        if kind in PASSIVE:
            if len(statement.tokens) < 4:
                raise StressError(f"{where}: {name} needs two nodes and a value")
            continue
        if kind != "x":
            raise StressError(f"{where}: cannot classify {name}, which is not a kit device")
        try:
            positional, parameters = split_parameters(statement.tokens[1:])
        except NetlistError as error:
            raise StressError(f"{where}: {error}") from None
        if not positional:
            raise StressError(f"{where}: {name} has no model")
        model = positional[-1].lower()
        nodes = positional[:-1]
        if model in NOT_MOS:
            continue
        if model not in THIN_OXIDE and model not in THICK_OXIDE:
            raise StressError(f"{where}: cannot classify {name} of model {positional[-1]}")
        if len(nodes) != 4:
            raise StressError(f"{where}: {name} has {len(nodes)} nodes, a {model} has 4")
        if "l" not in parameters:
            raise StressError(f"{where}: {name} has no length")
        try:
            length = parse_value(parameters["l"])
        except NetlistError as error:
            raise StressError(f"{where}: length of {name}: {error}") from None

        if model in THIN_OXIDE:
            limit = THIN_LIMIT
        elif length >= THICK_OXIDE[model]:
            limit = THICK_LIMIT
        else:
            unrated.append(
                f"{name} ({model}, L {micrometres(length)} um) is unrated: "
                f"the rating holds from L {micrometres(THICK_OXIDE[model])} um"
            )
            continue
        drain, gate, source, _ = (node.lower() for node in nodes)
        devices.append(Device(name, model, drain, gate, source, length, limit))

    if unrated:
        raise StressError(f"{netlist}: " + "; ".join(unrated))
    if not devices:
        raise StressError(f"{netlist}: .subckt {cell} has no MOS device to check")
    return subcircuit.ports, devices


# SIMULATION

def check_ports(given, ports, cell, what, kind):
    missing = [port for port in ports if port not in given]
    unknown = [node for node in given if node not in ports]
    if missing:
        raise StressError(f"{what} gives no {kind} to {', '.join(missing)}")
    if unknown:
        raise StressError(f"{what} drives {', '.join(unknown)}, not ports of {cell}")


def write_deck(path, header, netlist, cell, ports, point, elements=(), options=()):
    check_ports(point.voltages, ports, cell, f"point {point.name}", "voltage")

    lines = [
        f"stress check of {cell} at {point.name}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f"xdut {' '.join(ports)} {cell}",
    ]
    for port in ports:
        if point.voltages[port] is not FLOATING:
            lines.append(f"v{port} {port} 0 dc {float(point.voltages[port])!r}")
    lines += list(elements)
    lines += [
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        *options,
        "op",
        f"write {path.with_suffix('.raw').name}",
        ".endc",
        ".end",
    ]
    path.write_text("\n".join(lines) + "\n")


# A result left by an earlier run is removed first, so a run that writes
# none cannot be read as passing.
def simulate(deck, name, run, write, read):
    raw = deck.with_suffix(".raw")
    raw.unlink(missing_ok=True)
    write(deck)
    try:
        run_deck(deck, name, run)
    except SpiceError as error:
        raise StressError(str(error)) from None
    return read(raw)


def run_point(folder, header, netlist, cell, ports, point, index, elements=(), options=()):
    return simulate(
        folder / f"stress_{index}.sp", point.name, "the operating point",
        lambda deck: write_deck(deck, Path(header).resolve(), Path(netlist).resolve(), cell, ports, point, elements, options),
        lambda raw: read_raw(raw, "Operating Point"),
    )


def read_raw(path, plot):
    try:
        columns = read_columns(path, plot)
    except SpiceError as error:
        raise StressError(str(error)) from None
    if any(len(column) != 1 for column in columns.values()):
        raise StressError(f"{path} does not hold exactly one point")
    return {name: column[0] for name, column in columns.items()}


# EVALUATION

def node_voltage(values, node, ports, point, device):
    if node in ("0", "gnd"):
        return 0.0
    key = f"v({node})" if node in ports else f"v(xdut.{node})"
    if key not in values:
        raise StressError(f"node {node} of {device} is not in the result at {point}")
    return values[key]


# Magic lists the drain and source of a symmetric device either way round, so
# a log line may name as VGS what the schematic calls VGD. Both are checked.
def terminal_pairs(values, device, ports, point):
    gate = node_voltage(values, device.gate, ports, point, device.name)
    drain = node_voltage(values, device.drain, ports, point, device.name)
    source = node_voltage(values, device.source, ports, point, device.name)
    return {"vgs": (gate, source), "vgd": (gate, drain), "vds": (drain, source)}


def evaluate(devices, ports, results):
    ports = {port.lower() for port in ports}
    stresses = []
    for point, values in results.items():
        for device in devices:
            for pair, (first, second) in terminal_pairs(values, device, ports, point).items():
                stresses.append(Stress(device, pair, abs(first - second), point))
    if not stresses:
        raise StressError("nothing to check")
    return Result(tuple(stresses), dict(results))


def prepare(netlist, cell, header, items, folder, kind):
    if not items:
        raise StressError(f"no {kind}")
    names = [item.name for item in items]
    if len(set(names)) != len(names):
        raise StressError(f"{kind}s repeat a name: {', '.join(names)}")
    if not Path(header).is_file():
        raise StressError(f"model header {header} does not exist")
    ports, devices = read_devices(netlist, cell)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return ports, devices, folder


def check(netlist, cell, header, points, folder, elements=(), options=()):
    ports, devices, folder = prepare(netlist, cell, header, points, folder, "operating point")
    results = {}
    for index, point in enumerate(points, start=1):
        results[point.name] = run_point(folder, header, netlist, cell, ports, point, index, elements, options)
    return evaluate(devices, ports, results)


# TRANSIENT RUNS
# Gear integration, because the trapezoidal rule rings on stiff nodes and
# such ringing would read as a voltage peak. The step is also the largest
# step, so a run holds at least stop / step points.

def write_transient_deck(path, header, netlist, cell, ports, run, options=()):
    check_ports(run.sources, ports, cell, f"run {run.name}", "source")
    if not (run.step > 0 and run.stop > run.step):
        raise StressError(f"run {run.name} has step {run.step} s and stop {run.stop} s")

    lines = [
        f"stress check of {cell} over {run.name}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f"xdut {' '.join(ports)} {cell}",
    ]
    for port in ports:
        source = run.sources[port]
        if source is FLOATING:
            continue
        if isinstance(source, (int, float)):
            source = f"dc {float(source)!r}"
        lines.append(f"v{port} {port} 0 {source}")
    lines += list(run.elements)
    lines += [
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        "option method=gear",
        *options,
        f"tran {run.step!r} {run.stop!r} 0 {run.step!r}",
        f"write {path.with_suffix('.raw').name}",
        ".endc",
        ".end",
    ]
    path.write_text("\n".join(lines) + "\n")


def read_transient(path, run):
    try:
        columns = read_columns(path, "Transient Analysis")
    except SpiceError as error:
        raise StressError(str(error)) from None
    times = columns.get("time")
    if not times:
        raise StressError(f"{path} holds no time vector")
    for name, values in columns.items():
        bad = next((value for value in values if not math.isfinite(value)), None)
        if bad is not None:
            raise StressError(f"{path}: {name} holds {bad}, not a finite number")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise StressError(f"{path}: time does not rise at every point")
    if times[0] != 0.0 or times[-1] < run.stop * (1 - 1e-9):
        raise StressError(f"run {run.name} covers {times[0]} to {times[-1]} s, not 0 to {run.stop} s")
    return columns


def run_transient(folder, header, netlist, cell, ports, run, index, options=()):
    return simulate(
        folder / f"transient_{index}.sp", run.name, "the transient",
        lambda deck: write_transient_deck(deck, Path(header).resolve(), Path(netlist).resolve(), cell, ports, run, options),
        lambda raw: read_transient(raw, run),
    )


# Each device's largest voltage of each pair over the run, with its instant.
# A node tied to ground reads as a constant, not as a waveform.
def evaluate_transient(devices, ports, results):
    ports = {port.lower() for port in ports}
    stresses = []
    for run, columns in results.items():
        times = columns["time"]
        for device in devices:
            for pair, levels in terminal_pairs(columns, device, ports, run).items():
                first, second = (level if isinstance(level, list) else [level] * len(times) for level in levels)
                index, volts = max(enumerate(abs(a - b) for a, b in zip(first, second)), key=lambda item: item[1])
                stresses.append(Stress(device, pair, volts, run, times[index]))
    if not stresses:
        raise StressError("nothing to check")
    return Result(tuple(stresses), dict(results))


def check_transient(netlist, cell, header, runs, folder, options=()):
    ports, devices, folder = prepare(netlist, cell, header, runs, folder, "transient run")
    results = {}
    for index, run in enumerate(runs, start=1):
        results[run.name] = run_transient(folder, header, netlist, cell, ports, run, index, options)
    return evaluate_transient(devices, ports, results)


def environment_value(name):
    value = os.environ.get(name)
    if value is None or value == "":
        raise StressError(f"{name} is not set")
    try:
        return float(value)
    except ValueError:
        raise StressError(f"{name} is {value!r}, not a number") from None


def environment_files():
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"):
        if not os.environ.get(name):
            raise StressError(f"{name} is not set")
    return os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_HEADER"], Path(os.environ["SIGNOFF_DIR"])
