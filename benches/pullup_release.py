import sys

from benches.pullup_dc import CELL, run_with_well
from oltrig.stress import FLOATING, StressError, Transient, check_transient

# RUN TIMING
EDGE = 1e-9
RELEASE = 100e-9
READ_DELAY = 1e-6
STEP = 1.2e-6
STOP = 2.3e-6
LARGEST_STEP = 1e-9

# HELD PAD
# The pad is held through 1 Ohm, below VDDIO while the pull-up is released
# and then above it.
SERIES_OHMS = 1.0
HELD_BELOW = {"low": 0.4, "near": 0.2}
STEP_ABOVE = 0.3

# RECEIVE EDGES
EDGE_HOLD = 1e-6
EDGE_STOP = 2.2e-6


# RUNS
# The pull-up starts on, from the operating point with the drive low.

def release_run(level, vddio, junction):
    held = vddio - HELD_BELOW[level]
    above = vddio + STEP_ABOVE
    return Transient(
        f"release_{level}",
        {
            "pad": FLOATING,
            "drive": f"pwl(0 0 {RELEASE!r} 0 {RELEASE + EDGE!r} {vddio!r})",
            "gate": FLOATING,
            "well": FLOATING,
            "iovdd": vddio,
            "iovss": 0.0,
        },
        STOP,
        LARGEST_STEP,
        (
            f"vhold hold 0 pwl(0 {held!r} {STEP!r} {held!r} {STEP + EDGE!r} {above!r})",
            f"rhold hold pad {SERIES_OHMS!r}",
            junction,
        ),
    )


# The pad rises to the tolerance level and falls back in 1 ns with the
# pull-up off, so the well must follow it both ways.
def edge_run(vddio, vtol, junction):
    fall = RELEASE + EDGE + EDGE_HOLD
    return Transient(
        "edges",
        {
            "pad": f"pwl(0 0 {RELEASE!r} 0 {RELEASE + EDGE!r} {vtol!r} {fall!r} {vtol!r} {fall + EDGE!r} 0)",
            "drive": vddio,
            "gate": FLOATING,
            "well": FLOATING,
            "iovdd": vddio,
            "iovss": 0.0,
        },
        EDGE_STOP,
        LARGEST_STEP,
        (junction,),
    )


# FIGURES
# Currents are read as magnitudes, because a released pull-up leaves only
# leakage, whose sign does not matter to the leakage and backflow rows.

def read_after(result, run, vector, time, edge_end):
    if time <= edge_end:
        raise StressError(f"{vector} of {run} is read at {time} s, before the edge ends at {edge_end} s")
    return result.sample(run, vector, time)


def release_figures(result, vddio, delay=READ_DELAY):
    release_read = RELEASE + EDGE + delay
    step_read = STEP + EDGE + delay
    figures = {}
    lags = []
    for level in HELD_BELOW:
        run = f"release_{level}"
        figures[f"release_{level}_na"] = abs(read_after(result, run, "i(vhold)", release_read, RELEASE + EDGE)) * 1e9
        figures[f"step_{level}_na"] = abs(read_after(result, run, "i(viovdd)", step_read, STEP + EDGE)) * 1e9
        lags.append(vddio - read_after(result, run, "v(gate)", release_read, RELEASE + EDGE))
    figures["release_na"] = max(figures[f"release_{level}_na"] for level in HELD_BELOW)
    figures["backflow_na"] = max(figures[f"step_{level}_na"] for level in HELD_BELOW)
    figures["gate_lag_v"] = max(lags)
    return figures


def edge_figures(result, vddio):
    columns = result.values["edges"]
    for vector in ("v(pad)", "v(well)"):
        if vector not in columns:
            raise StressError(f"run edges has no vector {vector}")
    pairs = list(zip(columns["v(pad)"], columns["v(well)"]))
    return {
        "edge_stress_ratio": result.ratio,
        "well_above_v": max(well - max(pad, vddio) for pad, well in pairs),
        "well_forward_v": max(pad - well for pad, well in pairs),
    }


def measure(netlist, header, folder, vddio, vtol, well):
    junction = well.junction("well", "iovss")
    print(well.describe())
    runs = [release_run(level, vddio, junction) for level in HELD_BELOW]
    result = check_transient(netlist, CELL, header, runs, folder)
    figures = {"stress_ratio": result.ratio, **release_figures(result, vddio)}

    edges = check_transient(netlist, CELL, header, [edge_run(vddio, vtol, junction)], folder / "edges")
    for line in edges.report():
        print(f"edges: {line}")
    figures.update(edge_figures(edges, vddio))
    return result, figures


def main(argv):
    return run_with_well("pullup_release", measure, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
