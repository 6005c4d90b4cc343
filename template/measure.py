#!/usr/bin/env python3
import argparse
import json
import os
import shutil
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

try:
    import klayout.db as kdb
except ImportError:
    sys.exit("measure.py: error: the klayout Python module is missing, run this script with $PYTHON_EXE")

from oltrig.gds import GdsError, read_gds  # noqa: E402
from oltrig.layers import LAYER_PROPERTIES, METALS, LayerError, kit_root, read_layer_properties  # noqa: E402
from oltrig.lef_reader import LefReadError, read_lef  # noqa: E402


# KIT

KIT = "ihp-sg13g2"
LIBRARY = "sg13g2_io"
LEF_PATH = "libs.ref/sg13g2_io/lef/sg13g2_io.lef"
GDS_PATH = "libs.ref/sg13g2_io/gds/sg13g2_io.gds"
MAGICRC_PATH = "libs.tech/magic/ihp-sg13g2.magicrc"
PROBE_SCRIPT = Path(__file__).with_name("probe.tcl")

IO_SITE = "sg13g2_ioSite"
CORNER_SITE = "sg13g2_cornerSite"
PAD_CELL = "sg13g2_IOPadInOut4mA"
CORNER_CELL = "sg13g2_Corner"
FILLER_CELL = "sg13g2_Filler200"
PAD_PIN = "pad"
CORE_PINS = ("c2p", "c2p_en", "p2c")

GRID = 0.005
GRID_NM = round(GRID * 1000)
TOLERANCE = 0.001
DATABASE_MICRONS = 1000  # the kit's I/O LEF has no UNITS, its technology LEF gives 1000
STRIP = 1.0  # edge strip searched for band shapes, inside the cell
PROBE_INSET = 0.01
MAGIC_JOBS = 4

GENERATED_BY = (
    "Written by template/measure.py from the kit's sg13g2_io LEF and GDS. "
    "Do not edit by hand, run the script again."
)

# Routing layers above Metal1 carry the buses, so their edge shapes group by net.
UPPER_METALS = METALS[1:]

# Magic paint that carries the net of a GDS layer, tried in order. Implant and
# marker layers have none and take the net of their band.
MAGIC_TYPES = {
    "NWell": ("nwell",),
    "Activ": (
        "ntapdiff", "nsubdiff", "ptapdiff", "psubdiff", "ndiff", "pdiff",
        "ntapdiffcont", "nsubdiffcont", "ptapdiffcont", "psubdiffcont", "ndiffc", "pdiffc",
    ),
    "Metal1": (
        "metal1", "rmetal1", "via1",
        "ntapdiffcont", "nsubdiffcont", "ptapdiffcont", "psubdiffcont", "ndiffc", "pdiffc", "pcontact",
    ),
    "Metal2": ("metal2", "rmetal2", "via1", "m3contact"),
    "Metal3": ("metal3", "rmetal3", "m3contact", "via3"),
    "Metal4": ("metal4", "rmetal4", "via3", "via4"),
    "Metal5": ("metal5", "rmetal5", "via4", "via5"),
    "TopMetal1": ("metal6", "rmetal6", "via5", "via6"),
    "TopMetal2": ("metal7", "rmetal7", "via6"),
}

BAND_KINDS = (("NWell", "nwell"), ("pSD", "pplus"), ("nSD", "nplus"))
LAYER_ORDER = ("NWell", "pSD", "nSD", "Activ", "Substrate", "Metal1", *UPPER_METALS)

TABLE_BEGIN = "<!-- padring table begin -->"
TABLE_END = "<!-- padring table end -->"


class TemplateError(Exception):
    pass


# A kit value off the template grid cannot be drawn by our cells, so it fails
# here rather than being rounded onto the grid.
def microns(count, per_micron, what):
    nanometres = Fraction(count * 1000, per_micron)
    if nanometres.denominator != 1 or nanometres.numerator % GRID_NM:
        raise TemplateError(f"{what} at {float(Fraction(count, per_micron)):.4f} um is off the {GRID} um grid")
    return nanometres.numerator / 1000


