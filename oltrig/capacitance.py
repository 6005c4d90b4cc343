import math
from pathlib import Path

from oltrig.netlist import NetlistError, read_subcircuit
from oltrig.spice import SpiceError, run_deck

FREQUENCY = 1e6


class CapacitanceError(Exception):
    pass


# DECK

def write_deck(path, header, netlist, cell, ports, voltages, node, frequency):
    lines = [
        f"small-signal capacitance of {cell} at {node}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f"xdut {' '.join(ports)} {cell}",
    ]
    for port in ports:
        excitation = " ac 1" if port == node else ""
        lines.append(f"v{port} {port} 0 dc {float(voltages[port])!r}{excitation}")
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


# COMPLEX RAW FILE
# oltrig.spice reads real plots only. An AC plot holds "re,im" pairs.

def read_complex(path, source):
    path = Path(path)
    if not path.is_file():
        raise CapacitanceError(f"no ngspice result {path}")
    lines = path.read_text(errors="replace").splitlines()
    header = {}
    names = []
    values = None
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            count = header.get("No. Variables", "")
            entries = lines[number + 1:number + 1 + int(count)] if count.isdigit() else []
            names = [entry.split()[1].lower() for entry in entries if len(entry.split()) > 1]
        elif line.startswith("Values:"):
            values = " ".join(lines[number + 1:]).split()
            break
        elif ":" in line and not names:
            key, _, value = line.partition(":")
            header[key.strip()] = value.strip()

    if header.get("Plotname") != "AC Analysis" or header.get("Flags") != "complex":
        raise CapacitanceError(f"{path} holds no complex AC plot")
    key = f"i({source.lower()})"
    if names[:1] != ["frequency"] or key not in names:
        raise CapacitanceError(f"{path} has no column {key} beside the frequency")
    if header.get("No. Points") != "1" or values is None or len(values) != len(names) + 1:
        raise CapacitanceError(f"{path} does not hold exactly one frequency")
    try:
        pairs = [tuple(float(part) for part in value.split(",")) for value in values[1:]]
    except ValueError:
        raise CapacitanceError(f"{path} has a value that is not a number") from None
    if any(len(pair) != 2 for pair in pairs):
        raise CapacitanceError(f"{path} has a value that is not complex")
    columns = dict(zip(names, pairs))
    return columns["frequency"][0], complex(*columns[key])


# MEASUREMENT

def pad_capacitance(netlist, cell, header, voltages, folder, node="pad", frequency=FREQUENCY):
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

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"capacitance_{node}.sp"
    raw = deck.with_suffix(".raw")
    raw.unlink(missing_ok=True)
    write_deck(deck, Path(header).resolve(), Path(netlist).resolve(), cell, ports, voltages, node, frequency)
    try:
        run_deck(deck, f"{node} {voltages[node]} V", "the AC run")
    except SpiceError as error:
        raise CapacitanceError(str(error)) from None

    solved, current = read_complex(raw, f"v{node}")
    if not math.isclose(solved, frequency, rel_tol=1e-9):
        raise CapacitanceError(f"{raw} was solved at {solved} Hz, not {frequency} Hz")

    # The current into the node leaves the source's positive terminal, so the
    # capacitance is the negative imaginary part over omega.
    capacitance = -current.imag / (2 * math.pi * frequency)
    if not capacitance > 0:
        raise CapacitanceError(f"{node} of {cell} reads {capacitance:.4g} F, not a positive capacitance")
    return capacitance
