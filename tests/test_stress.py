from pathlib import Path

import pytest

from conftest import writes_result
from oltrig.stress import FLOATING, Point, StressError, Transient, check, check_transient, evaluate, read_devices, read_raw

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "stress"
SCHEMATIC = ROOT / "schematic" / "oltrig_stack_finger.spice"


def terminals(d=0.0, g=0.0, s=0.0, b=0.0):
    return {"d": d, "g": g, "s": s, "b": b}


def run(tmp_path, header, netlist, cell, *points):
    return check(netlist, cell, header, list(points), tmp_path / "run")


# LIMITS

@pytest.mark.parametrize(
    "cell, voltages, passed, pair",
    [
        ("lv_nmos_case", terminals(g=1.66), False, "vgs"),
        ("lv_nmos_case", terminals(g=1.64), True, "vgs"),
        ("lv_nmos_case", terminals(d=1.66, g=0.83), False, "vds"),
        ("lv_pmos_case", terminals(d=1.66, s=1.66, b=1.66), False, "vgs"),
        ("lv_pmos_case", terminals(d=1.64, s=1.64, b=1.64), True, "vgs"),
        ("hv_nmos_case", terminals(g=3.31), False, "vgs"),
        ("hv_nmos_case", terminals(g=3.29), True, "vgs"),
        ("hv_nmos_case", terminals(d=3.31, g=1.655), False, "vds"),
        ("hv_pmos_case", terminals(d=3.31, s=3.31, b=3.31), False, "vgs"),
        ("hv_pmos_case", terminals(d=3.29, s=3.29, b=3.29), True, "vgs"),
    ],
    ids=[
        "lv-nmos-past", "lv-nmos-inside", "lv-nmos-vds-past", "lv-pmos-past", "lv-pmos-inside",
        "hv-nmos-past", "hv-nmos-inside", "hv-nmos-vds-past", "hv-pmos-past", "hv-pmos-inside",
    ],
)
def test_limit_of_each_class(tmp_path, header, cell, voltages, passed, pair):
    result = run(tmp_path, header, CASES / "single.spice", cell, Point("case", voltages))
    assert result.passed is passed
    assert result.worst.pair == pair
    assert result.worst.device.name == "X1"
    assert result.worst.point == "case"


def test_limit_is_inclusive(tmp_path, header):
    result = run(tmp_path, header, CASES / "single.spice", "hv_nmos_case", Point("case", terminals(g=3.3)))
    assert result.ratio == pytest.approx(1.0, abs=1e-9)
    assert result.worst.device.limit == 3.3
    assert result.passed


@pytest.mark.parametrize(
    "cell, length",
    [("hv_nmos_short", "0.45"), ("hv_nmos_half", "0.5"), ("hv_pmos_short", "0.45")],
    ids=["hv-nmos-0.45", "hv-nmos-0.5", "hv-pmos-0.45"],
)
def test_short_thick_oxide_is_unrated(cell, length):
    with pytest.raises(StressError, match=rf"X1 \(sg13_hv_\w+, L {length} um\) is unrated"):
        read_devices(CASES / "short.spice", cell)


# WORST OF SEVERAL

@pytest.mark.parametrize("netlist", ["pair_ab.spice", "pair_ba.spice"])
def test_worst_device_in_either_order(tmp_path, header, netlist):
    voltages = {"d": 0.0, "ga": 3.0, "gb": 3.2, "s": 0.0, "b": 0.0}
    result = run(tmp_path, header, CASES / netlist, "pair", Point("case", voltages))
    assert result.worst.device.name == "XB"
    assert result.worst.volts == pytest.approx(3.2, abs=1e-6)

    swapped = {**voltages, "ga": 3.2, "gb": 3.0}
    result = run(tmp_path, header, CASES / netlist, "pair", Point("case", swapped))
    assert result.worst.device.name == "XA"


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_worst_point_in_either_order(tmp_path, header, order):
    gates = {"low": 3.0, "high": 3.2}
    points = [Point(name, terminals(g=gates[name])) for name in order]
    result = run(tmp_path, header, CASES / "single.spice", "hv_nmos_case", *points)
    assert result.worst.point == "high"
    assert result.ratio == pytest.approx(3.2 / 3.3, abs=1e-6)


# BAD INPUT

