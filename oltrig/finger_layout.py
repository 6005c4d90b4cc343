import argparse
import sys
from dataclasses import dataclass

import klayout.db as kdb

from oltrig.gds import GdsError, read_layout
from oltrig.layers import LayerError, kit_layers


# LIMITS
NWELL_SPACE = 0.62  # NW.d1 of the SG13G2 Layout Rules, NWell space to N+ Activ in ThickGateOx
VIA1_GAP = 1.0  # project limit on a contact row stretch without Via1
SILICIDED_AREA = 0.0  # project limit on silicide at a gate edge or inside a SalBlock
BALLAST = 1.45  # unsilicided drain N+ beside the top gate, as the datasheet states it
SOURCE_BLOCK = 0.33  # unsilicided source N+ beside the bottom gate, as the datasheet states it
GRID = 0.005
SEARCH_DEPTH = 5.0  # how far beyond a source edge the NWell is looked for

LAYERS = ("Activ", "GatPoly", "Cont", "Metal1", "pSD", "Via1", "SalBlock", "NWell")


class FingerError(Exception):
    pass


# A channel active is held in its own frame, in which the gates are vertical
# and the P+ trigger strip lies to the right, so the drain is right of the
# top gate and the source left of the bottom gate.
@dataclass
class Channel:
    frame: kdb.Trans
    active: kdb.Region
    bottom_gate: kdb.Box
    top_gate: kdb.Box
    source: kdb.Region
    source_contacts: kdb.Region
    drain_contacts: kdb.Region

    def to_layout(self, region):
        return region.transformed(self.frame.inverted())


# GEOMETRY

def flatten(layout, cell):
    layers = {}
    table = kit_layers()
    for name in LAYERS:
        index = layout.find_layer(*table.number(name))
        layers[name] = kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index))
    return layers


def on_grid(value):
    return round(value / GRID)


def where(frame, point, dbu):
    point = frame.inverted() * point
    return f"{point.x * dbu:.3f}, {point.y * dbu:.3f}"


def box_distance(first, second):
    dx = max(first.left - second.right, second.left - first.right, 0)
    dy = max(first.bottom - second.top, second.bottom - first.top, 0)
    return (dx * dx + dy * dy) ** 0.5


def choose_frame(gate, active, strip):
    if gate.height() >= gate.width():
        return kdb.Trans(kdb.Trans.R0 if strip.center().x > active.center().x else kdb.Trans.M90)
    return kdb.Trans(kdb.Trans.R270 if strip.center().y > active.center().y else kdb.Trans.R90)


def n_actives(layers):
    return (layers["Activ"] - layers["pSD"] - layers["NWell"]).merged()


def p_strips(layers):
    return ((layers["Activ"] & layers["pSD"]) - layers["NWell"]).merged()


# CHANNELS

def find_channels(layers, dbu):
    actives = n_actives(layers).interacting(layers["GatPoly"])
    strips = [polygon.bbox() for polygon in p_strips(layers).each()]
    contacts = layers["Cont"] - layers["GatPoly"]
    if actives.is_empty():
        raise FingerError("no top gate found: no GatPoly crosses an N+ Activ outside NWell")

    channels = []
    for polygon in actives.each():
        box = polygon.bbox()
        if not strips:
            raise FingerError(
                f"no top gate found: no P+ strip beside the channel active at {where(kdb.Trans(), box.center(), dbu)}"
            )
        strip = min(strips, key=lambda item: box_distance(item, box))
        gates = layers["GatPoly"] & kdb.Region(polygon)
        frame = choose_frame(next(gates.merged().each()).bbox(), box, strip)

        # Gate nearest the strip is the top gate
        gates = sorted((item.bbox() for item in gates.transformed(frame).merged().each()), key=lambda item: item.right)
        active = kdb.Region(polygon).transformed(frame)
        box = active.bbox()
        source = active & kdb.Region(kdb.Box(box.left, box.bottom, gates[0].left, box.top))
        drain = active & kdb.Region(kdb.Box(gates[-1].right, box.bottom, box.right, box.top))
        local = contacts.inside(kdb.Region(polygon)).transformed(frame)
        channels.append(Channel(frame, active, gates[0], gates[-1], source, local.inside(source), local.inside(drain)))
    return channels


# SILICIDE AT THE GATE EDGES
# Along a channel the N+ is read in three bands: from the source contacts to
# the bottom gate, between the gates, and from the top gate to the drain
# contacts. The Sal.e clearance before a contact row is silicided on purpose.
# Silicide that touches a gate, lies between the gates or forms an island
# inside a block counts.

