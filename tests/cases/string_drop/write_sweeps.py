import math
import sys
from pathlib import Path

THERMAL_VOLTAGE = 1.380649e-23 * 300.15 / 1.602176634e-19

# An ideal unit at 27 C: n = 1.05, beta = 2.0, saturation current 1e-16 A.
N = 1.05
BETA = 2.0
SATURATION = 1e-16


def raw(folder, name, title, columns, rows):
    lines = [
        f"Title: {title}, written by tests/cases/string_drop/write_sweeps.py",
        "Plotname: DC transfer characteristic",
        "Flags: real",
        f"No. Variables: {len(columns)}",
        f"No. Points: {len(rows)}",
        "Variables:",
    ]
    lines += [f"\t{index}\t{column}\t{'current' if column.startswith('i(') else 'voltage'}" for index, column in enumerate(columns)]
    lines.append("Values:")
    for index, row in enumerate(rows):
        lines.append(f" {index}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
    (folder / name).write_text("\n".join(lines) + "\n")


def unit_rows(low, high, step):
    count = round((high - low) / step)
    rows = []
    for index in range(count + 1):
        control = low + index * step
        current = 10 ** control
        voltage = N * THERMAL_VOLTAGE * math.log(current / SATURATION)
        rows.append((control, voltage, current * BETA / (BETA + 1), current / (BETA + 1)))
    return rows


def string_rows(low, high, step, diodes):
    rows = []
    for index in range(round((high - low) / step) + 1):
        control = low + index * step
        rows.append((control, diodes * 0.7 + control / 10, 0.1))
    return rows


UNIT = ["v(control)", "v(emitter)", "i(vcollector)", "i(vbase)"]
STRING = ["v(control)", "v(anode)", "v(xdut.cathode)"]


def write_all(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    raw(folder, "unit_ideal.raw", "ideal unit, n 1.05, beta 2.0", UNIT, unit_rows(-9.0, -7.0, 0.25))
    raw(folder, "unit_from_3na.raw", "ideal unit from 3.16 nA", UNIT, unit_rows(-8.5, -7.0, 0.25))
    raw(folder, "unit_to_6na.raw", "ideal unit to 5.62 nA", UNIT, unit_rows(-9.0, -8.25, 0.25))
    raw(folder, "string_to_1ma.raw", "string sweep to 1 mA", STRING, string_rows(-9.0, -3.0, 0.5, 4))
    raw(folder, "string_no_cathode.raw", "string sweep without its cathode", STRING[:2], [row[:2] for row in string_rows(-9.0, -2.0, 0.5, 4)])

    # Garbled: the header promises more points than the file holds.
    text = (folder / "unit_ideal.raw").read_text().replace("No. Points: 9", "No. Points: 12")
    (folder / "unit_garbled.raw").write_text(text)


if __name__ == "__main__":
    write_all(sys.argv[1])
