import math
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


def disk(radius):
    # vertices on both axes, so the reach along x and y is exact and a diagonal falls short by under 0.01 %
    count = 256
    points = [db.Point(round(radius * math.cos(2 * math.pi * i / count)),
                        round(radius * math.sin(2 * math.pi * i / count))) for i in range(count)]
    return db.Polygon(points)


def reach(ties, radius):
    return ties.minkowski_sum(disk(radius)).merged()


def farthest(nplus, ties, dbu):
    box = (nplus + ties).bbox()
    low = 0
    high = math.ceil(1.001 * math.hypot(box.width(), box.height())) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if (nplus - reach(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high * dbu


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
    far = farthest(nplus, ties, dbu)
    uncovered = nplus - reach(ties, round(LUB_DISTANCE_UM / dbu))
    lub_violations = nplus.overlapping(uncovered).count()

print("lub_violations = %d" % lub_violations)
print("lub_far_um = %.3f" % far)

# M1.e, M1.f, Mn.e, Mn.f, TM2.bR
inductor = shapes(layout, cell, 27, 0)
for name, layer, datatype, rules in WIDE_SPACE:
    markers = wide_space(shapes(layout, cell, layer, datatype), rules, dbu)
    if name == "topmetal2":
        markers = markers.not_inside(inductor)
    print("wide_space_%s = %d" % (name, markers.count()))
