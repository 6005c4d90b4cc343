import re
import subprocess
from decimal import Decimal
from pathlib import Path

import pytest

from benches.pullup_release import (
    CELL, EDGE, READ_DELAY, RELEASE, STEP, STOP, edge_figures, measure, release_figures,
)
from conftest import PULLUP_LIBRARIES, writes_result
from oltrig.stress import Device, Result, Stress, StressError
from oltrig.well import Well, floating_well

ROOT = Path(__file__).resolve().parents[1]
BEFORE_SENSE = ROOT / "tests" / "cases" / "pullup_release" / "before_sense.spice"
VDDIO = 3.3
VTOL = 5.5
WELL = Well(232.1, 62.3)
DEVICE = Device("XPULLUP1", "sg13_hv_pmos", "pad", "gate", "iovdd", Decimal("0.5e-6"), 3.3)


@pytest.fixture
def pullup_header(spice_models):
    return spice_models(libraries=PULLUP_LIBRARIES)


# FIGURE READING
# Flat waveforms over the whole run, so every instant reads the given level.

def flat_run(pad, iovdd, gate=VDDIO):
    times = [0.0, STOP / 2, STOP]
    return {"time": times, "i(vhold)": [pad] * 3, "i(viovdd)": [iovdd] * 3, "v(gate)": [gate] * 3}


def release_result(low, near):
    values = {"release_low": flat_run(*low), "release_near": flat_run(*near)}
    return Result((Stress(DEVICE, "vgs", 3.3, "release_low", 0.0),), values)


@pytest.mark.parametrize(
    "low, near",
    [((5e-9, 1e-9), (7e-9, 3e-9)), ((7e-9, 3e-9), (5e-9, 1e-9))],
    ids=["near-larger", "low-larger"],
)
def test_largest_current_in_either_order(low, near):
    figures = release_figures(release_result(low, near), VDDIO)
    assert figures["release_na"] == pytest.approx(7.0, rel=1e-9)
    assert figures["backflow_na"] == pytest.approx(3.0, rel=1e-9)
    assert sorted([figures["release_low_na"], figures["release_near_na"]]) == pytest.approx([5.0, 7.0], rel=1e-9)


@pytest.mark.parametrize("sign", [1, -1], ids=["sourced", "sunk"])
def test_currents_are_read_as_magnitudes(sign):
    figures = release_figures(release_result((sign * 2e-9, sign * 4e-9), (sign * 1e-9, sign * 3e-9)), VDDIO)
    assert figures["release_na"] == pytest.approx(2.0, rel=1e-9)
    assert figures["backflow_na"] == pytest.approx(4.0, rel=1e-9)


def test_gate_lag_is_the_larger():
    result = release_result((0.0, 0.0, VDDIO - 0.9), (0.0, 0.0, VDDIO - 0.1))
    assert release_figures(result, VDDIO)["gate_lag_v"] == pytest.approx(0.9, abs=1e-12)


def test_read_before_the_drive_edge_fails():
    with pytest.raises(StressError, match="before the edge ends"):
        release_figures(release_result((0.0, 0.0), (0.0, 0.0)), VDDIO, delay=-RELEASE / 2)


def test_edge_figures_by_hand():
    values = {"edges": {"time": [0.0, 1e-9, 2e-9, 3e-9], "v(pad)": [0.0, 5.5, 2.0, 0.0], "v(well)": [3.3, 5.0, 4.1, 3.4]}}
    figures = edge_figures(Result((Stress(DEVICE, "vgd", 3.2, "edges", 2e-9),), values), VDDIO)
    assert figures["well_above_v"] == pytest.approx(0.8, abs=1e-12)
    assert figures["well_forward_v"] == pytest.approx(0.5, abs=1e-12)
    assert figures["edge_stress_ratio"] == pytest.approx(3.2 / 3.3, rel=1e-12)


def test_edge_run_without_well_fails():
    values = {"edges": {"time": [0.0, 1e-9], "v(pad)": [0.0, 5.5]}}
    with pytest.raises(StressError, match=r"no vector v\(well\)"):
        edge_figures(Result((Stress(DEVICE, "vgd", 3.2, "edges", 0.0),), values), VDDIO)


# BAD NGSPICE RESULTS

