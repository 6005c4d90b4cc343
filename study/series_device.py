import sys
from pathlib import Path

from oltrig.stress import Point, StressError, check
from oltrig.turnon import TurnOnError, read_design, reference_netlist
from study.kit import CORNERS, prepare, write_header

ROOT = Path(__file__).resolve().parents[1]
DESIGNS = ROOT / "benches" / "trigger.toml"
CELLS = ("oltrig_trigger_d4", "oltrig_trigger_d6", "oltrig_trigger_d8")
TEMPERATURES = (-40, 27, 125)
SUPPLIES = (3.0, 3.3)
TOLERANCE = 5.5

# SERIES DEVICE VARIANTS
# The stated design biases the series pMOS from the divider. The two others
# are the alternatives of the review, sized as the stated device.
VARIANTS = {
    "pMOS, gate at the divider (built)": None,
    "pMOS, gate at iovss": "xseries trig iovss p1_drain p1_drain sg13_hv_pmos w={w}u l={l}u ng=1",
    "nMOS, gate at iovdd": "xseries p1_drain iovdd trig iovss sg13_hv_nmos w={w}u l=0.6u ng=1",
}


def variant_netlist(design, name, line):
    text = reference_netlist(design, name)
    if line is None:
        return text
    lines = text.splitlines()
    index = next(number for number, entry in enumerate(lines) if entry.startswith("xseries "))
    lines[index] = line.format(w=f"{design.series.w:g}", l=f"{design.series.l:g}")
    return "\n".join(lines) + "\n"


def main():
    folder = ROOT / "build" / "study" / "series_device"
    prepare(folder)

    print("| Cell | Series device | P1 VDS (V) | Series device VDS (V) |")
    print("|---|---|---|---|")
    for cell in CELLS:
        design = read_design(DESIGNS, cell)
        for number, (variant, line) in enumerate(VARIANTS.items()):
            netlist = folder / f"{cell}_{number}.spice"
            netlist.write_text(variant_netlist(design, cell, line))
            p1, series = [], []
            for corner in CORNERS:
                for temp in TEMPERATURES:
                    header = write_header(folder, corner, temp)
                    for vddio in SUPPLIES:
                        point = Point("pad_tolerance", {"anode": TOLERANCE, "trig": 0.0, "iovdd": vddio, "iovss": 0.0})
                        run = folder / f"{cell}_{number}_{corner}_{temp}_{vddio}"
                        result = check(netlist, cell, header, [point], run)
                        p1.append(result.find("xp1", "vds", "pad_tolerance").volts)
                        series.append(result.find("xseries", "vds", "pad_tolerance").volts)
            print(f"| {cell} | {variant} | {min(p1):.2f} to {max(p1):.2f} | {min(series):.2f} to {max(series):.2f} |")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StressError, TurnOnError, KeyError) as error:
        print(f"series_device: {error}", file=sys.stderr)
        sys.exit(1)
