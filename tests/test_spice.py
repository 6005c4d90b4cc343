import pytest

from oltrig.spice import SpiceError, read_raw

PLOT = "DC transfer characteristic"


def sweep_text(points="3", values=" 0\t0.0\t-1e-9\n 1\t0.5\t-2e-9\n 2\t1.0\t-4e-9\n"):
    return (
        f"Title: sweep\nPlotname: {PLOT}\nFlags: real\nNo. Variables: 2\nNo. Points: {points}\n"
        f"Variables:\n\t0\tv(anode)\tvoltage\n\t1\ti(vanode)\tcurrent\nValues:\n{values}"
    )


def test_sweep_columns_are_read(tmp_path):
    raw = tmp_path / "sweep.raw"
    raw.write_text(sweep_text())
    columns = read_raw(raw, PLOT)
    assert columns["v(anode)"] == [0.0, 0.5, 1.0]
    assert columns["i(vanode)"] == [-1e-9, -2e-9, -4e-9]


@pytest.mark.parametrize(
    "text, message",
    [
        (sweep_text(values=" 0\t0.0\t-1e-9\n 1\t0.5\t-2e-9\n 2\t1.0\n"), "exactly 3 points of 2 values"),
        (sweep_text(points="two"), "does not say how many points"),
        (sweep_text(values=" 0\t0.0\t-1e-9\n 1\t0.5\tnan?\n 2\t1.0\t-4e-9\n"), "not a number"),
        (sweep_text().replace(PLOT, "Operating Point"), "holds plot 'Operating Point'"),
    ],
    ids=["cut-values", "garbled-count", "garbled-value", "other-plot"],
)
def test_garbled_sweep_fails(tmp_path, text, message):
    raw = tmp_path / "sweep.raw"
    raw.write_text(text)
    with pytest.raises(SpiceError, match=message):
        read_raw(raw, PLOT)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(SpiceError, match="no ngspice result"):
        read_raw(tmp_path / "absent.raw", PLOT)


# AC PLOTS

def ac_text(value="-1.2e-12,-2.5e-9"):
    return (
        "Title: ac\nPlotname: AC Analysis\nFlags: complex\nNo. Variables: 2\nNo. Points: 1\n"
        f"Variables:\n\t0\tfrequency\tfrequency\n\t1\ti(vpad)\tcurrent\nValues:\n 0\t1e6,0\n\t{value}\n"
    )


def test_ac_values_are_complex(tmp_path):
    raw = tmp_path / "ac.raw"
    raw.write_text(ac_text())
    columns = read_raw(raw, "AC Analysis")
    assert columns["frequency"] == [complex(1e6, 0)]
    assert columns["i(vpad)"] == [complex(-1.2e-12, -2.5e-9)]


@pytest.mark.parametrize("value", ["-2.5e-9", "-1.2e-12,-2.5e-9,0", "-1.2e-12,j"], ids=["real-only", "three-parts", "garbled"])
def test_garbled_ac_value_fails(tmp_path, value):
    raw = tmp_path / "ac.raw"
    raw.write_text(ac_text(value))
    with pytest.raises(SpiceError, match="not a number"):
        read_raw(raw, "AC Analysis")
