import math
from pathlib import Path

import pytest

from benches.trigger import DESIGNS, SWEEP_STEPS, largest, measure, read_sweep
from oltrig.spice import SpiceError
from conftest import TRIGGER_LIBRARIES
from oltrig.turnon import TurnOnError, crossing, read_design, reference_netlist, value_at

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "turnon"
CELL = "oltrig_trigger_d4"
SCHEMATIC = ROOT / "schematic" / f"{CELL}.spice"
ION = 1e-6


def ramp(*currents):
    return [0.1 * index for index in range(len(currents))], list(currents)


# SWEEP READING

def test_crossing_just_past_level():
    voltages, currents = ramp(1e-9, 1e-8, 1e-7, ION * 1.001)
    volts = crossing(voltages, currents, ION)
    assert volts == pytest.approx(0.3 - 0.1 * math.log(1.001) / math.log(10.01), abs=1e-9)
    assert 0.29 < volts < 0.3


def test_crossing_just_short_of_level_fails():
    voltages, currents = ramp(1e-9, 1e-8, 1e-7, ION * 0.999)
    with pytest.raises(TurnOnError, match="never reaches the level"):
        crossing(voltages, currents, ION)


def test_crossing_interpolates_in_log_current():
    voltages, currents = ramp(1e-8, 1e-6 * 100)
    assert crossing(voltages, currents, ION) == pytest.approx(0.05, abs=1e-9)


def test_crossing_from_zero_current_is_linear():
    voltages, currents = ramp(0.0, 2 * ION)
    assert crossing(voltages, currents, ION) == pytest.approx(0.05, abs=1e-9)


def test_sweep_without_crossing_fails():
    voltages, currents = ramp(0.0, 1e-12, 1e-10, 1e-8)
    with pytest.raises(TurnOnError, match="never reaches the level"):
        crossing(voltages, currents, ION)


def test_sweep_starting_above_level_fails():
    voltages, currents = ramp(2 * ION, 3 * ION, 4 * ION)
    with pytest.raises(TurnOnError, match="starts above the level"):
        crossing(voltages, currents, ION)


def test_non_monotonic_sweep_fails():
    voltages, currents = ramp(1e-9, 2 * ION, 0.5 * ION, 3 * ION)
    with pytest.raises(TurnOnError, match="crosses the level more than once"):
        crossing(voltages, currents, ION)


def test_dip_below_level_before_crossing_is_read():
    voltages, currents = ramp(1e-9, 1e-8, 1e-10, 1e-8, 2 * ION)
    assert 0.3 < crossing(voltages, currents, ION) < 0.4


@pytest.mark.parametrize(
    "voltages, currents, level, message",
    [
        ([0.0], [0.0], ION, "at least two points"),
        ([0.0, 0.1], [0.0], ION, "at least two points"),
        ([0.0, 0.1, 0.1], [0.0, 1e-9, 2e-6], ION, "do not rise"),
        ([0.0, 0.1], [0.0, 2e-6], 0.0, "must be positive"),
    ],
    ids=["one-point", "short-currents", "flat-voltage", "zero-level"],
)
def test_garbled_sweep_fails(voltages, currents, level, message):
    with pytest.raises(TurnOnError, match=message):
        crossing(voltages, currents, level)


def test_value_at_needs_a_sweep_point():
    voltages, currents = ramp(1.0, 2.0, 3.0)
    assert value_at(voltages, currents, 0.2) == 3.0
    with pytest.raises(TurnOnError, match="no point at 0.25 V"):
        value_at(voltages, currents, 0.25)


@pytest.mark.parametrize(
    "gate, drain, source, expected",
    [(3.0, 2.0, 0.5, 2.5), (0.5, 2.0, 3.0, 2.5), (1.0, 3.0, 0.0, 3.0), (1.0, 0.0, 3.0, 3.0)],
    ids=["vgs-first", "vgs-reversed", "vds-first", "vds-reversed"],
)
def test_largest_pair_in_either_order(gate, drain, source, expected):
    assert largest(gate, drain, source) == pytest.approx(expected)


# STATED DESIGN

def test_stated_design_is_read():
    design = read_design(DESIGNS, CELL)
    assert design.diodes == 4
    assert (design.unit.w, design.unit.l) == (2.0, 0.7)
    assert (design.p1.w, design.p1.l) == (10.0, 0.5)


