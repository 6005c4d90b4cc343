import math

from study.pad_circuit.benches import CONDITIONS, TYPICAL, BenchError

BEGIN = "<!-- BEGIN PAD STUDY TABLES -->"
END = "<!-- END PAD STUDY TABLES -->"

TRANSIENT_COLUMNS = (
    ("receive_edge", "rise_ratio", "receive rise", "{:.3f}"),
    ("receive_edge", "fall_ratio", "receive fall", "{:.3f}"),
    ("receive_edge", "from_vddio_ratio", "receive from VDDIO", "{:.3f}"),
    ("turnaround_low", "stress_ratio", "turnaround low", "{:.3f}"),
    ("turnaround_high", "stress_ratio", "turnaround high", "{:.3f}"),
    ("turnaround_low", "turnaround_us", "5.5 V to VDDIO, low (us)", "{:.2f}"),
    ("turnaround_high", "turnaround_us", "5.5 V to VDDIO, high (us)", "{:.2f}"),
    ("turnaround_low", "turnaround_hand_us", "by hand (us)", "{:.2f}"),
    ("collapse_low", "stress_ratio", "collapse low", "{:.3f}"),
    ("collapse_high", "stress_ratio", "collapse high", "{:.3f}"),
    ("collapse_low", "leak_na", "collapse low leak (nA)", None),
    ("collapse_high", "leak_na", "collapse high leak (nA)", None),
)
DC_COLUMNS = (
    ("dc", "stress_ratio", "stress_ratio", "{:.3f}"),
    ("dc", "von_v", "von (V)", "{:.2f}"),
    ("dc", "leak_na", "leak at 5.5 V (nA)", None),
    ("dc", "iol_ma", "iol at 0.4 V (mA)", "{:.2f}"),
    ("dc", "ioh_ma", "ioh at VDDIO - 0.4 V (mA)", "{:.2f}"),
    ("dc", "contention_vds_v", "contention VDS (V)", "{:.2f}"),
)
WORST = (
    ("receive_edge", "rise", "receive edge, rising"),
    ("receive_edge", "fall", "receive edge, falling"),
    ("receive_edge", "from_vddio", "receive edge from VDDIO"),
    ("turnaround_low", "low", "turnaround, enabled low"),
    ("turnaround_high", "high", "turnaround, enabled high"),
    ("collapse_low", "low", "supply collapse, enabled low"),
    ("collapse_high", "high", "supply collapse, enabled high"),
    ("dc", None, "DC points"),
)
ARCS = (("c2p_pad_1pf", "c2p to pad, 1 pF"), ("c2p_pad_10pf", "c2p to pad, 10 pF"), ("pad_p2c", "pad to p2c, 24 fF"))


def significant(value):
    if value == 0:
        return "0"
    places = max(0, 2 - math.floor(math.log10(abs(value))))
    return f"{value:.{places}f}"


def figure(results, bench, condition, name):
    runs = results.get(bench)
    if not isinstance(runs, dict) or condition not in runs:
        raise BenchError(f"the results hold no {bench} run at {condition}")
    figures = runs[condition]
    if "error" in figures:
        return None
    if name not in figures:
        raise BenchError(f"{bench} at {condition} has no figure {name}")
    return figures[name]


def cell(value, form):
    if value is None:
        return "failed"
    return form.format(value) if form else significant(value)


def grid(results, columns):
    lines = ["| Corner | Temp (C) | VDDIO (V) | " + " | ".join(column[2] for column in columns) + " |"]
    lines.append("|---" * (3 + len(columns)) + "|")
    for condition in CONDITIONS:
        values = [cell(figure(results, bench, condition.name, name), form) for bench, name, _, form in columns]
        lines.append(f"| {condition.corner} | {condition.temp} | {condition.vddio} | " + " | ".join(values) + " |")
    return lines


def worst_lines(results):
    lines = ["| Case | Worst ratio | Where |", "|---|---|---|"]
    for bench, run, title in WORST:
        key = "stress_ratio" if run is None else f"{run}_ratio"
        where = "worst" if run is None else f"{run}_worst"
        found = []
        for condition in CONDITIONS:
            ratio = figure(results, bench, condition.name, key)
            if ratio is not None:
                found.append((ratio, condition, figure(results, bench, condition.name, where)))
        if not found:
            lines.append(f"| {title} | failed | every run failed |")
            continue
        ratio, condition, text = max(found, key=lambda item: item[0])
        lines.append(f"| {title} | {ratio:.3f} | {condition.corner}, {condition.temp} C, VDDIO {condition.vddio} V: {text} |")
    return lines


def delay_lines(results):
    kit = results.get("kit")
    if not isinstance(kit, dict):
        raise BenchError("the results hold no kit delays")
    lines = ["| Arc | Rise (ns) | Fall (ns) | Kit rise (ns) | Kit fall (ns) |", "|---|---|---|---|---|"]
    for bench, title in ARCS:
        rise = figure(results, bench, TYPICAL.name, "rise_ns")
        fall = figure(results, bench, TYPICAL.name, "fall_ns")
        lines.append(f"| {title} | {cell(rise, '{:.3f}')} | {cell(fall, '{:.3f}')} | "
                     f"{kit[bench]['rise_ns']:.3f} | {kit[bench]['fall_ns']:.3f} |")
    return lines


