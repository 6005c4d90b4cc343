import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from conftest import build_cell
from oltrig import finger_layout
from oltrig.finger_layout import FingerError, check
from oltrig.gds import GdsError
from oltrig.layers import kit_layers

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "finger_layout"
KIT = "ihp-sg13g2"
FINGER = "oltrig_stack_finger"
ARRAY = "oltrig_stack_array"


def run_cli(gds, cell):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run(
        [sys.executable, "-m", "oltrig.finger_layout", "--gds", str(gds), "--cell", cell],
        cwd=ROOT,
        env=environment,
        capture_output=True,
        text=True,
        timeout=60,
    )


def read_figures(text):
    figures = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = value
    return figures


# BUILT CELLS

def test_built_finger_passes(built_gds):
    result = run_cli(built_gds[FINGER], FINGER)
    assert result.returncode == 0, result.stderr
    figures = read_figures(result.stdout)
    assert figures["silicided_area_um2"] == "0"
    assert float(figures["ballast_um"]) == finger_layout.BALLAST
    assert float(figures["source_block_um"]) == finger_layout.SOURCE_BLOCK
    assert float(figures["via1_gap_um"]) <= finger_layout.VIA1_GAP
    assert float(figures["nwell_gap_um"]) == finger_layout.NWELL_SPACE
    assert figures["gates"] == "4" and figures["sources"] == "2"
    assert figures["contact_rows"] == "4"
    assert figures["ties"] == figures["joined_ties"] != "0"
    assert figures["open_actives"] == figures["floating_wells"] == "0"


def test_built_array_passes(built_gds):
    result = run_cli(built_gds[ARRAY], ARRAY)
    assert result.returncode == 0, result.stderr
    figures = read_figures(result.stdout)
    assert figures["silicided_area_um2"] == "0"
    assert float(figures["ballast_um"]) == finger_layout.BALLAST
    assert float(figures["source_block_um"]) == finger_layout.SOURCE_BLOCK
    assert float(figures["via1_gap_um"]) <= finger_layout.VIA1_GAP
    assert float(figures["nwell_gap_um"]) == finger_layout.NWELL_SPACE
    assert figures["gates"] == "20" and figures["sources"] == "10"
    assert figures["contact_rows"] == "20"
    assert figures["ties"] == figures["joined_ties"] != "0"
    assert figures["open_actives"] == figures["floating_wells"] == "0"


# DELIBERATE LAYOUT BUGS

@pytest.mark.parametrize(
    "patch, figure",
    [
        ("salblock", "silicided_area_um2"),
        ("source_salblock", "silicided_area_um2"),
        ("drain_via1", "via1_gap_um"),
        ("source_nwell", "nwell_gap_um"),
        ("tie_contacts", "floating_wells"),
        ("nwell_ends", "open_actives"),
    ],
)
def test_layout_bug_fails(tmp_path, patch, figure):
    path = CASES / f"{patch}.patch"
    assert path.read_text().startswith("Deliberate test bug:")
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    applied = subprocess.run(
        ["patch", "-p1", "--batch", "-i", str(path)], cwd=tmp_path, capture_output=True, text=True, timeout=60
    )
    assert applied.returncode == 0, applied.stdout + applied.stderr

    gds = build_cell(tmp_path / "layout", FINGER, tmp_path / "build")
    result = run_cli(gds, FINGER)
    assert result.returncode != 0
    assert f"{FINGER} fails: " in result.stderr
    assert figure in result.stderr.split("fails: ", 1)[1]
    assert len(result.stderr.splitlines()) == 1
    assert "Traceback" not in result.stderr


# SYNTHETIC FINGER
# A mirrored finger 4 um wide drawn in nm like the real one, with the left
# and right half given their own SalBlock, drain Via1 and well edge.

CENTRE = 6900
BOTTOM, TOP = 2160, 6160
RING = 1540
RING_TOP = TOP + 620 + RING
STEP = 4000  # where a stepped well edge steps
ROW_LOW, ROW_HIGH = 2360, 5920
BOTTOM_GATE = (2920, 3520)
TOP_GATE = (4020, 4620)
SOURCE_CONTACT = (2230, 2390)
DRAIN_CONTACT = (6270, 6430)
SOURCE_SALBLOCK = (2590, 3010)
MIDDLE_SALBLOCK = (3430, 4110)
DRAIN_SALBLOCK = (4530, 6070)
SALBLOCK = [SOURCE_SALBLOCK, MIDDLE_SALBLOCK, DRAIN_SALBLOCK]
CUT, PITCH, SPACE = 190, 410, 220


