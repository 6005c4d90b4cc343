from pathlib import Path

import pytest

from oltrig.capacitance import pad_capacitance

ROOT = Path(__file__).resolve().parents[1]
CELL = "oltrig_stack_finger"
SCHEMATIC = ROOT / "schematic" / f"{CELL}.spice"
BIAS = {"pad": 3.3, "gate_top": 3.3, "gate_bottom": 0.0, "trig": 0.0, "iovss": 0.0}


@pytest.fixture
def extracted(signoff_netlist):
    return signoff_netlist(CELL)


def test_schematic_capacitance_matches_extraction(tmp_path, header, extracted):
    drawn = pad_capacitance(SCHEMATIC, CELL, header, BIAS, tmp_path / "schematic") * 1e15
    laid_out = pad_capacitance(extracted, CELL, header, BIAS, tmp_path / "extracted") * 1e15
    summary = f"pad capacitance: schematic {drawn:.2f} fF, extracted {laid_out:.2f} fF"
    print(summary)
    assert drawn == pytest.approx(laid_out, rel=0.15), summary
