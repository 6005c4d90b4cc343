from pathlib import Path

import pytest

from oltrig.liberty_reader import LibertyError, pin_capacitance, read_library, table_value, threshold

CASES = Path(__file__).resolve().parent / "cases" / "liberty"


@pytest.fixture
def library():
    return read_library(CASES / "pad.lib")


# GRID POINTS

@pytest.mark.parametrize(
    "table, transition, load, value",
    [("cell_rise", 0.02, 1, 1.5), ("cell_rise", 0.1, 10, 5.5), ("cell_fall", 0.02, 10, 5.3), ("cell_fall", 0.1, 2, 1.95)],
)
def test_grid_points_are_read(library, table, transition, load, value):
    assert table_value(library, "pad_cell", "pad", "c2p", table, transition, load) == value


def test_three_state_arc_is_not_taken_for_a_combinational_one(library):
    with pytest.raises(LibertyError, match="combinational arc: found 0"):
        table_value(library, "pad_cell", "pad", "c2p_en", "cell_rise", 0.02, 1)


def test_library_thresholds_are_read(library):
    assert threshold(library, "slew_lower_threshold_pct_rise") == 10
    assert threshold(library, "slew_upper_threshold_pct_rise") == 90


# BAD QUERIES AND FILES

@pytest.mark.parametrize(
    "query, message",
    [
        (("pad_cell", "pad", "c2p", "cell_rise", 0.05, 1), "not a point of the table's grid"),
        (("pad_cell", "pad", "c2p", "cell_rise", 0.02, 3), "not a point of the table's grid"),
        (("other_cell", "pad", "c2p", "cell_rise", 0.02, 1), "cell other_cell: found 0"),
        (("pad_cell", "p2c", "c2p", "cell_rise", 0.02, 1), "pin p2c: found 0"),
        (("pad_cell", "pad", "c2p", "rise_transition", 0.02, 1), "table: found 0"),
    ],
    ids=["transition-off-grid", "load-off-grid", "missing-cell", "missing-pin", "missing-table"],
)
def test_bad_queries_fail(library, query, message):
    with pytest.raises(LibertyError, match=message):
        table_value(library, *query)


@pytest.mark.parametrize(
    "name, message",
    [
        ("garbled_number.lib", "'1.x9' is not a number"),
        ("nan_value.lib", "'nan' is not a finite number"),
        ("short_table.lib", "values are not 2 x 3"),
        ("unclosed.lib", "never closed"),
        ("absent.lib", "does not exist"),
    ],
)
def test_bad_files_fail(name, message):
    with pytest.raises(LibertyError, match=message):
        library = read_library(CASES / name)
        table_value(library, "pad_cell", "pad", "c2p", "cell_fall", 0.02, 2)


def test_missing_threshold_fails(library):
    with pytest.raises(LibertyError, match="found 0"):
        threshold(library, "slew_derate_from_library")


def test_pin_capacitance_is_read(library):
    assert pin_capacitance(library, "pad_cell", "pad") == pytest.approx(0.188577)
    with pytest.raises(LibertyError, match="pin p2c: found 0"):
        pin_capacitance(library, "pad_cell", "p2c")