# KIT FILES

def kit_files(kit, lef=None, gds=None):
    try:
        root = kit_root(kit)
    except LayerError as error:
        raise TemplateError(str(error)) from None
    files = {
        "LEF": Path(lef) if lef else root / LEF_PATH,
        "GDS": Path(gds) if gds else root / GDS_PATH,
        "layer properties": root / LAYER_PROPERTIES,
        "magicrc": root / MAGICRC_PATH,
        "probe script": PROBE_SCRIPT,
    }
    for what, path in files.items():
        if not path.is_file():
            raise TemplateError(f"missing {what} file: {path}")
    return files


# LEF MEASUREMENT

def rectangles(macro, pin):
    for port in pin.ports:
        for shape in port:
            box = shape.box()
            if box is None:
                raise TemplateError(f"{pin.name} shape on {shape.layer} of {macro.name} is not a rectangle")
            yield shape.layer, box


def measure_lef(path):
    try:
        library = read_lef(path, DATABASE_MICRONS)
    except LefReadError as error:
        raise TemplateError(str(error)) from None
    units = library.units
    template = {}

    def need(table, name, what):
        if name not in table:
            raise TemplateError(f"{what} {name} not found in LEF {path}")
        return table[name]

    def size(values, what):
        return tuple(microns(value, units, what) for value in values)

    for name, macro in library.macros.items():
        if macro.origin != (0, 0):
            raise TemplateError(f"MACRO {name} has its ORIGIN away from 0 0 in LEF {path}")

    for key, name in (("site", IO_SITE), ("corner_site", CORNER_SITE)):
        template[key] = name
        template[f"{key}_width"], template[f"{key}_height"] = size(need(library.sites, name, "SITE"), f"SITE {name}")

    pad = need(library.macros, PAD_CELL, "MACRO")
    width, height = pad.size
    template["pad_cell"] = PAD_CELL
    template["pad_cell_width"], template["pad_cell_height"] = size(pad.size, f"size of {PAD_CELL}")
    corner = need(library.macros, CORNER_CELL, "MACRO")
    template["corner_cell"] = CORNER_CELL
    template["corner_width"], template["corner_height"] = size(corner.size, f"size of {CORNER_CELL}")
    filler = need(library.macros, FILLER_CELL, "MACRO")
    template["filler_cell"] = FILLER_CELL
    template["filler_width"] = size(filler.size, f"size of {FILLER_CELL}")[0]

    # PAD PIN
    shapes = list(rectangles(pad, need(pad.pins, PAD_PIN, "pad pin")))
    boxes = {box for _, box in shapes}
    if len(boxes) != 1:
        raise TemplateError(f"pin {PAD_PIN} of {PAD_CELL} is not one rectangle on every layer")
    x0, y0, x1, y1 = size(boxes.pop(), f"pin {PAD_PIN} of {PAD_CELL}")
    template["pad_pin"] = PAD_PIN
    template["pad_pin_x0"], template["pad_pin_x1"] = x0, x1
    template["pad_pin_y0"], template["pad_pin_y1"] = y0, y1
    template["pad_pin_layers"] = list(dict.fromkeys(layer for layer, _ in shapes))

    # BUSES
    buses = []
    for net, pin in pad.pins.items():
        if pin.use not in ("POWER", "GROUND"):
            continue
        for layer, box in rectangles(pad, pin):
            if box[0] > 0 or box[2] < width:
                raise TemplateError(f"{net} rectangle on {layer} of {PAD_CELL} does not span the cell")
            x0, y0, x1, y1 = size(box, f"{net} rectangle on {layer} of {PAD_CELL}")
            buses.append({"net": net, "layer": layer, "x0": x0, "x1": x1, "y0": y0, "y1": y1})
    if not buses:
        raise TemplateError(f"{PAD_CELL} has no POWER or GROUND pins in LEF {path}")
    nets = list(pad.pins)
    template["buses"] = sorted(buses, key=lambda bus: (nets.index(bus["net"]), layer_rank(bus["layer"]), bus["y0"]))

    # CORE PINS
    core_pins = []
    for name in CORE_PINS:
        pin = need(pad.pins, name, "core pin")
        for layer, box in rectangles(pad, pin):
            if box[3] != height:
                raise TemplateError(f"core pin {name} on {layer} of {PAD_CELL} stops short of the core edge")
            x0, y0, x1, y1 = size(box, f"core pin {name} on {layer} of {PAD_CELL}")
            core_pins.append({
                "pin": name, "direction": pin.direction, "layer": layer, "x0": x0, "x1": x1, "y0": y0, "y1": y1,
            })
    template["core_pins"] = core_pins

    ring_cells = sorted(
        name for name, macro in library.macros.items()
        if (macro.lef_class or "").startswith("PAD") and macro.lef_class != "PAD SPACER" and macro.size == pad.size
    )
    if PAD_CELL not in ring_cells:
        raise TemplateError(f"{PAD_CELL} is not a pad cell in LEF {path}")
    cells = ring_cells + [FILLER_CELL]
    supplies = sorted({
        name for cell in cells for name, pin in library.macros[cell].pins.items() if pin.use in ("POWER", "GROUND")
    })
    sizes = {name: size(library.macros[name].size, f"size of {name}") for name in cells}
    return template, cells, supplies, sizes, sorted(library.macros)


