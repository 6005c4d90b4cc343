import argparse
import os
import re
import sys
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from pathlib import Path

import klayout.db as kdb

from oltrig.gds import GdsError, read_layout
from oltrig.layers import METALS, ROUTING, LayerError, kit_layers
from oltrig.lef_reader import LefReadError, parse_lef
from oltrig.netlist import NetlistError, read_subcircuit

LAYER_ORDER = {name: position for position, name in enumerate(ROUTING)}

# LEF KEYWORDS
USES = ("SIGNAL", "ANALOG", "POWER", "GROUND", "CLOCK")
DIRECTIONS = ("INPUT", "OUTPUT", "OUTPUT TRISTATE", "INOUT", "FEEDTHRU")
CLASSES = (
    "BLOCK",
    "PAD",
    "PAD INPUT",
    "PAD OUTPUT",
    "PAD INOUT",
    "PAD POWER",
    "PAD SPACER",
    "PAD AREAIO",
)


class LefError(Exception):
    pass


# Magic writes every metal label as text on the layer's text purpose, and a
# port label also as a box on its pin purpose.
@dataclass(frozen=True)
class Label:
    name: str
    layer: str
    x: int
    y: int
    port: bool


# SCHEMATIC

def read_ports(path, cell):
    try:
        return list(read_subcircuit(path, cell).ports)
    except NetlistError as error:
        raise LefError(str(error)) from None


# LAYOUT

def find_boundary(layout, top, layers):
    boundary = layers.number("prBoundary", "boundary")
    index = layout.find_layer(*boundary)
    shapes = []
    if index is not None:
        shapes = [shape for shape in top.shapes(index).each() if not shape.is_text()]
    if not shapes:
        raise LefError(
            f"cell {top.name} has no prBoundary ({boundary[0]}/{boundary[1]}) in its top level, "
            "so its size is unknown (Magic writes it from the FIXED_BBOX property)"
        )
    if len(shapes) > 1:
        raise LefError(f"cell {top.name} has {len(shapes)} prBoundary shapes, expected one")
    polygon = shapes[0].polygon
    if polygon is None or not polygon.is_box():
        raise LefError(f"prBoundary of cell {top.name} is not a rectangle")
    return polygon.bbox()


def find_labels(layout, cell, layers):
    labels = []
    for name in METALS:
        index = layout.find_layer(*layers.number(name, "text"))
        if index is None:
            continue
        pin_index = layout.find_layer(*layers.number(name, "pin"))
        pins = kdb.Region() if pin_index is None else kdb.Region(cell.shapes(pin_index))
        for shape in cell.shapes(index).each(kdb.Shapes.STexts):
            text = shape.text
            labels.append(Label(text.string, name, text.x, text.y, covers(pins, kdb.Point(text.x, text.y))))
    return labels


def find_nested_labels(layout, top, layers):
    nested = {}
    for index in top.called_cells():
        cell = layout.cell(index)
        for label in find_labels(layout, cell, layers):
            nested.setdefault(label.name, set()).add(cell.name)
    return nested


# Database units to nm from the prBoundary corner
class Frame:

    def __init__(self, dbu, origin):
        self.dbu = dbu
        self.origin = (self.nm(origin.x), self.nm(origin.y))

    def nm(self, value):
        exact = value * self.dbu * 1000
        rounded = round(exact)
        if abs(exact - rounded) > 1e-6:
            raise LefError(f"coordinate {value * self.dbu:.6f} um is off the 1 nm LEF grid")
        return rounded

    def point(self, x, y):
        return self.nm(x) - self.origin[0], self.nm(y) - self.origin[1]

    def where(self, label):
        return f"({label.x * self.dbu:.3f}, {label.y * self.dbu:.3f})"

    def to_nanometres(self):
        return kdb.ICplxTrans(self.dbu * 1000, 0, False, -self.origin[0], -self.origin[1])


def micron(nm):
    whole, fraction = divmod(abs(nm), 1000)
    sign = "-" if nm < 0 else ""
    return f"{sign}{whole}.{fraction:03d}"


# CONNECTIVITY

def covers(region, point):
    probe = kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    return any(polygon.inside(point) for polygon in region.interacting(probe).merged().each())


