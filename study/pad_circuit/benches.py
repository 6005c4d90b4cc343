from dataclasses import dataclass
from pathlib import Path

from oltrig.capacitance import CapacitanceError, pad_capacitance
from oltrig.flatten import flatten
from oltrig.netlist import read_subcircuit
from oltrig.spice import SpiceError, read_raw, run_deck
from oltrig.stress import FLOATING, Transient, check_transient
from oltrig.sweep import pad_sweep
from oltrig.turnon import TurnOnError, crossing as current_crossing
from oltrig.turnon import value_at
from oltrig.well import floating_well
from study.kit import ngspice_folder
from study.pad_circuit.measure import crossing, delay, ramp_length, sample


class BenchError(Exception):
    pass


CELL = "oltrig_pad_inout_4ma"
SCHEMATICS = (
    "oltrig_stack_finger", "oltrig_stack_array", "oltrig_trigger_d6", "oltrig_pullup", "oltrig_logic_hv",
    "oltrig_top_bias", "oltrig_pad_sense", "oltrig_vdd_detect", "oltrig_level_up", "oltrig_predriver",
    "oltrig_receiver", CELL,
)

# CORNERS
# The kit's I/O corners set VDD with the process. Every run also takes the
# temperatures and VDDIO values of the DC rows.
CORNERS = {"tt": 1.2, "ss": 1.08, "ff": 1.32}
LIBRARIES = {
    "tt": ("mos_tt", "mos_tt", "res_typ", "hbt_typ", "dio_tt", "cap_typ"),
    "ss": ("mos_ss", "mos_ss", "res_wcs", "hbt_wcs", "dio_ss", "cap_wcs"),
    "ff": ("mos_ff", "mos_ff", "res_bcs", "hbt_bcs", "dio_ff", "cap_bcs"),
}
LIBRARY_FILES = ("cornerMOShv.lib", "cornerMOSlv.lib", "cornerRES.lib", "cornerHBT.lib", "cornerDIO.lib", "cornerCAP.lib")
TEMPERATURES = (-40, 27, 125)
SUPPLIES = (3.0, 3.3)
TOLERANCE = 5.5
BUS = 50e-12
ENABLE_AT = 100e-9

# A 10 TOhm shunt on every node and a higher limit of Newton iterations let
# the operating point converge with the latches of the predriver and the
# nodes that only leakage holds at -40 C. The shunt adds 0.55 pA at the pad
# at 5.5 V, and with any node's capacitance its time constant is far longer
# than a run. Where ngspice still stops, on a time step too small at a
# junction near -40 C or on an operating point, the run is repeated with
# the next set of this fixed list, and the result names the set it used.
OPTIONS = ("option rshunt=1e13", "option itl1=500")
FALLBACKS = (
    OPTIONS,
    OPTIONS + ("option reltol=1e-4",),
    ("option rshunt=1e14", "option itl1=500"),
    ("option rshunt=1e12", "option itl1=500", "option reltol=1e-4"),
)


@dataclass(frozen=True)
class Condition:
    corner: str
    temp: int
    vddio: float

    @property
    def vdd(self):
        return CORNERS[self.corner]

    @property
    def name(self):
        return f"{self.corner}_{self.temp}_{self.vddio}"

    @property
    def ion(self):
        return 1e-5 if self.temp == 125 else 1e-6


CONDITIONS = tuple(Condition(corner, temp, vddio) for corner in CORNERS for temp in TEMPERATURES for vddio in SUPPLIES)
TYPICAL = Condition("tt", 27, 3.3)


# NETLIST AND MODELS

def write_netlist(schematic_folder, pullup_gds, out):
    text = flatten([Path(schematic_folder) / f"{name}.spice" for name in SCHEMATICS], CELL)
    well = floating_well(pullup_gds, "oltrig_pullup")
    lines = text.splitlines()
    if lines[-1] != ".ends":
        raise BenchError(f"the flat {CELL} does not end in .ends")
    lines.insert(-1, well.junction("well", "iovss"))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"* {CELL}, flattened by study.pad_circuit from schematic/, with the pull-up's well junction\n"
                   + "\n".join(lines) + "\n")
    return out, well


