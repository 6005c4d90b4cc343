import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from oltrig import lef
from oltrig.layers import kit_layers
from oltrig.lef_reader import read_lef as read_own_lef

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "lef"

LAYERS = kit_layers()
BOUNDARY = LAYERS.number("prBoundary", "boundary")
NWELL = LAYERS.number("NWell")
THICK_OXIDE = LAYERS.number("ThickGateOx")


# LAYOUT BUILDERS

def shape(item):
    if len(item) == 4 and all(isinstance(value, int) for value in item):
        return kdb.Box(*item)
    return kdb.Polygon([kdb.Point(x, y) for x, y in item])


def write_gds(path, cell, shapes, labels=(), boundary=None, extra=(), subcells=(), dbu=0.001, plain=()):
    layout = kdb.Layout()
    layout.dbu = dbu
    top = layout.create_cell(cell)
    if boundary is not None:
        top.shapes(layout.layer(*BOUNDARY)).insert(kdb.Box(*boundary))
    for (layer, datatype), box in extra:
        top.shapes(layout.layer(layer, datatype)).insert(kdb.Box(*box))
    fill(layout, top, shapes, labels, plain)
    for name, sub_shapes, sub_labels in subcells:
        child = layout.create_cell(name)
        fill(layout, child, sub_shapes, sub_labels)
        top.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans()))
    layout.write(str(path))
    return path


def fill(layout, cell, shapes, labels, plain=()):
    for layer, item in shapes:
        cell.shapes(layout.layer(*LAYERS.number(layer))).insert(shape(item))

    # A port label is text with a pin box around it, as Magic writes a port, and a
    # plain label is the text alone.
    for name, layer, x, y in labels:
        cell.shapes(layout.layer(*LAYERS.number(layer, "pin"))).insert(kdb.Box(x - 50, y - 50, x + 50, y + 50))
    for name, layer, x, y in (*labels, *plain):
        cell.shapes(layout.layer(*LAYERS.number(layer, "text"))).insert(kdb.Text(name, kdb.Trans(x, y)))


def run(*arguments):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run(
        [sys.executable, "-m", "oltrig.lef", *arguments],
        cwd=ROOT,
        env=environment,
        capture_output=True,
        text=True,
        timeout=60,
    )


def build(gds, schematic, out, cell="lefcase", lef_class="BLOCK", *options):
    return run("--gds", str(gds), "--cell", cell, "--schematic", str(schematic),
               "--class", lef_class, "--out", str(out), *options)


def read_lef(path, cell):
    layout = kdb.Layout()
    options = kdb.LoadLayoutOptions()
    config = options.lefdef_config
    config.macro_resolution_mode = 1  # LEF geometry, not the FOREIGN cell
    config.pin_property_name = "pin"
    options.lefdef_config = config
    layout.read(str(path), options)
    top = layout.cell(cell)

    pins, blockages = {}, {}
    for index in layout.layer_indexes():
        layer, _, purpose = layout.get_info(index).name.partition(".")
        for item in top.shapes(index).each():
            if item.is_text():
                continue
            if purpose == "PIN":
                pins.setdefault((item.property("pin"), layer), kdb.Region()).insert(item.polygon)
            elif purpose == "OBS":
                blockages.setdefault(layer, kdb.Region()).insert(item.polygon)
    return pins, blockages


def region(items, shift=(0, 0)):
    result = kdb.Region()
    for item in items:
        result.insert(shape(item))
    return result.moved(*shift).merged()


def same(first, second):
    return (first ^ second).is_empty()


def pin_names(text):
    return re.findall(r"^  PIN (\S+)$", text, re.MULTILINE)


def pin_block(text, name):
    return re.search(rf"^  PIN {name}\n(.*?)^  END {name}$", text, re.MULTILINE | re.DOTALL).group(1)


# TWO NET CELL

# Boundary corner away from the origin so the shift to (0,0) is exercised.
CORNER = (-2000, -1000)
CELL_BOUNDARY = (-2000, -1000, 18000, 9000)
NET_A = [("Metal1", (0, 0, 2000, 6000)), ("Metal1", (2000, 0, 4000, 1000))]
NET_B = [
    ("Metal1", (6000, 0, 8000, 6000)),
    ("Via1", (6500, 5000, 6690, 5190)),
    ("Metal2", (6000, 4500, 14000, 6000)),
]
FLOATING = [
    ("Metal1", (10000, 0, 12000, 2000)),
    ("Metal2", (0, 7000, 4000, 8000)),
    ("Via1", (10500, 500, 10690, 690)),
    ("Metal2", (10000, 0, 11000, 1000)),
]
LABEL_A = ("a", "Metal1", 1000, 3000)
LABEL_B = ("b", "Metal2", 12000, 5000)
LABEL_INNER = ("inner", "Metal2", 2000, 7500)
OVERHANG = [(NWELL, (-3000, -1000, 19000, 9000)), (THICK_OXIDE, (-2270, -1270, 18270, 9270))]