def bands(channel):
    box = channel.active.bbox()
    source_end = box.left if channel.source_contacts.is_empty() else channel.source_contacts.bbox().right
    drain_end = box.right if channel.drain_contacts.is_empty() else channel.drain_contacts.bbox().left
    return {
        "source": (source_end, channel.bottom_gate.left),
        "middle": (channel.bottom_gate.right, channel.top_gate.left),
        "drain": (channel.top_gate.right, drain_end),
    }


def exposed_pieces(layers, channel, low, high, grid):
    if high <= low:
        return []
    box = channel.active.bbox()
    band = kdb.Region(kdb.Box(low, box.bottom, high, box.top)) & channel.active
    blocked = (layers["SalBlock"] + layers["GatPoly"]).transformed(channel.frame)
    return list((band - blocked).merged().snapped(grid, grid).each())


def counts(name, piece, low, high):
    if name == "source":
        return piece.right == high or piece.left > low
    if name == "drain":
        return piece.left == low or piece.right < high
    return True


def check_silicide(layers, channels, dbu):
    grid = round(GRID / dbu)
    total = 0
    largest, place = 0, ""
    ballast, source_block = None, None
    for channel in channels:
        for name, (low, high) in bands(channel).items():
            pieces = exposed_pieces(layers, channel, low, high, grid)
            boxes = [piece.bbox() for piece in pieces]
            for piece, piece_box in zip(pieces, boxes):
                if counts(name, piece_box, low, high):
                    total += piece.area()
                    if piece.area() > largest:
                        largest, place = piece.area(), where(channel.frame, piece_box.center(), dbu)

            # Unsilicided length from the gate to the silicide before the contacts
            beyond = [box for box in boxes if not counts(name, box, low, high)]
            if name == "drain":
                length = min([box.left for box in beyond] + [high]) - low
                ballast = length if ballast is None else min(ballast, length)
            elif name == "source":
                length = high - max([box.right for box in beyond] + [low])
                source_block = length if source_block is None else min(source_block, length)

    area = round(total * dbu * dbu, 6)
    figures = {
        "gates": 2 * len(channels),
        "silicided_area_um2": area,
        "ballast_um": None if ballast is None else round(ballast * dbu, 6),
        "source_block_um": None if source_block is None else round(source_block * dbu, 6),
    }
    failures = []
    if area > SILICIDED_AREA:
        failures.append(
            f"silicided_area_um2 = {area:g} of silicided N+ at a gate edge or inside a SalBlock at {place} "
            f"(limit {SILICIDED_AREA:g})"
        )
    if ballast is not None and ballast < round(BALLAST / dbu):
        failures.append(f"ballast_um = {figures['ballast_um']:g} of unsilicided drain N+ (limit {BALLAST:g})")
    if source_block is not None and source_block < round(SOURCE_BLOCK / dbu):
        failures.append(
            f"source_block_um = {figures['source_block_um']:g} of unsilicided source N+ (limit {SOURCE_BLOCK:g})"
        )
    return figures, failures


# VIA1 ALONG THE CONTACT ROWS

def split_rows(contacts):
    rows = []
    for box in sorted((item.bbox() for item in contacts.each()), key=lambda item: item.left):
        if rows and box.left < max(item.right for item in rows[-1]):
            rows[-1].append(box)
        else:
            rows.append([box])
    return rows


