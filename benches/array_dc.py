import sys

from benches.finger_dc import operating_points, pad_figures, run_bench
from oltrig.capacitance import CapacitanceError, pad_capacitance
from oltrig.stress import StressError, check

CELL = "oltrig_stack_array"

# The ESD-only fingers' bottom gates are held off at every point, so only
# the driven finger conducts at the sink point.
HELD_OFF = {"gate_esd": 0.0}


def measure(netlist, header, folder, vddio, vtol):
    points = operating_points(vddio, vtol, HELD_OFF)
    result = check(netlist, CELL, header, points, folder)
    figures = pad_figures(result)

    # Pad capacitance with the driver off and the pad at VDDIO
    bias = next(point.voltages for point in points if point.name == "pad_vddio")
    figures["pad_cap_ff"] = pad_capacitance(netlist, CELL, header, bias, folder) * 1e15
    return result, figures


def main():
    return run_bench("array_dc", measure, (StressError, CapacitanceError))


if __name__ == "__main__":
    sys.exit(main())