def two_net_cell(path, labels=(LABEL_A, LABEL_B), shapes=None, plain=(LABEL_INNER,)):
    return write_gds(path, "lefcase", shapes or NET_A + NET_B + FLOATING, labels,
                     boundary=CELL_BOUNDARY, extra=OVERHANG, plain=plain)


def layer_regions(items, layer):
    return region([box for name, box in items if name == layer], shift=(-CORNER[0], -CORNER[1]))


@pytest.fixture(scope="module")
def two_nets(tmp_path_factory):
    directory = tmp_path_factory.mktemp("two_nets")
    gds = two_net_cell(directory / "lefcase.gds")
    out = directory / "lefcase.lef"
    result = build(gds, CASES / "lefcase_ab.spice", out)
    assert result.returncode == 0, result.stderr
    return out, out.read_text()


def test_pins_lie_on_their_own_net(two_nets):
    out, _ = two_nets
    pins, _ = read_lef(out, "lefcase")
    expected = {
        ("a", "Metal1"): layer_regions(NET_A, "Metal1"),
        ("b", "Metal1"): layer_regions(NET_B, "Metal1"),
        ("b", "Via1"): layer_regions(NET_B, "Via1"),
        ("b", "Metal2"): layer_regions(NET_B, "Metal2"),
    }
    assert sorted(pins) == sorted(expected)
    for key, metal in expected.items():
        assert same(pins[key], metal), key


def test_all_metal_under_pin_or_obs(two_nets):
    out, _ = two_nets
    pins, blockages = read_lef(out, "lefcase")
    everything = NET_A + NET_B + FLOATING
    for layer in ("Metal1", "Via1", "Metal2"):
        covered = blockages.get(layer, kdb.Region()).dup()
        for (_, pin_layer), metal in pins.items():
            if pin_layer == layer:
                covered += metal
        assert same(covered, layer_regions(everything, layer)), layer
        assert same(blockages.get(layer, kdb.Region()), layer_regions(FLOATING, layer)), layer


def test_macro_header(two_nets):
    _, text = two_nets
    lines = text.splitlines()
    assert lines[0].startswith("# Generated by oltrig.lef from ")
    assert "lefcase.gds" in lines[0]
    assert lines[1:4] == ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;']
    assert "  DATABASE MICRONS 1000 ;" in lines
    assert "    CLASS BLOCK ;" in lines
    assert "    ORIGIN 0.000 0.000 ;" in lines
    assert "    FOREIGN lefcase -2.000 -1.000 ;" in lines
    assert "    SIZE 20.000 BY 10.000 ;" in lines
    assert "    SYMMETRY X Y ;" in lines
    assert not any(line.strip().startswith("SITE") for line in lines)
    assert "    DIRECTION INOUT ;" in pin_block(text, "a")
    assert "    USE SIGNAL ;" in pin_block(text, "a")
    assert "inner" not in text
    assert lines[-1] == "END LIBRARY"


def test_output_is_repeatable(tmp_path, two_nets):
    _, text = two_nets
    gds = two_net_cell(tmp_path / "lefcase.gds")
    first, second = tmp_path / "first.lef", tmp_path / "second.lef"
    assert build(gds, CASES / "lefcase_ab.spice", first).returncode == 0
    assert build(gds, CASES / "lefcase_ab.spice", second).returncode == 0
    assert first.read_bytes() == second.read_bytes()

    # same layout from another directory, so only the source line may differ
    assert first.read_text().splitlines()[1:] == text.splitlines()[1:]
    numbers = re.findall(r"RECT ([^;]*);", text)
    assert numbers and all(re.fullmatch(r"(-?\d+\.\d{3} ){4}", values) for values in numbers)


