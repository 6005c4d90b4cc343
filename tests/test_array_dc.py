import re
from pathlib import Path

import pytest

from benches.array_dc import measure
from oltrig.capacitance import CapacitanceError, pad_capacitance

ROOT = Path(__file__).resolve().parents[1]
CELL = "oltrig_stack_array"
VDDIO = 3.3
VTOL = 5.5
STEP = 0.01


@pytest.fixture
def extracted(signoff_netlist):
    return signoff_netlist(CELL)


# SECOND SIMULATION

@pytest.mark.parametrize("temp", [27, 125])
def test_currents_against_plain_deck(tmp_path, spice_models, plain_ngspice, extracted, temp):
    header = spice_models(temp=temp)
    _, figures = measure(extracted, header, tmp_path / "bench", VDDIO, VTOL)

    def pad_current(pad, gate_bottom):
        circuit = (
            f"xa pad top bottom 0 0 0 {CELL}\n"
            f"vp pad 0 {pad}\nvt top 0 {VDDIO}\nvb bottom 0 {gate_bottom}"
        )
        return plain_ngspice(header, extracted, circuit, "-i(vp)")

    leak = pad_current(VTOL, 0.0)
    sink = pad_current(0.4, VDDIO)

    assert leak > 0 and sink > 0
    assert figures["leak_na"] == pytest.approx(leak * 1e9, rel=0.01)
    assert figures["isink_ma"] == pytest.approx(sink * 1e3, rel=0.01)


# PAD CAPACITANCE FROM CHARGE
# The pad is stepped by 10 mV across VDDIO.

def test_capacitance_against_charge(header, extracted, charged_capacitance, tmp_path):
    _, figures = measure(extracted, header, tmp_path / "bench", VDDIO, VTOL)
    circuit = f"xa pad top 0 0 0 0 {CELL}\nvt top 0 {VDDIO}"
    charged = charged_capacitance(header, extracted, circuit, "pad", VDDIO - STEP / 2, VDDIO + STEP / 2)

    assert charged > 0
    assert figures["pad_cap_ff"] == pytest.approx(charged * 1e15, rel=0.01)


def test_capacitance_run_failure(tmp_path, extracted):
    (tmp_path / "header.spice").write_text("* models\n")
    bias = {"pad": VDDIO, "gate_top": VDDIO, "gate_bottom": 0.0, "gate_esd": 0.0, "trig": 0.0, "iovss": 0.0}
    with pytest.raises(CapacitanceError, match="failed"):
        pad_capacitance(extracted, CELL, tmp_path / "header.spice", bias, tmp_path / "run")


# BENCH AS SIGNOFF RUNS IT

def test_bench_prints_figures(run_bench, header, extracted):
    result = run_bench("benches.array_dc", extracted, SIGNOFF_HEADER=str(header))
    assert result.returncode == 0, result.stderr
    printed = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    assert set(printed) == {"stress_ratio", "leak_na", "isink_ma", "pad_cap_ff"}
    assert all(float(value) > 0 for value in printed.values())


# BAD ENVIRONMENT

@pytest.mark.parametrize(
    "changes, header, message",
    [
        ({"SIGNOFF_NETLIST": None}, True, "SIGNOFF_NETLIST is not set"),
        ({"SIGNOFF_VTOL": None}, True, "SIGNOFF_VTOL is not set"),
        ({"SIGNOFF_VDDIO": "3.3V"}, True, "SIGNOFF_VDDIO is '3.3V', not a number"),
        ({}, False, "header.spice does not exist"),
        ({"SIGNOFF_NETLIST": "absent.spice"}, True, "absent.spice does not exist"),
        ({}, True, "failed"),
    ],
    ids=["no-netlist", "no-tolerance", "garbled-vddio", "no-header", "missing-netlist", "no-models"],
)
def test_bad_environment_fails(tmp_path, run_bench, extracted, changes, header, message):
    if header:
        (tmp_path / "header.spice").write_text("* models\n")
    result = run_bench("benches.array_dc", extracted, **changes)
    assert result.returncode != 0
    assert message in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1
    assert "Traceback" not in result.stderr
    assert "stress_ratio" not in result.stdout


# FLOATING PORTS

def test_floating_port_gets_no_source(tmp_path, header, extracted):
    bias = {"pad": VDDIO, "gate_top": VDDIO, "gate_bottom": 0.0, "gate_esd": 0.0, "trig": None, "iovss": 0.0}
    assert pad_capacitance(extracted, CELL, header, bias, tmp_path / "run") > 0
    deck = (tmp_path / "run" / "capacitance_pad.sp").read_text().splitlines()
    assert not any(line.startswith("vtrig ") for line in deck)
    assert any(line.startswith("vgate_esd ") for line in deck)


def test_floating_node_cannot_be_driven(tmp_path, header, extracted):
    bias = {"pad": None, "gate_top": VDDIO, "gate_bottom": 0.0, "gate_esd": 0.0, "trig": 0.0, "iovss": 0.0}
    with pytest.raises(CapacitanceError, match="pad is left floating"):
        pad_capacitance(extracted, CELL, header, bias, tmp_path / "run")