def write_header(folder, condition):
    models = ngspice_folder() / "models"
    lines = [f".lib {models / name} {section}" for name, section in zip(LIBRARY_FILES, LIBRARIES[condition.corner])]
    header = Path(folder) / "header.spice"
    header.parent.mkdir(parents=True, exist_ok=True)
    header.write_text("\n".join(lines + [f".temp {condition.temp}"]) + "\n")
    return header


def supplies(condition, **ports):
    voltages = {"iovdd": condition.vddio, "iovss": 0.0, "vdd": condition.vdd, "vss": 0.0, "p2c": FLOATING}
    voltages.update(ports)
    return voltages


# The floating well, the pull-up gate and the top gate have only leakage to
# hold them in an operating point, so Newton gets their levels as a start.
def start(condition, pad):
    high = max(pad, condition.vddio)
    return (f".nodeset v(xdut.well)={high!r} v(xdut.pullup_gate)={high!r} v(xdut.gate_top)={condition.vddio!r}",)


def step(low, high, at, length=1e-9):
    return f"pwl(0 {low!r} {at!r} {low!r} {at + length!r} {high!r})"


def worst_of(result, run):
    own = [stress for stress in result.stresses if stress.point == run]
    if not own:
        raise BenchError(f"the result holds no stress of run {run}")
    return max(own, key=lambda stress: stress.ratio)


def stress_figures(result, runs):
    figures = {"stress_ratio": result.ratio, "worst": result.worst.describe()}
    for run in runs:
        worst = worst_of(result, run)
        figures[f"{run}_ratio"] = worst.ratio
        figures[f"{run}_worst"] = worst.describe()
    return figures


def vector(result, run, name):
    columns = result.values.get(run)
    if columns is None or name not in columns:
        raise BenchError(f"run {run} has no vector {name}")
    return columns["time"], columns[name]


# RECEIVE EDGE
# Every run starts from a low pad, whose operating point is well defined,
# and builds any other history by transient. A pad that sat high in an
# operating point would leave the middle nodes of the stack to leakage of
# femtoamperes at -40 C, below what the solver can resolve.
# The runs: a 1 ns edge from a long low to the tolerance level; a 1 ns fall
# from the tolerance level after 1 us high; and a 1 ns edge from VDDIO, held
# for 1 us, to the tolerance level. The driver stays off.

SLOW = 100e-9


def receive_edge(netlist, header, folder, condition, options=OPTIONS):
    vdd, vddio = condition.vdd, condition.vddio
    common = supplies(condition, c2p=0.0, c2p_en=0.0)
    fall = f"pwl(0 0 {ENABLE_AT!r} 0 {ENABLE_AT + SLOW!r} {TOLERANCE!r} 1.2e-06 {TOLERANCE!r} 1.201e-06 0)"
    from_vddio = f"pwl(0 0 {ENABLE_AT!r} 0 {ENABLE_AT + SLOW!r} {vddio!r} 1.2e-06 {vddio!r} 1.201e-06 {TOLERANCE!r})"
    runs = [
        Transient("rise", {**common, "pad": step(0.0, TOLERANCE, ENABLE_AT)}, 1.4e-6, 0.25e-9, start(condition, 0.0)),
        Transient("fall", {**common, "pad": fall}, 1.6e-6, 0.25e-9, start(condition, 0.0)),
        Transient("from_vddio", {**common, "pad": from_vddio}, 1.6e-6, 0.25e-9, start(condition, 0.0)),
    ]
    result = check_transient(netlist, CELL, header, runs, folder, options)
    figures = stress_figures(result, ("rise", "fall", "from_vddio"))
    times, p2c = vector(result, "rise", "v(p2c)")
    figures["p2c_high_v"] = sample(times, p2c, 1.3e-6, "p2c")
    times, p2c = vector(result, "fall", "v(p2c)")
    figures["p2c_low_v"] = sample(times, p2c, 1.5e-6, "p2c")
    if not (figures["p2c_high_v"] > 0.9 * vdd and figures["p2c_low_v"] < 0.1 * vdd):
        raise BenchError(f"p2c reads {figures['p2c_high_v']:.3f} V for a high pad and {figures['p2c_low_v']:.3f} V for a low one")
    return figures


# TURNAROUND
# A bus driver takes the pad to the tolerance level in 100 ns and releases
# it at 1.1 us, leaving 50 pF at 5.5 V. The driver is enabled, low or high,
# at 1.2 us.

