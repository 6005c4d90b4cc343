import re
import shutil
import subprocess
from pathlib import Path


class SpiceError(Exception):
    pass


# ngspice goes on after most faults and still writes a file, so its log is
# read for them as well as the result's plot name.
FAILURES = re.compile(r"^\s*error|singular matrix|simulation\(s\) aborted|transient op started", re.IGNORECASE | re.MULTILINE)


def run_deck(deck, point, run="the run"):
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    deck = Path(deck)
    log = deck.with_suffix(".out")
    with log.open("w") as stream:
        finished = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if finished.returncode != 0:
        raise SpiceError(f"ngspice failed at {point} (exit {finished.returncode}), see {log}")
    failure = FAILURES.search(text)
    if failure:
        line = text[failure.start():].splitlines()[0].strip()
        raise SpiceError(f"{run} at {point} failed ({line}), see {log}")


# ASCII RAW FILES

def read_raw(path, plot):
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"no ngspice result {path}")
    lines = path.read_text(errors="replace").splitlines()
    header = {}
    names = []
    values = None
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            count = int(header.get("No. Variables", "0"))
            for entry in lines[number + 1:number + 1 + count]:
                fields = entry.split()
                if len(fields) < 2:
                    raise SpiceError(f"{path}: garbled variable line {entry!r}")
                names.append(fields[1].lower())
        elif line.startswith("Values:"):
            values = " ".join(lines[number + 1:]).split()
            break
        elif ":" in line and not names:
            key, _, value = line.partition(":")
            header[key.strip()] = value.strip()

    if header.get("Plotname") != plot:
        raise SpiceError(f"{path} holds plot {header.get('Plotname')!r}, not {plot!r}")
    if not names or values is None:
        raise SpiceError(f"{path} has no variables or no values")
    try:
        points = int(header.get("No. Points", ""))
    except ValueError:
        raise SpiceError(f"{path} does not say how many points it holds") from None

    # Each point is its index followed by one value per variable. An AC plot
    # writes every value as "real,imaginary".
    width = len(names) + 1
    if points < 1 or len(values) != points * width:
        raise SpiceError(f"{path} does not hold exactly {points} points of {len(names)} values")
    convert = to_complex if header.get("Flags") == "complex" else float
    columns = {name: [] for name in names}
    try:
        for start in range(0, len(values), width):
            for name, value in zip(names, values[start + 1:start + width]):
                columns[name].append(convert(value))
    except ValueError:
        raise SpiceError(f"{path} has a value that is not a number") from None
    return columns


def to_complex(value):
    real, imaginary = value.split(",")
    return complex(float(real), float(imaginary))
