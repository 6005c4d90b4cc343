import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from oltrig.spice import SpiceError, read_raw

CELLS = {"trigger_d4": 4, "trigger_d6": 6, "trigger_d8": 8}
CORNERS = ("tt", "ss", "ff")
TEMPERATURES = (-40, 27, 125)
SUPPLIES = (3.0, 3.3)
COLUMNS = (
    ("von_v", "von (V)", "{:.2f}"),
    ("leak_na", "leak (nA)", None),
    ("isub_na", "isub (nA)", None),
    ("vesd_v", "vesd (V)", "{:.2f}"),
    ("iesd_ma", "iesd (mA)", None),
    ("stress_ratio", "stress_ratio", "{:.3f}"),
)
FIGURE = re.compile(r"^([a-z0-9_]+) = (\S+)$")
BEGIN = "<!-- BEGIN TRIGGER TABLES -->"
END = "<!-- END TRIGGER TABLES -->"


class DatasheetError(Exception):
    pass


# RUN FOLDERS
# The rows at -40 and 27 C take ion = 1 uA and those at 125 C 10 uA, so the
# table reads the run of each combination that carries the row's own ion.

def ion_of(temp):
    return "1e-05" if temp == 125 else "1e-06"


def run_folder(spec, bench, corner, temp, vddio, with_ion=True):
    ion = f"_ion_{ion_of(temp)}" if with_ion else ""
    pattern = f"{corner}{ion}_temp_{temp}*_vddio_{vddio}"
    found = sorted((spec / bench).glob(pattern))
    if len(found) != 1:
        raise DatasheetError(f"{spec / bench} holds {len(found)} runs matching {pattern}")
    return found[0]


def figures(folder, names=tuple(name for name, _, _ in COLUMNS)):
    log = folder / "command.log"
    if not log.is_file():
        raise DatasheetError(f"{log} does not exist")
    values = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise DatasheetError(f"{log} lacks {', '.join(missing)}")
    return values


# TABLES

def significant(value):
    if value == 0:
        return "0"
    places = max(0, 2 - math.floor(math.log10(abs(value))))
    return f"{value:.{places}f}"


def tables(spec):
    lines = [BEGIN, f"Written by `python3 -m study.trigger_datasheet` from the runs in `{spec}`.", ""]
    for bench, diodes in CELLS.items():
        lines += [f"**oltrig_trigger_d{diodes}**", ""]
        lines.append("| Corner | Temp (C) | VDDIO (V) | " + " | ".join(title for _, title, _ in COLUMNS) + " |")
        lines.append("|---" * (3 + len(COLUMNS)) + "|")
        for corner in CORNERS:
            for temp in TEMPERATURES:
                for vddio in SUPPLIES:
                    values = figures(run_folder(spec, bench, corner, temp, vddio))
                    cells = [form.format(values[name]) if form else significant(values[name]) for name, _, form in COLUMNS]
                    lines.append(f"| {corner} | {temp} | {vddio} | " + " | ".join(cells) + " |")
        lines.append("")
    lines.append(END)
    return "\n".join(lines)


def replace_block(document, block, begin=BEGIN, end=END):
    text = document.read_text()
    if text.count(begin) != 1 or text.count(end) != 1:
        raise DatasheetError(f"{document} must hold one {begin} and one {end}")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    document.write_text(head + block + tail)


# PLOT

def plot(spec, out):
    figure, axes = plt.subplots(figsize=(7, 4.5))
    for (bench, diodes), colour in zip(CELLS.items(), ("tab:blue", "tab:green", "tab:red")):
        folder = run_folder(spec, bench, "tt", 27, 3.3) / "trigger"
        for name, style, supply in (("powered", "-", "VDDIO 3.3 V"), ("unpowered", "--", "VDDIO 0 V")):
            try:
                columns = read_raw(folder / f"{name}.raw", "DC transfer characteristic")
            except SpiceError as error:
                raise DatasheetError(str(error)) from None
            current = [max(value, 1e-15) for value in columns["i(vtrig)"]]
            axes.semilogy(columns["v(anode)"], current, style, color=colour, label=f"{diodes} diodes, {supply}")
    axes.set_xlabel("pad (anode) voltage (V)")
    axes.set_ylabel("trigger current (A)")
    axes.set_ylim(1e-12, 1e-2)
    axes.set_xlim(0, 12)
    axes.legend(fontsize=8, ncol=2)
    save_plot(figure, axes, "Trigger current of the extracted cells", out, "study/trigger_datasheet.py")


def save_plot(figure, axes, title, out, script):
    axes.grid(True, which="major", alpha=0.4)
    axes.set_title(f"{title}, signoff run of signoff/padcells.toml, tt, 27 C", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=110, metadata={"Software": script})


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m study.trigger_datasheet")
    parser.add_argument("--spec", type=Path, default=Path("build/signoff/padcells/spec"))
    parser.add_argument("--datasheet", type=Path, default=Path("doc/datasheet.md"))
    parser.add_argument("--plot", type=Path, default=Path("doc/trigger_current.png"))
    args = parser.parse_args(argv)
    try:
        replace_block(args.datasheet, tables(args.spec))
        plot(args.spec, args.plot)
    except DatasheetError as error:
        print(f"trigger_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
