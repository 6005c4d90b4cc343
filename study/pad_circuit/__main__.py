import argparse
import json
import re
import os
import subprocess
import sys
import traceback
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from oltrig.capacitance import CapacitanceError
from oltrig.flatten import FlattenError
from oltrig.liberty_reader import LibertyError, pin_capacitance, read_library, table_value, threshold
from oltrig.spice import SpiceError
from oltrig.stress import StressError
from oltrig.well import WellError
from study.kit import prepare
from study.pad_circuit import benches
from study.pad_circuit.benches import CONDITIONS, TYPICAL, BenchError
from study.pad_circuit.measure import MeasureError
from study.pad_circuit.tables import write_tables

KIT_LIBERTY = Path("ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib")
KIT_CELL = "sg13g2_IOPadInOut4mA"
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


def kit_delays():
    library = read_library(Path(os.environ["PDK_ROOT"]) / KIT_LIBERTY)
    for key in ("slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise", "input_threshold_pct_rise"):
        threshold(library, key)
    found = {}
    for name, (_, pin, related, transition, load) in DELAYS.items():
        found[name] = {
            "rise_ns": table_value(library, KIT_CELL, pin, related, "cell_rise", transition, load),
            "fall_ns": table_value(library, KIT_CELL, pin, related, "cell_fall", transition, load),
        }
    found["pad_cap_ff"] = pin_capacitance(library, KIT_CELL, "pad") * 1e3
    return found


def revision():
    output = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True)
    if output.returncode != 0:
        raise BenchError(f"git describe failed: {output.stderr.strip()}")
    return output.stdout.strip()


def main():
    parser = argparse.ArgumentParser(description="Schematic study of the bidirectional pad")
    parser.add_argument("--out", default="build/study/pad_circuit")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--only", nargs="*", default=())
    parser.add_argument("--gds", default="build/gds/oltrig_pullup.gds")
    parser.add_argument("--note", default="doc/pad_circuit.md")
    parser.add_argument("--tables", action="store_true", help="rewrite the note's tables from an earlier run")
    arguments = parser.parse_args()
    out = Path(arguments.out).resolve()
    results_file = out / "results.json"

    if not arguments.tables:
        prepare(out / "models")
        try:
            netlist, well = benches.write_netlist("schematic", arguments.gds, out / f"{benches.CELL}.spice")
            kit = kit_delays()
            made = revision()
        except ERRORS as error:
            sys.exit(f"pad study: {error}")
        print(well.describe())
        results = json.loads(results_file.read_text()) if arguments.only and results_file.is_file() else {}
        results["revision"] = made
        results["kit"] = kit
        # Each task runs in a fresh process of its own, because reading the
        # raw files is Python work that threads would take in turn, and a
        # worker that kept one task's waveforms would run out of memory.
        work = tasks(arguments.only)
        with ProcessPoolExecutor(max_workers=arguments.jobs, max_tasks_per_child=1) as pool:
            for name, condition, figures in pool.map(run_task, [netlist] * len(work), [out] * len(work), work,
                                                     [made] * len(work)):
                results.setdefault(name, {})[condition.name] = figures
                state = figures["error"].splitlines()[-1] if "error" in figures else ", ".join(f"{key} {value:.4g}" for key, value in figures.items() if key.endswith(("ratio", "_ff")))
                print(f"{name} {condition.name}: {state}", flush=True)
        results_file.write_text(json.dumps(results, indent=1, sort_keys=True) + "\n")

    try:
        results = json.loads(results_file.read_text())
        write_tables(results, Path(arguments.note), Path(arguments.out) / "results.json")
    except (OSError, ValueError, BenchError) as error:
        sys.exit(f"pad study: {error}")
    failed = [f"{name} {condition}" for name, runs in results.items() if isinstance(runs, dict)
              for condition, figures in runs.items() if isinstance(figures, dict) and "error" in figures]
    if failed:
        sys.exit("pad study: failed runs: " + ", ".join(failed))


if __name__ == "__main__":
    main()