def candidate_lines(results):
    lines = ["| Corner | Temp (C) | VDDIO (V) | Pumped top gate | Top gate unpumped | Pumped, 5.5 V to VDDIO (us) | Unpumped, 5.5 V to VDDIO (us) |",
             "|---|---|---|---|---|---|---|"]
    runs = results.get("turnaround_unpumped")
    if not isinstance(runs, dict) or not runs:
        raise BenchError("the results hold no turnaround_unpumped run")
    for condition in CONDITIONS:
        if condition.name not in runs:
            continue
        values = [
            cell(figure(results, "turnaround_low", condition.name, "stress_ratio"), "{:.3f}"),
            cell(figure(results, "turnaround_unpumped", condition.name, "stress_ratio"), "{:.3f}"),
            cell(figure(results, "turnaround_low", condition.name, "turnaround_us"), "{:.2f}"),
            cell(figure(results, "turnaround_unpumped", condition.name, "turnaround_us"), "{:.2f}"),
        ]
        lines.append(f"| {condition.corner} | {condition.temp} | {condition.vddio} | " + " | ".join(values) + " |")
    return lines


REVIEW = (
    ("turnaround_disabled", "disabled 200 ns into the turnaround"),
    ("turnaround_high_then_edge", "5.5 V edge after a turnaround enabled high"),
    ("slow_collapse", "VDD falling over 50 us, enabled low"),
)


def review_lines(results):
    lines = ["| Case | Corner | Temp (C) | VDDIO (V) | Worst ratio | Where |", "|---|---|---|---|---|---|"]
    for bench, title in REVIEW:
        runs = results.get(bench)
        if not isinstance(runs, dict) or not runs:
            raise BenchError(f"the results hold no {bench} run")
        for condition in CONDITIONS:
            if condition.name not in runs:
                continue
            ratio = figure(results, bench, condition.name, "stress_ratio")
            where = figure(results, bench, condition.name, "worst") if ratio is not None else "the run failed"
            lines.append(f"| {title} | {condition.corner} | {condition.temp} | {condition.vddio} | {cell(ratio, '{:.3f}')} | {where} |")
    return lines


def open_drain_line(results):
    level = figure(results, "open_drain", TYPICAL.name, "pad_end_v")
    ratio = figure(results, "open_drain", TYPICAL.name, "stress_ratio")
    return (f"An open-drain bus of 10 kOhm to 5 V with 20 pF, the driver enabled low at 1 us (tt, 27 C, VDDIO 3.3 V): "
            f"the pad is at {cell(level, '{:.2f}')} V at 10 us, stress_ratio {cell(ratio, '{:.3f}')}.")


def revisions(results):
    found = set()
    for name, runs in results.items():
        if name in ("kit", "revision") or not isinstance(runs, dict):
            continue
        for figures in runs.values():
            if isinstance(figures, dict) and "error" not in figures:
                found.add(figures.get("revision", results.get("revision")))
    found.discard(None)
    if not found:
        raise BenchError("the results name no revision")
    return " and ".join(sorted(found))


def block(results, source):
    half = figure(results, "capacitance", TYPICAL.name, "pad_cap_half_ff")
    full = figure(results, "capacitance", TYPICAL.name, "pad_cap_vddio_ff")
    kit = results.get("kit", {}).get("pad_cap_ff")
    if kit is None:
        raise BenchError("the results hold no pad capacitance of the kit's cell")
    lines = [
        BEGIN,
        f"Written by `python3 -m study.pad_circuit` from {source}, made by runs on {revisions(results)}.",
        "",
        "**Worst device voltage over its rating, each case over all 18 corners**",
        "",
        *worst_lines(results),
        "",
        "**Transient cases**",
        "",
        *grid(results, TRANSIENT_COLUMNS),
        "",
        "**Turnaround candidates, driver enabled low**",
        "",
        *candidate_lines(results),
        "",
        "**Cases of the circuit review**",
        "",
        *review_lines(results),
        "",
        open_drain_line(results),
        "",
        "**DC points**",
        "",
        *grid(results, DC_COLUMNS),
        "",
        "**Delays and pad capacitance at tt, 27 C, VDDIO 3.3 V, VDD 1.2 V**",
        "",
        *delay_lines(results),
        "",
        "| Pad capacitance, driver off, 1 MHz | fF |",
        "|---|---|",
        f"| pad at VDDIO / 2 | {cell(half, '{:.0f}')} |",
        f"| pad at VDDIO | {cell(full, '{:.0f}')} |",
        f"| the kit's sg13g2_IOPadInOut4mA, typical Liberty | {kit:.0f} |",
        END,
    ]
    return "\n".join(lines)


def write_tables(results, note, source):
    text = note.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise BenchError(f"{note} must hold one {BEGIN} and one {END}")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    note.write_text(head + block(results, source) + tail)
