#!/usr/bin/env python3
"""Sequencer block fill."""

# The kit's filler macros (sg13g2_filler_ActGatP.lym, sg13g2_filler_Metal.lym)
# fill only the opening of an EdgeSeal ring, which a block does not have. This
# script keeps their keep-outs, but fills the block's die area (the prBoundary
# shape) instead, with denser patterns within the filler rules.

import argparse
import sys

import klayout.db as db

BOUNDARY = (189, 4)
FILLER = 22
NOFILL = 23
SLIT = 24

ACTIV, GATPOLY, CONT, PSD, TRANS, SALBLOCK, NWELL, NBULAY = (
    1, 5, 6, 14, 26, 28, 31, 32)
NSD_BLOCK, PWELL_BLOCK, NO_METAL_FILLER = (7, 21), (46, 21), (160, 0)
METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67}

# Least filler space (AFil.b, GFil.c, MxFil.b)
SPACING = {ACTIV: 0.42, GATPOLY: 0.8, **{number: 0.42 for number in METALS.values()}}

# Fill is held this far inside the die edge, so that the block's fill keeps
# the filler spacing to whatever abuts it.
EDGE_MARGIN_UM = 1.0

# Patterns, largest first, as (shapes, x pitch, y pitch, margin) in um, where
# margin is the space left between a pattern and the next, smaller one
# Each GatPoly bar crosses its Activ square with 0.3 um to spare on both
# sides, because a filler bar that ends over Activ filler breaks GFil.j.
FRONT_PATTERNS = [
    ({ACTIV: [(0.3, 0.0, 3.9, 3.6)],
      GATPOLY: [(0.0, 0.5, 4.2, 1.5), (0.0, 2.3, 4.2, 3.3)]}, 5.0, 4.1, 0.8),
    ({ACTIV: [(0.0, 0.0, 1.0, 1.0)]}, 1.6, 1.6, 0.42),
]
METAL_PATTERNS = [
    ({"metal": [(0.0, 0.0, 4.0, 4.0)]}, 5.0, 5.0, 0.42),
    ({"metal": [(0.0, 0.0, 1.0, 1.0)]}, 2.5, 2.5, 0.42),
]


class FillError(Exception):
    """The layout cannot be filled as asked."""


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def ring(shapes, distance):
    """A band of the given half-width around the edges of shapes."""
    return shapes.sized(distance) - shapes.sized(-distance)


def fill(layout, cell, area, patterns, name, layer_of=lambda key: key):
    """Fill area with the patterns in turn, each in what the last one left."""
    dbu = layout.dbu
    for number, (shapes, pitch_x, pitch_y, margin) in enumerate(patterns):
        pattern = layout.create_cell(f"{name}_FILL_{number}")
        footprint = db.DBox()
        for key, boxes in shapes.items():
            target = layout.layer(layer_of(key), FILLER)
            extent = db.DBox()
            for box in boxes:
                pattern.shapes(target).insert(db.DBox(*box))
                extent += db.DBox(*box)
            space = round(SPACING[layer_of(key)] / dbu)
            gaps = (round((pitch_x - extent.width()) / dbu), round((pitch_y - extent.height()) / dbu))
            if min(gaps) < space:
                raise FillError(f"{name} pattern {number} repeats closer than {space * dbu} um")
            footprint += extent

        left = db.Region()
        cell.fill_region(area, pattern.cell_index(), footprint.to_itype(dbu),
                         db.DVector(pitch_x, 0).to_itype(dbu),
                         db.DVector(0, pitch_y).to_itype(dbu),
                         None, left, db.DVector(margin, margin).to_itype(dbu), None)
        area = left


def fill_block(layout, cell):
    """Add Activ, GatPoly and Metal1 to Metal5 filler shapes to cell."""
    die = region(layout, cell, BOUNDARY)
    if die.is_empty():
        raise FillError("the layout has no prBoundary (189/4) to fill")

    def um(value):
        return int(round(value / layout.dbu))

    def layer(number, datatype=0):
        return region(layout, cell, (number, datatype))

    inside = die.sized(-um(EDGE_MARGIN_UM))
    activ, gatpoly, cont = layer(ACTIV), layer(GATPOLY), layer(CONT)
    trans, wells = layer(TRANS), layer(NWELL) + layer(NBULAY)

    # Activ keep-outs (AFil.b, c, c1, d, e, i)
    activ_out = ((gatpoly + cont).sized(um(1.1)) + activ.sized(um(0.42))
                 + trans.sized(um(1.0)) + ring(wells, um(1.0))
                 + ring(layer(*PWELL_BLOCK), um(1.5)) + layer(ACTIV, NOFILL)
                 + layer(ACTIV, FILLER).sized(um(0.42)))

    # GatPoly keep-outs (GFil.c, d, e, f)
    gatpoly_out = ((activ + gatpoly + cont + layer(PSD) + layer(*NSD_BLOCK)
                    + layer(SALBLOCK)).sized(um(1.1))
                   + trans.sized(um(1.1)) + ring(wells, um(1.1))
                   + layer(GATPOLY, NOFILL) + layer(GATPOLY, FILLER).sized(um(0.8)))

    # Fill front end where both fillers may go, as the kit's macro does
    fill(layout, cell, inside - activ_out - gatpoly_out, FRONT_PATTERNS, "FRONT")

    # Fill metal around drawn metal and the router's fill (MxFil.b, c, d)
    for name, number in METALS.items():
        keep_out = (layer(number).sized(um(0.42)) + layer(number, FILLER).sized(um(0.42))
                    + trans.sized(um(1.0)) + layer(number, NOFILL) + layer(number, SLIT)
                    + layer(*NO_METAL_FILLER))
        fill(layout, cell, inside - keep_out, METAL_PATTERNS, name.upper(),
             lambda key, number=number: number)


def shape_count(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return 0
    return sum(1 for _ in cell.begin_shapes_rec(index))


def density(layout, cell, number):
    """Merged drawn and filler area of a layer over the die area."""
    die = region(layout, cell, BOUNDARY)
    shapes = region(layout, cell, (number, 0)) + region(layout, cell, (number, FILLER))
    return (shapes.merged() & die).area() / die.area()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("input", help="the block's final GDS")
    parser.add_argument("output", help="the filled GDS to write")
    options = parser.parse_args(argv)

    layout = db.Layout()
    try:
        layout.read(options.input)
    except RuntimeError as error:
        print(f"fill.py: cannot read {options.input}: {error}", file=sys.stderr)
        return 1
    if len(layout.top_cells()) != 1:
        print(f"fill.py: {options.input} has not exactly one top cell", file=sys.stderr)
        return 1
    cell = layout.top_cell()

    # Fill and report each layer's density
    layers = {"Activ": ACTIV, "GatPoly": GATPOLY, **METALS}
    before = {name: shape_count(layout, cell, (number, FILLER)) for name, number in layers.items()}
    try:
        fill_block(layout, cell)
    except FillError as error:
        print(f"fill.py: {error}", file=sys.stderr)
        return 1
    for name, number in layers.items():
        added = shape_count(layout, cell, (number, FILLER)) - before[name]
        print(f"fill: {name:8s} {added:5d} filler shapes added, "
              f"density {100 * density(layout, cell, number):.1f} %")

    layout.write(options.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
