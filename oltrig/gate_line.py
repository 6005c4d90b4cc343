import argparse
import math
import re
import sys
from dataclasses import dataclass

import klayout.db as kdb

from oltrig.finger_layout import FingerError, find_channels, flatten, where
from oltrig.gds import GdsError, read_layout
from oltrig.layers import LayerError, kit_root

MODELS = "libs.tech/ngspice/models/cornerRES.lib"
SECTIONS = {"typical": "res_typ", "high": "res_wcs", "low": "res_bcs"}


class GateLineError(Exception):
    pass


@dataclass(frozen=True)
class Gate:
    kind: str  # bottom or top
    place: str
    width_um: float  # channel width, the length of the line
    lead_squares: float  # from the poly contact to the active edge
    channel_squares: float  # along the channel

    def ohms(self, sheet):
        return sheet * (self.lead_squares + self.channel_squares)


# SHEET RESISTANCE
# The gate poly is silicided N+ poly, which the kit models as rsil. Its sheet
# resistance is read from the kit's resistor corners.

def sheet_resistance(corner="typical"):
    try:
        path = kit_root() / MODELS
    except LayerError as error:
        raise GateLineError(str(error)) from None
    if not path.is_file():
        raise GateLineError(f"the kit's resistor corners {path} do not exist")
    return read_sheet_resistance(path.read_text(), SECTIONS[corner], path)


def read_sheet_resistance(text, section, where):
    found = re.search(rf"^\.lib\s+{section}\s*$(.*?)^\.endl", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not found:
        raise GateLineError(f"{where} has no section {section}")
    values = re.findall(r"^\s*\.param\s+rsh_rsil\s*=\s*(\S+)\s*$", found.group(1), re.MULTILINE)
    if len(values) != 1:
        raise GateLineError(f"{where} gives rsh_rsil {len(values)} times in {section}, expected once")
    try:
        value = float(values[0])
    except ValueError:
        raise GateLineError(f"{where} gives rsh_rsil = {values[0]} in {section}, not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise GateLineError(f"{where} gives rsh_rsil = {values[0]} in {section}, not a positive number")
    return value


# GATE LINES
# Each gate is read in its channel's frame, where it runs vertically. The
# current flows along the gate's own column from the poly contact to the far
# edge of the active, so poly outside the column is left out. At every height
# the silicided width is the column's poly less its SalBlock.

def squares(silicide, column, low, high, where_text):
    levels = {low, high}
    for box in (silicide & kdb.Region(kdb.Box(column.left, low, column.right, high))).decompose_trapezoids_to_region().each():
        levels.update((box.bbox().bottom, box.bbox().top))
    levels = sorted(level for level in levels if low <= level <= high)

    total = 0.0
    for bottom, top in zip(levels, levels[1:]):
        if top == bottom:
            continue
        band = silicide & kdb.Region(kdb.Box(column.left, bottom, column.right, top))
        width = band.area() / (top - bottom)
        if width <= 0:
            raise GateLineError(f"the gate at {where_text} has no silicided poly between two of its heights, so its resistance is unknown")
        total += (top - bottom) / width
    return total


def gate_lines(path, cell):
    layout, top = read_layout(path, cell)
    dbu = layout.dbu
    layers = flatten(layout, top)
    channels = find_channels(layers, dbu)
    poly_contacts = (layers["Cont"] & layers["GatPoly"]) - layers["Activ"]

    gates = []
    for channel in channels:
        silicide = (layers["GatPoly"] - layers["SalBlock"]).transformed(channel.frame)
        contacts = poly_contacts.transformed(channel.frame)
        box = channel.active.bbox()
        for kind, gate in (("bottom", channel.bottom_gate), ("top", channel.top_gate)):
            place = where(channel.frame, gate.center(), dbu)
            column = kdb.Box(gate.left, -10**9, gate.right, 10**9)
            touching = [item.bbox() for item in contacts.each() if item.bbox().right > gate.left and item.bbox().left < gate.right]
            below = [item for item in touching if item.top <= box.bottom]
            above = [item for item in touching if item.bottom >= box.top]
            if below and not above:
                contact = max(below, key=lambda item: item.top)
                lead = squares(silicide, column, contact.top, box.bottom, place)
                along = squares(silicide, column, box.bottom, box.top, place)
            elif above and not below:
                contact = min(above, key=lambda item: item.bottom)
                lead = squares(silicide, column, box.top, contact.bottom, place)
                along = squares(silicide, column, box.bottom, box.top, place)
            elif above and below:
                raise GateLineError(f"the gate at {place} is contacted at both ends, which this reading does not take")
            else:
                raise GateLineError(f"the gate at {place} has no poly contact")
            gates.append(Gate(kind, place, box.height() * dbu, lead, along))
    return gates


def worst(gates, kind, sheet):
    chosen = [gate for gate in gates if gate.kind == kind]
    if not chosen:
        raise GateLineError(f"no {kind} gate found")
    return max(chosen, key=lambda gate: gate.ohms(sheet))


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="oltrig.gate_line", description="Resistance of the finger's gate lines.")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--corner", choices=sorted(SECTIONS), default="typical")
    args = parser.parse_args(argv)
    try:
        sheet = sheet_resistance(args.corner)
        gates = gate_lines(args.gds, args.cell)
        chosen = [worst(gates, kind, sheet) for kind in ("bottom", "top")]
    except (GateLineError, GdsError, LayerError, FingerError) as error:
        print(f"oltrig.gate_line: error: {error}", file=sys.stderr)
        return 1

    print(f"sheet_ohm = {sheet:g}")
    for gate in chosen:
        print(f"{gate.kind}_lead_squares = {gate.lead_squares:.4f}")
        print(f"{gate.kind}_channel_squares = {gate.channel_squares:.4f}")
        print(f"{gate.kind}_gate_ohm = {gate.ohms(sheet):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