# GDS MEASUREMENT

def load_gds(path, cells, macros, boundary):
    try:
        layout = read_gds(path)
    except GdsError as error:
        raise TemplateError(str(error)) from None
    for name in cells:
        if not layout.has_cell(name):
            raise TemplateError(f"cell {name} not found in GDS {path}")

    # The kit's LEF ends without END LIBRARY, so a LEF cut short after a MACRO
    # reads as whole. Every cell that the GDS frames with a prBoundary must
    # therefore have its MACRO, and every MACRO its cell.
    index = layout.find_layer(*boundary)
    framed = set() if index is None else {
        cell.name for cell in layout.each_cell() if not cell.shapes(index).is_empty()
    }
    missing = sorted(framed - set(macros))
    if missing:
        raise TemplateError(f"GDS cells {', '.join(missing)} have no MACRO in the LEF")
    missing = sorted(set(macros) - framed)
    if missing:
        raise TemplateError(f"MACROs {', '.join(missing)} of the LEF have no cell with a prBoundary in GDS {path}")
    return layout


def check_boundary(layout, cell, size, boundary):
    index = layout.find_layer(*boundary)
    shapes = [] if index is None else [shape for shape in cell.shapes(index).each() if not shape.is_text()]
    if len(shapes) != 1 or not shapes[0].polygon.is_box():
        raise TemplateError(
            f"{cell.name} has {len(shapes)} prBoundary shapes in GDS, one rectangle is needed to place it"
        )
    box = shapes[0].bbox()
    found = tuple(microns(value, per_micron(layout), f"prBoundary of {cell.name}") for value in (
        box.left, box.bottom, box.right, box.top))
    if found != (0, 0, *size):
        raise TemplateError(f"GDS boundary of {cell.name} is {found}, the LEF size is {size[0]} by {size[1]}")


def per_micron(layout):
    count = round(1 / layout.dbu)
    if abs(count * layout.dbu - 1) > 1e-9:
        raise TemplateError(f"GDS database unit {layout.dbu} um does not divide 1 um")
    return count


