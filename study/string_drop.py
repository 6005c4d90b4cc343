import argparse
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from oltrig.spice import SpiceError, run_deck
from oltrig.string_drop import (
    HIGHEST, IDEAL, LOWEST, MATCH, STEPS, STEPS_PER_DECADE, StringDropError, agreement, beta_at, compare,
    compare_documents, first_above, fit_unit, interpolate, largest_below, local_n, read_columns, read_document,
    read_string_sweep, read_unit_sweep, unit_for,
)
from oltrig.turnon import TurnOnError, pnp_size, read_design
from study.kit import CORNERS, prepare, write_header

ROOT = Path(__file__).resolve().parents[1]
DESIGNS = ROOT / "benches" / "trigger.toml"
CELLS = {"oltrig_trigger_d4": 4, "oltrig_trigger_d6": 6, "oltrig_trigger_d8": 8}
TEMPERATURES = (-40, 27, 125)
COMMAND = "python3 -m study.string_drop"
BEGIN = "<!-- BEGIN STRING DROP -->"
END = "<!-- END STRING DROP -->"

# The unit is also swept with its base this far above the substrate, about
# where the first bases of the longer strings stand, and its well leakage is
# read with base and emitter this far above the substrate.
RAISED_BASE = 4.0
LEAKAGE_BASE = 1.0

# ngspice's default gmin of 1 pS across every junction carries more current
# than the last units of a long string at 1 nA, so the study lowers it.
GMIN = 1e-18

# Agreement limits in V, and the current above which the note and the
# datasheet speak of high current.
LIMITS = (0.01, 0.05)
HIGH_CURRENT = 1e-4
BETA_CURRENT = 1e-6

# Every tenth grid point, that is every half decade, goes into the tables.
TABLE_STRIDE = 10
# The plot stops where the trigger benches' pad sweep stops.
PLOT_TOP = 12.0


# DECKS


def control_lines(raw, columns):
    step = 1 / STEPS_PER_DECADE
    return [
        f".option gmin={GMIN!r}",
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        f"dc vcontrol {LOWEST!r} {HIGHEST!r} {step!r}",
        f"write {raw} {' '.join(columns)}",
        ".endc",
        ".end",
    ]


def unit_deck(folder, corner, temp, size):
    header = write_header(folder, corner, temp)
    name = f"unit_{corner}_{temp}"
    deck = folder / f"{name}.sp"
    columns = ["v(control)", "v(emitter)", "i(vcollector)", "i(vbase)",
               "v(raised_emitter)", "i(vraised_collector)", "i(vraised_base)", "i(vleakage)"]
    deck.write_text("\n".join([
        f"{name}: one pnpMPA unit, base and collector at 0 V, then with its base at {RAISED_BASE} V",
        f'.include "{header}"',
        "vcontrol control 0 dc 0",
        "bforce 0 emitter i=pow(10, v(control))",
        "vbase base 0 dc 0",
        "vcollector collector 0 dc 0",
        f"xunit collector base emitter pnpMPA {size}",
        "braised 0 raised_emitter i=pow(10, v(control))",
        f"vraised_base raised_base 0 dc {RAISED_BASE!r}",
        "vraised_collector raised_collector 0 dc 0",
        f"xraised raised_collector raised_base raised_emitter pnpMPA {size}",
        f"vleakage leakage 0 dc {LEAKAGE_BASE!r}",
        f"xleakage 0 leakage leakage pnpMPA {size}",
        *control_lines(f"{name}.raw", columns),
    ]) + "\n")
    return deck


def string_deck(folder, cell, corner, temp, netlist):
    header = write_header(folder, corner, temp)
    name = f"{cell}_{corner}_{temp}"
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([
        f"{name}: the extracted string, VDDIO, trig and iovss at 0 V",
        f'.include "{header}"',
        f'.include "{Path(netlist).resolve()}"',
        f"xdut anode trig iovdd iovss {cell}",
        "vcontrol control 0 dc 0",
        "bforce 0 anode i=pow(10, v(control))",
        "vtrig trig 0 dc 0",
        "viovdd iovdd 0 dc 0",
        "viovss iovss 0 dc 0",
        *control_lines(f"{name}.raw", ["v(control)", "v(anode)", "v(xdut.cathode)"]),
    ]) + "\n")
    return deck


