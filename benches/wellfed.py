import math
import sys
from pathlib import Path

from benches.trigger import report
from oltrig.capacitance import CapacitanceError, pad_capacitance
from oltrig.combine import CombineError, Part, join
from oltrig.netlist import NetlistError, read_subcircuit
from oltrig.spice import SpiceError
from oltrig.stress import FLOATING, Point, StressError, check, environment_files, environment_value
from oltrig.sweep import pad_sweep
from oltrig.turnon import TurnOnError, crossing, value_at
from oltrig.well import WellError, floating_well

PULLUP = "oltrig_pullup"
PORTS = ("pad", "drive", "gate", "well", "iovdd", "trig", "iovss")
SAVED = ("v(pad)", "i(vpad)", "v(well)")

# With ngspice's default tolerances the substrate current of the joined cells
# alternated by about 25 % between neighbouring sweep points (ss, -40 C, VDDIO
# 3.3 V), and the pad current crossed 1 uA twice. A 1 nV absolute voltage
# tolerance gave smooth sweeps at every corner, and at that corner a pad-fed
# sweep within 11 pA of the trigger cell's own.
OPTIONS = ("option vntol=1e-9",)

# The sweep and the operating point at the tolerance level are solved apart,
# so a pad current that differs between them by more than this is unsettled.
AGREEMENT = 0.01
AGREEMENT_FLOOR = 1e-12


# JOINED CELLS
# The pull-up's well feeds the string's anode, as in the paper's modified
# connection. The pad-fed cell joins the anode to the pad instead, for the
# capacitance beside it.

def joined_netlist(folder, pullup, trigger, cell, anode):
    try:
        trigger_ports = read_subcircuit(trigger, cell).ports
        pullup_ports = read_subcircuit(pullup, PULLUP).ports
    except NetlistError as error:
        raise CombineError(str(error)) from None
    name = f"{cell}_{anode}_fed"
    parts = [
        Part(str(pullup), PULLUP, "pullup", {port: port for port in pullup_ports}),
        Part(str(trigger), cell, "trigger", {port: anode if port == "anode" else port for port in trigger_ports}),
    ]
    path = Path(folder) / f"{name}.spice"
    path.write_text(join(parts, name, PORTS))
    return path, name


def biases(vddio, pad):
    return {"pad": pad, "drive": vddio, "gate": FLOATING, "well": FLOATING, "iovdd": vddio, "trig": 0.0, "iovss": 0.0}


def operating_points(vddio, vtol):
    return [Point(name, biases(vddio, pad)) for name, pad in (("pad_low", 0.0), ("pad_vddio", vddio), ("pad_tolerance", vtol))]


# FIGURES

def settled_leak(voltages, currents, result, vtol):
    swept = value_at(voltages, currents, vtol)
    solved = -result.current("pad_tolerance", "vpad")
    if not math.isclose(swept, solved, rel_tol=AGREEMENT, abs_tol=AGREEMENT_FLOOR):
        raise StressError(
            f"the pad current at {vtol} V is {swept:.4g} A in the sweep and {solved:.4g} A at the operating point"
        )
    return solved


def measure(trigger, pullup, cell, header, folder, vddio, vtol, ion, well):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    well_fed, well_cell = joined_netlist(folder, pullup, trigger, cell, "well")
    pad_fed, pad_cell = joined_netlist(folder, pullup, trigger, cell, "pad")
    elements = (well.junction("well", "iovss"),)

    columns = pad_sweep(
        folder, "sweep", header, well_fed, well_cell, PORTS, biases(vddio, 0.0), "pad", SAVED, OPTIONS,
        elements=elements,
    )
    voltages = columns["v(pad)"]
    currents = [-current for current in columns["i(vpad)"]]
    result = check(well_fed, well_cell, header, operating_points(vddio, vtol), folder / "stress", elements)
    leak = settled_leak(voltages, currents, result, vtol)

    # Pad capacitance with the pull-up off and the pad at VDDIO / 2
    bias = biases(vddio, vddio / 2)
    capacitance = pad_capacitance(well_fed, well_cell, header, bias, folder / "well_fed", elements=elements)
    pad_fed_capacitance = pad_capacitance(pad_fed, pad_cell, header, bias, folder / "pad_fed", elements=elements)

    figures = {
        "von_v": crossing(voltages, currents, ion),
        "leak_na": leak * 1e9,
        "peak_na": max(current for voltage, current in zip(voltages, currents) if voltage <= vtol + 1e-9) * 1e9,
        "well_lag_v": vtol - result.values["pad_tolerance"]["v(well)"],
        "pad_cap_ff": capacitance * 1e15,
        "pad_cap_pad_fed_ff": pad_fed_capacitance * 1e15,
        "stress_ratio": result.ratio,
    }
    return result, figures


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m benches.wellfed TRIGGER_CELL PULLUP_NETLIST PULLUP_GDS", file=sys.stderr)
        return 2
    cell, pullup, gds = argv
    errors = (StressError, SpiceError, TurnOnError, CombineError, CapacitanceError, WellError)
    try:
        trigger, header, folder = environment_files()
        vddio = environment_value("SIGNOFF_VDDIO")
        vtol = environment_value("SIGNOFF_VTOL")
        ion = environment_value("SIGNOFF_ION")
        if not Path(pullup).is_file():
            raise StressError(f"pull-up netlist {pullup} does not exist")
        well = floating_well(gds, PULLUP)
        print(well.describe())
        result, figures = measure(trigger, pullup, cell, header, folder / "wellfed", vddio, vtol, ion, well)
    except errors as error:
        print(f"wellfed: {error}", file=sys.stderr)
        return 1
    report(result, figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