def edge_shapes(layout, cell, width, names):
    dbu = layout.dbu
    scale = per_micron(layout)
    right = round(width / dbu)
    depth = min(round(STRIP / dbu), right // 2)
    inset = round(PROBE_INSET / dbu)

    # The strips reach past every shape of the cell, so each shape is measured whole.
    extent = cell.bbox()
    outside = max(-extent.left, extent.right - right, 0) + 1
    low, high = extent.bottom - 1, extent.top + 1
    shapes = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        name = names.get((info.layer, info.datatype))
        if name is None:
            continue
        region = kdb.Region(cell.begin_shapes_rec(index))
        region.merge()
        if region.is_empty():
            continue
        for side in ("left", "right"):
            if side == "left":
                strip = kdb.Box(-outside, low, depth, high)
            else:
                strip = kdb.Box(right - depth, low, right + outside, high)
            for polygon in (region & kdb.Region(strip)).each():
                box = polygon.bbox()
                if side == "left" and box.left > 0 or side == "right" and box.right < right:
                    continue
                outer = box.left if side == "left" else box.right
                sliver = kdb.Box(outer, box.bottom, outer + 1, box.top) if side == "left" else \
                    kdb.Box(outer - 1, box.bottom, outer, box.top)
                profile = (kdb.Region(polygon) & kdb.Region(sliver)).bbox()
                what = f"{name} shape at the {side} edge of {cell.name}"
                shapes.append({
                    "cell": cell.name, "side": side, "layer": name,
                    "gds_layer": info.layer, "gds_datatype": info.datatype,
                    "y0": microns(profile.bottom, scale, what), "y1": microns(profile.top, scale, what),
                    "overhang": microns(-outer if side == "left" else outer - right, scale, what),
                    "probe": probe_point(polygon, profile, side, right, inset, dbu),
                })
    for side in ("left", "right"):
        if not any(shape["side"] == side for shape in shapes):
            raise TemplateError(f"{cell.name} has no shapes at its {side} edge, so it gives no edge bands")
    return shapes


def probe_point(polygon, profile, side, right, inset, dbu):
    step = round(GRID / dbu)
    middle = (profile.bottom + profile.top) // 2 // step * step
    inside = inset if side == "left" else right - inset
    outer = profile.left + inset if side == "left" else profile.right - inset
    for x in (inside, outer):
        for y in (middle, middle + step, middle - step):
            if polygon.inside(kdb.Point(x, y)) and polygon.inside(kdb.Point(x + step, y + step)):
                return (x * dbu, y * dbu)
    return None


# MAGIC EXTRACTION

def magic_nodes(layout, shapes, probes, supplies, files, work):
    magic = shutil.which("magic")
    if magic is None:
        raise TemplateError("magic not found on PATH")
    if not probes:
        raise TemplateError("no edge shape to probe with Magic")
    work.mkdir(parents=True, exist_ok=True)
    for stale in work.glob("probe*"):
        stale.unlink()
    for number in probes:
        if shapes[number]["probe"] is None:
            raise TemplateError(f"no probe point inside {describe(shapes[number])}")

    # Magic reads GDS slowly, so every job reads only its own cells. The jobs are
    # balanced by the size of each cell in GDS.
    cells = sorted({shapes[number]["cell"] for number in probes})
    weight = {}
    for name in cells:
        options = kdb.SaveLayoutOptions()
        options.format = "GDS2"
        options.add_cell(layout.cell(name).cell_index())
        layout.write(str(work / "probe_cell.gds"), options)
        weight[name] = (work / "probe_cell.gds").stat().st_size
    (work / "probe_cell.gds").unlink()
    count = min(len(cells), len(os.sched_getaffinity(0)), MAGIC_JOBS)
    jobs = [[] for _ in range(count)]
    for name in sorted(cells, key=lambda item: -weight[item]):
        min(jobs, key=lambda job: sum(weight[item] for item in job)).append(name)

    runs = []
    for job, names in enumerate(jobs):
        options = kdb.SaveLayoutOptions()
        options.format = "GDS2"
        for name in names:
            options.add_cell(layout.cell(name).cell_index())
        layout.write(str(work / f"probe{job}.gds"), options)
        picked = [number for number in probes if shapes[number]["cell"] in names]
        (work / f"probe{job}.txt").write_text(probe_list(shapes, picked))
        environment = dict(
            os.environ, PROBE_GDS=f"probe{job}.gds", PROBE_LIST=f"probe{job}.txt", PROBE_OUT=f"probe{job}.out",
            PROBE_SUPPLIES=" ".join(supplies),
        )
        log = open(work / f"probe{job}.log", "w")
        command = [magic, "-dnull", "-noconsole", "-rcfile", str(files["magicrc"]), str(files["probe script"])]
        process = subprocess.Popen(
            command, cwd=work, env=environment, stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT,
        )
        runs.append((process, log))

    failed = []
    for job, (process, log) in enumerate(runs):
        code = process.wait()
        log.close()
        if code != 0:
            failed.append(f"{work / f'probe{job}.log'} (exit {code})")
    if failed:
        raise TemplateError(f"Magic extraction failed, see {', '.join(failed)}")

    nodes = {}
    for job in range(count):
        nodes.update(read_probes(work / f"probe{job}.out", shapes))
    missing = [number for number in probes if number not in nodes]
    if missing:
        first = describe(shapes[missing[0]])
        raise TemplateError(f"Magic returned no node for {len(missing)} edge shapes, the first is {first}")
    return nodes


def probe_list(shapes, probes):
    lines = []
    for number in sorted(probes, key=lambda item: (shapes[item]["cell"], item)):
        shape = shapes[number]
        x, y = shape["probe"]
        lines.append(f"{shape['cell']} {number} {x:.3f} {y:.3f} {' '.join(MAGIC_TYPES[shape['layer']])}")
    return "\n".join(lines) + "\n"


def read_probes(path, shapes):
    if not path.is_file():
        raise TemplateError(f"Magic wrote no probe results {path}")
    nodes = {}
    finished = False
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0] == "NODE" and len(words) == 3:
            nodes[int(words[1])] = words[2]
        elif words and words[0] == "NODE" and len(words) > 3:
            raise TemplateError(f"Magic finds several nodes under {describe(shapes[int(words[1])])}: {words[2:]}")
        elif words and words[0] in ("NODE", "NOPAINT"):
            raise TemplateError(f"Magic finds no conducting paint in {describe(shapes[int(words[1])])}")
        elif words and words[0] == "ERROR":
            raise TemplateError(f"Magic extraction stopped: {line[6:]}")
        elif words == ["DONE"]:
            finished = True
        else:
            raise TemplateError(f"unparsed line in {path}: {line}")
    if not finished:
        raise TemplateError(f"Magic extraction did not finish, {path} is incomplete")
    return nodes