class Nets:

    def __init__(self, layout, top, layers):
        self.l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
        self.layers = {}
        self.flat = {}
        for name in ROUTING:
            index = layout.find_layer(*layers.number(name))
            if index is None:
                index = layout.layer(*layers.number(name))
            self.layers[name] = self.l2n.make_layer(index, name)
            self.flat[name] = kdb.Region(top.begin_shapes_rec(index)).merged()
            self.l2n.connect(self.layers[name])
        for lower, upper in zip(ROUTING, ROUTING[1:]):
            self.l2n.connect(self.layers[lower], self.layers[upper])
        self.l2n.extract_netlist()
        self.circuit = self.l2n.netlist().circuit_by_name(top.name)

    def shapes(self, net, name):
        return self.l2n.shapes_of_net(net, self.layers[name], True).merged()

    def net_at(self, label):
        point = kdb.Point(label.x, label.y)
        if not covers(self.flat[label.layer], point):
            return None
        net = self.l2n.probe_net(self.layers[label.layer], point)
        if net is not None and covers(self.shapes(net, label.layer), point):
            return net

        # Search every net when the probe misses, because probe_net looks one unit around the
        # point and can return a neighbour.
        for net in self.circuit.each_net():
            if covers(self.shapes(net, label.layer), point):
                return net
        return None


# GEOMETRY

def pieces(region, frame):
    items = []
    for polygon in region.merged().each():
        if polygon.is_box():
            parts = [polygon]
        elif polygon.is_rectilinear() or polygon.holes():
            parts = [kdb.Polygon(part) for part in polygon.decompose_trapezoids(kdb.Polygon.TD_htrapezoids)]
        else:
            parts = [polygon]
        for part in parts:
            if part.is_box():
                box = part.bbox()
                items.append(("RECT", frame.point(box.left, box.bottom) + frame.point(box.right, box.top)))
            else:
                coordinates = ()
                for corner in part.each_point_hull():
                    coordinates += frame.point(corner.x, corner.y)
                items.append(("POLYGON", coordinates))
    return sorted(items, key=lambda item: (item[0] != "RECT", item[1]))


def layer_pieces(regions, frame):
    result = []
    for name in ROUTING:
        region = regions.get(name)
        if region is not None and not region.is_empty():
            result.append((LAYER_ORDER[name], name, pieces(region, frame)))
    return result


# PINS

def collect_pins(ports, labels, nested, nets, frame, cell):
    wanted = set(ports)
    placed = {port: [] for port in ports}
    problems = []

    for label in sorted(labels, key=lambda label: (label.name, LAYER_ORDER[label.layer], label.x, label.y)):
        if label.name not in wanted:
            if label.port:
                problems.append(
                    f"label {label.name} on {label.layer} at {frame.where(label)} um is a port of the layout "
                    "but not of the schematic"
                )
            continue
        if not label.port:
            problems.append(
                f"label {label.name} on {label.layer} at {frame.where(label)} um has no pin box, "
                "so it is a plain label and not a port"
            )
            continue
        net = nets.net_at(label)
        if net is None:
            problems.append(
                f"label {label.name} on {label.layer} at {frame.where(label)} um lies on no {label.layer}"
            )
            continue
        placed[label.name].append((label, net))

    # LEF joins the PORTs of a pin inside the cell, so every label of a port
    # must lie on one piece of metal.
    for port in ports:
        pieces_of_port = {}
        for label, net in placed[port]:
            pieces_of_port.setdefault(net.cluster_id, label)
        if len(pieces_of_port) > 1:
            where = ", ".join(f"{label.layer} at {frame.where(label)} um" for label in pieces_of_port.values())
            problems.append(f"port {port} is labelled on {len(pieces_of_port)} unjoined pieces of metal ({where})")

    owners = {}
    reported = set()
    for port in ports:
        for label, net in placed[port]:
            owner, owner_label = owners.setdefault(net.cluster_id, (port, label))
            if owner != port and (owner, port) not in reported:
                reported.add((owner, port))
                problems.append(
                    f"ports {owner} and {port} are on one net (labels on {owner_label.layer} at "
                    f"{frame.where(owner_label)} um and on {label.layer} at {frame.where(label)} um)"
                )

    for port in ports:
        if placed[port] or any(label.name == port for label in labels):
            continue
        message = f"port {port} of the schematic has no label on a metal in the top level of {cell}"
        near = sorted({label.name for label in labels if label.name.lower() == port.lower()})
        if near:
            message += f" (found {', '.join(near)})"
        elif port in nested:
            message += f" (found only in {', '.join(sorted(nested[port]))})"
        problems.append(message)

    if problems:
        raise LefError("\n".join(problems))

    pins = []
    for port in ports:
        net = placed[port][0][1]
        metal = {name: nets.shapes(net, name) for name in ROUTING}
        pins.append((port, layer_pieces(metal, frame), metal))
    return pins