@pytest.mark.parametrize(
    "netlist, cell, message",
    [
        ("absent.spice", "pair", "does not exist"),
        ("truncated.spice", "truncated", "has no .ends"),
        ("bad.spice", "three_nodes", "X1 has 3 nodes, a sg13_hv_nmos has 4"),
        ("bad.spice", "no_length", "X1 has no length"),
        ("bad.spice", "garbled_length", "'six' is not a number"),
        ("bad.spice", "primitive_mos", "cannot classify M1"),
        ("bad.spice", "varicap", "cannot classify X2 of model sg13_hv_svaricap"),
        ("bad.spice", "empty", "has no MOS device"),
        ("bad.spice", "passive_only", "has no MOS device"),
        ("bad.spice", "missing_cell", "has no .subckt missing_cell line"),
    ],
    ids=[
        "missing-file", "truncated", "three-nodes", "no-length", "garbled-length", "primitive-mos",
        "unknown-model", "empty", "passive-only", "missing-cell",
    ],
)
def test_bad_netlist_fails(netlist, cell, message):
    with pytest.raises(StressError, match=message.replace("(", r"\(").replace(")", r"\)")):
        read_devices(CASES / netlist, cell)


def test_point_must_drive_every_port(tmp_path, header):
    with pytest.raises(StressError, match="point case gives no voltage to b"):
        run(tmp_path, header, CASES / "single.spice", "hv_nmos_case", Point("case", {"d": 0, "g": 0, "s": 0}))


def test_missing_result_fails(tmp_path):
    with pytest.raises(StressError, match="no ngspice result"):
        read_raw(tmp_path / "absent.raw", "Operating Point")


@pytest.mark.parametrize(
    "text, message",
    [
        (
            "Title: cut\nPlotname: Operating Point\nFlags: real\nNo. Variables: 2\nNo. Points: 1\n"
            "Variables:\n\t0\tv(d)\tvoltage\n\t1\tv(g)\tvoltage\nValues:\n 0\t1.0\n",
            "exactly 1 points of 2 values",
        ),
        (
            "Title: Constant values\nPlotname: constants\nFlags: complex\nNo. Variables: 1\nNo. Points: 1\n"
            "Variables:\n\t0\tyes\tnotype\nValues:\n 0\t1.0,0.0\n",
            "holds plot 'constants'",
        ),
    ],
    ids=["cut-values", "other-plot"],
)
def test_garbled_result_fails(tmp_path, text, message):
    raw = tmp_path / "point.raw"
    raw.write_text(text)
    with pytest.raises(StressError, match=message):
        read_raw(raw, "Operating Point")


def test_failed_simulation_fails(tmp_path, spice_models):
    thin_only = spice_models(libraries=(("cornerMOSlv.lib", "mos_tt"),))
    with pytest.raises(StressError, match="ngspice failed at case"):
        run(tmp_path, thin_only, CASES / "single.spice", "hv_nmos_case", Point("case", terminals()))


