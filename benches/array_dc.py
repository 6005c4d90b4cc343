import sys

from oltrig.capacitance import CapacitanceError, pad_capacitance
from oltrig.stress import Point, StressError, check, environment_files, environment_value

CELL = "oltrig_stack_array"
SINK_PAD_VOLTS = 0.4


def driver_off(vddio):
    return {"gate_top": vddio, "gate_bottom": 0.0, "gate_esd": 0.0, "trig": 0.0, "iovss": 0.0}


def operating_points(vddio, vtol):
    off = driver_off(vddio)
    return [
        Point("pad_low", {"pad": 0.0, **off}),
        Point("pad_vddio", {"pad": vddio, **off}),
        Point("pad_tolerance", {"pad": vtol, **off}),
        Point("sink", {"pad": SINK_PAD_VOLTS, **off, "gate_bottom": vddio}),
    ]


def measure(netlist, header, folder, vddio, vtol):
    result = check(netlist, CELL, header, operating_points(vddio, vtol), folder)

    # The pad current flows into the pad, out of the source's positive node.
    # Only the driven finger conducts at the sink point.
    leak = -result.current("pad_tolerance", "vpad")
    sink = -result.current("sink", "vpad")
    capacitance = pad_capacitance(netlist, CELL, header, {"pad": vddio, **driver_off(vddio)}, folder)
    figures = {
        "stress_ratio": result.ratio,
        "leak_na": leak * 1e9,
        "isink_ma": sink * 1e3,
        "pad_cap_ff": capacitance * 1e15,
    }
    return result, figures


def main():
    try:
        netlist, header, folder = environment_files()
        vddio = environment_value("SIGNOFF_VDDIO")
        vtol = environment_value("SIGNOFF_VTOL")
        result, figures = measure(netlist, header, folder / "array_dc", vddio, vtol)
    except (StressError, CapacitanceError) as error:
        print(f"array_dc: {error}", file=sys.stderr)
        return 1

    for line in result.report():
        print(line)
    print(f"stress_ratio = {figures['stress_ratio']:.6f}")
    print(f"leak_na = {figures['leak_na']:.6g}")
    print(f"isink_ma = {figures['isink_ma']:.6g}")
    print(f"pad_cap_ff = {figures['pad_cap_ff']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