RELEASE_AT = 1.1e-6
TURN_AT = 1.2e-6


def turnaround(netlist, header, folder, condition, data, options=OPTIONS):
    vdd = condition.vdd
    sources = supplies(condition, pad=FLOATING, c2p=vdd if data else 0.0, c2p_en=step(0.0, vdd, TURN_AT, 20e-12))
    elements = (
        f"cbus pad 0 {BUS!r}",
        f"vbus bus 0 {step(0.0, TOLERANCE, ENABLE_AT, SLOW)}",
        f"vrelease release 0 {step(1.0, 0.0, RELEASE_AT)}",
        "sbus bus pad release 0 bus_switch",
        ".model bus_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12",
        *start(condition, 0.0),
    )
    name = "high" if data else "low"
    run = Transient(name, sources, 6e-6, 1e-9, elements)
    result = check_transient(netlist, CELL, header, [run], folder, options)
    figures = stress_figures(result, (name,))
    times, pad = vector(result, name, "v(pad)")
    released = sample(times, pad, TURN_AT, "the pad")
    if abs(released - TOLERANCE) > 0.05:
        raise BenchError(f"the released bus holds the pad at {released:.3f} V, not at {TOLERANCE} V")
    figures["turnaround_us"] = (crossing(times, pad, condition.vddio, False, TURN_AT, "the pad") - TURN_AT) * 1e6
    reference = reference_current(header, folder, condition, options)
    figures["reference_ua"] = reference * 1e6
    figures["turnaround_hand_us"] = turnaround_by_hand(reference, condition) * 1e6
    end = sample(times, pad, 5.9e-6, "the pad")
    target = condition.vddio if data else 0.0
    if abs(end - target) > 0.05:
        raise BenchError(f"the pad ends at {end:.3f} V, not at {target} V")
    figures["pad_end_v"] = end
    return figures


# REVIEW CASES
# Cases that the review of the circuit found, each as a bench of its own.
# A driver disabled again 200 ns into the turnaround, with the bus still
# high; the driver enabled high onto the bus, released once the pull-up has
# the pad, and the bus driven to the tolerance level again at 4.5 us; and
# VDD falling over 50 us with the driver enabled low.

def bus_elements(condition, closed_again=None):
    release = step(1.0, 0.0, RELEASE_AT) if closed_again is None else (
        f"pwl(0 1 {RELEASE_AT!r} 1 {RELEASE_AT + 1e-9!r} 0 {closed_again!r} 0 {closed_again + 1e-9!r} 1)")
    return (
        f"cbus pad 0 {BUS!r}",
        f"vbus bus 0 {step(0.0, TOLERANCE, ENABLE_AT, SLOW)}",
        f"vrelease release 0 {release}",
        "sbus bus pad release 0 bus_switch",
        ".model bus_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12",
        *start(condition, 0.0),
    )


def turnaround_disabled(netlist, header, folder, condition, options=OPTIONS):
    vdd = condition.vdd
    enable = f"pwl(0 0 {TURN_AT!r} 0 {TURN_AT + 20e-12!r} {vdd!r} {TURN_AT + 200e-9!r} {vdd!r} {TURN_AT + 200.02e-9!r} 0)"
    sources = supplies(condition, pad=FLOATING, c2p=0.0, c2p_en=enable)
    run = Transient("disabled", sources, 6e-6, 2e-9, bus_elements(condition))
    result = check_transient(netlist, CELL, header, [run], folder, options)
    return stress_figures(result, ("disabled",))


def turnaround_high_then_edge(netlist, header, folder, condition, options=OPTIONS):
    vdd = condition.vdd
    enable = f"pwl(0 0 {TURN_AT!r} 0 {TURN_AT + 20e-12!r} {vdd!r} 4e-06 {vdd!r} 4.00002e-06 0)"
    sources = supplies(condition, pad=FLOATING, c2p=vdd, c2p_en=enable)
    run = Transient("again", sources, 6e-6, 1e-9, bus_elements(condition, 4.5e-6))
    result = check_transient(netlist, CELL, header, [run], folder, options)
    figures = stress_figures(result, ("again",))
    times, pad = vector(result, "again", "v(pad)")
    driven = sample(times, pad, 3.9e-6, "the pad")
    if abs(driven - condition.vddio) > 0.05:
        raise BenchError(f"the pull-up holds the pad at {driven:.3f} V, not at VDDIO, before the release")
    return figures


