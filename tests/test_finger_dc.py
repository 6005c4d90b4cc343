from pathlib import Path

import pytest

from benches.finger_dc import measure

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "schematic" / "oltrig_stack_finger.spice"


# SECOND SIMULATION

@pytest.mark.parametrize("temp", [27, 125])
def test_figures_against_plain_deck(tmp_path, spice_models, plain_ngspice, temp):
    vddio, vtol = 3.3, 5.5
    header = spice_models(temp=temp)
    result, figures = measure(SCHEMATIC, header, tmp_path / "bench", vddio, vtol)

    def pad_current(pad, gate_bottom):
        circuit = f"xf pad top bottom 0 0 oltrig_stack_finger\nvp pad 0 {pad}\nvt top 0 {vddio}\nvb bottom 0 {gate_bottom}"
        return plain_ngspice(header, SCHEMATIC, circuit, "-i(vp)")

    leak = pad_current(vtol, 0.0)
    sink = pad_current(0.4, vddio)

    assert leak > 0 and sink > 0
    assert figures["leak_na"] == pytest.approx(leak * 1e9, rel=0.01)
    assert figures["isink_ma"] == pytest.approx(sink * 1e3, rel=0.01)
    assert figures["stress_ratio"] == result.ratio


# BAD ENVIRONMENT

@pytest.mark.parametrize(
    "changes, header, message",
    [
        ({"SIGNOFF_NETLIST": None}, True, "SIGNOFF_NETLIST is not set"),
        ({"SIGNOFF_VTOL": None}, True, "SIGNOFF_VTOL is not set"),
        ({"SIGNOFF_VDDIO": "3.3V"}, True, "SIGNOFF_VDDIO is '3.3V', not a number"),
        ({}, False, "header.spice does not exist"),
        ({"SIGNOFF_NETLIST": "absent.spice"}, True, "absent.spice does not exist"),
    ],
    ids=["no-netlist", "no-tolerance", "garbled-vddio", "no-header", "missing-netlist"],
)
def test_bad_environment_fails(tmp_path, run_bench, changes, header, message):
    if header:
        (tmp_path / "header.spice").write_text("* models\n")
    result = run_bench("benches.finger_dc", SCHEMATIC, **changes)
    assert result.returncode != 0
    assert message in result.stderr
    assert "Traceback" not in result.stderr
    assert "stress_ratio" not in result.stdout