def test_gds_lands_on_the_lef_outline(tmp_path, two_nets):
    out, _ = two_nets
    deck = tmp_path / "top.def"
    deck.write_text(
        "VERSION 5.8 ;\nDESIGN top ;\nUNITS DISTANCE MICRONS 1000 ;\n"
        "DIEAREA ( 0 0 ) ( 100000 100000 ) ;\n"
        "COMPONENTS 1 ;\n- u1 lefcase + PLACED ( 10000 20000 ) N ;\nEND COMPONENTS\n"
        "END DESIGN\n"
    )
    options = kdb.LoadLayoutOptions()
    config = options.lefdef_config
    config.read_lef_with_def = False
    config.lef_files = [str(out)]
    config.macro_layout_files = [str(out.with_suffix(".gds"))]
    options.lefdef_config = config
    layout = kdb.Layout()
    layout.read(str(deck), options)
    top = layout.cell("top")

    def placed(layer, datatype):
        return kdb.Region(top.begin_shapes_rec(layout.find_layer(layer, datatype))).merged()

    assert placed(*BOUNDARY).bbox() == kdb.Box(10000, 20000, 30000, 30000)
    pins, blockages = read_lef(out, "lefcase")
    for layer in ("Metal1", "Via1", "Metal2"):
        abstract = blockages.get(layer, kdb.Region()).dup()
        for (_, pin_layer), metal in pins.items():
            if pin_layer == layer:
                abstract += metal
        assert same(placed(*LAYERS.number(layer)), abstract.moved(10000, 20000)), layer


@pytest.mark.parametrize(
    "label_order, schematic, expected",
    [
        ((LABEL_A, LABEL_B), "lefcase_ba.spice", ["b", "a"]),
        ((LABEL_B, LABEL_A), "lefcase_ab.spice", ["a", "b"]),
    ],
)
def test_pin_order_follows_schematic(tmp_path, label_order, schematic, expected):
    gds = two_net_cell(tmp_path / "lefcase.gds", labels=label_order)
    out = tmp_path / "lefcase.lef"
    result = build(gds, CASES / schematic, out)
    assert result.returncode == 0, result.stderr
    assert pin_names(out.read_text()) == expected


def test_use_and_direction(tmp_path):
    gds = two_net_cell(tmp_path / "lefcase.gds")
    out = tmp_path / "lefcase.lef"
    result = build(gds, CASES / "lefcase_ab.spice", out, "lefcase", "BLOCK",
                   "--use", "b=ground", "--direction", "a=OUTPUT TRISTATE")
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert "    DIRECTION OUTPUT TRISTATE ;\n    USE SIGNAL ;" in pin_block(text, "a")
    assert "    DIRECTION INOUT ;\n    USE GROUND ;" in pin_block(text, "b")


# LEF joins the PORTs of one pin inside the cell, so a second piece of metal
# with the same port label would be a false connection.
def test_labelled_floating_metal_fails(tmp_path):
    shapes = NET_A + NET_B + [("Metal1", (14000, 0, 16000, 2000))]
    labels = (LABEL_A, LABEL_B, ("a", "Metal1", 15000, 1000))
    gds = two_net_cell(tmp_path / "lefcase.gds", labels=labels, shapes=shapes)
    out = tmp_path / "lefcase.lef"
    result = build(gds, CASES / "lefcase_ab.spice", out)
    assert result.returncode != 0
    assert "port a is labelled on 2 unjoined pieces of metal" in result.stderr
    assert not out.exists()


def test_two_labels_on_one_metal_give_one_port(tmp_path):
    labels = (LABEL_A, LABEL_B, ("a", "Metal1", 3000, 500))
    gds = two_net_cell(tmp_path / "lefcase.gds", labels=labels)
    out = tmp_path / "lefcase.lef"
    result = build(gds, CASES / "lefcase_ab.spice", out)
    assert result.returncode == 0, result.stderr
    assert pin_block(out.read_text(), "a").count("    PORT\n") == 1


def test_own_reader_reads_the_written_lef(two_nets):
    out, _ = two_nets
    library = read_own_lef(out)
    assert list(library.macros) == ["lefcase"] and library.ended
    macro = library.macros["lefcase"]
    assert list(macro.pins) == ["a", "b"]
    assert macro.size == (20000, 10000)
    assert {shape.layer for shape in macro.pins["b"].ports[0]} == {"Metal1", "Via1", "Metal2"}
    assert {shape.layer for shape in macro.obstructions} == {"Metal1", "Via1", "Metal2"}


# READ BACK

def dropping_last_shape(original):
    def geometry_lines(layers, indent):
        return original(layers, indent)[:-1]
    return geometry_lines


def garbling_numbers(original):
    def geometry_lines(layers, indent):
        return [line.replace(".000 ", ".0x0 ", 1) for line in original(layers, indent)]
    return geometry_lines


