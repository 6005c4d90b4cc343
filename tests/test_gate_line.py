import math
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from oltrig.gate_line import GateLineError, gate_lines, read_sheet_resistance, sheet_resistance, worst
from oltrig.layers import kit_layers
from study import gate_delay
from study.gate_delay import DelayError, crossing, far_end_delay
from study.kit import prepare

ROOT = Path(__file__).resolve().parents[1]
FINGER = "oltrig_stack_finger"
SHEET = 7.0


# SYNTHETIC GATE LINES
# One channel 4 um wide drawn in nm like the finger's, mirrored about its P+
# strip. Each half may take its own SalBlock overlap on the bottom gate's
# middle edge.

CENTRE = 4740
WIDTH = 4000
BOTTOM_GATE = (760, 1360)
TOP_GATE = (1860, 2460)
REACH = 380


def write_lines(path, overlaps=(90, 90), contacts=("both", "both"), blocked=(False, False)):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("lines")

    def add(layer, x1, y1, x2, y2, mirror):
        if mirror:
            x1, x2 = 2 * CENTRE - x2, 2 * CENTRE - x1
        cell.shapes(layout.layer(*kit_layers().number(layer))).insert(kdb.Box(x1, y1, x2, y2))

    for side, mirror in enumerate((False, True)):
        add("Activ", 0, 0, 4340, WIDTH, mirror)
        add("GatPoly", BOTTOM_GATE[0], -810, BOTTOM_GATE[1], WIDTH + 180, mirror)
        add("GatPoly", TOP_GATE[0], -180, TOP_GATE[1], WIDTH + 880, mirror)
        if contacts[side] in ("both", "bottom", "twice"):
            add("Cont", 800, -740, 1300, -580, mirror)
        if contacts[side] in ("both", "top"):
            add("Cont", 1900, WIDTH + 650, 2420, WIDTH + 810, mirror)
        if contacts[side] == "twice":
            add("GatPoly", BOTTOM_GATE[0], WIDTH, BOTTOM_GATE[1], WIDTH + 880, mirror)
            add("Cont", 800, WIDTH + 650, 1300, WIDTH + 810, mirror)
        blocks = [(430, 850), (BOTTOM_GATE[1] - overlaps[side], 1950), (2370, 3910)]
        if blocked[side]:
            blocks.append((BOTTOM_GATE[0] - 100, BOTTOM_GATE[1] + 100))
        for left, right in blocks:
            add("SalBlock", left, -REACH, right, WIDTH + REACH, mirror)
    add("Activ", CENTRE - 150, 130, CENTRE + 150, WIDTH - 130, False)
    add("pSD", CENTRE - 180, 100, CENTRE + 180, WIDTH - 100, False)
    layout.write(str(path))
    return path


def lines(tmp_path, **changes):
    return gate_lines(write_lines(tmp_path / "lines.gds", **changes), "lines")


def test_squares_by_hand(tmp_path):
    gates = lines(tmp_path)
    assert sorted(gate.kind for gate in gates) == ["bottom", "bottom", "top", "top"]
    bottom = worst(gates, "bottom", SHEET)
    top = worst(gates, "top", SHEET)

    # Silicided widths of 0.42 um within the blocks and 0.6 um beyond them
    assert bottom.lead_squares == pytest.approx(0.2 / 0.6 + 0.38 / 0.42)
    assert top.lead_squares == pytest.approx(0.38 / 0.42 + 0.27 / 0.6)
    assert bottom.channel_squares == pytest.approx(4.0 / 0.42)
    assert bottom.width_um == 4.0
    assert bottom.ohms(SHEET) == pytest.approx(SHEET * (0.2 / 0.6 + 0.38 / 0.42 + 4.0 / 0.42))


@pytest.mark.parametrize("overlaps", [(90, 60), (60, 90)], ids=["left-wider", "right-wider"])
def test_worst_gate_in_either_order(tmp_path, overlaps):
    gates = lines(tmp_path, overlaps=overlaps)
    chosen = worst(gates, "bottom", SHEET)
    assert chosen.channel_squares == pytest.approx(4.0 / 0.42)
    left = float(chosen.place.split(",")[0]) < CENTRE / 1000
    assert left == (overlaps[0] > overlaps[1])
    others = [gate for gate in gates if gate.kind == "bottom" and gate is not chosen]
    assert others[0].channel_squares == pytest.approx(4.0 / 0.45)


def test_gate_without_contact_fails(tmp_path):
    with pytest.raises(GateLineError, match="has no poly contact"):
        lines(tmp_path, contacts=("both", "top"))


def test_gate_contacted_at_both_ends_fails(tmp_path):
    with pytest.raises(GateLineError, match="contacted at both ends"):
        lines(tmp_path, contacts=("twice", "both"))


def test_fully_blocked_gate_fails(tmp_path):
    with pytest.raises(GateLineError, match="no silicided poly"):
        lines(tmp_path, blocked=(False, True))


# SHEET RESISTANCE

