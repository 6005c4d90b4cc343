import klayout.db as kdb
import pytest

from oltrig.layers import kit_layers
from oltrig.well import JUNCTION_MODEL, Well, WellError, floating_well

CELL = "well_case"


# CASES
# A band that runs past both side edges, as the template's tap band does,
# and wells drawn inside the boundary. Coordinates in nm.

def write_case(path, wells, band=True, boundary=True):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)
    layers = kit_layers()
    nwell = layout.layer(*layers.number("NWell"))
    if boundary:
        top.shapes(layout.layer(*layers.number("prBoundary", "boundary"))).insert(kdb.Box(0, 0, 80000, 56240))
    if band:
        top.shapes(nwell).insert(kdb.Box(-620, 50000, 80620, 56240))
    for well in wells:
        top.shapes(nwell).insert(well)
    layout.write(str(path))
    return path


def test_rectangle_by_hand(tmp_path):
    gds = write_case(tmp_path / "case.gds", [kdb.Box(30000, 5000, 48840, 17320)])
    well = floating_well(gds, CELL)
    assert well.area_um2 == pytest.approx(18.84 * 12.32, rel=1e-12)
    assert well.perimeter_um == pytest.approx(2 * (18.84 + 12.32), rel=1e-12)


def test_touching_boxes_are_one_well(tmp_path):
    gds = write_case(tmp_path / "case.gds", [kdb.Box(30000, 5000, 40000, 15000), kdb.Box(40000, 5000, 45000, 10000)])
    well = floating_well(gds, CELL)
    assert well.area_um2 == pytest.approx(100 + 25, rel=1e-12)
    assert well.perimeter_um == pytest.approx(2 * 15 + 2 * 10, rel=1e-12)


def test_junction_line():
    well = Well(232.1088, 62.32)
    assert well.junction("well", "iovss") == f"xwell_junction well iovss {JUNCTION_MODEL} ab=232.109p pb=62.32u"
    assert JUNCTION_MODEL in well.describe()


@pytest.mark.parametrize(
    "wells, message",
    [
        ([], "0 N-well pieces"),
        ([kdb.Box(10000, 5000, 20000, 15000), kdb.Box(30000, 5000, 40000, 15000)], "2 N-well pieces"),
        (
            [kdb.Polygon(kdb.Box(30000, 5000, 40000, 15000)).insert_hole(kdb.Box(33000, 8000, 36000, 11000))],
            "has a hole",
        ),
    ],
    ids=["none", "two", "with-hole"],
)
def test_bad_wells_fail(tmp_path, wells, message):
    gds = write_case(tmp_path / "case.gds", wells)
    with pytest.raises(WellError, match=message):
        floating_well(gds, CELL)


def test_missing_boundary_fails(tmp_path):
    gds = write_case(tmp_path / "case.gds", [kdb.Box(30000, 5000, 40000, 15000)], boundary=False)
    with pytest.raises(WellError, match="no prBoundary"):
        floating_well(gds, CELL)


def test_missing_and_garbled_gds_fail(tmp_path):
    with pytest.raises(WellError, match="does not exist"):
        floating_well(tmp_path / "absent.gds", CELL)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a gds file")
    with pytest.raises(WellError, match="garbled GDS"):
        floating_well(garbled, CELL)


def test_other_cell_fails(tmp_path):
    gds = write_case(tmp_path / "case.gds", [kdb.Box(30000, 5000, 40000, 15000)])
    with pytest.raises(WellError, match="has no cell absent_cell"):
        floating_well(gds, "absent_cell")


def test_drawn_pullup_has_one_floating_well(pullup_gds):
    well = floating_well(pullup_gds, "oltrig_pullup")
    assert 100 < well.area_um2 < 4000
    assert well.perimeter_um > 4 * well.area_um2 ** 0.5
