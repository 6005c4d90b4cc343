import math
import tomllib
from pathlib import Path

import pytest

from benches.trig_bounce import (
    EDGE, FALL, RISE, SOURCE_OHMS, STEP, STOP, BounceError, edge_name, measure, read_run, trig_figures,
)
from conftest import writes_result

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "trig_bounce"
CONFIG = ROOT / "signoff" / "padcells.toml"
VDDIO = 3.3
VTOL = 5.5


def row_limit():
    rows = tomllib.loads(CONFIG.read_text())["spec"]
    return next(row for row in rows if row["name"] == "trig_bounce")["max"]


# WAVEFORMS
# trig rests at 0 V, takes the first level just after the rise edge and the
# second just after the fall edge, and is back at 0 V before the next edge.

def waveform(after_rise, after_fall, before_fall=0.0):
    times = [0.0, RISE, RISE + EDGE, RISE + 2 * EDGE, FALL, FALL + EDGE, FALL + 2 * EDGE, STOP]
    trig = [0.0, 0.0, after_rise, 0.0, before_fall, after_fall, 0.0, 0.0]
    return {"time": times, "v(pad)": [0.0] * len(times), "v(trig)": trig}


# PEAK PICKING

@pytest.mark.parametrize(
    "after_rise, after_fall, high, low, peak",
    [(0.2, -0.25, 0.2, -0.25, 0.25), (0.25, -0.2, 0.25, -0.2, 0.25)],
    ids=["fall-larger", "rise-larger"],
)
def test_largest_magnitude_in_either_order(after_rise, after_fall, high, low, peak):
    figures, instants = trig_figures(waveform(after_rise, after_fall))
    assert figures["trig_high_v"] == pytest.approx(high, abs=1e-12)
    assert figures["trig_low_v"] == pytest.approx(low, abs=1e-12)
    assert figures["trig_peak_v"] == pytest.approx(peak, abs=1e-12)
    assert edge_name(instants["high"]) == "rise"
    assert edge_name(instants["low"]) == "fall"


def test_negative_rise_and_positive_fall_keep_their_signs():
    figures, instants = trig_figures(waveform(-0.4, 0.1))
    assert figures["trig_high_v"] == pytest.approx(0.1, abs=1e-12)
    assert figures["trig_low_v"] == pytest.approx(-0.4, abs=1e-12)
    assert figures["trig_peak_v"] == pytest.approx(0.4, abs=1e-12)
    assert edge_name(instants["low"]) == "rise"


@pytest.mark.parametrize("sign", [1, -1], ids=["high", "low"])
def test_just_past_the_limit_reads_past_it(sign):
    limit = row_limit()
    above, _ = trig_figures(waveform(sign * (limit + 1e-3), -sign * 0.1))
    below, _ = trig_figures(waveform(sign * (limit - 1e-3), -sign * 0.1))
    assert above["trig_peak_v"] > limit
    assert below["trig_peak_v"] < limit


def test_unsettled_trig_before_the_fall_fails():
    with pytest.raises(BounceError, match="as the fall edge starts, not settled"):
        trig_figures(waveform(0.2, -0.2, before_fall=0.05))


# RESULT FILES

@pytest.mark.parametrize(
    "case, message",
    [
        ("absent.raw", "no ngspice result"),
        ("garbled.raw", "not a number"),
        ("nan.raw", r"v\(trig\) holds nan, not a finite number"),
        ("no_trig.raw", r"has no vector v\(trig\)"),
        ("short.raw", "not 0 to"),
    ],
    ids=["missing", "garbled", "nan", "no-trig", "short"],
)
def test_bad_result_fails_with_a_message(case, message):
    with pytest.raises(BounceError, match=message):
        read_run(CASES / case)


def test_sparse_result_fails():
    with pytest.raises(BounceError, match="fewer than"):
        read_run(CASES / "sparse.raw")


@pytest.mark.parametrize("text", [None, "Title: x\nPlotname: Transient Analysis\nNo. Variables: 2\n"], ids=["none", "garbled"])
def test_bench_without_a_readable_result_fails(tmp_path, monkeypatch, text):
    monkeypatch.setattr("benches.trig_bounce.run_deck", writes_result(text))
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    with pytest.raises(BounceError):
        measure(CASES / "coupling_array.spice", CASES / "holding_trigger.spice", header, tmp_path, VDDIO, VTOL)


def test_missing_trigger_netlist_fails(run_bench):
    finished = run_bench("benches.trig_bounce", CASES / "coupling_array.spice", [str(CASES / "absent.spice")])
    assert finished.returncode == 1
    assert "absent.spice does not exist" in finished.stderr


# HAND CALCULATION
# A 1 pF capacitor from the pad to trig and 1 kOhm from trig to iovss. The
# ramp of slope S through the source's 50 Ohm drives C S (1 - exp(-t / tau))
# into the series pair, with tau = (R + 50 Ohm) C, so trig peaks at
# R C S (1 - exp(-EDGE / tau)) as each edge ends, up on the rise and down on
# the fall.

def test_coupled_peak_by_hand(tmp_path):
    resistance = 1e3
    capacitance = 1e-12
    slope = VTOL / EDGE
    tau = (resistance + SOURCE_OHMS) * capacitance
    expected = resistance * capacitance * slope * (1 - math.exp(-EDGE / tau))

    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    figures, instants = measure(
        CASES / "coupling_array.spice", CASES / "holding_trigger.spice", header, tmp_path, VDDIO, VTOL,
    )
    assert figures["trig_high_v"] == pytest.approx(expected, rel=0.01)
    assert figures["trig_low_v"] == pytest.approx(-expected, rel=0.01)
    assert figures["trig_peak_v"] == pytest.approx(expected, rel=0.01)
    assert instants["high"] == pytest.approx(RISE + EDGE, abs=4 * STEP)
    assert instants["low"] == pytest.approx(FALL + EDGE, abs=4 * STEP)