def test_missing_ngspice_fails(tmp_path, header, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(StressError, match="ngspice is not on PATH"):
        run(tmp_path, header, CASES / "single.spice", "hv_nmos_case", Point("case", terminals()))


def test_node_without_dc_path_fails(tmp_path, header):
    with pytest.raises(StressError, match="the operating point at case failed"):
        run(tmp_path, header, CASES / "floating.spice", "floating_gate", Point("case", {"d": 3.0, "s": 0.0, "b": 0.0}))


def test_missing_node_fails():
    ports, devices = read_devices(CASES / "single.spice", "hv_nmos_case")
    values = {"v(d)": 0.0, "v(g)": 1.0, "v(b)": 0.0}
    with pytest.raises(StressError, match="node s of X1 is not in the result at case"):
        evaluate(devices, ports, {"case": values})


# HAND CALCULATION

def test_top_gate_drain_voltage_by_hand(tmp_path, header):
    vddio, vtol = 3.0, 5.5
    point = Point("pad_tolerance", {"pad": vtol, "gate_top": vddio, "gate_bottom": 0.0, "trig": 0.0, "iovss": 0.0})
    result = check(SCHEMATIC, "oltrig_stack_finger", header, [point], tmp_path / "run")
    for device in ("XTOP_LEFT", "XTOP_RIGHT"):
        assert result.find(device, "vgd", "pad_tolerance").volts == pytest.approx(vtol - vddio, abs=1e-3)


def test_top_drain_source_voltage_by_second_simulation(tmp_path, header, plain_ngspice):
    vddio, vtol = 3.0, 5.5
    point = Point("pad_tolerance", {"pad": vtol, "gate_top": vddio, "gate_bottom": 0.0, "trig": 0.0, "iovss": 0.0})
    result = check(SCHEMATIC, "oltrig_stack_finger", header, [point], tmp_path / "run")

    circuit = f"xf pad top 0 0 0 oltrig_stack_finger\nvp pad 0 {vtol}\nvt top 0 {vddio}"
    second = plain_ngspice(header, SCHEMATIC, circuit, "v(pad)-v(xf.middle_left)")
    assert result.find("XTOP_LEFT", "vds", "pad_tolerance").volts == pytest.approx(second, abs=1e-3)
    assert 2.5 < second < 3.3


# FLOATING PORTS

def test_floating_port_is_read_and_not_driven(tmp_path, header):
    point = Point("case", {"d": 3.0, "g": 2.0, "s": FLOATING, "b": 0.0})
    result = run(tmp_path, header, CASES / "follower.spice", "follower", point)
    deck = (tmp_path / "run" / "stress_1.sp").read_text()
    assert "vd d 0" in deck and "vs s 0" not in deck
    source = result.values["case"]["v(s)"]
    assert 0.5 < source < 2.0
    assert result.find("X1", "vgs", "case").volts == pytest.approx(2.0 - source, abs=1e-9)


def test_floating_port_must_still_be_named(tmp_path, header):
    with pytest.raises(StressError, match="gives no voltage to s"):
        run(tmp_path, header, CASES / "follower.spice", "follower", Point("case", {"d": 3.0, "g": 2.0, "b": 0.0}))


# TRANSIENTS
# A gate pulse of 1 ns edges and 20 ns top, so the peak and its instant are
# known by hand.

def pulse(peak, start=10e-9):
    return f"pwl(0 0 {start!r} 0 {start + 1e-9!r} {peak!r} {start + 21e-9!r} {peak!r} {start + 22e-9!r} 0)"


def transient(name, sources, stop=60e-9):
    return Transient(name, sources, stop, 0.1e-9)


@pytest.mark.parametrize("peak, passed", [(3.31, False), (3.29, True)], ids=["just-past", "just-inside"])
def test_transient_pulse_against_limit(tmp_path, header, peak, passed):
    run = transient("pulse", {"d": 0.0, "g": pulse(peak), "s": 0.0, "b": 0.0})
    result = check_transient(CASES / "single.spice", "hv_nmos_case", header, [run], tmp_path / "run")
    assert result.passed is passed
    assert result.worst.pair in ("vgs", "vgd")
    assert result.worst.volts == pytest.approx(peak, abs=1e-6)
    assert 11e-9 <= result.worst.time <= 31e-9
    assert "t 0.0" in result.worst.describe()


@pytest.mark.parametrize("netlist", ["pair_ab.spice", "pair_ba.spice"])
def test_transient_worst_device_in_either_order(tmp_path, header, netlist):
    sources = {"d": 0.0, "ga": pulse(3.0, 5e-9), "gb": pulse(3.2, 30e-9), "s": 0.0, "b": 0.0}
    result = check_transient(CASES / netlist, "pair", header, [transient("pair", sources)], tmp_path / "run")
    assert result.worst.device.name == "XB"
    assert result.worst.volts == pytest.approx(3.2, abs=1e-6)
    assert 31e-9 <= result.worst.time <= 51e-9

    swapped = {**sources, "ga": pulse(3.2, 5e-9), "gb": pulse(3.0, 30e-9)}
    result = check_transient(CASES / netlist, "pair", header, [transient("pair", swapped)], tmp_path / "swapped")
    assert result.worst.device.name == "XA"
    assert 6e-9 <= result.worst.time <= 26e-9


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_transient_worst_run_in_either_order(tmp_path, header, order):
    peaks = {"low": 3.0, "high": 3.2}
    runs = [transient(name, {"d": 0.0, "g": pulse(peaks[name]), "s": 0.0, "b": 0.0}) for name in order]
    result = check_transient(CASES / "single.spice", "hv_nmos_case", header, runs, tmp_path / "run")
    assert result.worst.point == "high"


def test_transient_sample_between_points(tmp_path, header):
    run = transient("pulse", {"d": 0.0, "g": pulse(3.0), "s": 0.0, "b": 0.0})
    result = check_transient(CASES / "single.spice", "hv_nmos_case", header, [run], tmp_path / "run")
    assert result.sample("pulse", "v(g)", 10.5e-9) == pytest.approx(1.5, abs=1e-3)
    assert result.sample("pulse", "v(g)", 20e-9) == pytest.approx(3.0, abs=1e-6)
    with pytest.raises(StressError, match="holds no value of v\\(g\\) at"):
        result.sample("pulse", "v(g)", 61e-9)
    with pytest.raises(StressError, match="has no vector v\\(x\\)"):
        result.sample("pulse", "v(x)", 20e-9)


# BAD TRANSIENTS

def transient_raw(times, gates):
    rows = "".join(f" {index}\t{time!r}\n\t{gate!r}\n" for index, (time, gate) in enumerate(zip(times, gates)))
    return (
        "Title: case\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\n"
        f"No. Points: {len(times)}\nVariables:\n\t0\ttime\ttime\n\t1\tv(g)\tvoltage\nValues:\n{rows}"
    )


@pytest.mark.parametrize(
    "text, message",
    [
        (transient_raw([0.0, 10e-9, 20e-9], [0.0, 1.0, 1.0]), r"covers 0.0 to 2e-08 s, not 0 to 6e-08 s"),
        (transient_raw([0.0, 30e-9, 60e-9], [0.0, float("nan"), 1.0]), r"v\(g\) holds nan, not a finite number"),
        (transient_raw([0.0, 30e-9, 30e-9, 60e-9], [0.0, 1.0, 1.0, 1.0]), "time does not rise"),
        (None, "no ngspice result"),
        (transient_raw([0.0, 60e-9], [0.0, 1.0]).replace("Transient Analysis", "Operating Point"), "holds plot"),
    ],
    ids=["ends-early", "not-a-number", "time-repeats", "missing", "other-plot"],
)
def test_bad_transient_result_fails(tmp_path, monkeypatch, text, message):
    monkeypatch.setattr("oltrig.stress.run_deck", writes_result(text))
    (tmp_path / "header.spice").write_text("* models\n")
    run = transient("case", {"d": 0.0, "g": 1.0, "s": 0.0, "b": 0.0})
    with pytest.raises(StressError, match=message):
        check_transient(CASES / "single.spice", "hv_nmos_case", tmp_path / "header.spice", [run], tmp_path / "run")


def test_failed_transient_fails(tmp_path, spice_models):
    thin_only = spice_models(libraries=(("cornerMOSlv.lib", "mos_tt"),))
    run = transient("case", {"d": 0.0, "g": pulse(1.0), "s": 0.0, "b": 0.0})
    with pytest.raises(StressError, match="ngspice failed at case"):
        check_transient(CASES / "single.spice", "hv_nmos_case", thin_only, [run], tmp_path / "run")


@pytest.mark.parametrize(
    "runs, message",
    [
        ([], "no transient run"),
        ([transient("a", {"d": 0.0, "g": 0.0, "s": 0.0, "b": 0.0})] * 2, "repeat a name"),
        ([transient("a", {"d": 0.0, "g": 0.0, "s": 0.0})], "gives no source to b"),
        ([transient("a", {"d": 0.0, "g": 0.0, "s": 0.0, "b": 0.0, "x": 0.0})], "drives x"),
        ([Transient("a", {"d": 0.0, "g": 0.0, "s": 0.0, "b": 0.0}, 1e-9, 1e-9)], "has step"),
    ],
    ids=["none", "repeated", "missing-port", "unknown-port", "stop-not-past-step"],
)
def test_bad_transient_runs_fail(tmp_path, header, runs, message):
    with pytest.raises(StressError, match=message):
        check_transient(CASES / "single.spice", "hv_nmos_case", header, runs, tmp_path / "run")


# SIMULATOR OPTIONS

def test_options_reach_the_operating_point(tmp_path, header):
    point = Point("case", {"d": 3.0, "s": 0.0, "b": 0.0})
    result = check(CASES / "floating.spice", "floating_gate", header, [point], tmp_path / "run", options=("option rshunt=1e12",))
    assert "option rshunt=1e12" in (tmp_path / "run" / "stress_1.sp").read_text()
    assert result.find("X1", "vds", "case").volts == pytest.approx(3.0)