def run(deck):
    try:
        run_deck(deck, deck.stem, "the string-drop sweep")
    except SpiceError as error:
        raise StringDropError(str(error)) from None
    return deck.with_suffix(".raw")


# RUNS

def unit_size():
    sizes = set()
    for cell in CELLS:
        sizes.add(read_design(DESIGNS, cell).unit)
    if len(sizes) != 1:
        raise StringDropError(f"the trigger cells state {len(sizes)} different units in {DESIGNS}")
    return sizes.pop()


def run_units(folder, size):
    units, raised, leakage = {}, {}, {}
    for corner in CORNERS:
        for temp in TEMPERATURES:
            raw = run(unit_deck(folder, corner, temp, pnp_size(size)))
            units[(corner, temp)] = fit_unit(read_unit_sweep(raw), temp)
            raised[(corner, temp)] = beta_at(read_unit_sweep(raw, "raised_"), BETA_CURRENT)
            leakage[(corner, temp)] = leakage_current(raw)
    return units, raised, leakage


def leakage_current(raw):
    # The well draws its leakage out of the source's positive terminal.
    leakage = -read_columns(raw, ("i(vleakage)",))["i(vleakage)"][0]
    if not leakage > 0:
        raise StringDropError(f"{raw}: the well leakage at {LEAKAGE_BASE:g} V is {leakage:.4g} A, not positive")
    return leakage


def run_strings(folder, extracted, units):
    results = {}
    for cell, diodes in CELLS.items():
        netlist = Path(extracted) / f"{cell}.spice"
        if not netlist.is_file():
            raise StringDropError(f"{netlist} does not exist; `make study` has `signoff extract` write it")
        for corner in CORNERS:
            for temp in TEMPERATURES:
                unit = unit_for(units, corner, temp)
                currents, drops = read_string_sweep(run(string_deck(folder, cell, corner, temp, netlist)))
                if len(currents) != STEPS + 1:
                    raise StringDropError(f"the sweep of {cell} at {corner}, {temp} C holds {len(currents)} points, not {STEPS + 1}")
                results[(cell, corner, temp)] = compare(diodes, unit, currents, drops)
    return results


# TEXT

# Three figures, so a current within 0.05 % under a unit step reads as that step.
def current_text(current):
    for scale, unit in ((1e-3, "mA"), (1e-6, "uA"), (1e-9, "nA"), (1e-12, "pA")):
        if current >= scale * 0.9995:
            return f"{current / scale:.3g} {unit}"
    return f"{current / 1e-15:.3g} fA"


# The study's gmin alone carries 2 aA at 1 V across the unit's two junctions.
def leakage_text(current):
    return "under 0.1 fA" if current < 1e-16 else current_text(current)


def ranges_text(runs):
    if not runs:
        return "none"
    return "; ".join(f"{current_text(low)} to {current_text(high)}" for low, high in runs)


def require(condition, claim):
    if not condition:
        raise StringDropError(f"the note's claim no longer holds, rewrite it: {claim}")