GOOD = ".LIB res_typ\n  .param rsh_rhigh = 1360\n  .param rsh_rsil  = 7.0\n.ENDL res_typ\n"


def test_sheet_resistance_read():
    assert read_sheet_resistance(GOOD, "res_typ", "case") == 7.0


@pytest.mark.parametrize(
    "text, message",
    [
        (GOOD.replace("res_typ", "res_wcs"), "has no section res_typ"),
        (GOOD.replace("rsh_rsil  = 7.0", "rsh_rppd = 260"), "gives rsh_rsil 0 times"),
        (GOOD.replace("7.0\n", "7.0\n  .param rsh_rsil = 7.5\n"), "gives rsh_rsil 2 times"),
        (GOOD.replace("7.0", "seven"), "not a number"),
        (GOOD.replace("7.0", "-7.0"), "not a positive number"),
        (GOOD.replace("7.0", "nan"), "not a positive number"),
    ],
    ids=["no-section", "missing", "twice", "garbled", "negative", "nan"],
)
def test_bad_sheet_resistance_fails(text, message):
    with pytest.raises(GateLineError, match=message):
        read_sheet_resistance(text, "res_typ", "case")


def test_kit_sheet_resistance():
    assert sheet_resistance("typical") == 7.0
    assert sheet_resistance("high") == 7.98
    assert sheet_resistance("low") == 6.02


# BUILT FINGER

def test_built_finger_by_hand(built_gds):
    gates = gate_lines(built_gds[FINGER], FINGER)
    assert len(gates) == 4
    for kind in ("bottom", "top"):
        gate = worst(gates, kind, SHEET)
        assert gate.channel_squares == pytest.approx(24.0 / 0.42)
        assert gate.lead_squares == pytest.approx(0.38 / 0.42 + 0.27 / 0.6)


def test_missing_gds_fails_on_command_line(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "oltrig.gate_line", "--gds", str(tmp_path / "absent.gds"), "--cell", FINGER],
        cwd=ROOT, env=dict(os.environ, PYTHONPATH=str(ROOT)), capture_output=True, text=True, timeout=60,
    )
    assert result.returncode != 0
    assert "absent.gds does not exist" in result.stderr
    assert "Traceback" not in result.stderr


# FAR-END DELAY
# A distributed RC line behind a source resistance reaches half its step at
# 0.377 R C + 0.693 Rs C.

@pytest.mark.parametrize("lead", [0.0, 100.0])
def test_delay_of_a_linear_line_by_hand(tmp_path, lead):
    prepare(tmp_path)
    capacitance = 80e-15
    delay = far_end_delay(tmp_path, None, lead, 400.0, 3.3, 24.0, capacitance=capacitance)
    assert delay == pytest.approx((0.377 * 400.0 + 0.693 * lead) * capacitance, rel=0.03)


# The finger's gate holds at most its oxide capacitance over the channel,
# from the kit's toxo of 7.4256 nm for sg13_hv_nmos, and less below threshold.
def test_delay_of_the_finger_gate_by_hand(tmp_path, spice_models, built_gds):
    gates = gate_lines(built_gds[FINGER], FINGER)
    bottom = worst(gates, "bottom", SHEET)
    oxide = 3.9 * 8.854e-12 / 7.4256e-9 * 24e-6 * 0.6e-6
    hand = (0.377 * bottom.channel_squares + 0.693 * bottom.lead_squares) * SHEET * oxide
    delay = far_end_delay(tmp_path / "run", spice_models(), bottom.lead_squares * SHEET, bottom.channel_squares * SHEET, 3.3, 24.0)
    assert delay == pytest.approx(hand, rel=0.35)


def test_crossing_refuses_nan():
    with pytest.raises(DelayError, match="v\\(g24\\) is not a finite number at point 1"):
        crossing([0.0, 1.0, 2.0], [0.0, math.nan, 3.3], 1.65, "v(g24)")


def test_crossing_that_never_happens_fails():
    with pytest.raises(DelayError, match="never rises through 1.65 V"):
        crossing([0.0, 1.0, 2.0], [0.0, 1.0, 1.6], 1.65, "v(g24)")


def test_crossing_interpolates():
    assert crossing([0.0, 1.0, 2.0], [0.0, 1.0, 3.0], 2.0, "v") == pytest.approx(1.5)


def test_missing_result_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(gate_delay, "run_deck", lambda deck, point, run="the run": None)
    with pytest.raises(DelayError, match="no ngspice result"):
        far_end_delay(tmp_path, None, 0.0, 400.0, 3.3, 24.0, capacitance=80e-15)


def test_garbled_result_fails(tmp_path, monkeypatch):
    def garbled(deck, point, run="the run"):
        Path(deck).with_suffix(".raw").write_text("Plotname: Transient Analysis\nNo. Variables: 3\nNo. Points: 1\nVariables:\n")
    monkeypatch.setattr(gate_delay, "run_deck", garbled)
    with pytest.raises(DelayError):
        far_end_delay(tmp_path, None, 0.0, 400.0, 3.3, 24.0, capacitance=80e-15)