def contact_cuts():
    return [(low, low + 160) for low in range(ROW_LOW, ROW_HIGH - 159, 340)]


def via_cuts(gap=None, start=0):
    cuts = []
    low = ROW_LOW + start
    while low + CUT <= ROW_HIGH:
        cuts.append((low, low + CUT))
        low += PITCH
        if gap is not None and len(cuts) == 2:
            low = cuts[-1][1] + gap
    return cuts


def draw_half(add, salblock, drain_vias, well_edge, joined):
    lower, upper = well_edge if isinstance(well_edge, tuple) else (well_edge, well_edge)
    add("NWell", 0, 0, lower, STEP)
    add("NWell", 0, STEP, upper, RING_TOP)
    add("Activ", 620, 2290, 920, 6030)
    add("Activ", 2160, BOTTOM, 6500, TOP)
    add("GatPoly", BOTTOM_GATE[0], BOTTOM - 180, BOTTOM_GATE[1], TOP + 180)
    add("GatPoly", TOP_GATE[0], BOTTOM - 180, TOP_GATE[1], TOP + 180)
    for left, right in salblock:
        add("SalBlock", left, BOTTOM - 380, right, TOP + 380)

    for low, high in contact_cuts():
        add("Cont", 690, low, 850, high)
        add("Cont", SOURCE_CONTACT[0], low, SOURCE_CONTACT[1], high)
        add("Cont", DRAIN_CONTACT[0], low, DRAIN_CONTACT[1], high)

    # Source and tie metal
    if joined:
        add("Metal1", 640, 2310, 2440, 6010)
    else:
        add("Metal1", 640, 2310, 900, 6010)
        add("Metal1", 1100, 2310, 2440, 6010)
    for low, high in via_cuts():
        add("Via1", 1240, low, 1430, high)

    # Drain metal
    add("Metal1", 5360, 2310, 6480, 6010)
    for low, high in drain_vias:
        add("Via1", 5440, low, 5630, high)


def write_finger(
    path,
    salblock=(SALBLOCK, SALBLOCK),
    drain_vias=(None, None),
    well_edges=(RING, RING),
    joined=True,
    strip=True,
    trans=kdb.Trans(),
    subcell=False,
):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("finger")

    def adder(mirror):
        def add(layer, x1, y1, x2, y2):
            if mirror:
                x1, x2 = 2 * CENTRE - x2, 2 * CENTRE - x1
            box = kdb.Box(x1, y1, x2, y2)
            cell.shapes(layout.layer(*kit_layers().number(layer))).insert(box if subcell else box.transformed(trans))
        return add

    for side, mirror in enumerate((False, True)):
        vias = drain_vias[side] if drain_vias[side] is not None else via_cuts()
        draw_half(adder(mirror), salblock[side], vias, well_edges[side], joined)

    # Shared strip and ring ends
    add = adder(False)
    add("NWell", 0, 0, 2 * CENTRE, RING)
    add("NWell", 0, TOP + 620, 2 * CENTRE, RING_TOP)
    if strip:
        add("Activ", 6750, 2290, 7050, 6030)
        add("pSD", 6720, 2260, 7080, 6060)
        for low, high in contact_cuts():
            add("Cont", 6820, low, 6980, high)

    name = "finger"
    if subcell:
        top = layout.create_cell("wrapper")
        top.insert(kdb.CellInstArray(cell.cell_index(), trans))
        name = "wrapper"
    layout.write(str(path))
    return path, name


def check_finger(tmp_path, **changes):
    path, name = write_finger(tmp_path / "case.gds", **changes)
    return check(path, name)


def test_synthetic_finger_passes(tmp_path):
    figures, failures = check_finger(tmp_path)
    assert failures == []
    assert figures == {
        "gates": 4,
        "silicided_area_um2": 0,
        "ballast_um": 1.45,
        "source_block_um": 0.33,
        "contact_rows": 4,
        "via1_gap_um": 0.22,
        "sources": 2,
        "nwell_gap_um": 0.62,
        "wells": 1,
        "open_actives": 0,
        "ties": 2,
        "joined_ties": 2,
        "floating_wells": 0,
    }


@pytest.mark.parametrize(
    "trans, subcell",
    [
        (kdb.Trans(kdb.Trans.R90, 30000, -2000), False),
        (kdb.Trans(kdb.Trans.R180), False),
        (kdb.Trans(kdb.Trans.R270), True),
        (kdb.Trans(kdb.Trans.M45, 1000, 1000), True),
    ],
    ids=["r90", "r180", "r270-subcell", "m45-subcell"],
)
def test_orientation_and_subcell_keep_figures(tmp_path, trans, subcell):
    plain, _ = check_finger(tmp_path)
    figures, failures = check_finger(tmp_path, trans=trans, subcell=subcell)
    assert failures == []
    assert figures == plain


