import pytest

from oltrig.lef_reader import LefReadError, Shape, parse_lef, read_lef

HEADER = "VERSION 5.8 ;\nUNITS\n  DATABASE MICRONS 1000 ;\nEND UNITS\n"


def macro(body, header=HEADER, ending="END LIBRARY\n"):
    return f"{header}MACRO cell\n  CLASS BLOCK ;\n  SIZE 10.000 BY 5.000 ;\n{body}END cell\n{ending}"


def port(*lines):
    inner = "".join(f"      {line}\n" for line in lines)
    return f"  PIN a\n    DIRECTION INOUT ;\n    USE SIGNAL ;\n    PORT\n{inner}    END\n  END a\n"


def shapes_of(text, **options):
    return parse_lef(text, "case", **options).macros["cell"].pins["a"].ports[0]


# SHAPES

def test_rect_and_polygon_are_read():
    text = macro(port("LAYER Metal1 ;", "RECT 2.000 1.000 0.000 0.000 ;", "LAYER Metal2 ;",
                      "POLYGON MASK 1 0 0 4 0 4 1 1 1 1 3 0 3 ;"))
    rect, polygon = shapes_of(text)
    assert rect == Shape("Metal1", ((0, 0), (2000, 0), (2000, 1000), (0, 1000)))
    assert rect.box() == (0, 0, 2000, 1000)
    assert polygon.layer == "Metal2" and len(polygon.points) == 6
    assert polygon.box() is None


@pytest.mark.parametrize("points, box", [
    (((0, 0), (5, 0), (5, 3), (0, 3)), (0, 0, 5, 3)),
    (((5, 3), (0, 3), (0, 0), (5, 0)), (0, 0, 5, 3)),
    (((0, 0), (5, 3), (5, 0), (0, 3)), None),
    (((0, 0), (5, 0), (5, 3), (0, 4)), None),
])
def test_polygon_box(points, box):
    assert Shape("Metal1", points).box() == box


@pytest.mark.parametrize("statement, message", [
    ("RECT 0 0 1 ;", "RECT x1 y1 x2 y2 expected"),
    ("RECT 0 0 0 1 ;", "RECT with no area"),
    ("POLYGON 0 0 1 0 ;", "POLYGON needs three points or more"),
    ("POLYGON 0 0 1 0 1 ;", "POLYGON needs three points or more"),
    ("VIA 1 1 Via1_XX ;", "VIA statements are not read"),
    ("PATH 0 0 1 0 ;", "PATH statements are not read"),
    ("SPOT 0 0 ;", "unexpected 'SPOT' in a port"),
    ("RECT 0 0 1 x1 ;", "'x1' is not a number"),
])
def test_bad_geometry_fails(statement, message):
    with pytest.raises(LefReadError, match=message):
        shapes_of(macro(port("LAYER Metal1 ;", statement)))


def test_rect_before_layer_fails():
    with pytest.raises(LefReadError, match="RECT before LAYER"):
        shapes_of(macro(port("RECT 0 0 1 1 ;")))


# DATABASE GRID

@pytest.mark.parametrize("value, passes", [("0.001", True), ("0.0015", False), ("0.0005", False)])
def test_coordinate_on_the_database_grid(value, passes):
    text = macro(port("LAYER Metal1 ;", f"RECT 0 0 1 {value} ;"))
    if passes:
        assert shapes_of(text)[0].box() == (0, 0, 1000, 1)
    else:
        with pytest.raises(LefReadError, match=f"{value} is off the database grid of 1/1000 um"):
            shapes_of(text)


def test_units_of_the_file_rule():
    text = macro(port("LAYER Metal1 ;", "RECT 0 0 1 0.0005 ;"),
                 header=HEADER.replace("MICRONS 1000", "MICRONS 2000"))
    assert shapes_of(text)[0].box() == (0, 0, 2000, 1)


def test_file_without_units_needs_a_default():
    text = macro(port("LAYER Metal1 ;", "RECT 0 0 1 1 ;"), header="VERSION 5.7 ;\n")
    with pytest.raises(LefReadError, match="a coordinate comes before UNITS DATABASE MICRONS"):
        parse_lef(text, "case")
    assert parse_lef(text, "case", default_units=1000).units == 1000


@pytest.mark.parametrize("units", ["0", "1e3", "x"])
def test_bad_units_fail(units):
    with pytest.raises(LefReadError, match="DATABASE MICRONS needs a whole number"):
        parse_lef(macro("", header=HEADER.replace("MICRONS 1000", f"MICRONS {units}")), "case")


# STRUCTURE

def test_end_library_is_recorded():
    assert parse_lef(macro(""), "case").ended
    assert not parse_lef(macro("", ending=""), "case").ended


@pytest.mark.parametrize("text, message", [
    (macro("", ending="END LIBRARY\nMACRO other\n"), "text after END LIBRARY"),
    (macro("")[: macro("").index("END cell")], "unexpected end of file"),
    (macro("").replace("  SIZE 10.000 BY 5.000 ;\n", ""), "MACRO cell has no SIZE"),
    (macro("").replace("SIZE 10.000 BY 5.000", "SIZE 10.000 5.000"), "SIZE w BY h expected"),
    (macro("") .replace("END cell", "END other"), "END cell expected"),
    (macro("", ending="MACRO cell\n  SIZE 1 BY 1 ;\nEND cell\n"), "MACRO cell given twice"),
    (macro(port("LAYER Metal1 ;", "RECT 0 0 1 1 ;") * 2), "PIN a given twice"),
    (macro("  DENSITY 1 ;\n"), "unexpected 'DENSITY' in MACRO cell"),
    (macro("  PIN a\n    CAPACITANCE 1 ;\n  END a\n"), "unexpected 'CAPACITANCE' in PIN a"),
    (macro("", header=HEADER + "LAYER Metal1\nEND Metal1\n"), "unexpected 'LAYER'"),
    (macro("", header=HEADER + "SITE core\n  CLASS CORE ;\nEND core\n"), "SITE core has no SIZE"),
    (macro("  ;\n"), "empty statement"),
])
def test_bad_structure_fails(text, message):
    with pytest.raises(LefReadError, match=message):
        parse_lef(text, "case")


def test_site_origin_and_obstructions_are_read():
    text = macro("  ORIGIN -1 0 ;\n  SITE core ;\n  OBS\n    LAYER Metal2 ;\n      RECT 0 0 10 5 ;\n  END\n",
                 header=HEADER + "SITE core\n  CLASS CORE ;\n  SIZE 0.48 BY 3.78 ;\nEND core\n")
    library = parse_lef(text, "case")
    assert library.sites == {"core": (480, 3780)}
    cell = library.macros["cell"]
    assert (cell.origin, cell.site, cell.size, cell.lef_class) == ((-1000, 0), "core", (10000, 5000), "BLOCK")
    assert [shape.box() for shape in cell.obstructions] == [(0, 0, 10000, 5000)]


# FILES

def test_missing_file_fails(tmp_path):
    with pytest.raises(LefReadError, match="does not exist"):
        read_lef(tmp_path / "absent.lef")


def test_binary_file_fails(tmp_path):
    path = tmp_path / "binary.lef"
    path.write_bytes(bytes(range(256)) * 4)
    with pytest.raises(LefReadError, match="not a text file"):
        read_lef(path)


def test_file_is_read(tmp_path):
    path = tmp_path / "cell.lef"
    path.write_text(macro(port("LAYER Metal1 ;", "RECT 0 0 1 1 ;")))
    library = read_lef(path)
    assert library.path == path and list(library.macros) == ["cell"]