@pytest.mark.parametrize("damage, message", [
    (dropping_last_shape, "does not read back with the Metal1 of lefcase"),
    (garbling_numbers, "does not read back: garbled LEF"),
])
def test_written_lef_is_read_back(tmp_path, monkeypatch, damage, message):
    gds = two_net_cell(tmp_path / "lefcase.gds")
    monkeypatch.setattr(lef, "geometry_lines", damage(lef.geometry_lines))
    with pytest.raises(lef.LefError, match=message):
        lef.generate(gds, "lefcase", CASES / "lefcase_ab.spice", "BLOCK")


def test_subcell_metal_joins_the_pin(tmp_path):
    gds = write_gds(
        tmp_path / "lefcase.gds", "lefcase", NET_A + NET_B, (LABEL_A, LABEL_B),
        boundary=CELL_BOUNDARY,
        subcells=[("lefcase_leaf", [("Metal2", (7000, 0, 9000, 4600))], [])],
    )
    out = tmp_path / "lefcase.lef"
    result = build(gds, CASES / "lefcase_ab.spice", out)
    assert result.returncode == 0, result.stderr
    pins, blockages = read_lef(out, "lefcase")
    metal = NET_B + [("Metal2", (7000, 0, 9000, 4600))]
    assert same(pins[("b", "Metal2")], layer_regions(metal, "Metal2"))
    assert not blockages


def test_angled_metal_is_written_as_polygon(tmp_path):
    octagon = [(0, 2000), (2000, 0), (4000, 0), (6000, 2000), (6000, 4000), (4000, 6000), (2000, 6000), (0, 4000)]
    shapes = [("TopMetal2", octagon), ("Metal1", (8000, 0, 9000, 1000))]
    labels = (("a", "TopMetal2", 3000, 3000), ("b", "Metal1", 8500, 500))
    gds = write_gds(tmp_path / "lefcase.gds", "lefcase", shapes, labels, boundary=CELL_BOUNDARY)
    out = tmp_path / "lefcase.lef"
    result = build(gds, CASES / "lefcase_ab.spice", out)
    assert result.returncode == 0, result.stderr
    assert "POLYGON " in pin_block(out.read_text(), "a")
    pins, _ = read_lef(out, "lefcase")
    assert same(pins[("a", "TopMetal2")], layer_regions(shapes, "TopMetal2"))


# LABEL POSITION

@pytest.mark.parametrize("x, passes", [(4000, True), (4001, False)])
def test_label_must_touch_its_metal(tmp_path, x, passes):
    # net a spans x 0..4000 at y 500
    labels = (("a", "Metal1", x, 500), LABEL_B)
    gds = two_net_cell(tmp_path / "lefcase.gds", labels=labels)
    out = tmp_path / "lefcase.lef"
    result = build(gds, CASES / "lefcase_ab.spice", out)
    if passes:
        assert result.returncode == 0, result.stderr
    else:
        assert result.returncode != 0
        assert "label a on Metal1 at (4.001, 0.500) um lies on no Metal1" in result.stderr
        assert not out.exists()


# PAD SIZE

PAD_METAL = [("Metal3", (0, 0, 80000, 20000)), ("Metal2", (30000, 170000, 50000, 180000))]
PAD_LABELS = (("iovss", "Metal3", 40000, 10000), ("pad", "Metal2", 40000, 175000))


@pytest.mark.parametrize(
    "width, height, passes",
    [(80000, 180000, True), (80001, 180000, False), (80000, 179999, False)],
)
def test_pad_size_must_match(tmp_path, width, height, passes):
    # wells overhang the sides, so the shape extent is wider than the cell
    extra = [(NWELL, (-500, 20000, width + 500, 60000))]
    gds = write_gds(tmp_path / "lefpad.gds", "lefpad", PAD_METAL, PAD_LABELS,
                    boundary=(0, 0, width, height), extra=extra)
    out = tmp_path / "lefpad.lef"
    result = build(gds, CASES / "lefpad.spice", out, "lefpad", "PAD INOUT",
                   "--site", "sg13g2_ioSite", "--size", "80x180", "--use", "iovss=GROUND")
    if not passes:
        assert result.returncode != 0
        assert "--size requires 80.000 x 180.000 um" in result.stderr
        assert not out.exists()
        return
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert "    CLASS PAD INOUT ;" in text
    assert "    SIZE 80.000 BY 180.000 ;" in text
    assert "    SYMMETRY X Y R90 ;" in text
    assert "    SITE sg13g2_ioSite ;" in text
    assert pin_names(text) == ["pad", "iovss"]
    assert "USE GROUND" in pin_block(text, "iovss")


# FAILURES

def garbled_gds(path):
    path.write_bytes(b"\x12\x34garbage that is not a stream\n" * 4)
    return path