def slow_collapse(netlist, header, folder, condition, options=OPTIONS):
    vdd = condition.vdd
    fall = f"pwl(0 {vdd!r} 1e-06 {vdd!r} 5.1e-05 0)"
    enable = f"pwl(0 0 50e-9 0 50.02e-9 {vdd!r} 1e-06 {vdd!r} 5.1e-05 0)"
    sources = supplies(condition, pad=FLOATING, vdd=fall, c2p=0.0, c2p_en=enable)
    elements = ("vexternal external 0 0", "rexternal external pad 100", *start(condition, 0.0))
    run = Transient("slow", sources, 5.5e-5, 20e-9, elements)
    result = check_transient(netlist, CELL, header, [run], folder, options)
    return stress_figures(result, ("slow",))


# An open-drain bus: 10 kOhm to 5 V with 20 pF, and the driver enabled low
# at 1 us. The figure is the pad's level at 10 us, which an open-drain low
# must bring below 0.4 V.
def open_drain(netlist, header, folder, condition, options=OPTIONS):
    vdd = condition.vdd
    sources = supplies(condition, pad=FLOATING, c2p=0.0, c2p_en=step(0.0, vdd, 1e-6, 20e-12))
    elements = ("vpullup pullup 0 5.0", "rpullup pullup pad 10k", "cbus pad 0 20p", *start(condition, 0.0))
    run = Transient("open_drain", sources, 10e-6, 5e-9, elements)
    result = check_transient(netlist, CELL, header, [run], folder, options)
    figures = stress_figures(result, ("open_drain",))
    times, pad = vector(result, "open_drain", "v(pad)")
    figures["pad_end_v"] = sample(times, pad, 10e-6, "the pad")
    return figures


# HAND CHECK OF THE TURNAROUND
# The limited pull-down mirrors the current of XLIMIT_SOURCE into
# XLIMIT_DIODE 24 times. A separate operating point of those two devices
# alone gives the reference current, and 50 pF taken from 5.5 V to VDDIO
# at 24 times that current, after the 60 ns delay, gives the time by hand.

MIRROR = 24
DELAY_BY_HAND = 60e-9


def reference_current(header, folder, condition, options=OPTIONS):
    deck = Path(folder) / "reference.sp"
    raw = deck.with_suffix(".raw")
    raw.unlink(missing_ok=True)
    deck.write_text("\n".join([
        "reference current of the limited pull-down",
        f'.include "{Path(header).resolve()}"',
        f"viovdd iovdd 0 dc {condition.vddio!r}",
        "vprobe source limit_source dc 0",
        "xsource source 0 iovdd iovdd sg13_hv_pmos w=0.5u l=10u ng=1",
        "xdiode limit_source limit_source 0 0 sg13_hv_nmos w=2u l=0.6u ng=1",
        ".control", "set num_threads=1", "set filetype=ascii", *options, "op",
        f"write {raw.name} i(vprobe)", ".endc", ".end",
    ]) + "\n")
    try:
        run_deck(deck, condition.name, "the reference point")
        columns = read_raw(raw, "Operating Point")
    except SpiceError as error:
        raise BenchError(str(error)) from None
    values = columns.get("i(vprobe)")
    if not values or len(values) != 1:
        raise BenchError(f"{raw} does not hold the reference current once")
    return values[0]


def turnaround_by_hand(reference, condition):
    if not reference > 0:
        raise BenchError(f"the reference current reads {reference!r} A, not a positive current")
    return DELAY_BY_HAND + BUS * (TOLERANCE - condition.vddio) / (MIRROR * reference)


# The candidate without the pump: the same limited pull-down with the top
# gate left where the receive edge and XBLEED put it. The pump capacitor
# goes to iovss instead of boost, so the top gate keeps its capacitance.
def unpumped(netlist):
    netlist = Path(netlist)
    text = netlist.read_text()
    pump = "xtop_bias.xpump gate_top boost cap_cmim"
    if text.count(pump) != 1:
        raise BenchError(f"{netlist} does not hold the pump line {pump!r} once")
    variant = netlist.with_name(netlist.stem + "_unpumped.spice")
    variant.write_text(text.replace(pump, "xtop_bias.xpump gate_top iovss cap_cmim"))
    return variant