def test_reference_netlist_holds_the_stated_devices():
    text = reference_netlist(read_design(DESIGNS, "oltrig_trigger_d6"), "reference")
    lines = text.splitlines()
    assert lines[0] == ".subckt reference anode trig iovdd iovss"
    diodes = [line for line in lines if line.endswith("pnpMPA a=1.4p p=5.4u")]
    assert len(diodes) == 6
    assert diodes[0] == "xd1 iovss base1 anode pnpMPA a=1.4p p=5.4u"
    assert diodes[-1] == "xd6 iovss cathode base5 pnpMPA a=1.4p p=5.4u"
    assert "xp1 p1_drain gate cathode cathode sg13_hv_pmos w=10u l=0.5u ng=1" in lines
    assert "xseries trig half p1_drain p1_drain sg13_hv_pmos w=10u l=0.5u ng=1" in lines
    assert "xn1 trig gate iovss iovss sg13_hv_nmos w=40u l=0.6u ng=1" in lines
    assert lines[-1] == ".ends"


@pytest.mark.parametrize(
    "path, message",
    [
        (CASES / "absent.toml", "does not exist"),
        (CASES / "truncated.toml", "cannot read stated design"),
        (CASES / "missing_series.toml", r"lacks \['series'\]"),
        (CASES / "negative_width.toml", "p1.w is -10.0, not a positive number"),
        (CASES / "text_count.toml", "diodes is '4', not a positive whole number"),
        (CASES / "unit_suffix.toml", "unit.w is '2u', not a positive number"),
    ],
    ids=["missing", "truncated", "missing-device", "negative-width", "text-count", "unit-suffix"],
)
def test_bad_stated_design_fails(path, message):
    with pytest.raises(TurnOnError, match=message):
        read_design(path, CELL)


def test_cell_without_stated_design_fails():
    with pytest.raises(TurnOnError, match="states no design for oltrig_trigger_d5"):
        read_design(DESIGNS, "oltrig_trigger_d5")


# HAND CALCULATION
# Eq. (1) of Ker, Lin and Chuang, with V1, n and beta from one unit at the
# first diode's current, plus P1's source voltage at the trigger current that
# the pad current implies. P1 stays saturated, so the series device moves only
# P1's drain and adds nothing to the pad voltage.

THERMAL_VOLTS_27C = 0.025852


def test_design_turn_on_against_hand_calculation(tmp_path, spice_models, plain_ngspice):
    vddio = 3.3
    header = spice_models(temp=27, libraries=TRIGGER_LIBRARIES)
    design = read_design(DESIGNS, CELL)
    unit = f"pnpMPA a={design.unit.w * design.unit.l:.6g}p p={2 * (design.unit.w + design.unit.l):.6g}u"

    def emitter_volts(current):
        return plain_ngspice(header, SCHEMATIC, f"xq 0 0 e {unit}\nie 0 e dc {current!r}", "v(e)")

    base = plain_ngspice(header, SCHEMATIC, f"xq 0 b e {unit}\nvb b 0 0\nie 0 e dc {ION!r}", "i(vb)")
    beta = (ION - base) / base
    first = emitter_volts(ION)
    ideality = (emitter_volts(ION * 2) - emitter_volts(ION / 2)) / (THERMAL_VOLTS_27C * math.log(4))
    m = design.diodes
    string = m * first - ideality * THERMAL_VOLTS_27C * math.log(beta + 1) * m * (m - 1) / 2

    trigger = ION / (beta + 1) ** m
    cathode = plain_ngspice(
        header, SCHEMATIC,
        f"xp1 drain gate s s sg13_hv_pmos w={design.p1.w}u l={design.p1.l}u ng=1\n"
        f"xseries 0 half drain drain sg13_hv_pmos w={design.series.w}u l={design.series.l}u ng=1\n"
        f"vgate gate 0 {vddio}\nvhalf half 0 {vddio / 2}\nis 0 s dc {trigger!r}",
        "v(s)",
    )
    hand = cathode + string

    _, figures = measure(SCHEMATIC, CELL, header, tmp_path / "bench", vddio, 5.5, ION)
    assert 0.5 < beta < 3
    assert 1.0 < ideality < 1.1
    assert figures["von_design_v"] == pytest.approx(hand, abs=0.2)


# SECOND SIMULATION

