import copy
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "template" / "measure.py"
COMMITTED = ROOT / "template" / "padring.json"
DOCUMENT = ROOT / "doc" / "template.md"
KIT = "ihp-sg13g2"

sys.path.insert(0, str(ROOT / "template"))
import measure  # noqa: E402
from oltrig.layers import kit_layers  # noqa: E402


# HELPERS

def environment(name):
    value = os.environ.get(name)
    if not value:
        pytest.fail(f"{name} is not set")
    return value


def kit_library():
    library = Path(environment("PDK_ROOT")) / KIT / "libs.ref" / "sg13g2_io"
    if not library.is_dir():
        pytest.fail(f"kit library not found: {library}")
    return library


def run_measure(folder, *arguments):
    output = folder / "padring.json"
    command = [
        environment("PYTHON_EXE"), str(SCRIPT), *arguments,
        "--out", str(output), "--work", str(folder / "work"),
    ]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    return result, output


def assert_refused(result, output, message):
    assert result.returncode != 0, "the script accepted bad input"
    assert message in result.stderr, result.stderr
    assert "Traceback" not in result.stderr, result.stderr
    assert not output.exists(), "the script wrote a template from bad input"


@pytest.fixture(scope="session")
def committed():
    return json.loads(COMMITTED.read_text())


@pytest.fixture(scope="session")
def fresh(tmp_path_factory):
    result, output = run_measure(tmp_path_factory.mktemp("fresh"), "--kit", KIT)
    assert result.returncode == 0, result.stderr
    return json.loads(output.read_text())


# TEMPLATE AGAINST THE KIT

def test_committed_template_matches_kit(committed, fresh):
    differences = measure.compare(committed, fresh)
    assert not differences, "\n".join(differences[:20])


@pytest.mark.parametrize("shift, passes", [(0.001, True), (0.0011, False), (-0.001, True), (-0.0011, False)])
def test_compare_tolerance(committed, shift, passes):
    shifted = copy.deepcopy(committed)
    shifted["pad_cell_width"] += shift
    for expected, actual in ((committed, shifted), (shifted, committed)):
        assert (measure.compare(expected, actual) == []) == passes


def test_template_says_it_is_generated(committed):
    assert "template/measure.py" in committed["generated_by"]
    assert "by hand" in committed["generated_by"]


def test_document_table_matches_template(committed):
    text = DOCUMENT.read_text()
    assert text.count(measure.TABLE_BEGIN) == 1 and text.count(measure.TABLE_END) == 1
    table = text.split(measure.TABLE_BEGIN)[1].split(measure.TABLE_END)[0]
    assert table.strip() == measure.render_table(committed).strip()


def test_magic_tcl_reads_template(committed, tmp_path):
    magic = shutil.which("magic")
    if magic is None:
        pytest.fail("magic not found on PATH")
    magicrc = Path(environment("PDK_ROOT")) / KIT / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    script = tmp_path / "read.tcl"
    script.write_text(
        "package require json\n"
        f"set stream [open {{{COMMITTED}}}]\n"
        "set template [::json::json2dict [read $stream]]\n"
        "close $stream\n"
        "set out [open result.txt w]\n"
        "puts $out [dict get $template pad_cell_width]\n"
        "puts $out [llength [dict get $template edge_bands]]\n"
        "puts $out [dict get [lindex [dict get $template edge_bands] 0] net]\n"
        "close $out\n"
        "quit -noprompt\n"
    )
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(magicrc), str(script)]
    subprocess.run(command, cwd=tmp_path, stdin=subprocess.DEVNULL, capture_output=True, timeout=120)
    result = tmp_path / "result.txt"
    assert result.is_file(), "Magic could not read the template with tcllib"
    width, count, net = result.read_text().split()
    assert float(width) == committed["pad_cell_width"]
    assert int(count) == len(committed["edge_bands"])
    assert net == committed["edge_bands"][0]["net"]


# BAD INPUT

def test_unknown_kit_is_refused(tmp_path):
    result, output = run_measure(tmp_path, "--kit", "nokit")
    assert_refused(result, output, "unknown kit 'nokit'")


def test_missing_lef_is_refused(tmp_path):
    result, output = run_measure(tmp_path, "--kit", KIT, "--lef", str(tmp_path / "sg13g2_io.lef"))
    assert_refused(result, output, "missing LEF file")


def test_missing_gds_is_refused(tmp_path):
    result, output = run_measure(tmp_path, "--kit", KIT, "--gds", str(tmp_path / "sg13g2_io.gds"))
    assert_refused(result, output, "missing GDS file")


