import sys

import klayout.db as db

LUB_DISTANCE_UM = 20.0

# (layer, datatype, [(wider than, run above, space), ...]) in um
WIDE_SPACE = [
    ("metal1", 8, 0, [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)]),
    ("metal2", 10, 0, [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ("metal3", 30, 0, [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ("metal4", 50, 0, [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ("metal5", 67, 0, [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ("topmetal2", 134, 0, [(5.0, 50.0, 5.0)]),
]


def shapes(layout, cell, layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def uncovered(nplus, pieces, radius):
    # a convex piece grown with square corners and then rounded with the same radius is its sum with a disk.
    # the arcs have 256 points, so a diagonal distance comes out under 0.01 % long
    grown = db.Region()
    for piece in pieces.interacting(nplus.sized(radius)).each():
        grown.insert(piece.sized(radius).round_corners(0, radius, 256))
    return nplus - grown


def farthest(nplus, pieces):
    # doubling, then bisection in database units. what one radius covers, every larger radius covers,
    # so only the part left over is carried on, which keeps large radii cheap
    low = 0
    high = 1000
    left = nplus
    while True:
        rest = uncovered(left, pieces, high)
        if rest.is_empty():
            break
        low, high, left = high, 2 * high, rest
    while high - low > 1:
        middle = (low + high) // 2
        rest = uncovered(left, pieces, middle)
        if rest.is_empty():
            high = middle
        else:
            low, left = middle, rest
    return high


def wide_space(metal, rules, dbu):
    markers = db.Region()
    for width, run, space in rules:
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half)

        # every limit is strict (wider than, run above, space below).
        # shielding stays off because the metal's own edges lie on the wide part and would hide every pair
        pairs = wide.separation_check(metal, round(space / dbu), metrics=db.Metrics.Projection,
                                      min_projection=round(run / dbu) + 1, shielded=False)
        markers += pairs.polygons(1)
    return markers.merged()


if len(sys.argv) != 3:
    sys.exit("usage: rules.py GDS CELL")
gds, top = sys.argv[1:]
layout = db.Layout()
try:
    layout.read(gds)
except RuntimeError as error:
    sys.exit("cannot read %s: %s" % (gds, error))
cell = layout.cell(top)
if cell is None:
    sys.exit("%s has no cell %s" % (gds, top))
dbu = layout.dbu

# derived layers as the layout rules define them, with the layout's extent standing in for the chip
world = db.Region(cell.bbox().enlarged(1000, 1000))
activ = shapes(layout, cell, 1, 0)
psd = shapes(layout, cell, 14, 0)
nwell = shapes(layout, cell, 31, 0)
pwell = world - (nwell + shapes(layout, cell, 46, 21)) + shapes(layout, cell, 46, 0)
nsd = world - (psd + shapes(layout, cell, 7, 21)) + shapes(layout, cell, 7, 0)

# LU.b
nplus = (activ & nsd & pwell).merged()
ties = (activ & psd).merged().inside(pwell)
if nplus.is_empty():
    far = 0.0
    lub_violations = 0
else:
    if ties.is_empty():
        sys.exit("%s has N+ Activ outside a well and no substrate tie" % top)
    pieces = ties.decompose_convex_to_region()
    pieces.merged_semantics = False
    far = farthest(nplus, pieces) * dbu
    lub_violations = nplus.overlapping(uncovered(nplus, pieces, round(LUB_DISTANCE_UM / dbu))).count()

print("lub_violations = %d" % lub_violations)
print("lub_far_um = %.3f" % far)

# M1.e, M1.f, Mn.e, Mn.f, TM2.bR
inductor = shapes(layout, cell, 27, 0)
for name, layer, datatype, rules in WIDE_SPACE:
    markers = wide_space(shapes(layout, cell, layer, datatype), rules, dbu)
    if name == "topmetal2":
        markers = markers.not_inside(inductor)
    print("wide_space_%s = %d" % (name, markers.count()))
