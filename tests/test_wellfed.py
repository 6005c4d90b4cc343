import re
from pathlib import Path

import pytest

from benches.wellfed import PORTS, biases, joined_netlist, measure, settled_leak
from conftest import WELLFED_LIBRARIES, writes_result
from oltrig.spice import SpiceError
from oltrig.stress import Result, StressError
from oltrig.well import Well, floating_well

ROOT = Path(__file__).resolve().parents[1]
TRIGGER = "oltrig_trigger_d6"
VDDIO = 3.3
VTOL = 5.5
ION = 1e-6
WELL = Well(232.1, 62.3)


@pytest.fixture
def netlists(signoff_netlist):
    return signoff_netlist(TRIGGER), signoff_netlist("oltrig_pullup")


# SWEEP AGAINST OPERATING POINT

def agreement_case(swept, solved):
    voltages = [5.49, 5.5, 5.51]
    result = Result((), {"pad_tolerance": {"i(vpad)": -solved}})
    return voltages, [0.0, swept, 0.0], result


@pytest.mark.parametrize(
    "swept, solved, agrees",
    [
        (1.009e-9, 1e-9, True), (1.011e-9, 1e-9, False),
        (1e-9, 1.009e-9, True), (1e-9, 1.011e-9, False),
    ],
    ids=["sweep-higher-inside", "sweep-higher-past", "sweep-lower-inside", "sweep-lower-past"],
)
def test_sweep_and_operating_point_must_agree(swept, solved, agrees):
    voltages, currents, result = agreement_case(swept, solved)
    if agrees:
        assert settled_leak(voltages, currents, result, VTOL) == solved
    else:
        with pytest.raises(StressError, match="in the sweep and"):
            settled_leak(voltages, currents, result, VTOL)


# JOINED NETLISTS

@pytest.mark.parametrize("anode", ["well", "pad"])
def test_anode_is_joined_as_asked(tmp_path, anode):
    trigger = ROOT / "schematic" / f"{TRIGGER}.spice"
    pullup = ROOT / "schematic" / "oltrig_pullup.spice"
    path, cell = joined_netlist(tmp_path, pullup, trigger, TRIGGER, anode)
    text = path.read_text()
    assert f".subckt {cell} {' '.join(PORTS)}" in text
    assert f"Xtrigger_D1 iovss trigger_base1 {anode} pnpMPA" in text
    assert "Xpullup_PULLUP1 pad gate iovdd well" in text


def test_missing_pullup_netlist_fails(tmp_path):
    with pytest.raises(Exception, match="does not exist"):
        joined_netlist(tmp_path, tmp_path / "absent.spice", ROOT / "schematic" / f"{TRIGGER}.spice", TRIGGER, "well")


# BAD NGSPICE RESULTS

@pytest.mark.parametrize(
    "text, message",
    [(None, "no ngspice result"), ("Title: sweep\nPlotname: DC transfer characteristic\n", "has no variables")],
    ids=["missing", "garbled"],
)
def test_bad_sweep_result_fails(tmp_path, monkeypatch, header, text, message):
    monkeypatch.setattr("oltrig.sweep.run_deck", writes_result(text))
    trigger = ROOT / "schematic" / f"{TRIGGER}.spice"
    pullup = ROOT / "schematic" / "oltrig_pullup.spice"
    with pytest.raises(SpiceError, match=message):
        measure(trigger, pullup, TRIGGER, header, tmp_path / "run", VDDIO, VTOL, ION, WELL)


# SECOND SIMULATIONS AT TT, 27 C

@pytest.fixture
def measured(tmp_path, spice_models, netlists, pullup_gds):
    header = spice_models(libraries=WELLFED_LIBRARIES)
    trigger, pullup = netlists
    well = floating_well(pullup_gds, "oltrig_pullup")
    _, figures = measure(trigger, pullup, TRIGGER, header, tmp_path / "bench", VDDIO, VTOL, ION, well)
    return header, tmp_path / "bench", figures, well


def instance(cell):
    return f"xa {' '.join(PORTS)} {cell}"


def supplies(skip=()):
    bias = biases(VDDIO, 0.0)
    return "\n".join(f"v{port} {port} 0 {bias[port]}" for port in ("drive", "iovdd", "trig", "iovss") if port not in skip)


def test_turn_on_against_operating_point(measured, plain_ngspice):
    header, folder, figures, well = measured
    cell = f"{TRIGGER}_well_fed"
    circuit = f"{instance(cell)}\nvpad pad 0 {figures['von_v']}\n{supplies()}\n{well.junction('well', 'iovss')}"
    current = plain_ngspice(header, folder / f"{cell}.spice", circuit, "-i(vpad)")
    assert current == pytest.approx(ION, rel=0.05)


@pytest.mark.parametrize("anode, figure", [("well", "pad_cap_ff"), ("pad", "pad_cap_pad_fed_ff")])
def test_capacitance_against_charge(measured, charged_capacitance, anode, figure):
    header, folder, figures, well = measured
    cell = f"{TRIGGER}_{anode}_fed"
    middle = VDDIO / 2
    circuit = f"{instance(cell)}\n{supplies()}\n{well.junction('well', 'iovss')}"
    charged = charged_capacitance(header, folder / f"{cell}.spice", circuit, "pad", middle - 0.005, middle + 0.005)
    assert charged > 0
    assert figures[figure] == pytest.approx(charged * 1e15, rel=0.01)


# BENCH AS SIGNOFF RUNS IT

def test_bench_prints_figures(run_bench, spice_models, netlists, pullup_gds):
    header = spice_models(libraries=WELLFED_LIBRARIES)
    trigger, pullup = netlists
    result = run_bench("benches.wellfed", trigger, (TRIGGER, str(pullup), str(pullup_gds)), SIGNOFF_HEADER=str(header))
    assert result.returncode == 0, result.stderr
    assert "well junction: ddnwpsub" in result.stdout
    printed = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)}
    assert set(printed) == {"von_v", "leak_na", "peak_na", "well_lag_v", "pad_cap_ff", "pad_cap_pad_fed_ff", "stress_ratio"}
    assert printed["von_v"] > VTOL
    assert printed["pad_cap_ff"] < printed["pad_cap_pad_fed_ff"]
    assert printed["peak_na"] >= 0.99 * printed["leak_na"]


@pytest.mark.parametrize(
    "arguments, message",
    [
        ((TRIGGER, "absent.spice", "GDS"), "absent.spice does not exist"),
        ((TRIGGER, "PULLUP", "absent.gds"), "GDS absent.gds does not exist"),
        ((TRIGGER, "PULLUP"), "usage"),
        ((TRIGGER,), "usage"),
    ],
    ids=["missing-pullup", "missing-gds", "no-gds-argument", "no-pullup-argument"],
)
def test_bad_arguments_fail(run_bench, header, netlists, pullup_gds, arguments, message):
    trigger, pullup = netlists
    arguments = tuple({"PULLUP": str(pullup), "GDS": str(pullup_gds)}.get(item, item) for item in arguments)
    result = run_bench("benches.wellfed", trigger, arguments, SIGNOFF_HEADER=str(header))
    assert result.returncode != 0
    assert message in result.stderr
    assert "Traceback" not in result.stderr