def turnaround_unpumped(netlist, header, folder, condition, options=OPTIONS):
    return turnaround(unpumped(netlist), header, folder, condition, False, options)


# SUPPLY COLLAPSE
# The pad is held through 100 Ohm, at 0 V for the driver enabled low and
# taken to VDDIO at 30 ns for the driver enabled high. The driver is enabled
# at 50 ns, VDD and the core inputs fall to 0 V from 150 ns, and at 550 ns
# the pad is driven to the tolerance level in 1 ns.

def collapse(netlist, header, folder, condition, data, options=OPTIONS):
    vdd, vddio = condition.vdd, condition.vddio
    fall = f"pwl(0 {vdd!r} 150e-9 {vdd!r} 160e-9 0)"
    enable = f"pwl(0 0 50e-9 0 50.02e-9 {vdd!r} 150e-9 {vdd!r} 160e-9 0)"
    held = vddio if data else 0.0
    external = f"pwl(0 0 30e-9 0 31e-9 {held!r} 550e-9 {held!r} 551e-9 {TOLERANCE!r})"
    sources = supplies(condition, pad=FLOATING, vdd=fall, c2p=fall if data else 0.0, c2p_en=enable)
    elements = (f"vexternal external 0 {external}", "rexternal external pad 100", *start(condition, 0.0))
    name = "high" if data else "low"
    run = Transient(name, sources, 3e-6, 1e-9, elements)
    result = check_transient(netlist, CELL, header, [run], folder, options)
    figures = stress_figures(result, (name,))
    times, current = vector(result, name, "i(vexternal)")
    figures["leak_na"] = abs(sample(times, current, 2.9e-6, "i(vexternal)")) * 1e9
    times, pad = vector(result, name, "v(pad)")
    before = sample(times, pad, 140e-9, "the pad")
    if abs(before - held) > 0.05:
        raise BenchError(f"the pad sits at {before:.3f} V before the collapse, not at {held} V")
    return figures


# DC POINTS
# The operating points of the pad's DC bench. The hold latch remembers
# whether the pad was last above VDDIO or low, so each point is reached as
# it would be in use: from a low pad, which moves to its level in 100 ns
# from 100 ns, with the driver enabled at 400 ns and the point read at
# 1.5 us. A driver enabled against a pad held at the tolerance level is
# contention, printed and not bound.

def dc_points(netlist, header, folder, condition, options=OPTIONS):
    vdd, vddio = condition.vdd, condition.vddio
    enable = step(0.0, vdd, 400e-9, 20e-12)
    off = {"c2p": 0.0, "c2p_en": 0.0}
    low = {"c2p": 0.0, "c2p_en": enable}
    high = {"c2p": vdd, "c2p_en": enable}
    levels = {
        "off_pad_0": (0.0, off), "off_pad_vddio": (vddio, off), "off_pad_tolerance": (TOLERANCE, off),
        "low_pad_0": (0.0, low), "high_pad_vddio": (vddio, high), "sink": (0.4, low), "source": (vddio - 0.4, high),
    }
    runs = [Transient(name, supplies(condition, pad=step(0.0, level, 100e-9, 100e-9), **inputs), 1.5e-6, 5e-9,
                      start(condition, 0.0)) for name, (level, inputs) in levels.items()]
    for level in (0.0, TOLERANCE):
        name = f"vdd_0_pad_{'tolerance' if level else '0'}"
        inputs = supplies(condition, pad=step(0.0, level, 100e-9, 100e-9), vdd=0.0, c2p=0.0, c2p_en=0.0)
        runs.append(Transient(name, inputs, 1.5e-6, 5e-9, start(condition, 0.0)))
    result = check_transient(netlist, CELL, header, runs, Path(folder) / "points", options)
    figures = {"stress_ratio": result.ratio, "worst": result.worst.describe()}
    times, current = vector(result, "sink", "i(vpad)")
    figures["iol_ma"] = -sample(times, current, 1.5e-6, "i(vpad)") * 1e3
    times, current = vector(result, "source", "i(vpad)")
    figures["ioh_ma"] = sample(times, current, 1.5e-6, "i(vpad)") * 1e3

    contention = Transient("contention_low", supplies(condition, pad=step(0.0, TOLERANCE, 100e-9, 100e-9), **low),
                           1.5e-6, 5e-9, start(condition, 0.0))
    held = check_transient(netlist, CELL, header, [contention], Path(folder) / "contention", options)
    times, pad = vector(held, "contention_low", "v(pad)")
    _, middle = vector(held, "contention_low", "v(xdut.xarray.xdriven.middle_left)")
    figures["contention_vds_v"] = sample(times, pad, 1.5e-6) - sample(times, middle, 1.5e-6)
    figures["contention_ratio"] = held.ratio

    voltages = supplies(condition, pad=0.0, **off)
    try:
        ports = read_subcircuit(netlist, CELL).ports
        columns = pad_sweep(folder, "sweep", header, netlist, CELL, ports, voltages, "pad", ["v(pad)", "i(vpad)"], options,
                            elements=start(condition, 0.0))
    except SpiceError as error:
        raise BenchError(str(error)) from None
    pads = columns["v(pad)"]
    currents = [-value for value in columns["i(vpad)"]]
    try:
        figures["von_v"] = current_crossing(pads, currents, condition.ion)
        figures["leak_na"] = value_at(pads, currents, TOLERANCE) * 1e9
    except TurnOnError as error:
        raise BenchError(str(error)) from None
    return figures


