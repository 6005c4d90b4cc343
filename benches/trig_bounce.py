import bisect
import math
import sys
from pathlib import Path

from oltrig.combine import CombineError, Part, join
from oltrig.netlist import NetlistError, read_subcircuit
from oltrig.spice import SpiceError, read_raw, run_deck
from oltrig.stress import FLOATING, StressError, environment_files, environment_value

ARRAY = "oltrig_stack_array"
TRIGGER = "oltrig_trigger_d6"
JOINED = "oltrig_array_trigger"
PORTS = ("pad", "gate_top", "gate_bottom", "gate_esd", "trig", "iovdd", "iovss")
SAVED = ("v(pad)", "v(trig)")

# RUN TIMING
# Each hold is long enough for trig to settle through N1 at every corner
# before the next edge, which the bench checks.
EDGE = 1e-9
RISE = 10e-9
HOLD = 100e-9
FALL = RISE + EDGE + HOLD
STOP = FALL + EDGE + HOLD
STEP = 5e-12
SOURCE_OHMS = 50.0

# trig counts as settled within this of iovss before each edge.
SETTLED = 0.01


class BounceError(Exception):
    pass


# JOINED CELLS
# The trigger's anode is the pad. trig joins the array's body to the
# trigger's output and is a port only so that the bench can read it.

def joined_netlist(folder, array, trigger):
    try:
        array_ports = read_subcircuit(array, ARRAY).ports
        trigger_ports = read_subcircuit(trigger, TRIGGER).ports
    except NetlistError as error:
        raise CombineError(str(error)) from None
    parts = [
        Part(str(array), ARRAY, "array", {port: port for port in array_ports}),
        Part(str(trigger), TRIGGER, "trigger", {port: "pad" if port == "anode" else port for port in trigger_ports}),
    ]
    path = Path(folder) / f"{JOINED}.spice"
    path.write_text(join(parts, JOINED, PORTS))
    return path


# DECK
# Gear integration, as in the stress checker's transients, so that no
# trapezoidal ringing on trig can read as bounce.

def drive(vtol):
    return f"pwl(0 0 {RISE!r} 0 {RISE + EDGE!r} {vtol!r} {FALL!r} {vtol!r} {FALL + EDGE!r} 0)"


def write_deck(deck, header, netlist, cell, vddio, vtol):
    levels = {"pad": FLOATING, "gate_top": vddio, "gate_bottom": 0.0, "gate_esd": 0.0, "trig": FLOATING,
              "iovdd": vddio, "iovss": 0.0}
    sources = [f"v{port} {port} 0 dc {float(level)!r}" for port, level in levels.items() if level is not FLOATING]
    deck.write_text("\n".join([
        f"trig bounce of {cell}",
        f'.include "{Path(header).resolve()}"',
        f'.include "{Path(netlist).resolve()}"',
        f"xdut {' '.join(PORTS)} {cell}",
        *sources,
        f"vdrive drive 0 {drive(vtol)}",
        f"rdrive drive pad {SOURCE_OHMS!r}",
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        "option method=gear",
        f"tran {STEP!r} {STOP!r} 0 {STEP!r}",
        f"write {deck.with_suffix('.raw').name} {' '.join(SAVED)}",
        ".endc",
        ".end",
    ]) + "\n")


# RESULT
# Every value must be a finite number, and the run must reach its stop time
# with at least one point for each step.

def read_run(raw):
    try:
        columns = read_raw(raw, "Transient Analysis")
    except SpiceError as error:
        raise BounceError(str(error)) from None
    for name in ("time", *SAVED):
        if name not in columns:
            raise BounceError(f"{raw} has no vector {name}")
        bad = next((value for value in columns[name] if not math.isfinite(value)), None)
        if bad is not None:
            raise BounceError(f"{raw}: {name} holds {bad}, not a finite number")

    times = columns["time"]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise BounceError(f"{raw}: time does not rise at every point")
    if times[0] != 0.0 or times[-1] < STOP * (1 - 1e-9):
        raise BounceError(f"{raw} covers {times[0]} to {times[-1]} s, not 0 to {STOP} s")
    if len(times) < round(STOP / STEP):
        raise BounceError(f"{raw} holds {len(times)} points, fewer than {round(STOP / STEP)}")
    return columns


# FIGURES
# The peaks are taken over the whole run. trig must have settled before each
# edge, or the hold is too short for the figures of the next edge.

def level_at(times, values, time):
    return values[min(bisect.bisect_left(times, time), len(times) - 1)]


def trig_figures(columns):
    times = columns["time"]
    trig = columns["v(trig)"]
    for edge, start in (("rise", RISE), ("fall", FALL)):
        before = level_at(times, trig, start)
        if abs(before) > SETTLED:
            raise BounceError(f"trig stands at {before:.4g} V as the {edge} edge starts, not settled")

    high = max(range(len(trig)), key=lambda index: trig[index])
    low = min(range(len(trig)), key=lambda index: trig[index])
    figures = {
        "trig_high_v": trig[high],
        "trig_low_v": trig[low],
        "trig_peak_v": max(abs(trig[high]), abs(trig[low])),
    }
    instants = {"high": times[high], "low": times[low]}
    return figures, instants


def edge_name(time):
    return "rise" if time < FALL else "fall"


def measure(array, trigger, header, folder, vddio, vtol):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = joined_netlist(folder, array, trigger)
    deck = folder / "bounce.sp"
    raw = deck.with_suffix(".raw")
    raw.unlink(missing_ok=True)
    write_deck(deck, header, netlist, JOINED, vddio, vtol)
    try:
        run_deck(deck, "the pad edges", "the transient")
    except SpiceError as error:
        raise BounceError(str(error)) from None
    return trig_figures(read_run(raw))


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m benches.trig_bounce TRIGGER_NETLIST", file=sys.stderr)
        return 2
    trigger = argv[0]
    try:
        array, header, folder = environment_files()
        vddio = environment_value("SIGNOFF_VDDIO")
        vtol = environment_value("SIGNOFF_VTOL")
        if not Path(trigger).is_file():
            raise BounceError(f"trigger netlist {trigger} does not exist")
        figures, instants = measure(array, trigger, header, folder / "trig_bounce", vddio, vtol)
    except (BounceError, StressError, CombineError) as error:
        print(f"trig_bounce: {error}", file=sys.stderr)
        return 1
    for side, time in instants.items():
        print(f"trig {side} at {time * 1e9:.4f} ns, on the {edge_name(time)} edge")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
