import sys
from functools import partial

from benches.finger_dc import run_bench
from oltrig.spice import SpiceError
from oltrig.stress import FLOATING, Point, StressError, check
from oltrig.sweep import pad_sweep
from oltrig.well import WellError, floating_well

CELL = "oltrig_pullup"
PORTS = ("pad", "drive", "gate", "well", "iovdd", "iovss")
SOURCE_DROP = 0.4


# OPERATING POINTS
# The gate and the well are left to the cell, so every point reads where the
# tracking devices put them. drive at VDDIO turns the pull-up off.

def supplies(vddio):
    return {"gate": FLOATING, "well": FLOATING, "iovdd": vddio, "iovss": 0.0}


def operating_points(vddio, vtol):
    off = {"drive": vddio, **supplies(vddio)}
    on = {"drive": 0.0, **supplies(vddio)}
    return [
        Point("off_low", {"pad": 0.0, **off}),
        Point("off_vddio", {"pad": vddio, **off}),
        Point("off_tolerance", {"pad": vtol, **off}),
        Point("on_low", {"pad": 0.0, **on}),
        Point("on_vddio", {"pad": vddio, **on}),
        Point("source", {"pad": vddio - SOURCE_DROP, **on}),
    ]


# A pad held above VDDIO from outside while the pull-up is on is contention,
# not an operating point, so its stress is printed and not bound.
def contention_point(vddio, vtol):
    return Point("contention", {"pad": vtol, "drive": 0.0, **supplies(vddio)})


# FIGURES

def node(values, point, name):
    key = f"v({name})"
    if key not in values.get(point, {}):
        raise StressError(f"point {point} has no voltage {key}")
    return values[point][key]


def pullup_figures(result, vtol):
    values = result.values
    pad = node(values, "off_tolerance", "pad")
    if abs(pad - vtol) > 1e-9:
        raise StressError(f"the pad is at {pad} V at off_tolerance, not at the tolerance level {vtol} V")
    return {
        "stress_ratio": result.ratio,
        "backflow_na": result.current("off_tolerance", "viovdd") * 1e9,
        "well_lag_v": pad - node(values, "off_tolerance", "well"),
        "gate_lag_v": pad - node(values, "off_tolerance", "gate"),
        "ioh_ma": result.current("source", "vpad") * 1e3,
    }


def measure(netlist, header, folder, vddio, vtol, well):
    elements = (well.junction("well", "iovss"),)
    print(well.describe())
    result = check(netlist, CELL, header, operating_points(vddio, vtol), folder, elements)
    figures = pullup_figures(result, vtol)
    contention = check(netlist, CELL, header, [contention_point(vddio, vtol)], folder / "contention", elements)
    figures["contention_ratio"] = contention.ratio

    # Well and gate against the pad with the pull-up off, for the datasheet.
    # At ss, -40 C and VDDIO 3.3 V the first point did not converge from the
    # simulator's own start, so both floating nodes start from VDDIO, where
    # the cell holds them with the pad at 0 V.
    off = {"pad": 0.0, "drive": vddio, **supplies(vddio)}
    start = {"gate": vddio, "well": vddio}
    pad_sweep(
        folder, "tracking", header, netlist, CELL, PORTS, off, "pad", ("v(pad)", "v(well)", "v(gate)"),
        nodesets=start, elements=elements,
    )
    return result, figures


# The pull-up's benches take its GDS, from which the well's junction is sized.
def run_with_well(name, measure, argv):
    if len(argv) != 1:
        print(f"usage: python3 -m benches.{name} PULLUP_GDS", file=sys.stderr)
        return 2
    try:
        well = floating_well(argv[0], CELL)
    except WellError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    return run_bench(name, partial(measure, well=well), (StressError, SpiceError))


def main(argv):
    return run_with_well("pullup_dc", measure, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
