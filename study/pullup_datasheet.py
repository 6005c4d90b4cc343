import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from oltrig.spice import SpiceError, read_raw
from study.trigger_datasheet import (
    CORNERS, SUPPLIES, TEMPERATURES, DatasheetError, figures, replace_block, run_folder, save_plot, significant,
)

TOLERANCE = 5.5
PULLUP_COLUMNS = (
    ("stress_ratio", "stress_ratio", 1, "{:.3f}"),
    ("backflow_na", "backflow (nA)", 1, None),
    ("well_lag_v", "well lag (uV)", 1e6, None),
    ("gate_lag_v", "gate lag (uV)", 1e6, None),
    ("ioh_ma", "ioh (mA)", 1, "{:.2f}"),
    ("contention_ratio", "contention", 1, "{:.3f}"),
)
WELLFED_COLUMNS = (
    ("von_v", "von (V)", 1, "{:.2f}"),
    ("leak_na", "leak (nA)", 1, None),
    ("peak_na", "peak (nA)", 1, None),
    ("well_lag_v", "well lag (uV)", 1e6, None),
    ("pad_cap_ff", "pad cap (fF)", 1, "{:.1f}"),
    ("pad_cap_pad_fed_ff", "pad-fed cap (fF)", 1, "{:.1f}"),
    ("stress_ratio", "stress_ratio", 1, "{:.3f}"),
)
PAD_FED_COLUMNS = (("von_v", "pad-fed von (V)", 1, "{:.2f}"), ("leak_na", "pad-fed leak (nA)", 1, None))
RELEASE_COLUMNS = (
    ("release_low_na", "pad at -0.4 V (nA)", 1, None),
    ("release_near_na", "pad at -0.2 V (nA)", 1, None),
    ("step_low_na", "iovdd after step from -0.4 V (nA)", 1, None),
    ("step_near_na", "iovdd after step from -0.2 V (nA)", 1, None),
    ("gate_lag_v", "gate lag (mV)", 1e3, None),
    ("stress_ratio", "stress_ratio", 1, "{:.3f}"),
    ("edge_stress_ratio", "edge stress_ratio", 1, "{:.3f}"),
    ("well_above_v", "well above (V)", 1, "{:.2f}"),
    ("well_forward_v", "well forward (V)", 1, "{:.2f}"),
)
BLOCKS = {
    "pullup": ("<!-- BEGIN PULLUP TABLE -->", "<!-- END PULLUP TABLE -->"),
    "release": ("<!-- BEGIN RELEASE TABLE -->", "<!-- END RELEASE TABLE -->"),
    "wellfed": ("<!-- BEGIN WELLFED TABLE -->", "<!-- END WELLFED TABLE -->"),
}


# TABLES

def cells(values, columns):
    return [form.format(values[name] * scale) if form else significant(values[name] * scale) for name, _, scale, form in columns]


def table(spec, title, sources):
    columns = [column for _, _, chosen in sources for column in chosen]
    lines = [title, "", "| Corner | Temp (C) | VDDIO (V) | " + " | ".join(column[1] for column in columns) + " |"]
    lines.append("|---" * (3 + len(columns)) + "|")
    for corner in CORNERS:
        for temp in TEMPERATURES:
            for vddio in SUPPLIES:
                row = []
                for bench, with_ion, chosen in sources:
                    folder = run_folder(spec, bench, corner, temp, vddio, with_ion)
                    row += cells(figures(folder, [name for name, _, _, _ in chosen]), chosen)
                lines.append(f"| {corner} | {temp} | {vddio} | " + " | ".join(row) + " |")
    return lines


def blocks(spec):
    written = f"Written by `python3 -m study.pullup_datasheet` from the runs in `{spec}`."
    pullup = table(spec, written, [("pullup_dc", False, PULLUP_COLUMNS)])
    release = table(spec, written, [("pullup_release", False, RELEASE_COLUMNS)])
    wellfed = table(spec, written, [("wellfed_d6", True, WELLFED_COLUMNS), ("trigger_d6", True, PAD_FED_COLUMNS)])
    return {"pullup": pullup, "release": release, "wellfed": wellfed}


# PLOT

def plot(spec, out):
    folder = run_folder(spec, "pullup_dc", "tt", 27, 3.3, with_ion=False) / "pullup_dc"
    try:
        columns = read_raw(folder / "tracking.raw", "DC transfer characteristic")
    except SpiceError as error:
        raise DatasheetError(str(error)) from None
    missing = [name for name in ("v(pad)", "v(well)", "v(gate)") if name not in columns]
    if missing:
        raise DatasheetError(f"{folder / 'tracking.raw'} lacks {', '.join(missing)}")
    kept = [index for index, pad in enumerate(columns["v(pad)"]) if pad <= TOLERANCE + 1e-9]

    figure, axes = plt.subplots(figsize=(7, 4.5))
    pad = [columns["v(pad)"][index] for index in kept]
    axes.plot(pad, [columns["v(well)"][index] for index in kept], color="tab:blue", label="well")
    axes.plot(pad, [columns["v(gate)"][index] for index in kept], "--", color="tab:red", label="pull-up gate")
    axes.plot(pad, pad, ":", color="grey", label="pad")
    axes.set_xlabel("pad voltage (V)")
    axes.set_ylabel("node voltage (V)")
    axes.set_xlim(0, TOLERANCE)
    axes.set_ylim(0, 6)
    axes.legend(fontsize=8)
    save_plot(figure, axes, "Extracted oltrig_pullup with the drive high, VDDIO 3.3 V", out, "study/pullup_datasheet.py")


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m study.pullup_datasheet")
    parser.add_argument("--spec", type=Path, default=Path("build/signoff/padcells/spec"))
    parser.add_argument("--datasheet", type=Path, default=Path("doc/datasheet.md"))
    parser.add_argument("--plot", type=Path, default=Path("doc/pullup_tracking.png"))
    args = parser.parse_args(argv)
    try:
        for name, lines in blocks(args.spec).items():
            begin, end = BLOCKS[name]
            replace_block(args.datasheet, "\n".join([begin, *lines, end]), begin, end)
        plot(args.spec, args.plot)
    except DatasheetError as error:
        print(f"pullup_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