def notes(units, raised, leakage, results):
    every = [point for points in results.values() for point in points]
    require(all(point.difference > 0 for point in every if point.current >= HIGH_CURRENT * (1 - MATCH)), "Eq. (1) lies above the simulation from 100 uA up")
    require(all(local_n(unit, 1e-5) > 1.2 * unit.n for unit in units.values()), "n over 10 to 100 uA is a fifth or more above the ideal n")
    require(all(beta_at(unit.sweep, HIGH_CURRENT) < unit.beta for unit in units.values()), "beta falls by 100 uA")
    require(all(raised[key] > beta_at(units[key].sweep, BETA_CURRENT) for key in units), "beta rises with the base raised")
    mid = [[point for point in points if 1e-6 * (1 - MATCH) <= point.current <= 1e-3 * (1 + MATCH)] for points in results.values()]
    require(all(any(abs(point.difference) > LIMITS[0] for point in points) for points in mid), "no run stays within 10 mV from 1 uA to 1 mA")
    last = [1e-9 / (units[("tt", 125)].beta + 1) ** (diodes - 1) for diodes in CELLS.values()]
    require(max(last) < min(leakage[(corner, 125)] for corner in CORNERS), "the last unit's current at 1 nA is below one well's leakage")
    require(all(points[0].difference > 0 for (_, _, temp), points in results.items() if temp == 125), "Eq. (1) lies above the simulation at 1 nA and 125 C")
    # The datasheet's string section states this one in words.
    require(not any(agreement(results[("oltrig_trigger_d8", corner, 27)], LIMITS[0]) for corner in CORNERS), "the 8-diode string is never within 10 mV at 27 C")
    smallest = [min(abs(point.difference) for point in results[(cell, "tt", 27)]) for cell in CELLS]
    require(smallest == sorted(smallest), "the smallest difference at tt, 27 C grows with the diode count")
    four, six, eight = (current_text(value) for value in last)
    least = ", ".join(f"{value * 1e3:.1f}" for value in smallest[:-1]) + f" and {smallest[-1] * 1e3:.1f}"

    return [
        "Eq. (1) departs from the extracted strings in three ways. The parameters quoted are those of the kit's pnpMPA model file.",
        "",
        "- **High current.** From 100 uA up Eq. (1) lies above the simulation in every run. "
        "V_1 holds the drop across the unit's N-well base resistance, RB of 700 Ohm at the typical corner over the emitter area in um2, "
        "and from about 0.4 mA, the model's IKF of 0.3 mA times the emitter area, the unit is in high injection. "
        "Eq. (1) counts both m times, although each later unit carries beta + 1 times less current. "
        "The unit table shows them as an n over 10 to 100 uA at least a fifth above the ideal n. "
        "beta falls with current (the table's beta at 100 uA), so the later units carry more current than Eq. (1) assumes, "
        "which takes back part of the excess.",
        "- **Low current at 125 C.** Each N-well leaks to the substrate (the table's last column), and Eq. (1) leaves this out. "
        f"At 1 nA, tt, 125 C, Eq. (1) leaves {four}, {six} and {eight} for the last unit of the 4-, 6- and 8-diode strings, "
        "less than one unit's well leakage at 1 V. The simulated drop is smaller than Eq. (1) in every 125 C run at 1 nA.",
        "- **Base above the substrate.** Eq. (1) takes V_1, n and beta from a unit whose base sits at the substrate's potential. "
        "In a string the first bases stand volts above the substrate collector, and the model's forward Early voltage, VAF of 100 V, "
        f"raises beta there (the table's two columns at 1 uA). More current then leaves by the substrate and the later units carry less, "
        f"so the difference grows with the diode count even where the unit is ideal. At tt, 27 C the smallest difference over the sweep is "
        f"{least} mV for 4, 6 and 8 diodes.",
        "",
        'The schematic study quoted in "Architecture of the oltrig pad cells" (section Eq. (1) study) found Eq. (1) within 10 mV while the first diode carries less than about 1 mA. '
        "On the extracted strings no run stays within 10 mV from 1 uA to 1 mA.",
    ]


def unit_table(units, raised, leakage):
    lines = [
        "| Corner | Temp (C) | n, 1 to 10 nA | beta at 3.16 nA | V_1 at 1 uA (mV) | n, 10 to 100 uA | beta at 100 uA | beta at 1 uA, base at 0 V | "
        f"beta at 1 uA, base at {RAISED_BASE:g} V | well leakage at {LEAKAGE_BASE:g} V |",
        "|---" * 10 + "|",
    ]
    for corner in CORNERS:
        for temp in TEMPERATURES:
            unit = units[(corner, temp)]
            v1 = interpolate(unit.sweep.currents, unit.sweep.voltages, 1e-6)
            lines.append(
                f"| {corner} | {temp} | {unit.n:.4f} | {unit.beta:.3f} | {v1 * 1e3:.2f} | {local_n(unit, 1e-5):.2f} | "
                f"{beta_at(unit.sweep, HIGH_CURRENT):.3f} | {beta_at(unit.sweep, BETA_CURRENT):.3f} | {raised[(corner, temp)]:.3f} | "
                f"{leakage_text(leakage[(corner, temp)])} |"
            )
    return lines