def row_gap(row, metal, vias):
    low = min(box.bottom for box in row)
    high = max(box.top for box in row)
    contacts = kdb.Region()
    for box in row:
        contacts.insert(box)
    cuts = vias.inside(metal.interacting(contacts))

    # Stretches from each end and between cuts
    gap, reach = 0, low
    for bottom, top in sorted((item.bbox().bottom, item.bbox().top) for item in cuts.each()):
        if top <= low or bottom >= high:
            continue
        gap = max(gap, bottom - reach)
        reach = max(reach, top)
    return max(gap, high - reach), kdb.Point(row[0].center().x, (low + high) // 2)


def check_via1(layers, channels, dbu):
    metal = layers["Metal1"].merged()
    rows = 0
    worst, place = None, ""
    for channel in channels:
        local_metal = metal.transformed(channel.frame)
        local_vias = layers["Via1"].transformed(channel.frame)
        for contacts in (channel.source_contacts, channel.drain_contacts):
            for row in split_rows(contacts):
                rows += 1
                gap, middle = row_gap(row, local_metal, local_vias)
                if worst is None or gap > worst:
                    worst, place = gap, where(channel.frame, middle, dbu)

    figures = {"contact_rows": rows, "via1_gap_um": None if worst is None else round(worst * dbu, 6)}
    failures = []
    if worst is None:
        failures.append("via1_gap_um: no source or drain contact row found")
    elif on_grid(figures["via1_gap_um"]) > on_grid(VIA1_GAP):
        failures.append(
            f"via1_gap_um = {figures['via1_gap_um']:g} without Via1 along the contact row at {place} "
            f"(limit {VIA1_GAP:g})"
        )
    return figures, failures


# N-WELL BEYOND THE SOURCES

def edge_gap(x, low, high, well, depth):
    probe = kdb.Region(kdb.Box(x - depth, low, x, high))
    boxes = [item.bbox() for item in (well & probe).decompose_trapezoids_to_region().each()]
    levels = sorted({low, high} | {min(max(value, low), high) for box in boxes for value in (box.bottom, box.top)})

    # Nearest well at every level along the edge
    worst = 0
    for bottom, top in zip(levels, levels[1:]):
        distances = [x - box.right for box in boxes if box.bottom <= bottom and box.top >= top]
        if not distances:
            return None
        worst = max(worst, min(distances))
    return worst


def source_gap(layers, channels, dbu):
    nwell = layers["NWell"].merged()
    depth = round(SEARCH_DEPTH / dbu)
    sources = 0
    worst, place = None, ""
    missing = ""
    for channel in channels:
        well = nwell.transformed(channel.frame)
        for polygon in channel.source.merged().each():
            sources += 1

            # Outer edges face away from the gates
            for edge in polygon.each_edge():
                if edge.dx() != 0 or edge.dy() <= 0:
                    continue
                middle = where(channel.frame, kdb.Point(edge.p1.x, (edge.p1.y + edge.p2.y) // 2), dbu)
                gap = edge_gap(edge.p1.x, edge.p1.y, edge.p2.y, well, depth)
                if gap is None:
                    missing = missing or middle
                elif worst is None or gap > worst:
                    worst, place = gap, middle

    figures = {"sources": sources, "nwell_gap_um": None if worst is None or missing else round(worst * dbu, 6)}
    failures = []
    if missing:
        failures.append(f"nwell_gap_um: no NWell within {SEARCH_DEPTH:g} um beyond the source edge at {missing}")
    elif worst is None:
        failures.append("nwell_gap_um: no source found")
    elif on_grid(figures["nwell_gap_um"]) > on_grid(NWELL_SPACE):
        failures.append(
            f"nwell_gap_um = {figures['nwell_gap_um']:g} beyond the source edge at {place} (NW.d1 {NWELL_SPACE:g})"
        )
    return figures, failures


# N-WELL RING AND TIES

def check_nwell(layers, channels, dbu):
    figures, failures = source_gap(layers, channels, dbu)
    nwell = layers["NWell"].merged()

    # Actives closed in by the ring
    devices = p_strips(layers)
    for channel in channels:
        devices += channel.to_layout(channel.active)
    devices = devices.merged()
    open_actives = devices.count() - devices.inside(nwell.holes()).count()

    # Ties joined to a source
    source_contacts = kdb.Region()
    for channel in channels:
        source_contacts += channel.to_layout(channel.source_contacts)
    source_metal = layers["Metal1"].merged().interacting(source_contacts)
    ties = ((layers["Activ"] - layers["pSD"]) & nwell).merged()
    joined = ties.interacting(layers["Cont"].inside(ties).interacting(source_metal))
    floating = nwell.not_interacting(joined)

    figures.update({
        "wells": nwell.count(),
        "open_actives": open_actives,
        "ties": ties.count(),
        "joined_ties": joined.count(),
        "floating_wells": floating.count(),
    })
    if nwell.is_empty():
        failures.append("wells = 0, no NWell round the finger")
    if open_actives:
        failures.append(f"open_actives = {open_actives} channel actives or P+ strips lie outside the NWell ring")
    if not floating.is_empty():
        middle = where(kdb.Trans(), next(floating.each()).bbox().center(), dbu)
        failures.append(
            f"floating_wells = {floating.count()}, the NWell at {middle} holds no N+ tie joined to a source"
        )
    return figures, failures


# ALL CHECKS

def check(path, cell):
    layout, top = read_layout(path, cell)
    layers = flatten(layout, top)
    channels = find_channels(layers, layout.dbu)
    figures, failures = {}, []
    for step in (check_silicide, check_via1, check_nwell):
        step_figures, step_failures = step(layers, channels, layout.dbu)
        figures.update(step_figures)
        failures += step_failures
    return figures, failures


# COMMAND LINE

def show(value):
    if value is None:
        return "none"
    if isinstance(value, float):
        return f"{value:g}"
    return str(value)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="oltrig.finger_layout", description="Layout checks of the stack finger.")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--cell", required=True)
    args = parser.parse_args(argv)

    try:
        figures, failures = check(args.gds, args.cell)
    except (GdsError, LayerError, FingerError) as error:
        print(f"oltrig.finger_layout: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {show(value)}")
    if failures:
        print(f"oltrig.finger_layout: {args.cell} fails: " + "; ".join(failures), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
