import math
from pathlib import Path

from oltrig.netlist import NetlistError, read_subcircuit
from oltrig.spice import SpiceError, read_raw, run_deck
from oltrig.stress import FLOATING

FREQUENCY = 1e6


class CapacitanceError(Exception):
    pass


# DECK

def write_deck(path, header, netlist, cell, ports, voltages, node, frequency, elements=()):
    lines = [
        f"small-signal capacitance of {cell} at {node}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f"xdut {' '.join(ports)} {cell}",
    ]
    for port in ports:
        if voltages[port] is FLOATING:
            continue
        excitation = " ac 1" if port == node else ""
        lines.append(f"v{port} {port} 0 dc {float(voltages[port])!r}{excitation}")
    lines += list(elements)
    lines += [
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        f"ac lin 1 {frequency!r} {frequency!r}",
        f"write {path.with_suffix('.raw').name} i(v{node})",
        ".endc",
        ".end",
    ]
    path.write_text("\n".join(lines) + "\n")


# MEASUREMENT

def pad_capacitance(netlist, cell, header, voltages, folder, node="pad", frequency=FREQUENCY, elements=()):
    if not Path(header).is_file():
        raise CapacitanceError(f"model header {header} does not exist")
    try:
        ports = read_subcircuit(netlist, cell).ports
    except NetlistError as error:
        raise CapacitanceError(str(error)) from None
    missing = [port for port in ports if port not in voltages]
    if missing:
        raise CapacitanceError(f"no bias for {', '.join(missing)} of {cell}")
    if node not in ports:
        raise CapacitanceError(f"{node} is not a port of {cell}")
    if voltages[node] is FLOATING:
        raise CapacitanceError(f"{node} is left floating, so it cannot be driven")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"capacitance_{node}.sp"
    raw = deck.with_suffix(".raw")
    raw.unlink(missing_ok=True)
    write_deck(deck, Path(header).resolve(), Path(netlist).resolve(), cell, ports, voltages, node, frequency, elements)
    try:
        run_deck(deck, f"{node} {voltages[node]} V", "the AC run")
    except SpiceError as error:
        raise CapacitanceError(str(error)) from None

    try:
        columns = read_raw(raw, "AC Analysis")
    except SpiceError as error:
        raise CapacitanceError(str(error)) from None
    key = f"i(v{node})"
    if "frequency" not in columns or key not in columns or len(columns[key]) != 1:
        raise CapacitanceError(f"{raw} does not hold {key} at exactly one frequency")
    solved = columns["frequency"][0].real
    current = columns[key][0]
    if not math.isclose(solved, frequency, rel_tol=1e-9):
        raise CapacitanceError(f"{raw} was solved at {solved} Hz, not {frequency} Hz")

    # The current into the node leaves the source's positive terminal, so the
    # capacitance is the negative imaginary part over omega.
    capacitance = -current.imag / (2 * math.pi * frequency)
    if not capacitance > 0:
        raise CapacitanceError(f"{node} of {cell} reads {capacitance:.4g} F, not a positive capacitance")
    return capacitance