def range_table(results):
    lines = [
        f"| Cell | Corner | Temp (C) | within {LIMITS[0] * 1e3:g} mV | within {LIMITS[1] * 1e3:g} mV |",
        "|---" * 5 + "|",
    ]
    for (cell, corner, temp), points in results.items():
        lines.append(f"| {cell} | {corner} | {temp} | {ranges_text(agreement(points, LIMITS[0]))} | {ranges_text(agreement(points, LIMITS[1]))} |")
    return lines


def point_tables(results):
    lines = []
    for cell in CELLS:
        for corner in CORNERS:
            lines += [f"### {cell}, {corner}", ""]
            header = ["Current"]
            for temp in TEMPERATURES:
                header += [f"Eq. (1), {temp} C (mV)", f"ngspice, {temp} C (mV)", f"difference, {temp} C (mV)"]
            lines.append("| " + " | ".join(header) + " |")
            lines.append("|---" * len(header) + "|")
            runs = [results[(cell, corner, temp)] for temp in TEMPERATURES]
            for index in range(0, STEPS + 1, TABLE_STRIDE):
                cells = [current_text(runs[0][index].current)]
                for points in runs:
                    point = points[index]
                    cells += [f"{point.equation * 1e3:.2f}", f"{point.simulated * 1e3:.2f}", f"{point.difference * 1e3:.2f}"]
                lines.append("| " + " | ".join(cells) + " |")
            lines.append("")
    return lines


def document(size, units, raised, leakage, results):
    low, high = IDEAL
    decades = (1e-8, 1e-7, 1e-6, 1e-5, 1e-4, 1e-3)
    require(all(unit.n <= local_n(unit, start) for unit in units.values() for start in decades), "the unit's lowest decade is its most ideal")
    lines = [
        f"Written by `{COMMAND}` from its ngspice runs on the netlists that `signoff extract` writes for the three trigger cells. Do not edit it by hand.",
        "",
        "# Eq. (1) against the extracted diode strings",
        "",
        "Ker, Lin and Chuang give the drop across a string of m diodes, after Maloney and Dabral, as Eq. (1) of their Section II-C:",
        "",
        "V_total = m V_1 - n V_T ln(beta + 1) m (m - 1) / 2",
        "",
        "We compare it with ngspice on the diode strings of oltrig_trigger_d4, _d6 and _d8, as `signoff extract` writes them.",
        "",
        f"- **Bias.** A behavioural source forces the string current into the anode from 1 nA to 10 mA in {STEPS} steps, "
        f"{STEPS_PER_DECADE} to the decade. VDDIO, trig and iovss are at 0 V, so the gates of P1 and of the series device sit at 0 V "
        "and P1 takes the last base current. The simulated drop is the anode less the cathode, the string's last node.",
        f"- **Unit.** One pnpMPA of the cells' stated size ({pnp_size(size)}) is swept on the same grid with its base and collector at 0 V. "
        "V_1 is its V_EB at the string current. "
        f"n is the rise of V_EB over {current_text(low)} to {current_text(high)} divided by V_T ln 10, and beta is I_C / I_B at "
        f"{current_text(math.sqrt(low * high))}, the decade's geometric centre. That decade is the ideal region at every corner and temperature.",
        "- **Runs.** Each string and the unit run at tt, ss and ff, with the kit's hbt_typ, hbt_wcs and hbt_bcs models, at -40, 27 and 125 C. "
        "V_T is kT/q at the run's temperature.",
        f"- **Difference.** It is Eq. (1) less the simulation, in mV. No row is judged against a limit.",
        f"- **gmin.** Every deck sets ngspice's gmin to {GMIN:g} S. The default of 1 pS across each junction carries more current "
        "than the last units of the 8-diode string at 1 nA and 27 C.",
        "",
        "The extracted strings hold the wiring's capacitance but no wiring resistance, so their DC drop is that of the kit's device models alone.",
        "",
        "## Unit",
        "",
        *unit_table(units, raised, leakage),
        "",
        "## Where Eq. (1) holds",
        "",
        *notes(units, raised, leakage, results),
        "",
        "The ranges below are the runs of grid points over which the difference stays within the limit. The plot shows the drops at 27 C.",
        "",
        *range_table(results),
        "",
        "![String drop against current, Eq. (1) and ngspice](string_drop.png)",
        "",
        "## Points",
        "",
        "Every half decade of each sweep.",
        "",
        *point_tables(results),
    ]
    return "\n".join(lines).rstrip("\n") + "\n"