def describe(shape):
    return f"{shape['layer']} y {shape['y0']} to {shape['y1']} at the {shape['side']} edge of {shape['cell']}"


def top_level(node):
    return "/" not in node and not node.endswith("#")


# NETS

def assign_nets(shapes, nodes):
    parent = {number: number for number in nodes}

    def find(item):
        while parent[item] != item:
            parent[item] = parent[parent[item]]
            item = parent[item]
        return item

    def join(first, second):
        parent[find(first)] = find(second)

    # One Magic node of one cell is one net.
    seen = {}
    for number, node in nodes.items():
        key = (shapes[number]["cell"], node)
        if key in seen:
            join(number, seen[key])
        seen[key] = number

    # Abutment joins a right edge shape to every left edge shape on its layer that it meets.
    lefts = [number for number in nodes if shapes[number]["side"] == "left"]
    for number in nodes:
        if shapes[number]["side"] == "right":
            for other in lefts:
                if shapes[other]["layer"] == shapes[number]["layer"] and overlapping(shapes[number], shapes[other]):
                    join(number, other)

    names = {}
    for number, node in nodes.items():
        if top_level(node):
            names.setdefault(find(number), set()).add(node)
    for number, node in nodes.items():
        found = sorted(names.get(find(number), ()))
        if not found:
            raise TemplateError(f"net of {describe(shapes[number])} cannot be determined (Magic node {node})")
        if len(found) > 1:
            raise TemplateError(f"{describe(shapes[number])} joins nets {', '.join(found)}")
        shapes[number]["net"] = found[0]
        shapes[number]["net_via"] = "cell" if node == found[0] else "abutment"


def overlapping(first, second):
    return min(first["y1"], second["y1"]) > max(first["y0"], second["y0"])


