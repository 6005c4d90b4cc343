import argparse
import json
import os
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from oltrig.liberty_reader import pin_capacitance, read_library, table_value, threshold
from study.kit import prepare
from study.pad_circuit import benches
from study.pad_circuit.benches import BenchError
from study.pad_circuit.runner import DELAYS, ERRORS, run_task, tasks
from study.pad_circuit.tables import write_tables

KIT_LIBERTY = Path("ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib")
KIT_CELL = "sg13g2_IOPadInOut4mA"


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