@pytest.mark.parametrize(
    "text, message",
    [
        (None, "no ngspice result"),
        (
            "Title: release\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: 1\n"
            "Variables:\n\t0\ttime\ttime\n\t1\tv(pad)\tvoltage\nValues:\n 0\t0.0\n\t2.9x\n",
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


# SECOND SIMULATIONS
# The pull-up before the sense node stays on after release, so its currents
# are large enough to compare. Each operating point holds the gate and the
# well where the transient left them at the read.

@pytest.fixture
def before_sense(tmp_path, pullup_header):
    return measure(BEFORE_SENSE, pullup_header, tmp_path / "bench", VDDIO, VTOL, WELL)


def held_circuit(pad, gate, well):
    return "\n".join([
        "xa pad drive gate well iovdd iovss oltrig_pullup",
        f"vhold hold 0 {pad!r}",
        "rhold hold pad 1",
        f"vdrive drive 0 {VDDIO}",
        f"vgate gate 0 {gate!r}",
        f"vwell well 0 {well!r}",
        f"viovdd iovdd 0 {VDDIO}",
        "viovss iovss 0 0",
        WELL.junction("well", "iovss"),
    ])


@pytest.mark.parametrize(
    "read, pad, vector, figure",
    [
        (RELEASE + EDGE + READ_DELAY, VDDIO - 0.4, "i(vhold)", "release_low_na"),
        (STEP + EDGE + READ_DELAY, VDDIO + 0.3, "i(viovdd)", "step_low_na"),
    ],
    ids=["pad-after-release", "iovdd-after-step"],
)
def test_current_against_operating_point(before_sense, pullup_header, plain_ngspice, read, pad, vector, figure):
    result, figures = before_sense
    gate = result.sample("release_low", "v(gate)", read)
    well = result.sample("release_low", "v(well)", read)
    solved = plain_ngspice(pullup_header, BEFORE_SENSE, held_circuit(pad, gate, well), vector)
    assert abs(solved) > 50e-6
    assert figures[figure] == pytest.approx(abs(solved) * 1e9, rel=0.05)


# The gate lag against ngspice's own measure of the same transient, written
# apart from the bench's deck and reader.
def test_gate_lag_against_plain_transient(tmp_path, before_sense, pullup_header):
    _, figures = before_sense
    read = RELEASE + EDGE + READ_DELAY
    deck = tmp_path / "plain.sp"
    lines = []
    for level, below in (("low", 0.4), ("near", 0.2)):
        lines += [
            f"x{level} pad_{level} drive gate_{level} well_{level} iovdd 0 oltrig_pullup",
            f"v{level} hold_{level} 0 {VDDIO - below}",
            f"r{level} hold_{level} pad_{level} 1",
            WELL.junction(f"well_{level}", "0", f"xjunction_{level}"),
        ]
    deck.write_text("\n".join([
        "gate lag after release",
        f".include {pullup_header}",
        f".include {BEFORE_SENSE}",
        *lines,
        f"vdrive drive 0 pwl(0 0 {RELEASE!r} 0 {RELEASE + EDGE!r} {VDDIO})",
        f"viovdd iovdd 0 {VDDIO}",
        ".control",
        "option method=gear",
        f"tran 1n {read + 10e-9!r} 0 1n",
        f"meas tran low find v(gate_low) at={read!r}",
        f"meas tran near find v(gate_near) at={read!r}",
        ".endc",
        ".end",
    ]) + "\n")
    output = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert output.returncode == 0, output.stdout + output.stderr
    gates = [float(value) for value in re.findall(r"^(?:low|near)\s*=\s*(\S+)", output.stdout, re.MULTILINE)]
    assert len(gates) == 2, output.stdout
    assert figures["gate_lag_v"] == pytest.approx(VDDIO - min(gates), rel=0.01)
    assert figures["gate_lag_v"] > 0.5


# BENCH AS SIGNOFF RUNS IT

def test_bench_prints_figures(tmp_path, run_bench, pullup_header, signoff_netlist, pullup_gds):
    extracted = signoff_netlist(CELL)
    result = run_bench("benches.pullup_release", extracted, (str(pullup_gds),), SIGNOFF_HEADER=str(pullup_header))
    assert result.returncode == 0, result.stderr
    printed = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)}
    assert set(printed) == {
        "stress_ratio", "release_low_na", "release_near_na", "step_low_na", "step_near_na", "release_na",
        "backflow_na", "gate_lag_v", "edge_stress_ratio", "well_above_v", "well_forward_v",
    }
    assert printed["release_na"] < 1000
    assert printed["backflow_na"] < 1000
    assert printed["gate_lag_v"] < 0.05
    junction = floating_well(pullup_gds, CELL).junction("well", "iovss")
    for deck in ("transient_1.sp", "transient_2.sp", "edges/transient_1.sp"):
        assert junction in (tmp_path / "pullup_release" / deck).read_text()


@pytest.mark.parametrize(
    "arguments, message",
    [(("absent.gds",), "GDS absent.gds does not exist"), ((), "usage")],
    ids=["missing-gds", "no-gds-argument"],
)
def test_bad_arguments_fail(run_bench, pullup_header, arguments, message):
    result = run_bench("benches.pullup_release", ROOT / "schematic" / f"{CELL}.spice", arguments, SIGNOFF_HEADER=str(pullup_header))
    assert result.returncode != 0
    assert message in result.stderr
    assert "Traceback" not in result.stderr