def obstructions(nets, pins, frame):
    remaining = {}
    for name in ROUTING:
        region = nets.flat[name].dup()
        for _, _, metal in pins:
            region -= metal[name]
        remaining[name] = region
    return layer_pieces(remaining, frame)


# OUTPUT

def geometry_lines(layers, indent):
    lines = []
    for _, name, items in layers:
        lines.append(f"{indent}LAYER {name} ;")
        for kind, coordinates in items:
            values = " ".join(micron(value) for value in coordinates)
            lines.append(f"{indent}  {kind} {values} ;")
    return lines


def format_lef(cell, source, lef_class, site, origin_nm, size_nm, pins, blockage, uses, directions):
    symmetry = "X Y" if lef_class == "BLOCK" else "X Y R90"
    lines = [
        f"# Generated by oltrig.lef from {source}. Do not edit by hand, rebuild it from the GDS.",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        "UNITS",
        "  DATABASE MICRONS 1000 ;",
        "END UNITS",
        "",
        f"MACRO {cell}",
        f"    CLASS {lef_class} ;",
        "    ORIGIN 0.000 0.000 ;",
        f"    FOREIGN {cell} {micron(origin_nm[0])} {micron(origin_nm[1])} ;",
        f"    SIZE {micron(size_nm[0])} BY {micron(size_nm[1])} ;",
        f"    SYMMETRY {symmetry} ;",
    ]
    if site:
        lines.append(f"    SITE {site} ;")

    for port, shapes, _ in pins:
        lines.append(f"  PIN {port}")
        lines.append(f"    DIRECTION {directions.get(port, 'INOUT')} ;")
        lines.append(f"    USE {uses.get(port, 'SIGNAL')} ;")
        lines.append("    PORT")
        lines.extend(geometry_lines(shapes, "      "))
        lines.append("    END")
        lines.append(f"  END {port}")

    if blockage:
        lines.append("  OBS")
        lines.extend(geometry_lines(blockage, "    "))
        lines.append("  END")

    lines += [f"END {cell}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def source_name(path):
    absolute = os.path.abspath(path)
    relative = os.path.relpath(absolute)
    if relative.startswith(".."):
        return Path(absolute).as_posix()
    return Path(relative).as_posix()


def generate(gds, cell, schematic, lef_class, site=None, size=None, uses=None, directions=None):
    uses = uses or {}
    directions = directions or {}
    ports = read_ports(schematic, cell)
    for option, values in (("--use", uses), ("--direction", directions)):
        unknown = sorted(set(values) - set(ports))
        if unknown:
            raise LefError(f"{option} names {', '.join(unknown)}, not a port of {cell} in {schematic}")

    try:
        layers = kit_layers()
        layout, top = read_layout(gds, cell)
    except (LayerError, GdsError) as error:
        raise LefError(str(error)) from None
    boundary = find_boundary(layout, top, layers)
    frame = Frame(layout.dbu, boundary.p1)
    origin_nm = frame.origin
    size_nm = frame.point(boundary.right, boundary.top)
    if size is not None and size_nm != size:
        raise LefError(
            f"prBoundary of {cell} is {micron(size_nm[0])} x {micron(size_nm[1])} um, "
            f"--size requires {micron(size[0])} x {micron(size[1])} um"
        )

    labels = find_labels(layout, top, layers)
    nested = find_nested_labels(layout, top, layers)
    top.flatten(True)
    nets = Nets(layout, top, layers)

    for name in ROUTING:
        extent = nets.flat[name].bbox()
        if not extent.empty() and not extent.inside(boundary):
            print(f"oltrig.lef: warning: {name} of {cell} extends past the prBoundary", file=sys.stderr)

    pins = collect_pins(ports, labels, nested, nets, frame, cell)
    blockage = obstructions(nets, pins, frame)
    text = format_lef(cell, source_name(gds), lef_class, site, origin_nm, size_nm, pins, blockage, uses, directions)
    check_output(text, cell, ports, size_nm, nets, frame)
    return text


# READ BACK
# The written text is read again, so that a formatting fault cannot drop a pin
# or a shape without notice.

def check_output(text, cell, ports, size_nm, nets, frame):
    try:
        library = parse_lef(text, f"written for {cell}")
    except LefReadError as error:
        raise LefError(f"the written LEF does not read back: {error}") from None
    macro = library.macros.get(cell)
    if list(library.macros) != [cell] or macro.size != size_nm:
        raise LefError(f"the written LEF does not read back as MACRO {cell} of the cell's size")
    if list(macro.pins) != list(ports) or any(len(pin.ports) != 1 for pin in macro.pins.values()):
        raise LefError(f"the written LEF does not read back with one PORT for each of {', '.join(ports)}")
    shapes = [shape for pin in macro.pins.values() for shape in pin.ports[0]] + macro.obstructions
    for name in ROUTING:
        written = kdb.Region()
        for shape in shapes:
            if shape.layer == name:
                written.insert(kdb.Polygon([kdb.Point(x, y) for x, y in shape.points]))
        drawn = nets.flat[name].transformed(frame.to_nanometres())
        if not (written.merged() ^ drawn).is_empty():
            raise LefError(f"the written LEF does not read back with the {name} of {cell}")


# COMMAND LINE

def keyword(value):
    return " ".join(value.split()).upper()


def pin_setting(choices):
    def parse(text):
        name, separator, value = text.partition("=")
        value = keyword(value)
        if not separator or not name:
            raise argparse.ArgumentTypeError(f"expected PIN=VALUE, got {text!r}")
        if value not in choices:
            raise argparse.ArgumentTypeError(f"{value!r} is not one of {', '.join(choices)}")
        return name, value
    return parse


def lef_class(text):
    value = keyword(text)
    if value not in CLASSES:
        raise argparse.ArgumentTypeError(f"{text!r} is not one of {', '.join(CLASSES)}")
    return value


def cell_size(text):
    parts = re.split(r"\s*[xX]\s*", text.strip())
    try:
        values = [Decimal(part) * 1000 for part in parts]
    except InvalidOperation:
        values = []
    if len(values) != 2 or any(value <= 0 or value != value.to_integral_value() for value in values):
        raise argparse.ArgumentTypeError(f"expected WIDTHxHEIGHT in um on the 1 nm grid, got {text!r}")
    return tuple(int(value) for value in values)


def settings(pairs, option):
    result = {}
    for name, value in pairs:
        if name in result and result[name] != value:
            raise LefError(f"{option} gives pin {name} both {result[name]} and {value}")
        result[name] = value
    return result


def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        prog="python -m oltrig.lef",
        description="Write a LEF abstract for one cell from its GDS and schematic port list.",
    )
    parser.add_argument("--gds", required=True, help="GDS written by Magic")
    parser.add_argument("--cell", required=True, help="cell name in the GDS and the schematic")
    parser.add_argument("--schematic", required=True, help="SPICE file with the .subckt line of the cell")
    parser.add_argument("--class", dest="lef_class", required=True, type=lef_class,
                        help="LEF macro class, BLOCK or PAD with a subclass (quote it, e.g. 'PAD INOUT')")
    parser.add_argument("--out", required=True, help="LEF file to write")
    parser.add_argument("--site", help="LEF site, required for pad classes (e.g. sg13g2_ioSite)")
    parser.add_argument("--size", type=cell_size, help="required prBoundary size in um (e.g. 80x180)")
    parser.add_argument("--use", action="append", default=[], type=pin_setting(USES), metavar="PIN=USE",
                        help="pin USE, SIGNAL unless given")
    parser.add_argument("--direction", action="append", default=[], type=pin_setting(DIRECTIONS),
                        metavar="PIN=DIRECTION", help="pin DIRECTION, INOUT unless given")
    args = parser.parse_args(argv)

    if args.lef_class.startswith("PAD"):
        if not args.site:
            parser.error(f"class {args.lef_class} needs --site")
        if args.size is None:
            parser.error(f"class {args.lef_class} needs --size")
    elif args.site:
        parser.error(f"--site applies to pad classes only, not {args.lef_class}")
    if args.site and not re.fullmatch(r"[A-Za-z_][\w.]*", args.site):
        parser.error(f"--site {args.site!r} is not a LEF site name")
    return args


def main(argv=None):
    args = parse_arguments(argv)
    try:
        text = generate(
            args.gds,
            args.cell,
            args.schematic,
            args.lef_class,
            site=args.site,
            size=args.size,
            uses=settings(args.use, "--use"),
            directions=settings(args.direction, "--direction"),
        )
    except LefError as error:
        for line in str(error).splitlines():
            print(f"oltrig.lef: error: {line}", file=sys.stderr)
        return 1

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    with out.open("w", newline="\n") as stream:
        stream.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