def test_figures_against_plain_deck(tmp_path, spice_models, plain_ngspice):
    vddio, vtol = 3.3, 5.5
    header = spice_models(temp=27, libraries=TRIGGER_LIBRARIES)
    _, figures = measure(SCHEMATIC, CELL, header, tmp_path / "bench", vddio, vtol, ION)

    def plain(pad, iovdd, expression):
        circuit = f"xt anode trig iovdd 0 {CELL}\nva anode 0 {pad!r}\nvt trig 0 0\nvi iovdd 0 {iovdd!r}"
        return plain_ngspice(header, SCHEMATIC, circuit, expression)

    leak = plain(vtol, vddio, "-i(va)")
    trigger = plain(vtol, vddio, "i(vt)")
    assert leak > trigger > 0
    assert figures["leak_na"] == pytest.approx(leak * 1e9, rel=0.01)
    assert figures["itrig_tol_na"] == pytest.approx(trigger * 1e9, rel=0.01)
    assert figures["isub_na"] == pytest.approx((leak - trigger) * 1e9, rel=0.01)
    assert figures["itrig_8v_ua"] == pytest.approx(plain(8, vddio, "i(vt)") * 1e6, rel=0.01)
    assert figures["iesd_ma"] == pytest.approx(plain(8, 0, "i(vt)") * 1e3, rel=0.01)
    assert figures["iovdd_ua"] == pytest.approx(plain(0, vddio, "-i(vi)") * 1e6, rel=0.01)
    assert figures["p1_tol_v"] == pytest.approx(plain(vtol, vddio, "v(xt.cathode)-v(xt.p1_drain)"), abs=0.005)
    assert figures["series_tol_v"] == pytest.approx(plain(vtol, vddio, "v(xt.p1_drain)"), abs=0.005)

    # At the reported turn-on the pad current must be the level itself.
    assert plain(figures["von_v"], vddio, "-i(va)") == pytest.approx(ION, rel=0.02)
    assert plain(figures["vesd_v"], 0, "-i(va)") == pytest.approx(ION, rel=0.02)
    assert figures["von_error_v"] == pytest.approx(0, abs=1e-6)


# BAD ENVIRONMENT

@pytest.mark.parametrize(
    "arguments, changes, message",
    [
        ((CELL,), {"SIGNOFF_ION": None}, "SIGNOFF_ION is not set"),
        ((CELL,), {"SIGNOFF_ION": "1uA"}, "SIGNOFF_ION is '1uA', not a number"),
        ((CELL,), {"SIGNOFF_DIR": None}, "SIGNOFF_DIR is not set"),
        (("oltrig_trigger_d5",), {}, "states no design for oltrig_trigger_d5"),
        ((), {}, "usage"),
    ],
    ids=["no-ion", "garbled-ion", "no-folder", "unknown-cell", "no-cell"],
)
def test_bad_environment_fails(tmp_path, run_bench, arguments, changes, message):
    (tmp_path / "header.spice").write_text("* models\n")
    result = run_bench("benches.trigger", SCHEMATIC, arguments, **changes)
    assert result.returncode != 0
    assert message in result.stderr
    assert "Traceback" not in result.stderr
    assert "von_v" not in result.stdout


def test_sweep_that_never_turns_on_fails(tmp_path, spice_models):
    header = spice_models(temp=27, libraries=TRIGGER_LIBRARIES)
    with pytest.raises(TurnOnError, match="never reaches the level"):
        measure(SCHEMATIC, CELL, header, tmp_path / "bench", 3.3, 5.5, 1.0)


def sweep_raw(path, names, points):
    rows = "".join(f" {index}\t" + "\t".join(["0.0"] * len(names)) + "\n" for index in range(points))
    variables = "".join(f"\t{index}\t{name}\tvoltage\n" for index, name in enumerate(names))
    path.write_text(
        f"Title: sweep\nPlotname: DC transfer characteristic\nFlags: real\nNo. Variables: {len(names)}\n"
        f"No. Points: {points}\nVariables:\n{variables}Values:\n{rows}"
    )
    return path


@pytest.mark.parametrize(
    "names, points, message",
    [
        (("v(anode)", "i(vanode)"), SWEEP_STEPS + 1, r"lacks i\(vtrig\)"),
        (("v(anode)", "i(vanode)", "i(vtrig)"), SWEEP_STEPS, f"holds {SWEEP_STEPS} points, not {SWEEP_STEPS + 1}"),
    ],
    ids=["missing-trigger-current", "short-sweep"],
)
def test_incomplete_sweep_fails(tmp_path, names, points, message):
    with pytest.raises(SpiceError, match=message):
        read_sweep(sweep_raw(tmp_path / "sweep.raw", names, points))


def test_complete_sweep_reads_pad_current_into_the_cell(tmp_path):
    raw = sweep_raw(tmp_path / "sweep.raw", ("v(anode)", "i(vanode)", "i(vtrig)"), SWEEP_STEPS + 1)
    raw.write_text(raw.read_text().replace(" 1\t0.0\t0.0\t0.0", " 1\t0.01\t-2e-9\t1e-9"))
    result = read_sweep(raw)
    assert result.voltages[1] == 0.01
    assert result.pad[1] == 2e-9
    assert result.trig[1] == 1e-9
