import os
import re
import xml.etree.ElementTree as ElementTree
from functools import lru_cache
from pathlib import Path

KIT = "ihp-sg13g2"
LAYER_PROPERTIES = "libs.tech/klayout/tech/sg13g2.lyp"

# Routing stack, bottom up
ROUTING = (
    "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
    "TopVia1", "TopMetal1", "TopVia2", "TopMetal2",
)
METALS = ROUTING[0::2]
CUTS = ROUTING[1::2]


class LayerError(Exception):
    pass


def kit_root(kit=KIT):
    if kit != KIT:
        raise LayerError(f"unknown kit '{kit}', the project is drawn for {KIT} only")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise LayerError("PDK_ROOT is not set")
    root = Path(pdk_root) / kit
    if not root.is_dir():
        raise LayerError(f"kit {kit} not found under PDK_ROOT ({root})")
    return root


def layer_properties_path(kit=KIT):
    path = kit_root(kit) / LAYER_PROPERTIES
    if not path.is_file():
        raise LayerError(f"missing layer properties file: {path}")
    return path


class LayerTable:

    def __init__(self, entries, source):
        self.source = source
        self.numbers = {}
        for number, name in entries.items():
            if name in self.numbers:
                raise LayerError(f"{source} gives {name} twice")
            self.numbers[name] = number
        self.names = dict(entries)

    def number(self, layer, purpose="drawing"):
        name = f"{layer}.{purpose}"
        if name not in self.numbers:
            raise LayerError(f"{self.source} has no layer {name}")
        return self.numbers[name]

    def drawing(self):
        return {
            number: name[: -len(".drawing")] for number, name in self.names.items() if name.endswith(".drawing")
        }


def read_layer_properties(path):
    path = Path(path)
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise LayerError(f"cannot read layer properties {path}: {error}") from None
    entries = {}
    for properties in root.iter("properties"):
        name = (properties.findtext("name") or "").strip()
        match = re.fullmatch(r"\s*(\d+)/(\d+)\b.*", properties.findtext("source") or "")
        if match and re.fullmatch(r"\w+\.\w+", name):
            entries[(int(match.group(1)), int(match.group(2)))] = name
    if not entries:
        raise LayerError(f"no layers in {path}")
    return LayerTable(entries, path)


@lru_cache(maxsize=None)
def kit_layers(kit=KIT):
    return read_layer_properties(layer_properties_path(kit))
