from pathlib import Path

from oltrig.spice import SpiceError, read_raw, run_deck
from oltrig.stress import FLOATING

# The sweep runs to 12 V in 10 mV steps, so every whole volt is a point of it.
SWEEP_TOP = 12.0
SWEEP_STEPS = 1200


# PAD SWEEP
# Every port but the floating ones has its own source, so the current into
# each source is the current that leaves the cell there.

def write_sweep_deck(deck, header, netlist, cell, ports, voltages, swept, saved, options=(), nodesets=None, elements=()):
    missing = [port for port in ports if port not in voltages]
    unknown = [port for port in voltages if port not in ports]
    if missing or unknown:
        raise SpiceError(f"the sweep of {cell} gives no voltage to {missing} or drives {unknown}, not ports")
    if swept not in ports or voltages[swept] is FLOATING:
        raise SpiceError(f"the sweep of {cell} cannot sweep {swept}")

    step = SWEEP_TOP / SWEEP_STEPS
    sources = [f"v{port} {port} 0 dc {voltages[port]!r}" for port in ports if voltages[port] is not FLOATING]
    guesses = nodesets or {}
    driven = [port for port in guesses if port not in ports or voltages[port] is not FLOATING]
    if driven:
        raise SpiceError(f"the sweep of {cell} sets a starting guess on {driven}, which are not floating ports")
    if guesses:
        sources.append(".nodeset " + " ".join(f"v({port})={value!r}" for port, value in guesses.items()))
    deck.write_text("\n".join([
        f"{deck.stem} sweep of {cell}",
        f'.include "{Path(header).resolve()}"',
        f'.include "{Path(netlist).resolve()}"',
        f"xdut {' '.join(ports)} {cell}",
        *sources,
        *elements,
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        *options,
        f"dc v{swept} 0 {SWEEP_TOP!r} {step!r}",
        f"write {deck.with_suffix('.raw').name} {' '.join(saved)}",
        ".endc",
        ".end",
    ]) + "\n")


def read_sweep(raw, saved):
    columns = read_raw(raw, "DC transfer characteristic")
    missing = [name for name in saved if name not in columns]
    if missing:
        raise SpiceError(f"{raw} lacks {', '.join(missing)}")
    if len(columns[saved[0]]) != SWEEP_STEPS + 1:
        raise SpiceError(f"{raw} holds {len(columns[saved[0]])} points, not {SWEEP_STEPS + 1}")
    return columns


def pad_sweep(folder, name, header, netlist, cell, ports, voltages, swept, saved, options=(), nodesets=None, elements=()):
    deck = Path(folder) / f"{name}.sp"
    raw = deck.with_suffix(".raw")
    raw.unlink(missing_ok=True)
    write_sweep_deck(deck, header, netlist, cell, ports, voltages, swept, saved, options, nodesets, elements)
    run_deck(deck, name, "the pad sweep")
    return read_sweep(raw, saved)
