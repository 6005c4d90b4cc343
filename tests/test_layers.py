import pytest

from oltrig import layers
from oltrig.layers import LayerError, kit_layers, kit_root, read_layer_properties

PROPERTIES = """<?xml version="1.0" encoding="utf-8"?>
<layer-properties>
{entries}
</layer-properties>
"""


def properties_file(tmp_path, *entries):
    body = "".join(f" <properties><name>{name}</name><source>{source}</source></properties>\n" for name, source in entries)
    path = tmp_path / "case.lyp"
    path.write_text(PROPERTIES.format(entries=body))
    return path


# The kit's stream layer map is a second source for the routing layers.
def stream_map():
    path = kit_root() / "libs.tech" / "klayout" / "tech" / "sg13g2.map"
    rows = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 4 and not line.startswith("#"):
            rows.setdefault((words[0], words[1]), (int(words[2]), int(words[3])))
    if not rows:
        pytest.fail(f"no rows read from {path}")
    return rows


def test_routing_layers_agree_with_the_stream_map():
    table, rows = kit_layers(), stream_map()
    for name in layers.METALS:
        assert table.number(name) == rows[(name, "NET,SPNET,PIN,LEFPIN,VIA")], name
        assert table.number(name, "pin") == rows[(name, "PIN,LEFPIN")], name
        assert table.number(name, "text") == rows[("NAME", f"{name}/PIN")], name
    for name in layers.CUTS:
        assert table.number(name) == rows[(name, "VIA")], name
    assert table.number("prBoundary", "boundary") == rows[("DIEAREA", "ALL")]


def test_routing_stack_is_in_the_kit():
    table = kit_layers()
    numbers = [table.number(name) for name in layers.ROUTING]
    assert len(set(numbers)) == len(numbers)
    assert layers.METALS[0] == "Metal1" and layers.METALS[-1] == "TopMetal2"
    assert layers.CUTS == ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")


def test_drawing_names(tmp_path):
    table = read_layer_properties(properties_file(
        tmp_path, ("Metal1.drawing", "8/0"), ("Metal1.text", "8/25"), ("Activ.drawing", "1/0 [sg13g2]")))
    assert table.drawing() == {(8, 0): "Metal1", (1, 0): "Activ"}


def test_missing_layer_fails(tmp_path):
    table = read_layer_properties(properties_file(tmp_path, ("Metal1.drawing", "8/0")))
    with pytest.raises(LayerError, match="has no layer Metal1.pin"):
        table.number("Metal1", "pin")


@pytest.mark.parametrize("entries, message", [
    ((("Metal1.drawing", "8/0"), ("Metal1.drawing", "9/0")), "gives Metal1.drawing twice"),
    ((), "no layers in"),
    ((("Metal1.drawing", "eight"),), "no layers in"),
])
def test_bad_table_fails(tmp_path, entries, message):
    with pytest.raises(LayerError, match=message):
        read_layer_properties(properties_file(tmp_path, *entries))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "case.lyp"
    path.write_text("<layer-properties><properties>")
    with pytest.raises(LayerError, match="cannot read layer properties"):
        read_layer_properties(path)


def test_wrong_kit_fails():
    with pytest.raises(LayerError, match="unknown kit 'nokit'"):
        kit_root("nokit")


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(LayerError, match="PDK_ROOT is not set"):
        kit_root()


def test_kit_missing_under_pdk_root_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(LayerError, match="not found under PDK_ROOT"):
        kit_root()
