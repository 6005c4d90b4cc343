import sys
from dataclasses import dataclass
from pathlib import Path

from oltrig.spice import SpiceError
from oltrig.sweep import SWEEP_STEPS, pad_sweep
from oltrig.sweep import read_sweep as read_columns
from oltrig.stress import Point, StressError, check, environment_files, environment_value
from oltrig.turnon import TurnOnError, crossing, read_design, reference_netlist, value_at

DESIGNS = Path(__file__).with_name("trigger.toml")

TRIGGER_VOLTS = (6, 7, 8, 9, 10)
ESD_VOLTS = 8
PORTS = ("anode", "trig", "iovdd", "iovss")
SAVED = ("v(anode)", "i(vanode)", "i(vtrig)")


@dataclass(frozen=True)
class Sweep:
    voltages: list
    pad: list
    trig: list


# PAD SWEEP
# trig is held at 0 V by its own source, so the current into that source is
# the trigger current and the rest of the pad current leaves by the substrate.

def sweep(folder, name, header, netlist, cell, iovdd):
    voltages = {"anode": 0, "trig": 0, "iovdd": iovdd, "iovss": 0}
    columns = pad_sweep(folder, name, header, netlist, cell, PORTS, voltages, "anode", SAVED)
    return as_sweep(columns)


def read_sweep(raw):
    return as_sweep(read_columns(raw, SAVED))


def as_sweep(columns):
    return Sweep(columns["v(anode)"], [-current for current in columns["i(vanode)"]], columns["i(vtrig)"])


# STRESS POINTS

def operating_points(vddio, vtol):
    supplies = {"trig": 0.0, "iovdd": vddio, "iovss": 0.0}
    return [
        Point("pad_low", {"anode": 0.0, **supplies}),
        Point("pad_vddio", {"anode": vddio, **supplies}),
        Point("pad_tolerance", {"anode": vtol, **supplies}),
    ]


def node(result, point, name):
    values = result.values[point]
    key = f"v(xdut.{name})"
    if key not in values:
        raise StressError(f"the netlist has no net {name}, which the layout must label")
    return values[key]


def largest(gate, drain, source):
    return max(abs(gate - source), abs(gate - drain), abs(drain - source))


# FIGURES

def measure(netlist, cell, header, folder, vddio, vtol, ion, designs=DESIGNS):
    design = read_design(designs, cell)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    reference = folder / "reference.spice"
    reference.write_text(reference_netlist(design, f"{cell}_design"))

    powered = sweep(folder, "powered", header, netlist, cell, vddio)
    unpowered = sweep(folder, "unpowered", header, netlist, cell, 0.0)
    stated = sweep(folder, "design", header, reference, f"{cell}_design", vddio)
    result = check(netlist, cell, header, operating_points(vddio, vtol), folder / "stress")

    von = crossing(powered.voltages, powered.pad, ion)
    von_design = crossing(stated.voltages, stated.pad, ion)
    leak = -result.current("pad_tolerance", "vanode")
    trigger = result.current("pad_tolerance", "vtrig")
    tolerance = {name: node(result, "pad_tolerance", name) for name in ("gate", "cathode", "p1_drain", "half")}

    figures = {
        "von_v": von,
        "von_design_v": von_design,
        "von_error_v": von - von_design,
        "leak_na": leak * 1e9,
        "isub_na": (leak - trigger) * 1e9,
        "itrig_tol_na": trigger * 1e9,
    }
    for volts in TRIGGER_VOLTS:
        figures[f"itrig_{volts}v_ua"] = value_at(powered.voltages, powered.trig, volts) * 1e6
    figures["vesd_v"] = crossing(unpowered.voltages, unpowered.pad, ion)
    figures["iesd_ma"] = value_at(unpowered.voltages, unpowered.trig, ESD_VOLTS) * 1e3
    figures["stress_ratio"] = result.ratio
    figures["p1_tol_v"] = largest(tolerance["gate"], tolerance["p1_drain"], tolerance["cathode"])
    figures["series_tol_v"] = largest(tolerance["half"], 0.0, tolerance["p1_drain"])
    figures["iovdd_ua"] = -result.current("pad_low", "viovdd") * 1e6
    return result, figures


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m benches.trigger CELL", file=sys.stderr)
        return 2
    cell = argv[0]
    try:
        netlist, header, folder = environment_files()
        vddio = environment_value("SIGNOFF_VDDIO")
        vtol = environment_value("SIGNOFF_VTOL")
        ion = environment_value("SIGNOFF_ION")
        result, figures = measure(netlist, cell, header, folder / "trigger", vddio, vtol, ion)
    except (StressError, SpiceError, TurnOnError) as error:
        print(f"trigger: {error}", file=sys.stderr)
        return 1
    report(result, figures)
    return 0


def report(result, figures):
    for line in result.report():
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