def group_bands(shapes):
    groups = {}
    for shape in shapes:
        groups.setdefault((shape["cell"], shape["side"], shape["layer"] in UPPER_METALS), []).append(shape)

    for (cell, side, upper), members in groups.items():
        clusters = []
        for shape in sorted(members, key=lambda item: (item["y0"], item["y1"])):
            touching = [
                cluster for cluster in clusters
                if any(overlapping(shape, other) and (not upper or other.get("net") == shape.get("net")) for other in cluster)
            ]
            merged = [shape]
            for cluster in touching:
                merged += cluster
                clusters.remove(cluster)
            clusters.append(merged)

        counters = {}
        for cluster in sorted(clusters, key=lambda items: min(item["y0"] for item in items)):
            nets = {shape["net"] for shape in cluster if "net" in shape}
            if len(nets) > 1:
                low = min(shape["y0"] for shape in cluster)
                high = max(shape["y1"] for shape in cluster)
                where = f"y {low} to {high} at the {side} edge of {cell}"
                raise TemplateError(f"the band at {where} joins nets {', '.join(sorted(nets))}")
            net = nets.pop() if nets else None
            layers = {shape["layer"] for shape in cluster}
            kind = net if upper else next((kind for layer, kind in BAND_KINDS if layer in layers), "band")
            counters[kind] = counters.get(kind, 0) + 1
            via = "cell" if any(shape.get("net_via") == "cell" for shape in cluster) else "abutment"
            for shape in cluster:
                shape["band"] = f"{kind}{counters[kind]}"
                shape["net"] = net
                shape["net_via"] = via


# RECORDS

RECORD_KEYS = ("band", "side", "layer", "gds_layer", "gds_datatype", "y0", "y1", "overhang", "net", "net_via")


def records(shapes, with_cell=False):
    for shape in shapes:
        if shape["net"] is None:
            raise TemplateError(f"net of {describe(shape)} cannot be determined, its band has no extracted conductor")
    by_side = {"left": [], "right": []}
    for shape in shapes:
        by_side[shape["side"]].append(tuple(shape[key] for key in RECORD_KEYS if key != "side"))
    rows = [("both" if row in by_side["right"] else "left", row) for row in by_side["left"]]
    rows += [("right", row) for row in by_side["right"] if row not in by_side["left"]]

    keys = [key for key in RECORD_KEYS if key != "side"]
    result = []
    for side, row in rows:
        record = dict(zip(keys, row), side=side)
        ordered = {key: record[key] for key in RECORD_KEYS}
        result.append({"cell": shapes[0]["cell"], **ordered} if with_cell else ordered)
    lowest = {}
    for item in result:
        key = (item.get("cell"), item["band"])
        lowest[key] = min(lowest.get(key, item["y0"]), item["y0"])
    result.sort(key=lambda item: (
        item.get("cell", ""), item["layer"] in UPPER_METALS, lowest[(item.get("cell"), item["band"])], item["band"],
        layer_rank(item["layer"]), item["y0"], ("both", "left", "right").index(item["side"]),
    ))
    return result


def layer_rank(layer):
    return (LAYER_ORDER.index(layer), "") if layer in LAYER_ORDER else (len(LAYER_ORDER), layer)


def profile(shapes):
    found = {}
    for shape in shapes:
        found.setdefault((shape["layer"], shape["side"]), set()).add((shape["y0"], shape["y1"], shape["overhang"]))
    return found


# MEASUREMENT

