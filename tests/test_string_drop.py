import importlib.util
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from conftest import TRIGGER_LIBRARIES

from oltrig import string_drop
from oltrig.string_drop import (
    Point, StringDropError, UnitSweep, agreement, compare, compare_documents, equation_one, first_above,
    fit_unit, largest_below, read_document, read_string_sweep, read_unit_sweep, thermal_voltage, unit_for,
)
from study import string_drop as study

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "string_drop"


# SWEEP FILES
# Small sweeps in ngspice's raw format, written from tests/cases by its
# generator, since raw files are never committed.

@pytest.fixture(scope="module")
def sweeps(tmp_path_factory):
    spec = importlib.util.spec_from_file_location("write_sweeps", CASES / "write_sweeps.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    folder = tmp_path_factory.mktemp("sweeps")
    module.write_all(folder)
    return folder


# EQUATION (1) BY HAND
# m = 3, V_1 = 0.70 V, n = 1.02, beta = 1.5 at 300.15 K:
# V_T = 1.380649e-23 * 300.15 / 1.602176634e-19 = 25.8649 mV, ln 2.5 = 0.916291
# and m (m - 1) / 2 = 3, so V = 2.100 - 1.02 * 0.0258649 * 0.916291 * 3
# = 2.100 - 0.0725214 = 2.0274786 V.

HAND = 2.0274786


def hand_error(module):
    return abs(module.equation_one(3, 0.70, 1.02, 1.5, 27.0) - HAND)


def test_equation_one_against_hand_calculation():
    assert thermal_voltage(27.0) == pytest.approx(0.0258649, abs=1e-7)
    assert hand_error(string_drop) < 1e-4


def load_patched(tmp_path, patch):
    path = CASES / f"{patch}.patch"
    assert path.read_text().startswith("Deliberate test bug:")
    shutil.copytree(ROOT / "oltrig", tmp_path / "oltrig")
    applied = subprocess.run(["patch", "-p1", "--batch", "-i", str(path)], cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    spec = importlib.util.spec_from_file_location(f"patched_{patch}", tmp_path / "oltrig" / "string_drop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("patch", ["beta_for_beta_plus_one", "pairs_for_m_minus_one"])
def test_hand_calculation_catches_planted_bug(tmp_path, patch):
    assert hand_error(load_patched(tmp_path, patch)) > 1e-4


def test_one_diode_is_its_own_drop():
    assert equation_one(1, 0.7, 1.02, 1.5, 27.0) == 0.7


@pytest.mark.parametrize(
    "diodes, v1, n, beta, temp",
    [(0, 0.7, 1.0, 1.0, 27.0), (2.0, 0.7, 1.0, 1.0, 27.0), (True, 0.7, 1.0, 1.0, 27.0), (3, 0.0, 1.0, 1.0, 27.0),
     (3, 0.7, -1.0, 1.0, 27.0), (3, 0.7, 1.0, 0.0, 27.0), (3, 0.7, 1.0, math.nan, 27.0), (3, 0.7, 1.0, 1.0, -273.15)],
)
def test_equation_one_refuses_bad_input(diodes, v1, n, beta, temp):
    with pytest.raises(StringDropError):
        equation_one(diodes, v1, n, beta, temp)


# UNIT READING

def test_n_and_beta_from_an_ideal_sweep(sweeps):
    unit = fit_unit(read_unit_sweep(sweeps / "unit_ideal.raw"), 27.0)
    assert unit.n == pytest.approx(1.05, abs=1e-6)
    assert unit.beta == pytest.approx(2.0, abs=1e-6)


@pytest.mark.parametrize(
    "name, message",
    [
        ("missing.raw", "no ngspice result"),
        ("unit_garbled.raw", "does not hold exactly 12 points"),
        ("unit_from_3na.raw", "never reaches the lower current"),
        ("unit_to_6na.raw", "never reaches the upper current"),
        ("string_to_1ma.raw", "lacks v(emitter)"),
    ],
)
def test_bad_unit_sweep_fails(sweeps, name, message):
    with pytest.raises(StringDropError, match=message.replace("(", r"\(").replace(")", r"\)")):
        fit_unit(read_unit_sweep(sweeps / name), 27.0)


def test_local_n_over_a_decade(sweeps):
    sweep = read_unit_sweep(sweeps / "unit_ideal.raw")
    unit = fit_unit(sweep, 27.0)
    assert string_drop.local_n(unit, 1e-9) == pytest.approx(1.05, abs=1e-6)
    with pytest.raises(StringDropError, match="never reaches"):
        string_drop.local_n(unit, 1e-8 * 1.5)


def test_reverse_biased_unit_fails(sweeps):
    sweep = read_unit_sweep(sweeps / "unit_ideal.raw")
    reversed_unit = UnitSweep(sweep.currents, [-value for value in sweep.voltages], sweep.collector, sweep.base)
    with pytest.raises(StringDropError, match="not forward biased"):
        fit_unit(reversed_unit, 27.0)


def test_negative_base_current_fails(sweeps):
    sweep = read_unit_sweep(sweeps / "unit_ideal.raw")
    with pytest.raises(StringDropError, match="not both positive"):
        string_drop.beta_at(UnitSweep(sweep.currents, sweep.voltages, sweep.collector, [-value for value in sweep.base]), 3e-9)


def test_missing_corner_fails(sweeps):
    unit = fit_unit(read_unit_sweep(sweeps / "unit_ideal.raw"), 27.0)
    with pytest.raises(StringDropError, match="no unit sweep at corner ss, 27 C"):
        unit_for({("tt", 27): unit}, "ss", 27)


# STRING READING

@pytest.mark.parametrize(
    "name, message",
    [("string_no_cathode.raw", "lacks v(xdut.cathode)"), ("unit_garbled.raw", "does not hold exactly 12 points"), ("unit_ideal.raw", "lacks v(anode)"), ("missing.raw", "no ngspice result")],
)
def test_bad_string_sweep_fails(sweeps, name, message):
    with pytest.raises(StringDropError, match=message.replace("(", r"\(").replace(")", r"\)")):
        read_string_sweep(sweeps / name)


def test_string_sweep_short_of_ten_milliamperes_fails(sweeps):
    unit = fit_unit(read_unit_sweep(sweeps / "unit_ideal.raw"), 27.0)
    currents, drops = read_string_sweep(sweeps / "string_to_1ma.raw")
    with pytest.raises(StringDropError, match="never reaches the upper current"):
        compare(4, unit, currents, drops)


def test_string_sweep_starting_late_fails(sweeps):
    unit = fit_unit(read_unit_sweep(sweeps / "unit_ideal.raw"), 27.0)
    currents = [10 ** (-8.5 + step * 0.5) for step in range(14)]
    with pytest.raises(StringDropError, match="never reaches the lower current"):
        compare(4, unit, currents, [1.0] * len(currents))


# AGREEMENT
# Differences in volts; the limits sit just inside and just past each point.

def points(differences):
    return [Point(10 ** (-9 + index), 1.0 + difference, 1.0) for index, difference in enumerate(differences)]


def test_agreement_limit_is_inclusive():
    sweep = points([0.0099, 0.0101, 0.002, -0.0099, -0.0101])
    assert agreement(sweep, 0.01) == [(1e-9, 1e-9), (1e-7, 1e-6)]
    assert first_above(sweep, 0.01) == pytest.approx(1e-8)
    assert first_above(points([0.0099, -0.0099]), 0.01) is None
    assert agreement(points([0.02, 0.03]), 0.01) == []


@pytest.mark.parametrize("order", [(0.02, -0.03), (-0.03, 0.02)])
def test_largest_below_takes_the_magnitude_in_either_order(order):
    worst = largest_below(points([0.001, *order, 0.5]), 1e-6)
    assert worst.difference == pytest.approx(-0.03)


def test_largest_below_excludes_the_ceiling():
    sweep = points([0.001, 0.002, 0.5])
    assert largest_below(sweep, 1e-7).current == pytest.approx(1e-8)
    with pytest.raises(StringDropError, match="no point"):
        largest_below(sweep, 1e-9)


# DOCUMENT COMPARISON

TABLE = "intro\n\n| Current | drop (mV) | count |\n|---|---|---|\n| 1 nA | {value} | {count} |\nend\n"


@pytest.mark.parametrize("value, passes", [("100.00", True), ("100.10", True), ("99.90", True), ("100.11", False), ("99.89", False)])
def test_rerun_within_a_tenth_of_a_millivolt(value, passes):
    differences = compare_documents(TABLE.format(value="100.00", count=3), TABLE.format(value=value, count=3))
    assert (differences == []) == passes


def test_rerun_may_not_change_other_cells_or_text():
    committed = TABLE.format(value="100.00", count=3)
    assert compare_documents(committed, TABLE.format(value="100.00", count=4))
    assert compare_documents(committed, committed.replace("intro", "other"))
    assert compare_documents(committed, committed + "more\n")
    assert compare_documents(committed, TABLE.format(value="1 V", count=3))
    assert compare_documents(committed, committed.replace("| 1 nA |", "| 1 nA | 2 |"))


def test_missing_document_fails(tmp_path):
    with pytest.raises(StringDropError, match="does not exist"):
        read_document(tmp_path / "string_drop.md")


# SECOND SIMULATIONS
# The study's unit figures and the extracted string's drop at 1 uA, against
# plain operating points at tt, 27 C on the kit's models.

def test_unit_figures_match_plain_operating_points(tmp_path, monkeypatch, spice_models, plain_ngspice):
    header = spice_models(27, TRIGGER_LIBRARIES)
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(header.parent))
    size = study.pnp_size(study.unit_size())
    folder = tmp_path / "study"
    study.prepare(folder)
    raw = study.run(study.unit_deck(folder, "tt", 27, size))
    unit = fit_unit(read_unit_sweep(raw), 27)
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(header.parent))
    empty = tmp_path / "empty.spice"
    empty.write_text("* no subcircuits\n")

    unit_circuit = f"xunit 0 0 emitter pnpMPA {size}\nibias 0 emitter dc 1u"
    plain_v1 = plain_ngspice(header, empty, unit_circuit, "v(emitter)")
    assert string_drop.interpolate(unit.sweep.currents, unit.sweep.voltages, 1e-6) == pytest.approx(plain_v1, abs=0.5e-3)

    current = math.sqrt(1e-9 * 1e-8)
    beta_circuit = f"xunit collector base emitter pnpMPA {size}\nvbase base 0 dc 0\nvcollector collector 0 dc 0\nibias 0 emitter dc {current!r}"
    plain_beta = plain_ngspice(header, empty, beta_circuit, "i(vcollector)/i(vbase)")
    assert unit.beta == pytest.approx(plain_beta, rel=1e-3)
    assert 1.0 < unit.n < 1.03

    # The plain deck reads the leakage where it leaves, in the substrate.
    leakage_circuit = f".option gmin={study.GMIN!r}\nxunit substrate well well pnpMPA {size}\nvwell well 0 dc 1\nvsubstrate substrate 0 dc 0"
    plain_leakage = plain_ngspice(header, empty, leakage_circuit, "i(vsubstrate)")
    assert study.leakage_current(raw) == pytest.approx(plain_leakage, rel=0.01)


def test_extracted_string_matches_schematic_at_one_microampere(tmp_path, monkeypatch, spice_models, plain_ngspice, signoff_netlist):
    cell = "oltrig_trigger_d4"
    header = spice_models(27, TRIGGER_LIBRARIES)
    folder = tmp_path / "study"
    study.prepare(folder)
    currents, drops = read_string_sweep(study.run(study.string_deck(folder, cell, "tt", 27, signoff_netlist(cell))))
    index = currents.index(min(currents, key=lambda current: abs(math.log(current / 1e-6))))
    assert currents[index] == pytest.approx(1e-6, rel=1e-6)
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(header.parent))

    circuit = f"xdut anode trig iovdd iovss {cell}\nianode 0 anode dc 1u\nvtrig trig 0 dc 0\nviovdd iovdd 0 dc 0\nviovss iovss 0 dc 0"
    plain = plain_ngspice(header, ROOT / "schematic" / f"{cell}.spice", circuit, "v(anode)-v(xdut.cathode)")
    # Within 2 mV: the schematic and the extraction hold the same devices.
    assert drops[index] == pytest.approx(plain, abs=2e-3)
    assert 2.5 < plain < 3.2


# COMMITTED NOTE

def test_check_fails_on_a_changed_note(tmp_path, signoff_netlist):
    for cell in study.CELLS:
        signoff_netlist(cell)
    changed = tmp_path / "string_drop.md"
    text = (ROOT / "doc" / "string_drop.md").read_text()
    row = next(line for line in text.splitlines() if line.startswith("| 1 uA |"))
    cells = row.split("|")
    cells[2] = f" {float(cells[2]) + 0.2:.2f} "
    changed.write_text(text.replace(row, "|".join(cells), 1))
    result = subprocess.run(
        [sys.executable, "-m", "study.string_drop", "--check", "--folder", str(tmp_path / "run"), "--doc", str(changed)],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert result.returncode == 1, result.stdout + result.stderr
    assert "0.200 mV apart" in result.stdout
    assert len([line for line in result.stdout.splitlines() if "became" in line]) == 1
    missing = subprocess.run(
        [sys.executable, "-m", "study.string_drop", "--check", "--folder", str(tmp_path / "run"), "--doc", str(tmp_path / "none.md")],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert missing.returncode == 1 and "does not exist" in missing.stderr
