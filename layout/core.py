# bierot_core layout

import math
import os

import klayout.db as db

# Unit counts of C1, C2 and C3 per side, and of each rotating capacitor
C1_UNITS = 24
C2_UNITS = 5
C3_UNITS = 5
ROTATING_UNITS = 2

OUTPUT = "build/gds/bierot_core.gds"

# Filter nodes in rotation order
NODES = ["n1p", "n2p", "n3p", "n1n", "n2n", "n3n"]
ROTATING = [f"r{c}" for c in range(6)]

# Unit pitch. Columns keep the top plates 1.64 um apart (TM1.b), and rows leave
# room below each unit for its top-plate tab, TopVia1 and Metal5 pad.
UNIT = 7.7
PITCH_X = 9.3
PITCH_Y = 11.1

# Track heights in an array row, the two sides of a capacitor far apart,
# because packed tracks coupled the nodes strongly (notes/layout-track-coupling.md)
TRACK_LOW = -1.0
TRACK_HIGH = 7.5
ROTATING_TRACK = 0.0

# Switch tile and row pitch. The rows share the arrays' pitch, so that each
# rotating capacitor sits level with its switch row.
TILE_W = 3.6
TILE_H = PITCH_Y
PMOS_Y = 4.0
RC_TRACK_Y = 7.0

# Node tracks and trunks go in pairs of one capacitor's two sides, with a vss
# shield between pairs. A coupling between n1p and n1n only adds to C1, while
# one between n1p and n2p joins two integrators.
NODE_TRACKS = ["n1p", "n1n", "vss", "n2p", "n2n", "vss", "n3p", "n3n"]
NODE_TRACK_Y = [-1.9 + 1.0 * i for i in range(len(NODE_TRACKS))]
TRUNK_PITCH = 2.5

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("bierot_core")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "NWell": (31, 0),
}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
VIA_SIZE = {"Cont": 0.16, "Via1": 0.19, "Via2": 0.19, "Via3": 0.19, "Via4": 0.19, "TopVia1": 0.42}