# SILICIDE AT THE GATE EDGES

def blocks(source=SOURCE_SALBLOCK, middle=MIDDLE_SALBLOCK, drain=DRAIN_SALBLOCK):
    return [block for block in (source, middle, drain) if block is not None]


def test_salblock_at_gate_edges_passes(tmp_path):
    edges = blocks(source=(SOURCE_SALBLOCK[0], BOTTOM_GATE[0]), drain=(TOP_GATE[1], DRAIN_SALBLOCK[1]))
    figures, failures = check_finger(tmp_path, salblock=(edges, edges))
    assert failures == []
    assert figures["silicided_area_um2"] == 0


@pytest.mark.parametrize("side", [0, 1], ids=["left", "right"])
@pytest.mark.parametrize(
    "shortened",
    [
        {"source": (SOURCE_SALBLOCK[0], BOTTOM_GATE[0] - 5)},
        {"middle": (BOTTOM_GATE[1] + 5, MIDDLE_SALBLOCK[1])},
        {"middle": (MIDDLE_SALBLOCK[0], TOP_GATE[0] - 5)},
        {"drain": (TOP_GATE[1] + 5, DRAIN_SALBLOCK[1])},
    ],
    ids=["source", "middle-bottom", "middle-top", "drain"],
)
def test_five_nm_silicide_at_a_gate_fails(tmp_path, side, shortened):
    salblock = [blocks(), blocks()]
    salblock[side] = blocks(**shortened)
    figures, failures = check_finger(tmp_path, salblock=salblock)
    assert figures["silicided_area_um2"] == pytest.approx(0.005 * 4.0)
    assert len(failures) == 1 and failures[0].startswith("silicided_area_um2 = 0.02 ")


def test_missing_salblock_fails(tmp_path):
    figures, failures = check_finger(tmp_path, salblock=([], []))
    source = BOTTOM_GATE[0] - SOURCE_CONTACT[1]
    middle = TOP_GATE[0] - BOTTOM_GATE[1]
    drain = DRAIN_CONTACT[0] - TOP_GATE[1]
    assert figures["silicided_area_um2"] == pytest.approx(2 * (source + middle + drain) * 4000 * 1e-6)
    assert failures[0].startswith("silicided_area_um2")


def test_silicide_island_in_salblock_fails(tmp_path):
    split = [SOURCE_SALBLOCK, MIDDLE_SALBLOCK, (DRAIN_SALBLOCK[0], 5300), (5305, DRAIN_SALBLOCK[1])]
    figures, failures = check_finger(tmp_path, salblock=(SALBLOCK, split))
    assert figures["silicided_area_um2"] == pytest.approx(0.005 * 4.0)
    assert figures["ballast_um"] == 1.45
    assert failures[0].startswith("silicided_area_um2")


# BALLAST AND SOURCE BLOCK LENGTHS

@pytest.mark.parametrize(
    "ends, worst",
    [((6070, 6065), 1.445), ((6065, 6070), 1.445), ((6070, 6075), 1.45), ((6075, 6070), 1.45)],
    ids=["1450-1445", "1445-1450", "1450-1455", "1455-1450"],
)
def test_ballast_reports_shortest_drain(tmp_path, ends, worst):
    salblock = tuple(blocks(drain=(DRAIN_SALBLOCK[0], end)) for end in ends)
    figures, failures = check_finger(tmp_path, salblock=salblock)
    assert figures["ballast_um"] == worst
    if worst < finger_layout.BALLAST:
        assert len(failures) == 1 and failures[0].startswith(f"ballast_um = {worst:g} ")
    else:
        assert failures == []


@pytest.mark.parametrize(
    "starts, worst",
    [((2590, 2595), 0.325), ((2595, 2590), 0.325), ((2590, 2585), 0.33), ((2585, 2590), 0.33)],
    ids=["330-325", "325-330", "330-335", "335-330"],
)
def test_source_block_reports_shortest_source(tmp_path, starts, worst):
    salblock = tuple(blocks(source=(start, SOURCE_SALBLOCK[1])) for start in starts)
    figures, failures = check_finger(tmp_path, salblock=salblock)
    assert figures["source_block_um"] == worst
    if worst < finger_layout.SOURCE_BLOCK:
        assert len(failures) == 1 and failures[0].startswith(f"source_block_um = {worst:g} ")
    else:
        assert failures == []


def test_no_strip_means_no_top_gate(tmp_path):
    with pytest.raises(FingerError, match="no top gate found"):
        check_finger(tmp_path, strip=False)