def measure(kit, work, lef=None, gds=None):
    files = kit_files(kit, lef, gds)
    template = {"generated_by": GENERATED_BY, "kit": kit, "library": LIBRARY, "unit": "um", "grid": GRID}
    lef_values, cells, supplies, sizes, macros = measure_lef(files["LEF"])
    template.update(lef_values)
    pads = [name for name in cells if name != FILLER_CELL]

    try:
        table = read_layer_properties(files["layer properties"])
        boundary = table.number("prBoundary", "boundary")
    except LayerError as error:
        raise TemplateError(str(error)) from None
    layout = load_gds(files["GDS"], cells, macros, boundary)
    shapes = []
    for name in cells:
        check_boundary(layout, layout.cell(name), sizes[name], boundary)
        shapes += edge_shapes(layout, layout.cell(name), sizes[name][0], table.drawing())

    # COMPARE WITH THE TEMPLATE PAD
    per_cell = {name: [shape for shape in shapes if shape["cell"] == name] for name in cells}
    reference = profile(per_cell[PAD_CELL])
    changed = {}
    for name in pads:
        found = profile(per_cell[name])
        missing = sorted(f"{layer} ({side})" for layer, side in set(reference) - set(found))
        if missing:
            raise TemplateError(f"{name} lacks edge shapes on {', '.join(missing)} that {PAD_CELL} has")
        differing = {key for key in found if found[key] != reference.get(key)}
        if differing:
            changed[name] = differing

    # NETS FROM MAGIC
    # Magic names every edge shape of the template pad and the filler. Of the other
    # pads it names the shapes that differ from the template pad, and the bus
    # layers so that their bands group by net. A band left open in one pad takes
    # its net from the pad that ties it across the abutment.
    probes = []
    for number, shape in enumerate(shapes):
        if shape["layer"] not in MAGIC_TYPES:
            continue
        if shape["cell"] in (PAD_CELL, FILLER_CELL) or shape["cell"] in changed and (
            (shape["layer"], shape["side"]) in changed[shape["cell"]] or shape["layer"] in UPPER_METALS
        ):
            probes.append(number)
    nodes = magic_nodes(layout, shapes, probes, supplies, files, Path(work))
    assign_nets(shapes, nodes)
    for name in [PAD_CELL, FILLER_CELL, *changed]:
        group_bands(per_cell[name])

    # RECORDS
    template["edge_bands"] = records(per_cell[PAD_CELL])
    template["edge_band_cells"] = [name for name in pads if name not in changed]
    template["filler_edge_bands"] = records(per_cell[FILLER_CELL])
    variants = []
    for name, differing in changed.items():
        picked = [shape for shape in per_cell[name] if (shape["layer"], shape["side"]) in differing]
        variants += records(picked, with_cell=True)
    template["edge_band_variants"] = variants
    return template


# OUTPUT

def dump(template):
    lines = ["{"]
    items = list(template.items())
    for position, (key, value) in enumerate(items):
        comma = "," if position < len(items) - 1 else ""
        if isinstance(value, list) and value and isinstance(value[0], dict):
            lines.append(f"  {json.dumps(key)}: [")
            rows = [f"    {json.dumps(item)}" for item in value]
            lines += [row + "," for row in rows[:-1]] + rows[-1:]
            lines.append(f"  ]{comma}")
        else:
            lines.append(f"  {json.dumps(key)}: {json.dumps(value)}{comma}")
    return "\n".join(lines + ["}"]) + "\n"


