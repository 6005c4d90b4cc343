import sys

from oltrig.stress import Point, StressError, check, environment_files, environment_value

CELL = "oltrig_stack_finger"
SINK_PAD_VOLTS = 0.4


def operating_points(vddio, vtol, held_off=None):
    off = {"gate_top": vddio, "gate_bottom": 0.0, "trig": 0.0, "iovss": 0.0, **(held_off or {})}
    return [
        Point("pad_low", {"pad": 0.0, **off}),
        Point("pad_vddio", {"pad": vddio, **off}),
        Point("pad_tolerance", {"pad": vtol, **off}),
        Point("sink", {"pad": SINK_PAD_VOLTS, **off, "gate_bottom": vddio}),
    ]


def pad_figures(result):
    # The pad current flows into the pad, out of the source's positive node.
    leak = -result.current("pad_tolerance", "vpad")
    sink = -result.current("sink", "vpad")
    return {"stress_ratio": result.ratio, "leak_na": leak * 1e9, "isink_ma": sink * 1e3}


def measure(netlist, header, folder, vddio, vtol):
    result = check(netlist, CELL, header, operating_points(vddio, vtol), folder)
    return result, pad_figures(result)


def run_bench(name, measure, errors=(StressError,)):
    try:
        netlist, header, folder = environment_files()
        vddio = environment_value("SIGNOFF_VDDIO")
        vtol = environment_value("SIGNOFF_VTOL")
        result, figures = measure(netlist, header, folder / name, vddio, vtol)
    except errors as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1

    for line in result.report():
        print(line)
    print(f"stress_ratio = {figures.pop('stress_ratio'):.6f}")
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0


def main():
    return run_bench("finger_dc", measure)


if __name__ == "__main__":
    sys.exit(main())