# DELAYS
# c2p to pad and pad to p2c at the points of the kit's typical Liberty. The
# input rises at the first instant and falls at the second, and each delay
# runs from the input's 50 % to the output's.

@dataclass(frozen=True)
class Arc:
    cause: str
    effect: str
    rise_at: float
    fall_at: float
    stop: float


def arc_delays(netlist, header, folder, condition, arc, wave_high, ports, elements, step_length, transition, options):
    levels = {"c2p": condition.vdd, "pad": condition.vddio, "p2c": condition.vdd}
    ramp = ramp_length(transition * 1e-9)
    wave = (f"pwl(0 0 {arc.rise_at!r} 0 {arc.rise_at + ramp!r} {wave_high!r} {arc.fall_at!r} {wave_high!r} "
            f"{arc.fall_at + ramp!r} 0)")
    sources = supplies(condition, **ports, **{arc.cause: wave})
    run = Transient("delay", sources, arc.stop, step_length, (*elements, *start(condition, 0.0)))
    result = check_transient(netlist, CELL, header, [run], folder, options)
    times, cause = vector(result, "delay", f"v({arc.cause})")
    _, effect = vector(result, "delay", f"v({arc.effect})")
    cause_level, effect_level = levels[arc.cause] / 2, levels[arc.effect] / 2
    rise = delay(times, cause, effect, cause_level, effect_level, True, True, arc.rise_at - 1e-9)
    fall = delay(times, cause, effect, cause_level, effect_level, False, False, arc.fall_at - 1e-9)
    return {"rise_ns": rise * 1e9, "fall_ns": fall * 1e9, "stress_ratio": result.ratio}


def c2p_to_pad(netlist, header, folder, condition, load, transition, options=OPTIONS):
    arc = Arc("c2p", "pad", 10e-9, 45e-9, 80e-9)
    ports = {"pad": FLOATING, "c2p_en": condition.vdd}
    step_length = 10e-12 if load < 2e-12 else 20e-12
    return arc_delays(netlist, header, folder, condition, arc, condition.vdd, ports, (f"cload pad 0 {load!r}",),
                      step_length, transition, options)


def pad_to_p2c(netlist, header, folder, condition, load, transition, options=OPTIONS):
    arc = Arc("pad", "p2c", 5e-9, 15e-9, 30e-9)
    ports = {"c2p": 0.0, "c2p_en": 0.0}
    return arc_delays(netlist, header, folder, condition, arc, condition.vddio, ports, (f"cload p2c 0 {load!r}",),
                      5e-12, transition, options)


def capacitance(netlist, header, folder, condition, options=OPTIONS):
    cards = tuple("." + option for option in options)
    figures = {}
    for name, level in (("pad_cap_half_ff", condition.vddio / 2), ("pad_cap_vddio_ff", condition.vddio)):
        voltages = supplies(condition, pad=level, c2p=0.0, c2p_en=0.0)
        try:
            figures[name] = pad_capacitance(netlist, CELL, header, voltages, Path(folder) / name, elements=cards) * 1e15
        except CapacitanceError as error:
            raise BenchError(str(error)) from None
    return figures
