import dataclasses
import sys
from pathlib import Path

from benches.trigger import measure
from oltrig.spice import SpiceError
from oltrig.stress import StressError
from oltrig.turnon import Size, TurnOnError, read_design, reference_netlist
from study.kit import prepare, write_header

ROOT = Path(__file__).resolve().parents[1]
DESIGNS = ROOT / "benches" / "trigger.toml"
CELL = "oltrig_trigger_d6"
EMITTER_WIDTHS = (2.0, 4.0, 8.0)
TOLERANCE = 5.5

# The hot row's worst case and the ESD case at room temperature.
HOT = ("ff", 125, 3.0, 1e-5)
ROOM = ("tt", 27, 3.3, 1e-6)


def design_file(folder, design):
    unit = design.unit
    lines = [f"[{design.cell}]", f"diodes = {design.diodes}"]
    for field in dataclasses.fields(design):
        value = getattr(design, field.name)
        if isinstance(value, Size):
            lines.append(f"{field.name} = {{ w = {value.w!r}, l = {value.l!r} }}")
    path = folder / f"design_{unit.w:g}.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def run(folder, design, condition):
    corner, temp, vddio, ion = condition
    designs = design_file(folder, design)
    netlist = folder / f"unit_{design.unit.w:g}.spice"
    netlist.write_text(reference_netlist(design, design.cell))
    header = write_header(folder, corner, temp)
    _, figures = measure(netlist, design.cell, header, folder / f"run_{design.unit.w:g}_{corner}_{temp}", vddio, TOLERANCE, ion, designs)
    return figures


def main():
    folder = ROOT / "build" / "study" / "unit_size"
    prepare(folder)
    stated = read_design(DESIGNS, CELL)

    print("| Emitter (um) | leak at 5.5 V, ff, 125 C, VDDIO 3.0 V (nA) | von at 10 uA, same (V) | iesd at 8 V, tt, 27 C (mA) |")
    print("|---|---|---|---|")
    for width in EMITTER_WIDTHS:
        design = dataclasses.replace(stated, unit=Size(width, stated.unit.l))
        hot = run(folder, design, HOT)
        room = run(folder, design, ROOM)
        print(f"| {width:g} x {stated.unit.l:g} | {hot['leak_na']:.0f} | {hot['von_v']:.2f} | {room['iesd_ma']:.3f} |")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StressError, SpiceError, TurnOnError, KeyError) as error:
        print(f"unit_size: {error}", file=sys.stderr)
        sys.exit(1)
