import argparse
import math
import sys
from pathlib import Path

from oltrig.finger_layout import FingerError
from oltrig.gate_line import GateLineError, gate_lines, sheet_resistance, worst
from oltrig.gds import GdsError
from oltrig.layers import LayerError
from oltrig.spice import SpiceError, read_raw, run_deck
from study.kit import prepare, write_header

CELL = "oltrig_stack_finger"
SEGMENTS = 24
STEP_PS = 0.2
STOP_PS = 400.0
START_PS = 10.0
LENGTH_UM = 0.6


class DelayError(Exception):
    pass


# LADDER
# The gate line is cut into equal sections with half a section's load at
# each end, so that its Elmore delay is exactly R * C / 2. The lead from the
# poly contact is one resistor before the line. In the finger's own load
# every section holds its share of the bottom device, whose drain is the
# shared middle N+, and the top device joins the middle to a pad held at
# VDDIO, as at the start of a falling output edge.

def section_loads(total, segments):
    return [total / (2 * segments)] + [total / segments] * (segments - 1) + [total / (2 * segments)]


def write_deck(path, header, lead_ohm, line_ohm, vddio, width_um, capacitance=None, segments=SEGMENTS):
    lines = [
        "bottom gate line of oltrig_stack_finger",
        f'.include "{header}"' if header else "",
        f"vdrive drive 0 pwl(0 0 {START_PS}p 0 {START_PS + STEP_PS}p {vddio!r})",
        f"rlead drive g0 {max(lead_ohm, 1e-3)!r}",
    ]
    for index in range(segments):
        lines.append(f"rline{index + 1} g{index} g{index + 1} {line_ohm / segments!r}")
    if capacitance is None:
        lines += [
            f"vpad pad 0 {vddio!r}",
            f"vtop top 0 {vddio!r}",
            f"xtop pad top middle 0 sg13_hv_nmos w={width_um!r}u l={LENGTH_UM}u ng=1",
        ]
        for index, width in enumerate(section_loads(width_um, segments)):
            lines.append(f"xbottom{index} middle g{index} 0 0 sg13_hv_nmos w={width!r}u l={LENGTH_UM}u ng=1")
    else:
        for index, value in enumerate(section_loads(capacitance, segments)):
            lines.append(f"cload{index} g{index} 0 {value!r}")
    lines += [
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        f"tran {STEP_PS}p {STOP_PS}p 0 {STEP_PS}p",
        f"write {path.with_suffix('.raw').name} v(drive) v(g{segments})",
        ".endc",
        ".end",
    ]
    path.write_text("\n".join(line for line in lines if line) + "\n")


# CROSSINGS

def crossing(times, values, level, name):
    for index, (time, value) in enumerate(zip(times, values)):
        if not (math.isfinite(time) and math.isfinite(value)):
            raise DelayError(f"{name} is not a finite number at point {index}")
    for index in range(1, len(values)):
        if values[index - 1] < level <= values[index]:
            share = (level - values[index - 1]) / (values[index] - values[index - 1])
            return times[index - 1] + share * (times[index] - times[index - 1])
    raise DelayError(f"{name} never rises through {level:g} V")


def far_end_delay(folder, header, lead_ohm, line_ohm, vddio, width_um, capacitance=None, segments=SEGMENTS):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "gate_line.sp"
    write_deck(deck, header, lead_ohm, line_ohm, vddio, width_um, capacitance, segments)
    try:
        run_deck(deck, "the gate line's step")
        columns = read_raw(deck.with_suffix(".raw"), "Transient Analysis")
    except SpiceError as error:
        raise DelayError(str(error)) from None
    far = f"v(g{segments})"
    for name in ("time", "v(drive)", far):
        if name not in columns:
            raise DelayError(f"the result holds no {name}")
    level = vddio / 2
    start = crossing(columns["time"], columns["v(drive)"], level, "v(drive)")
    return crossing(columns["time"], columns[far], level, far) - start


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="study.gate_delay", description="Delay that the bottom gate line adds at its far end.")
    parser.add_argument("gds", nargs="+", type=Path)
    parser.add_argument("--vddio", type=float, default=3.3)
    parser.add_argument("--folder", type=Path, default=Path("build/study/gate_delay"))
    args = parser.parse_args(argv)

    prepare(args.folder)
    header = write_header(args.folder, "tt", 27)
    try:
        sheet = sheet_resistance()
        for index, gds in enumerate(args.gds):
            gates = gate_lines(gds, CELL)
            bottom, top = (worst(gates, kind, sheet) for kind in ("bottom", "top"))
            delay = far_end_delay(
                args.folder / str(index), header, bottom.lead_squares * sheet, bottom.channel_squares * sheet,
                args.vddio, bottom.width_um,
            )
            print(
                f"{gds}: bottom_gate_ohm = {bottom.ohms(sheet):.1f}, top_gate_ohm = {top.ohms(sheet):.1f}, "
                f"far_end_delay_ps = {delay * 1e12:.2f}"
            )
    except (DelayError, GateLineError, GdsError, LayerError, FingerError) as error:
        print(f"study.gate_delay: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