# VIA1 ALONG THE CONTACT ROWS

def test_via1_gap_at_limit_passes(tmp_path):
    cuts = via_cuts(gap=1000)
    figures, failures = check_finger(tmp_path, drain_vias=(cuts, cuts))
    assert failures == []
    assert figures["via1_gap_um"] == 1.0


@pytest.mark.parametrize(
    "gaps, worst",
    [((500, 800), 0.8), ((800, 500), 0.8), ((1000, 1005), 1.005), ((1005, 1000), 1.005)],
    ids=["500-800", "800-500", "1000-1005", "1005-1000"],
)
def test_via1_gap_reports_worst_row(tmp_path, gaps, worst):
    drain_vias = tuple(via_cuts(gap=gap) for gap in gaps)
    figures, failures = check_finger(tmp_path, drain_vias=drain_vias)
    assert figures["via1_gap_um"] == worst
    if worst > finger_layout.VIA1_GAP:
        assert len(failures) == 1 and failures[0].startswith(f"via1_gap_um = {worst:g} ")
    else:
        assert failures == []


@pytest.mark.parametrize("start, passes", [(1000, True), (1005, False)], ids=["at-limit", "past-limit"])
def test_via1_gap_from_row_end(tmp_path, start, passes):
    cuts = via_cuts(start=start)
    figures, failures = check_finger(tmp_path, drain_vias=(via_cuts(), cuts))
    assert figures["via1_gap_um"] == start / 1000
    assert (failures == []) == passes


def test_drain_without_via1_fails(tmp_path):
    figures, failures = check_finger(tmp_path, drain_vias=([], via_cuts()))
    assert figures["via1_gap_um"] == pytest.approx((ROW_HIGH - ROW_LOW) / 1000)
    assert failures[0].startswith("via1_gap_um")


# N-WELL RING

@pytest.mark.parametrize(
    "edges, worst",
    [((1540, 1560), 0.62), ((1560, 1540), 0.62), ((1540, 1535), 0.625), ((1535, 1540), 0.625)],
    ids=["620-600", "600-620", "620-625", "625-620"],
)
def test_nwell_gap_reports_worst_source(tmp_path, edges, worst):
    figures, failures = check_finger(tmp_path, well_edges=edges)
    assert figures["nwell_gap_um"] == worst
    if worst > finger_layout.NWELL_SPACE:
        assert len(failures) == 1 and failures[0].startswith(f"nwell_gap_um = {worst:g} ")
    else:
        assert failures == []


@pytest.mark.parametrize(
    "edge, worst",
    [((1540, 1535), 0.625), ((1535, 1540), 0.625), ((1540, 1545), 0.62)],
    ids=["upper", "lower", "closer"],
)
def test_nwell_gap_along_a_stepped_edge(tmp_path, edge, worst):
    figures, failures = check_finger(tmp_path, well_edges=(RING, edge))
    assert figures["nwell_gap_um"] == worst
    assert (failures == []) == (worst <= finger_layout.NWELL_SPACE)


def test_unjoined_tie_floats_the_well(tmp_path):
    figures, failures = check_finger(tmp_path, joined=False)
    assert figures["ties"] == 2 and figures["joined_ties"] == 0
    assert len(failures) == 1 and failures[0].startswith("floating_wells = 1")


# BAD INPUT

def test_missing_gds_fails(tmp_path):
    result = run_cli(tmp_path / "absent.gds", FINGER)
    assert result.returncode != 0
    assert "absent.gds does not exist" in result.stderr
    assert "Traceback" not in result.stderr
    assert result.stdout == ""


def test_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a stream file\n")
    result = run_cli(garbled, FINGER)
    assert result.returncode != 0
    assert "does not start with a HEADER record" in result.stderr
    assert "Traceback" not in result.stderr
    assert result.stdout == ""


def test_wrong_cell_fails(tmp_path):
    path, _ = write_finger(tmp_path / "case.gds")
    result = run_cli(path, FINGER)
    assert result.returncode != 0
    assert f"has no cell {FINGER} (top cells: finger)" in result.stderr
    assert "Traceback" not in result.stderr
    assert result.stdout == ""


def test_no_top_gate_fails_on_command_line(tmp_path):
    path, name = write_finger(tmp_path / "case.gds", strip=False)
    result = run_cli(path, name)
    assert result.returncode != 0
    assert "no top gate found" in result.stderr
    assert "Traceback" not in result.stderr


def test_reader_errors_pass_through(tmp_path):
    with pytest.raises(GdsError, match="does not exist"):
        check(tmp_path / "absent.gds", FINGER)
