import json
import re
import traceback

from oltrig.capacitance import CapacitanceError
from oltrig.flatten import FlattenError
from oltrig.liberty_reader import LibertyError
from oltrig.spice import SpiceError
from oltrig.stress import StressError
from oltrig.well import WellError
from study.pad_circuit import benches
from study.pad_circuit.benches import CONDITIONS, TYPICAL, BenchError
from study.pad_circuit.measure import MeasureError

ERRORS = (BenchError, CapacitanceError, FlattenError, LibertyError, MeasureError, SpiceError, StressError, WellError)

# LIBERTY POINTS
# The kit's typical Liberty states c2p to pad at an input transition of
# 0.02 ns and pad to p2c at 0.12 ns, with these loads in pF.
DELAYS = {
    "c2p_pad_1pf": (benches.c2p_to_pad, "pad", "c2p", 0.02, 1.0),
    "c2p_pad_10pf": (benches.c2p_to_pad, "pad", "c2p", 0.02, 10.0),
    "pad_p2c": (benches.pad_to_p2c, "p2c", "pad", 0.12, 0.024),
}


# The candidate without the pump is run where the chosen circuit has the
# least margin and at the typical corner.
COMPARED = (benches.Condition("ss", -40, 3.0), benches.Condition("ss", 125, 3.0), benches.Condition("tt", 27, 3.0), TYPICAL)

# The review's cases run at the corners where the review found them and
# at the typical corner at both supplies.
REVIEWED = (benches.Condition("ss", -40, 3.0), benches.Condition("ss", -40, 3.3), benches.Condition("tt", 27, 3.0),
            TYPICAL, benches.Condition("ff", 125, 3.3))
REVIEW_BENCHES = ("turnaround_disabled", "turnaround_high_then_edge", "slow_collapse")

BENCHES = {
    "turnaround_disabled": benches.turnaround_disabled,
    "turnaround_high_then_edge": benches.turnaround_high_then_edge,
    "slow_collapse": benches.slow_collapse,
    "open_drain": benches.open_drain,
    "receive_edge": benches.receive_edge,
    "turnaround_low": lambda n, h, f, c, o: benches.turnaround(n, h, f, c, False, o),
    "turnaround_high": lambda n, h, f, c, o: benches.turnaround(n, h, f, c, True, o),
    "collapse_low": lambda n, h, f, c, o: benches.collapse(n, h, f, c, False, o),
    "collapse_high": lambda n, h, f, c, o: benches.collapse(n, h, f, c, True, o),
    "dc": benches.dc_points,
    "capacitance": benches.capacitance,
    "turnaround_unpumped": benches.turnaround_unpumped,
}
for delay_name, (delay_bench, _, _, delay_transition, delay_load) in DELAYS.items():
    BENCHES[delay_name] = (lambda n, h, f, c, o, bench=delay_bench, load=delay_load, transition=delay_transition:
                           bench(n, h, f, c, load * 1e-12, transition, o))


def tasks(only):
    items = [(name, condition) for condition in CONDITIONS
             for name in ("receive_edge", "turnaround_low", "turnaround_high", "collapse_low", "collapse_high", "dc")]
    items += [(name, TYPICAL) for name in (*DELAYS, "capacitance")]
    items += [("turnaround_unpumped", condition) for condition in COMPARED]
    items += [(name, condition) for name in REVIEW_BENCHES for condition in REVIEWED]
    items.append(("open_drain", TYPICAL))
    return [item for item in items if not only or item[0] in only]


# Only a run that ngspice itself gave up on is repeated with the next set
# of options. A figure that cannot be read or a state that is wrong fails.
STOPPED = re.compile(r"ngspice failed|at .* failed \(")


# Each task keeps its figures beside its runs, and a later study of the same
# revision takes them from there instead of running the task again.
def run_task(netlist, out, task, made):
    name, condition = task
    folder = out / name / condition.name
    kept = folder / "figures.json"
    if kept.is_file():
        figures = json.loads(kept.read_text())
        if figures.get("revision") == made and not made.endswith("-dirty") and "error" not in figures:
            return name, condition, figures
    folder.mkdir(parents=True, exist_ok=True)
    name, condition, figures = run_bench(netlist, folder, task)
    figures["revision"] = made
    kept.write_text(json.dumps(figures, indent=1, sort_keys=True) + "\n")
    return name, condition, figures


def run_bench(netlist, folder, task):
    name, condition = task
    bench = BENCHES[name]
    header = benches.write_header(folder, condition)
    tried = []
    try:
        for options in benches.FALLBACKS:
            try:
                figures = bench(netlist, header, folder, condition, options)
            except ERRORS as error:
                tried.append(f"{' '.join(options)}: {error}")
                if STOPPED.search(str(error)):
                    continue
                return name, condition, {"error": "; ".join(tried)}
            figures["options"] = " ".join(options)
            return name, condition, figures
        return name, condition, {"error": "; ".join(tried)}
    except Exception:
        return name, condition, {"error": traceback.format_exc(limit=3)}
    finally:
        for raw in folder.rglob("*.raw"):
            raw.unlink()