@pytest.mark.parametrize("damage", ["truncated", "bad number", "binary"])
def test_garbled_lef_is_refused(tmp_path, damage):
    text = (kit_library() / "lef" / "sg13g2_io.lef").read_text()
    lef = tmp_path / "sg13g2_io.lef"
    if damage == "truncated":
        lef.write_text(text[: text.index("END sg13g2_IOPadInOut4mA")])
    elif damage == "bad number":
        lef.write_text(text.replace("SIZE 80.000 BY 180.000", "SIZE 80.000 BY l80.000", 1))
    else:
        lef.write_bytes(bytes(range(256)) * 8)
    result, output = run_measure(tmp_path, "--kit", KIT, "--lef", str(lef))
    assert_refused(result, output, "garbled LEF")


# SHIFTED AND REWRITTEN LEF
# The iovdd bus on Metal3 at y 93.5 is the first rectangle of that value in the
# template pad's MACRO.

IOVDD_METAL3 = "RECT 0.000 93.500 80.000 119.000 ;"


def pad_macro_edit(old, new):
    text = (kit_library() / "lef" / "sg13g2_io.lef").read_text()
    begin = text.index(f"MACRO {measure.PAD_CELL}\n")
    end = text.index(f"END {measure.PAD_CELL}\n")
    body = text[begin:end]
    assert old in body
    return text[:begin] + body.replace(old, new, 1) + text[end:]


def measure_lef_text(folder, text):
    path = folder / "sg13g2_io.lef"
    path.write_text(text)
    return measure.measure_lef(path)[0]


def lef_differences(committed, measured):
    return measure.compare({key: committed[key] for key in measured}, measured)


def iovdd_metal3(buses):
    return [bus for bus in buses if bus["net"] == "iovdd" and bus["layer"] == "Metal3"]


def test_unchanged_lef_measures_equal(committed, tmp_path):
    assert lef_differences(committed, measure_lef_text(tmp_path, pad_macro_edit(IOVDD_METAL3, IOVDD_METAL3))) == []


@pytest.mark.parametrize("shift", ["0.001", "0.002", "0.004"])
def test_lef_bus_off_grid_fails(tmp_path, shift):
    y0 = f"{93.5 + float(shift):.3f}"
    text = pad_macro_edit(IOVDD_METAL3, f"RECT 0.000 {y0} 80.000 119.000 ;")
    with pytest.raises(measure.TemplateError, match=rf"at {y0}0 um is off the 0.005 um grid"):
        measure_lef_text(tmp_path, text)


def test_lef_bus_moved_one_grid_step_differs(committed, tmp_path):
    text = pad_macro_edit(IOVDD_METAL3, "RECT 0.000 93.505 80.000 119.000 ;")
    measured = measure_lef_text(tmp_path, text)
    differences = lef_differences(committed, measured)
    assert len(differences) == 1 and differences[0].endswith(": 93.5 != 93.505"), differences


def test_lef_bus_as_rectangular_polygon_is_read(committed, tmp_path):
    polygon = "POLYGON 0.000 93.500 80.000 93.500 80.000 119.000 0.000 119.000 ;"
    measured = measure_lef_text(tmp_path, pad_macro_edit(IOVDD_METAL3, polygon))
    assert lef_differences(committed, measured) == []
    assert iovdd_metal3(measured["buses"]) == iovdd_metal3(committed["buses"])


def test_lef_bus_as_other_polygon_fails(tmp_path):
    polygon = "POLYGON 0.000 93.500 80.000 93.500 80.000 119.000 40.000 119.000 40.000 110.000 0.000 110.000 ;"
    with pytest.raises(measure.TemplateError, match="iovdd shape on Metal3 of sg13g2_IOPadInOut4mA is not a rectangle"):
        measure_lef_text(tmp_path, pad_macro_edit(IOVDD_METAL3, polygon))


def test_lef_via_statement_fails(tmp_path):
    text = pad_macro_edit(IOVDD_METAL3, f"{IOVDD_METAL3}\n        VIA 40.000 100.000 Via3_YX ;")
    with pytest.raises(measure.TemplateError, match="VIA statements are not read"):
        measure_lef_text(tmp_path, text)


