import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

MATCH = "Final result: Circuits match uniquely."
PROPERTY_ERRORS = "Property errors were found."


class LvsError(Exception):
    pass


# NETLISTS
# The extraction carries parasitic capacitors, which the schematic has not,
# so the copy that netgen reads leaves them out.

def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise LvsError(f"netlist {path} does not exist")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LvsError(f"cannot read netlist {path}: {error}") from None


def holds_cell(text, cell):
    return re.search(rf"^\.subckt\s+{re.escape(cell)}\s", text, re.MULTILINE | re.IGNORECASE) is not None


def without_capacitors(text):
    return "\n".join(line for line in text.splitlines() if not re.match(r"^c\S*\s", line, re.IGNORECASE)) + "\n"


# NETGEN

def setup_file():
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl"
    if not path.is_file():
        raise LvsError(f"the kit's netgen set-up {path} does not exist")
    return path


def compare(layout, schematics, cell, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    layout_text = read_text(layout)
    if not holds_cell(layout_text, cell):
        raise LvsError(f"{layout} has no .subckt {cell}")
    schematic_text = "".join(read_text(path) + "\n" for path in schematics)
    if not holds_cell(schematic_text, cell):
        raise LvsError(f"no schematic file has a .subckt {cell}")

    (folder / "layout.spice").write_text(without_capacitors(layout_text))
    (folder / "schematic.spice").write_text(schematic_text)
    report = folder / "netgen.out"
    report.unlink(missing_ok=True)
    command = [
        "netgen", "-batch", "lvs",
        f"layout.spice {cell}", f"schematic.spice {cell}",
        str(setup_file()), report.name,
    ]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise LvsError("netgen is not on PATH") from None
    (folder / "netgen.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not report.is_file():
        raise LvsError(f"netgen failed on {cell}, see {folder / 'netgen.log'}")

    text = report.read_text()
    finals = [line.strip() for line in text.splitlines() if line.startswith("Final result")]
    if not finals:
        raise LvsError(f"netgen gave no final result for {cell}, see {report}")
    if finals[-1] != MATCH:
        raise LvsError(f"{cell}: layout and schematic do not match ({finals[-1]}), see {report}")
    if PROPERTY_ERRORS in text:
        raise LvsError(f"{cell}: devices match but their sizes differ, see {report}")
    return finals[-1]


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Match an extracted netlist against the schematic with netgen.")
    parser.add_argument("--layout", required=True)
    parser.add_argument("--schematic", required=True, action="append")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--folder", required=True)
    options = parser.parse_args(arguments)
    try:
        verdict = compare(options.layout, options.schematic, options.cell, options.folder)
    except LvsError as error:
        print(f"lvs: {error}", file=sys.stderr)
        return 1
    print(f"lvs: {options.cell}: {verdict}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
