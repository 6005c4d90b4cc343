from dataclasses import dataclass

import klayout.db as kdb

from oltrig.gds import GdsError, read_layout
from oltrig.layers import LayerError, kit_layers
from oltrig.lef import LefError, find_boundary


class WellError(Exception):
    pass


# The kit has no model of a plain N-well to substrate junction. Its ddnwpsub
# is the junction of an N-well over nBuLay to the substrate, which is what the
# DRC deck makes of a well as wide as the pull-up's, so the benches take it.
JUNCTION_MODEL = "ddnwpsub"


@dataclass(frozen=True)
class Well:
    area_um2: float
    perimeter_um: float

    def junction(self, well, substrate, name="xwell_junction"):
        return f"{name} {well} {substrate} {JUNCTION_MODEL} ab={self.area_um2:.6g}p pb={self.perimeter_um:.6g}u"

    def describe(self):
        return (
            f"well junction: {JUNCTION_MODEL} over the drawn floating well, {self.area_um2:.6g} um2 and "
            f"{self.perimeter_um:.6g} um, the kit's junction of an N-well over nBuLay to the substrate, "
            "because the kit has no model of a plain N-well to substrate junction"
        )


# FLOATING WELL
# The tap band runs past both side edges of the cell, so the floating well is
# the one N-well piece that lies wholly inside the cell's boundary.

def floating_well(gds, cell):
    try:
        layout, top = read_layout(gds, cell)
        layers = kit_layers()
        boundary = find_boundary(layout, top, layers)
        nwell = layout.find_layer(*layers.number("NWell"))
    except (GdsError, LayerError, LefError) as error:
        raise WellError(str(error)) from None
    if nwell is None:
        raise WellError(f"{gds} has no NWell layer")

    region = kdb.Region(top.begin_shapes_rec(nwell))
    region.merge()
    inside = [polygon for polygon in region.each() if polygon.bbox().inside(boundary)]
    if len(inside) != 1:
        raise WellError(f"{gds}: {cell} has {len(inside)} N-well pieces inside its boundary, not one floating well")
    polygon = inside[0]
    if polygon.holes():
        raise WellError(f"{gds}: the floating well of {cell} has a hole")
    dbu = layout.dbu
    return Well(polygon.area() * dbu * dbu, polygon.perimeter() * dbu)