def test_tech_lef_agrees_with_grid_and_units():
    text = (kit_library().parent / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef").read_text()
    assert re.search(r"^\s*DATABASE MICRONS (\d+) ;", text, re.MULTILINE).group(1) == str(measure.DATABASE_MICRONS)
    assert float(re.search(r"^MANUFACTURINGGRID (\S+) ;", text, re.MULTILINE).group(1)) == measure.GRID


# The kit's LEF has no END LIBRARY, so a LEF cut between two MACROs is only
# found against the GDS.
def test_lef_cut_at_a_macro_fails(tmp_path):
    text = (kit_library() / "lef" / "sg13g2_io.lef").read_text()
    lef = tmp_path / "sg13g2_io.lef"
    lef.write_text(text[: text.index("MACRO sg13g2_IOPadVdd\n")])
    result, output = run_measure(tmp_path, "--kit", KIT, "--lef", str(lef))
    assert_refused(result, output, "GDS cells sg13g2_IOPadVdd have no MACRO in the LEF")


# REWRITTEN GDS

def edited_gds(folder, edit):
    layout = kdb.Layout()
    layout.read(str(kit_library() / "gds" / "sg13g2_io.gds"))
    edit(layout)
    path = folder / "sg13g2_io.gds"
    layout.write(str(path))
    return path


def boundary_index(layout):
    return layout.find_layer(*kit_layers().number("prBoundary", "boundary"))


def empty(layout, cell):
    cell.clear_insts()
    for index in layout.layer_indexes():
        if index != boundary_index(layout):
            cell.clear(index)


def emptied(name):
    return lambda layout: empty(layout, layout.cell(name))


def every_cell_emptied(layout):
    for cell in list(layout.each_cell()):
        if not cell.shapes(boundary_index(layout)).is_empty():
            empty(layout, cell)


def without_boundary(layout):
    layout.clear_layer(boundary_index(layout))


def second_boundary(layout):
    layout.cell(measure.PAD_CELL).shapes(boundary_index(layout)).insert(kdb.Box(0, 0, 1000, 1000))


def boundary_one_step_wide(layout):
    shapes = layout.cell(measure.PAD_CELL).shapes(boundary_index(layout))
    shapes.clear()
    shapes.insert(kdb.Box(0, 0, 80005, 180000))


@pytest.mark.parametrize("edit, message", [
    (emptied(measure.PAD_CELL), f"{measure.PAD_CELL} has no shapes at its left edge"),
    (emptied(measure.FILLER_CELL), f"{measure.FILLER_CELL} has no shapes at its left edge"),
    (every_cell_emptied, "has no shapes at its left edge"),
    (without_boundary, "of the LEF have no cell with a prBoundary"),
    (second_boundary, f"{measure.PAD_CELL} has 2 prBoundary shapes"),
    (boundary_one_step_wide, f"GDS boundary of {measure.PAD_CELL} is (0.0, 0.0, 80.005, 180.0)"),
], ids=["empty-pad", "empty-filler", "every-cell-empty", "no-boundary", "two-boundaries", "wide-boundary"])
def test_rewritten_gds_fails(tmp_path, edit, message):
    result, output = run_measure(tmp_path, "--kit", KIT, "--gds", str(edited_gds(tmp_path, edit)))
    assert_refused(result, output, message)


# EDGE SHAPES

def edge_cell(boxes, dbu=0.001):
    layout = kdb.Layout()
    layout.dbu = dbu
    cell = layout.create_cell("edgecase")
    for (layer, datatype), box in boxes:
        cell.shapes(layout.layer(layer, datatype)).insert(kdb.DBox(*box))
    return layout, cell


NWELL = kit_layers().number("NWell")
NAMES = {NWELL: "NWell"}


@pytest.mark.parametrize("left, right", [(6.0, 5.5), (5.5, 6.0), (12.0, 0.0)])
def test_overhang_is_measured_whole(left, right):
    layout, cell = edge_cell([(NWELL, (-left, 0, 10 + right, 3))])
    shapes = measure.edge_shapes(layout, cell, 10.0, NAMES)
    found = {shape["side"]: (shape["y0"], shape["y1"], shape["overhang"]) for shape in shapes}
    assert found == {"left": (0.0, 3.0, left), "right": (0.0, 3.0, right)}


def test_edge_profile_is_taken_at_the_outer_end():
    # a T-shaped NWell, 4 um high at the edge and 1 um high where it leaves the cell
    layout, cell = edge_cell([(NWELL, (0, 0, 10, 4)), (NWELL, (-7, 1, 0.5, 2)), (NWELL, (9.5, 1, 17, 2))])
    shapes = measure.edge_shapes(layout, cell, 10.0, NAMES)
    assert sorted((shape["side"], shape["y0"], shape["y1"], shape["overhang"]) for shape in shapes) == [
        ("left", 1.0, 2.0, 7.0), ("right", 1.0, 2.0, 7.0)]


def test_edge_value_off_grid_fails():
    layout, cell = edge_cell([(NWELL, (0, 0, 10, 3.002))])
    with pytest.raises(measure.TemplateError, match="NWell shape at the left edge of edgecase at 3.0020 um is off"):
        measure.edge_shapes(layout, cell, 10.0, NAMES)


def test_cell_without_edge_shapes_fails():
    layout, cell = edge_cell([(NWELL, (0, 0, 10, 3)), (NWELL, (2, 5, 8, 7))])
    assert len(measure.edge_shapes(layout, cell, 10.0, NAMES)) == 2
    layout, cell = edge_cell([(NWELL, (2, 0, 8, 3))])
    with pytest.raises(measure.TemplateError, match="edgecase has no shapes at its left edge"):
        measure.edge_shapes(layout, cell, 10.0, NAMES)


# BANDS AND RECORDS

def edge_record(layer, y0, y1, side="left", net=None, cell="edgecase"):
    record = {
        "cell": cell, "side": side, "layer": layer, "gds_layer": 0, "gds_datatype": 0,
        "y0": y0, "y1": y1, "overhang": 0.0,
    }
    if net is not None:
        record.update(net=net, net_via="cell")
    return record


@pytest.mark.parametrize("reverse", [False, True])
def test_bands_are_numbered_from_the_bottom(reverse):
    shapes = [
        edge_record("NWell", 0.0, 2.0, net="iovdd"),
        edge_record("NWell", 5.0, 7.0, net="vdd"),
        edge_record("Metal3", 0.0, 2.0, net="iovss"),
        edge_record("Metal3", 3.0, 4.0, net="iovdd"),
        edge_record("Metal3", 6.0, 9.0, net="iovss"),
    ]
    measure.group_bands(list(reversed(shapes)) if reverse else shapes)
    assert [shape["band"] for shape in shapes] == ["nwell1", "nwell2", "iovss1", "iovdd1", "iovss2"]


@pytest.mark.parametrize("reverse", [False, True])
def test_overlapping_bands_merge_only_on_one_net(reverse):
    shapes = [
        edge_record("NWell", 0.0, 2.0, net="iovdd"),
        edge_record("pSD", 1.0, 3.0),
        edge_record("Metal3", 0.0, 2.0, net="iovss"),
        edge_record("Metal3", 1.0, 3.0, net="iovdd"),
    ]
    measure.group_bands(list(reversed(shapes)) if reverse else shapes)
    assert [(shape["band"], shape["net"]) for shape in shapes] == [
        ("nwell1", "iovdd"), ("nwell1", "iovdd"), ("iovss1", "iovss"), ("iovdd1", "iovdd")]


@pytest.mark.parametrize("reverse", [False, True])
def test_band_joining_two_nets_fails(reverse):
    shapes = [edge_record("NWell", 0.0, 2.0, net="iovdd"), edge_record("Activ", 1.0, 3.0, net="vdd")]
    with pytest.raises(measure.TemplateError, match="joins nets iovdd, vdd"):
        measure.group_bands(list(reversed(shapes)) if reverse else shapes)


@pytest.mark.parametrize("reverse", [False, True])
def test_records_sort_bands_by_their_lowest_shape(reverse):
    shapes = [
        {**edge_record("NWell", 4.0, 6.0, net="iovdd"), "band": "nwell2"},
        {**edge_record("Activ", 1.0, 6.0, net="iovdd"), "band": "nwell2"},
        {**edge_record("NWell", 2.0, 3.0, net="vdd"), "band": "nwell1"},
        {**edge_record("NWell", 2.0, 3.0, net="vdd", side="right"), "band": "nwell1"},
        {**edge_record("NWell", 8.0, 9.0, net="vdd", side="right"), "band": "nwell3"},
    ]
    rows = measure.records(list(reversed(shapes)) if reverse else shapes)
    assert [(row["band"], row["layer"], row["side"], row["y0"]) for row in rows] == [
        ("nwell2", "NWell", "left", 4.0),
        ("nwell2", "Activ", "left", 1.0),
        ("nwell1", "NWell", "both", 2.0),
        ("nwell3", "NWell", "right", 8.0),
    ]


@pytest.mark.parametrize("damage", ["truncated", "no header"])
def test_garbled_gds_is_refused(tmp_path, damage):
    with open(kit_library() / "gds" / "sg13g2_io.gds", "rb") as stream:
        head = stream.read(300_000)
    gds = tmp_path / "sg13g2_io.gds"
    gds.write_bytes(head if damage == "truncated" else head[4:])
    result, output = run_measure(tmp_path, "--kit", KIT, "--gds", str(gds))
    assert_refused(result, output, "garbled GDS")