def truncated_gds(path):
    whole = two_net_cell(path).read_bytes()
    path.write_bytes(whole[: len(whole) // 2])
    return path


def no_boundary(path):
    return write_gds(path, "lefcase", NET_A + NET_B, (LABEL_A, LABEL_B), extra=OVERHANG)


def unlabelled_port(path):
    return two_net_cell(path, labels=(LABEL_A,))


def shorted_ports(path):
    return two_net_cell(path, labels=(LABEL_A, ("b", "Metal1", 3000, 500)))


def port_not_in_schematic(path):
    return two_net_cell(path, labels=(LABEL_A, LABEL_B, LABEL_INNER), plain=())


def plain_label_of_port(path):
    return two_net_cell(path, labels=(LABEL_A,), plain=(LABEL_B, LABEL_INNER))


def label_in_subcell(path):
    return write_gds(path, "lefcase", NET_A + NET_B, (LABEL_A,), boundary=CELL_BOUNDARY,
                     subcells=[("lefcase_leaf", [], [LABEL_B])])


def half_nanometre(path):
    shapes = NET_A + NET_B + [("Metal1", (16001, 0, 17001, 1000))]
    return write_gds(path, "lefcase", shapes, (LABEL_A, LABEL_B), boundary=CELL_BOUNDARY, dbu=0.0005)


def good_cell(path):
    return two_net_cell(path)


@pytest.mark.parametrize(
    "make_gds, schematic, options, message",
    [
        (None, "lefcase_ab.spice", (), "does not exist"),
        (garbled_gds, "lefcase_ab.spice", (), "does not start with a HEADER record"),
        (truncated_gds, "lefcase_ab.spice", (), "garbled GDS"),
        (good_cell, None, (), "absent.spice does not exist"),
        (good_cell, "garbled.spice", (), "has no .subckt line"),
        (good_cell, "truncated.spice", (), ".subckt lefcase has no .ends"),
        (good_cell, "lefpad.spice", (), "has no .subckt lefcase line (it defines lefpad)"),
        (no_boundary, "lefcase_ab.spice", (), "has no prBoundary (189/4)"),
        (unlabelled_port, "lefcase_ab.spice", (), "port b of the schematic has no label"),
        (shorted_ports, "lefcase_ab.spice", (), "ports a and b are on one net"),
        (label_in_subcell, "lefcase_ab.spice", (), "found only in lefcase_leaf"),
        (port_not_in_schematic, "lefcase_ab.spice", (), "label inner on Metal2 at (2.000, 7.500) um is a port of the layout but not of the schematic"),
        (plain_label_of_port, "lefcase_ab.spice", (), "label b on Metal2 at (12.000, 5.000) um has no pin box"),
        (half_nanometre, "lefcase_ab.spice", (), "8.000500 um is off the 1 nm LEF grid"),
        (good_cell, "lefcase_ab.spice", ("--use", "c=POWER"), "--use names c, not a port"),
        (good_cell, "lefcase_ab.spice", ("--use", "a=SUPPLY"), "is not one of"),
    ],
    ids=[
        "missing-gds", "garbled-gds", "truncated-gds", "missing-schematic", "garbled-schematic",
        "truncated-schematic", "other-subckt", "no-boundary", "unlabelled-port", "shorted-ports", "label-in-subcell",
        "port-not-in-schematic", "plain-label-of-port",
        "off-grid", "unknown-pin-option", "unknown-use",
    ],
)
def test_bad_input_fails(tmp_path, make_gds, schematic, options, message):
    gds = tmp_path / "lefcase.gds"
    if make_gds is not None:
        make_gds(gds)
    schematic_path = CASES / schematic if schematic else tmp_path / "absent.spice"
    out = tmp_path / "lefcase.lef"
    result = build(gds, schematic_path, out, "lefcase", "BLOCK", *options)
    assert result.returncode != 0
    assert message in result.stderr
    assert "Traceback" not in result.stderr
    assert not out.exists()


def test_pad_class_needs_site_and_size(tmp_path):
    gds = two_net_cell(tmp_path / "lefcase.gds")
    out = tmp_path / "lefcase.lef"
    result = build(gds, CASES / "lefcase_ab.spice", out, "lefcase", "PAD SPACER", "--site", "sg13g2_ioSite")
    assert result.returncode != 0
    assert "needs --size" in result.stderr
    result = build(gds, CASES / "lefcase_ab.spice", out, "lefcase", "PAD SPACER", "--size", "20x10")
    assert result.returncode != 0
    assert "needs --site" in result.stderr
    assert not out.exists()