def rect(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(name, x, y):
    half = VIA_SIZE[name] / 2
    rect(name, x - half, y - half, x + half, y + half)


def label(metal, text, x, y):
    number = LAYERS[metal][0]
    top.shapes(layout.layer(number, 25)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def place(cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))


# Build the kit's PCells, one variant each
cmim = layout.create_cell("cmim", "SG13_dev", {"w": f"{UNIT}u", "l": f"{UNIT}u"})
nmos = layout.create_cell("nmos", "SG13_dev", {"w": "3u", "l": "0.13u", "ng": "1"})
pmos = layout.create_cell("pmos", "SG13_dev", {"w": "0.3u", "l": "0.13u", "ng": "1"})
ptap = layout.create_cell("ptap1", "SG13_dev", {"w": "1u", "l": "1u"})
ntap = layout.create_cell("ntap1", "SG13_dev", {"w": "1u", "l": "1u"})
for cell in (cmim, nmos, pmos, ptap, ntap):
    assert cell is not None and not cell.bbox().empty(), "a kit PCell was not built"


def common_centroid(positive, negative, units, columns, rows):
    """Place both sides of one capacitor on a grid: {(column, row): net}.

    Slots go in point-symmetric pairs from the centre out, each pair to one
    side in turn, so that each side's centroid is the grid's centre. An odd
    count splits the innermost pair between the sides, which moves the two
    centroids apart by that pair's spacing divided by the count.
    """
    def distance(slot):
        return ((slot[0] - (columns - 1) / 2) * PITCH_X) ** 2 + ((slot[1] - (rows - 1) / 2) * PITCH_Y) ** 2

    pairs = sorted({tuple(sorted([(i, j), (columns - 1 - i, rows - 1 - j)]))
                    for i in range(columns) for j in range(rows)}, key=lambda pair: (distance(pair[0]), pair))
    grid = {}
    if units % 2:
        (first, second), pairs = pairs[0], pairs[1:]
        grid[first], grid[second] = positive, negative
    for index, pair in enumerate(pairs[:units - units % 2]):
        grid.update({slot: (positive, negative)[index % 2] for slot in pair})
    return grid


def array_width(columns):
    return (columns + 1) * PITCH_X + 12.9


def capacitor_array(grid, columns, rows, track_y, left, y0):
    """Draw one array of units with a ring of dummies around it.

    grid gives the net of each live slot and track_y each net's track height
    in a row. Returns the tracks [(net, y, first stub x, last stub x)] and the
    array's box (left, bottom, right, top).
    """
    x0 = left + 2.6
    for j in range(-1, rows + 1):
        for i in range(-1, columns + 1):
            x, y = x0 + (i + 1) * PITCH_X, y0 + (j + 1) * PITCH_Y
            middle = x + UNIT / 2
            place(cmim, x, y)

            # bring the top plate down to a TopVia1 between the rows
            rect("TopMetal1", middle - 0.82, y - 1.80, middle + 0.82, y + 1.0)
            via("TopVia1", middle, y - 1.17)
            rect("Metal5", middle - 0.31, y - 1.48, middle + 0.31, y - 0.86)

            # tie a dummy's top plate to its vss bottom plate
            net = grid.get((i, j))
            if net is None:
                rect("Metal5", middle - 0.31, y - 1.48, middle + 0.31, y - 0.6)
                continue

            # run a live unit's stub across every track, with one via
            via("Via4", middle, y - 1.17)
            rect("Metal4", middle - 0.15, y - 1.48, middle + 0.15, y + max(track_y.values()) + 0.15)
            via("Via3", middle, y + track_y[net])

    # list each net's track in each row, between its first and last unit
    tracks = []
    for j in range(rows):
        for net, height in track_y.items():
            here = [x0 + (i + 1) * PITCH_X + UNIT / 2 for i in range(columns) if grid.get((i, j)) == net]
            if here:
                tracks.append((net, y0 + (j + 1) * PITCH_Y + height, min(here), max(here)))

    # join the bottom plates: a Metal5 strip a row, bars at both ends
    right = left + array_width(columns)
    bottom, top_y = y0 - 0.6, y0 + (rows + 1) * PITCH_Y + 8.3
    for j in range(rows + 2):
        rect("Metal5", left, y0 + j * PITCH_Y - 0.6, right, y0 + j * PITCH_Y + 8.3)
    rect("Metal5", left, bottom, left + 2.0, top_y)
    rect("Metal5", right - 2.0, bottom, right, top_y)
    return tracks, (left, bottom, right, top_y)


def switch(x, y, node):
    """One transmission gate: rc on the left terminal, node on the right."""
    place(nmos, x, y)
    place(pmos, x, y + PMOS_Y)
    place(ptap, x, y - 2.4)
    place(ntap, x, y + 5.3)

    # contact the NMOS gate below, to its phase line
    rect("GatPoly", x + 0.34, y - 0.45, x + 0.47, y - 0.18)
    rect("GatPoly", x + 0.255, y - 0.75, x + 0.555, y - 0.45)
    via("Cont", x + 0.405, y - 0.6)
    rect("Metal1", x - 1.8, y - 0.75, x + 0.555, y - 0.45)
    via("Via1", x - 1.65, y - 0.6)

    # contact the PMOS gate above, to its inverted phase line
    rect("GatPoly", x + 0.34, y + PMOS_Y + 0.48, x + 0.47, y + PMOS_Y + 0.75)
    rect("GatPoly", x + 0.255, y + PMOS_Y + 0.75, x + 0.555, y + PMOS_Y + 1.05)
    via("Cont", x + 0.405, y + PMOS_Y + 0.9)
    rect("Metal1", x - 1.25, y + PMOS_Y + 0.75, x + 0.555, y + PMOS_Y + 1.05)
    via("Via1", x - 1.1, y + PMOS_Y + 0.9)

    # join the two devices' terminals
    rect("Metal1", x + 0.07, y, x + 0.23, y + PMOS_Y + 0.3)
    rect("Metal1", x + 0.58, y, x + 0.74, y + PMOS_Y + 0.3)

    # take the left terminal up to the rc track
    rect("Metal1", x - 0.6, y + 3.3, x + 0.23, y + 3.7)
    via("Via1", x - 0.45, y + 3.5)
    rect("Metal2", x - 0.6, y + 3.3, x - 0.3, y + RC_TRACK_Y + 0.3)
    via("Via2", x - 0.45, y + RC_TRACK_Y)

    # run the right terminal's stub across every node track, with one via
    rect("Metal1", x + 0.58, y + 3.3, x + 1.35, y + 3.7)
    via("Via1", x + 1.2, y + 3.5)
    rect("Metal2", x + 1.05, y + NODE_TRACK_Y[0] - 0.15, x + 1.35, y + NODE_TRACK_Y[-1] + 0.15)
    via("Via2", x + 1.2, y + NODE_TRACK_Y[NODE_TRACKS.index(node)])


# Stack one array for each pair of history capacitors, right edges aligned.
# Within a row the two sides' tracks lie a whole unit apart.
array_tracks, bottom = [], 0.0
for (positive, negative), units in ((("n1p", "n1n"), C1_UNITS), (("n2p", "n2n"), C2_UNITS),
                                    (("n3p", "n3n"), C3_UNITS)):
    columns = 2 * math.ceil(math.sqrt(2 * units) / 2)
    rows = math.ceil(2 * units / columns)
    grid = common_centroid(positive, negative, units, columns, rows)
    heights = {positive: TRACK_LOW, negative: TRACK_HIGH}
    tracks, box = capacitor_array(grid, columns, rows, heights, -array_width(columns), bottom + 0.6)
    array_tracks += tracks
    bottom = box[3] + 3.0
rect("Metal5", -2.0, 0.0, 0.0, bottom - 3.0)

# Place a vertical Metal4 trunk a node, right of the arrays
trunk_x = {net: 2.0 + TRUNK_PITCH * index for index, net in enumerate(NODE_TRACKS) if net != "vss"}
shield_x = [2.0 + TRUNK_PITCH * index for index, net in enumerate(NODE_TRACKS) if net == "vss"]
jump_x = 2.0 + TRUNK_PITCH * len(NODE_TRACKS) + 0.5
matrix_x = jump_x + 4.0
matrix_y = 8.0

# Draw the switch matrix: row c is rotating capacitor rc, column k is phase k
matrix_tracks = []
for c in range(6):
    y = matrix_y + c * TILE_H
    for k in range(6):
        switch(matrix_x + k * TILE_W, y, NODES[(c + k) % 6])
    matrix_tracks += [(net, y + track_y) for net, track_y in zip(NODE_TRACKS, NODE_TRACK_Y) if net != "vss"]

    # add the supply rails and the row's n-well
    rect("Metal1", matrix_x - 3.2, y - 2.4, matrix_x + 5 * TILE_W + 1.6, y - 1.4)
    rect("Metal1", matrix_x - 2.0, y + 5.3, matrix_x + 5 * TILE_W + 3.0, y + 6.3)
    rect("NWell", matrix_x - 0.6, y + 3.69, matrix_x + 5 * TILE_W + 1.4, y + 6.54)
matrix_top = matrix_y + 5 * TILE_H + 6.54
matrix_end = matrix_x + 5 * TILE_W + 1.6

# Run the phase lines up through every row
for k in range(6):
    x = matrix_x + k * TILE_W
    rect("Metal2", x - 1.8, matrix_y - 0.75, x - 1.5, matrix_top + 1.5)
    rect("Metal2", x - 1.25, matrix_y - 0.75, x - 0.95, matrix_top + 1.5)
    label("Metal2", f"p{k}", x - 1.65, matrix_top + 1.2)
    label("Metal2", f"pb{k}", x - 1.1, matrix_top + 1.2)

# Join the rails: vss on the left, vdd on the right
rect("Metal1", matrix_x - 3.2, matrix_y - 4.6, matrix_x - 2.2, matrix_y + 5 * TILE_H + 4.0)
rect("Metal1", matrix_x + 5 * TILE_W + 2.0, matrix_y + 5.3, matrix_x + 5 * TILE_W + 3.0, matrix_y + 5 * TILE_H + 6.3)
label("Metal1", "vss", matrix_x - 2.7, matrix_y - 2.0)
label("Metal1", "vdd", matrix_x + 5 * TILE_W + 2.5, matrix_y + 6.0)

# Take the matrix tracks over the trunks on Metal5
for net, y in matrix_tracks:
    rect("Metal3", jump_x - 0.25, y - 0.15, matrix_end, y + 0.15)
    rect("Metal4", jump_x - 0.25, y - 0.15, jump_x + 0.25, y + 0.15)
    via("Via3", jump_x, y)
    via("Via4", jump_x, y)
    rect("Metal5", trunk_x[net] - 0.25, y - 0.15, jump_x + 0.25, y + 0.15)
    via("Via4", trunk_x[net], y)

# Run the array tracks to their trunks
for net, y, first, _ in array_tracks:
    rect("Metal3", first - 0.3, y - 0.15, trunk_x[net] + 0.25, y + 0.15)
    via("Via3", trunk_x[net], y)

# Place the rotating capacitors right of the matrix, rc's units level with
# switch row c, and run each rc track straight through. This gives up a common
# centroid among them for equal and short wiring (notes/layout-track-coupling.md).
grid = {(i, c): net for c, net in enumerate(ROTATING) for i in range(ROTATING_UNITS)}
heights = {net: ROTATING_TRACK for net in ROTATING}
rotating_y = matrix_y + RC_TRACK_Y - ROTATING_TRACK - PITCH_Y
rotating_tracks, rotating_box = capacitor_array(grid, ROTATING_UNITS, len(ROTATING), heights,
                                                matrix_end + 4.0, rotating_y)
for net, y, _, last in rotating_tracks:
    rect("Metal3", matrix_x - 0.6, y - 0.15, last + 0.3, y + 0.15)
    label("Metal3", net, last, y)

# Draw and label the trunks
for net, x in trunk_x.items():
    ys = [y for name, y, *_ in array_tracks + matrix_tracks if name == net]
    rect("Metal4", x - 0.25, min(ys) - 0.3, x + 0.25, max(ys) + 0.3)
    label("Metal4", net, x, max(ys))

# Tie the node-track shields to the vss bar
for c in range(6):
    for net, track_y in zip(NODE_TRACKS, NODE_TRACK_Y):
        if net == "vss":
            y = matrix_y + c * TILE_H + track_y
            rect("Metal3", matrix_x - 3.0, y - 0.15, matrix_end, y + 0.15)
            rect("Metal2", matrix_x - 2.95, y - 0.25, matrix_x - 2.45, y + 0.25)
            via("Via2", matrix_x - 2.7, y)
            via("Via1", matrix_x - 2.7, y)

# Join the arrays' bottom plates to the matrix's vss bar, through the
# rotating array's lowest row of dummies
link_y = rotating_y
rect("Metal5", -2.0, link_y - 0.5, rotating_box[0] + 2.0, link_y + 0.5)
for name in ("Via1", "Via2", "Via3", "Via4"):
    via(name, matrix_x - 2.7, link_y)
for name in ("Metal2", "Metal3", "Metal4"):
    rect(name, matrix_x - 3.0, link_y - 0.3, matrix_x - 2.4, link_y + 0.3)

# Shield the trunk groups from each other
top_y = max(y for _, y, *_ in array_tracks + matrix_tracks) + 0.3
for x in shield_x:
    rect("Metal4", x - 0.25, link_y - 0.5, x + 0.25, top_y)
    via("Via4", x, link_y)

# Write the GDS
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
box = top.dbbox()
print(f"wrote {OUTPUT}: {box.width():.1f} um x {box.height():.1f} um")
