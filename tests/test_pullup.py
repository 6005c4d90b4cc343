import re
from decimal import Decimal
from pathlib import Path

import pytest

from benches.pullup_dc import CELL, SOURCE_DROP, measure, operating_points, pullup_figures
from conftest import PULLUP_LIBRARIES, writes_result
from oltrig.stress import FLOATING, Device, Result, Stress, StressError
from oltrig.well import Well, floating_well

ROOT = Path(__file__).resolve().parents[1]
VDDIO = 3.3
VTOL = 5.5
DEVICE = Device("XPULLUP1", "sg13_hv_pmos", "pad", "gate", "iovdd", Decimal("0.5e-6"), 3.3)


def result_with(well=VTOL, gate=VTOL, backflow=2e-9, source=4.9e-3, pad=VTOL):
    values = {
        "off_tolerance": {"v(pad)": pad, "v(well)": well, "v(gate)": gate, "i(viovdd)": backflow},
        "source": {"v(pad)": VDDIO - SOURCE_DROP, "i(vpad)": source},
    }
    return Result((Stress(DEVICE, "vds", 3.3, "off_low"),), values)


WELL = Well(232.1, 62.3)


@pytest.fixture
def extracted(signoff_netlist):
    return signoff_netlist(CELL)


@pytest.fixture
def pullup_header(spice_models):
    return spice_models(libraries=PULLUP_LIBRARIES)


# FIGURE READING

def test_points_leave_gate_and_well_to_the_cell():
    points = operating_points(VDDIO, VTOL)
    assert all(point.voltages["gate"] is FLOATING and point.voltages["well"] is FLOATING for point in points)
    assert [point.voltages["pad"] for point in points] == [0.0, VDDIO, VTOL, 0.0, VDDIO, VDDIO - SOURCE_DROP]


@pytest.mark.parametrize("current, expected", [(2e-9, 2.0), (-2e-9, -2.0)], ids=["into-iovdd", "reversed"])
def test_backflow_sense(current, expected):
    assert pullup_figures(result_with(backflow=current), VTOL)["backflow_na"] == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("lag", [0.299, 0.301], ids=["inside", "just-past"])
def test_well_lag_is_read_whole(lag):
    figures = pullup_figures(result_with(well=VTOL - lag), VTOL)
    assert figures["well_lag_v"] == pytest.approx(lag, abs=1e-12)
    assert (figures["well_lag_v"] > 0.3) is (lag > 0.3)


@pytest.mark.parametrize("current, expected", [(4.9e-3, 4.9), (-4.9e-3, -4.9)], ids=["sourced", "sunk"])
def test_source_current_sense(current, expected):
    assert pullup_figures(result_with(source=current), VTOL)["ioh_ma"] == pytest.approx(expected, rel=1e-12)


def test_missing_well_voltage_fails():
    result = result_with()
    del result.values["off_tolerance"]["v(well)"]
    with pytest.raises(StressError, match=r"off_tolerance has no voltage v\(well\)"):
        pullup_figures(result, VTOL)


def test_pad_off_the_tolerance_level_fails():
    with pytest.raises(StressError, match="not at the tolerance level"):
        pullup_figures(result_with(pad=VTOL - 0.01), VTOL)


# BAD NGSPICE RESULTS
# ngspice is replaced by a writer of the named result, so the bench reads a
# garbled file or none at all.

@pytest.mark.parametrize(
    "text, message",
    [
        (None, "no ngspice result"),
        (
            "Title: op\nPlotname: Operating Point\nFlags: real\nNo. Variables: 1\nNo. Points: 1\n"
            "Variables:\n\t0\tv(pad)\tvoltage\nValues:\n 0\t5.5x\n",
            "has a value that is not a number",
        ),
    ],
    ids=["missing", "garbled"],
)
def test_bad_result_fails(tmp_path, monkeypatch, text, message):
    monkeypatch.setattr("oltrig.stress.run_deck", writes_result(text))
    (tmp_path / "header.spice").write_text("* models\n")
    with pytest.raises(StressError, match=message):
        measure(ROOT / "schematic" / f"{CELL}.spice", tmp_path / "header.spice", tmp_path / "run", VDDIO, VTOL, WELL)


# SECOND SIMULATION
# The source current against the pull-up's eight schematic fingers alone,
# gate at 0 V and bulk at iovdd, at the same bias.

def test_source_current_against_schematic_devices(tmp_path, pullup_header, plain_ngspice, extracted):
    header = pullup_header
    _, figures = measure(extracted, header, tmp_path / "bench", VDDIO, VTOL, WELL)
    fingers = "\n".join(f"xp{index} pad 0 iovdd iovdd sg13_hv_pmos w=10u l=0.5u ng=1" for index in range(8))
    circuit = f"{fingers}\nvp pad 0 {VDDIO - SOURCE_DROP}\nviovdd iovdd 0 {VDDIO}"
    alone = plain_ngspice(header, ROOT / "schematic" / f"{CELL}.spice", circuit, "i(vp)")

    assert alone > 4e-3
    assert figures["ioh_ma"] == pytest.approx(alone * 1e3, rel=0.03)


# BENCH AS SIGNOFF RUNS IT

def test_bench_prints_figures(tmp_path, run_bench, pullup_header, extracted, pullup_gds):
    result = run_bench("benches.pullup_dc", extracted, (str(pullup_gds),), SIGNOFF_HEADER=str(pullup_header))
    assert result.returncode == 0, result.stderr
    junction = floating_well(pullup_gds, CELL).junction("well", "iovss")
    for deck in ("stress_1.sp", "contention/stress_1.sp", "tracking.sp"):
        assert junction in (tmp_path / "pullup_dc" / deck).read_text()
    assert "well junction: ddnwpsub" in result.stdout
    printed = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)}
    assert set(printed) == {"stress_ratio", "backflow_na", "well_lag_v", "gate_lag_v", "ioh_ma", "contention_ratio"}
    assert printed["stress_ratio"] <= 1.0 < printed["contention_ratio"]
    assert printed["ioh_ma"] > 4
    assert abs(printed["well_lag_v"]) < 0.3


@pytest.mark.parametrize(
    "netlist, arguments, message",
    [
        ("absent.spice", None, "absent.spice does not exist"),
        (None, ("absent.gds",), "GDS absent.gds does not exist"),
        (None, (), "usage"),
    ],
    ids=["missing-netlist", "missing-gds", "no-gds-argument"],
)
def test_bad_input_fails(run_bench, header, extracted, pullup_gds, netlist, arguments, message):
    arguments = (str(pullup_gds),) if arguments is None else arguments
    result = run_bench("benches.pullup_dc", netlist or extracted, arguments, SIGNOFF_HEADER=str(header))
    assert result.returncode != 0
    assert message in result.stderr
    assert "Traceback" not in result.stderr
