import math
import subprocess

import pytest

from study.pad_circuit.benches import CONDITIONS, BenchError
from study.pad_circuit.measure import MeasureError, crossing, delay, ramp_length, sample
from study.pad_circuit.tables import figure, worst_lines

TIMES = [0.0, 1.0, 2.0, 3.0, 4.0]


# CROSSINGS

def test_rising_and_falling_crossings_are_interpolated():
    assert crossing(TIMES, [0, 0, 2, 2, 0], 1.0, True) == pytest.approx(1.5)
    assert crossing(TIMES, [0, 0, 2, 2, 0], 1.0, False) == pytest.approx(3.5)


def test_a_level_just_past_the_peak_is_never_crossed():
    assert crossing(TIMES, [0, 0, 2, 2, 0], 1.999, True) == pytest.approx(1.9995)
    with pytest.raises(MeasureError, match="never rises through 2.001"):
        crossing(TIMES, [0, 0, 2, 2, 0], 2.001, True)


def test_only_crossings_after_the_start_count():
    values = [0, 2, 0, 2, 0]
    assert crossing(TIMES, values, 1.0, True) == pytest.approx(0.5)
    assert crossing(TIMES, values, 1.0, True, after=1.0) == pytest.approx(2.5)
    assert crossing(TIMES, values, 1.0, False, after=2.6) == pytest.approx(3.5)


@pytest.mark.parametrize(
    "times, values, message",
    [
        (TIMES, [0, 0, math.nan, 2, 0], "holds nan at point 2"),
        (TIMES, [0, 0, math.inf, 2, 0], "holds inf at point 2"),
        ([0.0, 1.0, 1.0, 3.0, 4.0], [0, 0, 2, 2, 0], "does not rise"),
        (TIMES, [0, 0, 2], "at least two points"),
        ([], [], "at least two points"),
    ],
    ids=["nan", "inf", "flat-time", "short", "empty"],
)
def test_bad_waveforms_fail(times, values, message):
    with pytest.raises(MeasureError, match=message):
        crossing(times, values, 1.0, True)


# DELAYS

def test_delay_runs_from_the_input_edge_to_the_output_edge():
    times = [0, 1, 2, 3, 4, 5, 6]
    cause = [0, 0, 2, 2, 2, 0, 0]
    effect = [0, 0, 0, 2, 2, 2, 0]
    assert delay(times, cause, effect, 1.0, 1.0, True, True) == pytest.approx(1.0)
    assert delay(times, cause, effect, 1.0, 1.0, False, False, after=3.0) == pytest.approx(1.0)


def test_an_output_of_the_wrong_sense_is_not_taken():
    times = [0, 1, 2, 3, 4]
    cause = [0, 0, 2, 2, 2]
    inverted = [2, 2, 2, 0, 0]
    with pytest.raises(MeasureError, match="the output never rises"):
        delay(times, cause, inverted, 1.0, 1.0, True, True)
    assert delay(times, cause, inverted, 1.0, 1.0, True, False) == pytest.approx(1.0)


def test_samples_are_interpolated_and_bounded():
    assert sample(TIMES, [0, 1, 3, 3, 0], 1.5) == pytest.approx(2.0)
    with pytest.raises(MeasureError, match="no value at 4.5"):
        sample(TIMES, [0, 1, 3, 3, 0], 4.5)


def test_ramp_is_stretched_from_the_slew_thresholds():
    assert ramp_length(0.02e-9) == pytest.approx(0.025e-9)
    assert ramp_length(0.12e-9, 20.0, 80.0) == pytest.approx(0.2e-9)
    with pytest.raises(MeasureError):
        ramp_length(0.02e-9, 90.0, 10.0)


# HAND CALCULATIONS
# A resistor and capacitor stepped through 1 kOhm and 1 pF reach half the
# step after RC ln 2, and a constant current brings 50 pF down by a known
# voltage in C dV / I. The measurement must give both within 1 %.

def run_transient(tmp_path, circuit, vectors):
    deck = tmp_path / "hand.sp"
    deck.write_text(
        "hand check\n" + circuit +
        "\n.control\nset num_threads=1\ntran 1p 20n\n"
        f"wrdata hand.txt {' '.join(vectors)}\n.endc\n.end\n"
    )
    output = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert output.returncode == 0, output.stdout + output.stderr
    rows = [[float(value) for value in line.split()] for line in (tmp_path / "hand.txt").read_text().splitlines()]
    times = [row[0] for row in rows]
    return times, [[row[2 * index + 1] for row in rows] for index in range(len(vectors))]


def test_delay_of_an_rc_step_matches_the_hand_calculation(tmp_path):
    circuit = "vin in 0 pwl(0 0 1n 0 1.001n 1)\nr1 in out 1k\nc1 out 0 1p"
    times, (cause, effect) = run_transient(tmp_path, circuit, ["v(in)", "v(out)"])
    measured = delay(times, cause, effect, 0.5, 0.5, True, True)
    hand = 1e3 * 1e-12 * math.log(2) + 0.0005e-9
    assert measured == pytest.approx(hand, rel=0.01)


def test_discharge_time_matches_the_hand_calculation(tmp_path):
    circuit = "cbus pad 0 50p ic=5.5\nidis pad 0 pwl(0 0 1n 0 1.001n 10m)\n.ic v(pad)=5.5"
    times, (pad,) = run_transient(tmp_path, circuit, ["v(pad)"])
    measured = crossing(times, pad, 3.3, False, 1e-9)
    hand = 1e-9 + 50e-12 * (5.5 - 3.3) / 10e-3
    assert measured == pytest.approx(hand, rel=0.01)


# TABLES


def all_runs(value):
    return {condition.name: value(condition) for condition in CONDITIONS}


def worst_results(low, high):
    first, second = CONDITIONS[0].name, CONDITIONS[-1].name

    def figures(ratio):
        names = ("rise", "fall", "from_vddio", "low", "high")
        values = {"stress_ratio": ratio, "worst": f"device at {ratio}"}
        for name in names:
            values[f"{name}_ratio"] = ratio
            values[f"{name}_worst"] = f"device at {ratio}"
        return values

    def pick(condition):
        if condition.name == first:
            return figures(low)
        if condition.name == second:
            return figures(high)
        return figures(0.5)

    benches = ("receive_edge", "turnaround_low", "turnaround_high", "collapse_low", "collapse_high", "dc")
    return {bench: all_runs(pick) for bench in benches}


@pytest.mark.parametrize("low, high", [(0.9, 1.2), (1.2, 0.9)], ids=["last-worst", "first-worst"])
def test_worst_case_is_the_greatest_in_either_order(low, high):
    lines = worst_lines(worst_results(low, high))
    assert all("| 1.200 |" in line and "device at 1.2" in line for line in lines[2:])


def test_a_failed_run_is_shown_and_not_taken_as_a_value():
    results = worst_results(0.9, 1.2)
    results["dc"][CONDITIONS[-1].name] = {"error": "ngspice failed"}
    lines = worst_lines(results)
    assert lines[-1].startswith("| DC points | 0.900 |")
    assert figure(results, "dc", CONDITIONS[-1].name, "stress_ratio") is None


@pytest.mark.parametrize(
    "results, message",
    [({}, "no dc run"), ({"dc": {CONDITIONS[0].name: {"stress_ratio": 1.0}}}, "no figure von_v")],
    ids=["missing-bench", "missing-figure"],
)
def test_missing_results_fail(results, message):
    with pytest.raises(BenchError, match=message):
        figure(results, "dc", CONDITIONS[0].name, "von_v" if results else "stress_ratio")