def write_atomic(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    scratch = path.with_name(path.name + ".new")
    scratch.write_text(text)
    scratch.replace(path)


def compare(expected, actual, tolerance=TOLERANCE, path="$"):
    if isinstance(expected, bool) or isinstance(actual, bool):
        return [] if expected is actual else [f"{path}: {expected!r} != {actual!r}"]
    if isinstance(expected, (int, float)) and isinstance(actual, (int, float)):
        return [] if abs(expected - actual) <= tolerance + 1e-9 else [f"{path}: {expected} != {actual}"]
    if isinstance(expected, dict) and isinstance(actual, dict):
        differences = [f"{path}.{key}: missing" for key in expected if key not in actual]
        differences += [f"{path}.{key}: unexpected" for key in actual if key not in expected]
        for key in expected:
            if key in actual:
                differences += compare(expected[key], actual[key], tolerance, f"{path}.{key}")
        return differences
    if isinstance(expected, list) and isinstance(actual, list):
        if len(expected) != len(actual):
            return [f"{path}: {len(expected)} items != {len(actual)} items"]
        differences = []
        for number, (first, second) in enumerate(zip(expected, actual)):
            differences += compare(first, second, tolerance, f"{path}[{number}]")
        return differences
    return [] if expected == actual else [f"{path}: {expected!r} != {actual!r}"]


# DOCUMENT TABLE

def span(low, high):
    return f"{low:.3f} to {high:.3f}"


def band_rows(title, bands):
    grouped = {}
    for band in bands:
        key = tuple(band.get(name) for name in ("cell", "band", "side", "y0", "y1", "overhang", "net", "net_via"))
        grouped.setdefault(key, []).append(f"{band['layer']} {band['gds_layer']}/{band['gds_datatype']}")
    rows = []
    for (cell, band, side, low, high, overhang, net, via), layers in grouped.items():
        item = f"{title} {band}" if cell is None else f"{cell} {band}"
        sides = "both sides" if side == "both" else f"{side} side"
        tied = "" if via == "cell" else " (by abutment)"
        rows.append(f"| {item}, {sides} | {', '.join(layers)} | y {span(low, high)} | {net}{tied} | {overhang:.3f} |")
    return rows


def render_table(template):
    rows = [
        "| Item | Layers | Range (um) | Net | Overhang (um) |",
        "| --- | --- | --- | --- | --- |",
        f"| Site {template['site']} | | {template['site_width']:.3f} by {template['site_height']:.3f} | | |",
        f"| Corner site {template['corner_site']} | | "
        f"{template['corner_site_width']:.3f} by {template['corner_site_height']:.3f} | | |",
        f"| Pad cell {template['pad_cell']} | | "
        f"{template['pad_cell_width']:.3f} by {template['pad_cell_height']:.3f} | | |",
        f"| Corner {template['corner_cell']} | | {template['corner_width']:.3f} by {template['corner_height']:.3f} | | |",
        f"| Pad pin {template['pad_pin']} | {', '.join(template['pad_pin_layers'])} | "
        f"x {span(template['pad_pin_x0'], template['pad_pin_x1'])}, y {span(template['pad_pin_y0'], template['pad_pin_y1'])} "
        f"| {template['pad_pin']} | |",
    ]
    grouped = {}
    for bus in template["buses"]:
        grouped.setdefault((bus["net"], bus["y0"], bus["y1"]), []).append(bus["layer"])
    for (net, low, high), layers in sorted(grouped.items(), key=lambda item: (item[0][1], item[0][0])):
        rows.append(f"| Bus {net} | {', '.join(layers)} | y {span(low, high)} | {net} | |")
    for pin in template["core_pins"]:
        rows.append(
            f"| Core pin {pin['pin']} ({pin['direction'].lower()}) | {pin['layer']} | "
            f"x {span(pin['x0'], pin['x1'])}, y {span(pin['y0'], pin['y1'])} | {pin['pin']} | |"
        )
    rows += band_rows("Pad edge band", template["edge_bands"])
    rows += band_rows("Filler edge band", template["filler_edge_bands"])
    rows += band_rows("Variant", template["edge_band_variants"])
    return "\n".join(rows) + "\n"


def document_parts(path):
    path = Path(path)
    if not path.is_file():
        raise TemplateError(f"missing document {path}")
    text = path.read_text()
    if text.count(TABLE_BEGIN) != 1 or text.count(TABLE_END) != 1 or text.index(TABLE_BEGIN) > text.index(TABLE_END):
        raise TemplateError(f"{path} needs exactly one table between '{TABLE_BEGIN}' and '{TABLE_END}'")
    head, rest = text.split(TABLE_BEGIN)
    return head, rest.split(TABLE_END)[1]


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure the pad-ring template from the kit I/O library.")
    parser.add_argument("--kit", required=True, help="kit name under $PDK_ROOT")
    parser.add_argument("--out", required=True, help="template JSON to write")
    parser.add_argument("--work", required=True, help="scratch folder for the Magic run")
    parser.add_argument("--lef", help="I/O library LEF instead of the kit's own")
    parser.add_argument("--gds", help="I/O library GDS instead of the kit's own")
    parser.add_argument("--doc", help="engineering note whose table is rewritten from the result")
    args = parser.parse_args(argv)

    try:
        parts = document_parts(args.doc) if args.doc else None
        template = measure(args.kit, args.work, args.lef, args.gds)
        write_atomic(args.out, dump(template))
        if parts:
            head, tail = parts
            write_atomic(args.doc, f"{head}{TABLE_BEGIN}\n{render_table(template)}{TABLE_END}{tail}")
    except TemplateError as error:
        print(f"measure.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