def datasheet_block(results):
    lines = [
        BEGIN,
        f"Written by `{COMMAND}`.",
        "",
        f"| Cell | Corner | largest difference below {current_text(HIGH_CURRENT)} (mV) | at | first above {LIMITS[1] * 1e3:g} mV |",
        "|---" * 5 + "|",
    ]
    for cell in CELLS:
        for corner in CORNERS:
            points = results[(cell, corner, 27)]
            worst = largest_below(points, HIGH_CURRENT)
            above = first_above(points, LIMITS[1])
            lines.append(
                f"| {cell} | {corner} | {worst.difference * 1e3:.2f} | {current_text(worst.current)} | "
                f"{current_text(above) if above is not None else 'never'} |"
            )
    lines.append(END)
    return "\n".join(lines)


def block_of(text, where):
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise StringDropError(f"{where} must hold one {BEGIN} and one {END}")
    head, rest = text.split(BEGIN)
    block, tail = rest.split(END)
    return head, BEGIN + block + END, tail


# PLOT

def plot(results, out):
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(10, 3.8), sharey=True)
    colours = ("tab:blue", "tab:green", "tab:red")
    for axis, corner in zip(axes, CORNERS):
        for (cell, diodes), colour in zip(CELLS.items(), colours):
            points = results[(cell, corner, 27)]
            currents = [point.current for point in points]
            axis.semilogx(currents, [point.simulated for point in points], "-", color=colour, label=f"{diodes} diodes, ngspice")
            axis.semilogx(currents, [point.equation for point in points], "--", color=colour, label=f"{diodes} diodes, Eq. (1)")
        axis.set_title(f"{corner}, 27 C", fontsize=9)
        axis.set_xlabel("string current (A)")
        axis.grid(True, which="major", alpha=0.4)
    axes[0].set_ylabel("string drop (V)")
    axes[0].set_ylim(0, PLOT_TOP)
    axes[0].legend(fontsize=7)
    figure.suptitle(f"Extracted strings against Eq. (1), {COMMAND}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=110, metadata={"Software": "study/string_drop.py"})
    plt.close(figure)


# MAIN

def main(argv):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--extracted", type=Path, default=ROOT / "build" / "extracted")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "study" / "string_drop")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc" / "string_drop.md")
    parser.add_argument("--datasheet", type=Path, default=ROOT / "doc" / "datasheet.md")
    parser.add_argument("--plot", type=Path, default=ROOT / "doc" / "string_drop.png")
    parser.add_argument("--check", action="store_true", help="rerun into --folder and compare with the committed documents")
    args = parser.parse_args(argv)

    try:
        folder = args.folder.resolve()
        prepare(folder)
        size = unit_size()
        units, raised, leakage = run_units(folder, size)
        results = run_strings(folder, args.extracted, units)
        text = document(size, units, raised, leakage, results)
        block = datasheet_block(results)
        datasheet = read_document(args.datasheet)
        head, committed_block, tail = block_of(datasheet, args.datasheet)

        if args.check:
            (folder / "string_drop.md").write_text(text)
            (folder / "datasheet_block.md").write_text(block + "\n")
            plot(results, folder / "string_drop.png")
            differences = [f"{args.doc}: {line}" for line in compare_documents(read_document(args.doc), text)]
            differences += [f"{args.datasheet}: {line}" for line in compare_documents(committed_block, block)]
            for line in differences:
                print(line)
            if differences:
                print(f"string_drop: the rerun differs from the committed documents by more than 0.1 mV; `make study` rewrites them")
                return 1
            print(f"string_drop: the rerun in {folder} matches {args.doc} and the datasheet within 0.1 mV")
            return 0

        args.doc.write_text(text)
        args.datasheet.write_text(head + block + tail)
        plot(results, args.plot)
    except (StringDropError, TurnOnError) as error:
        print(f"string_drop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
