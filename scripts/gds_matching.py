# klayout -zz -rd gds=BLOCK.gds -rd block=NAME [-rd groups=FILE] -r scripts/gds_matching.py
# reads the matched devices of a drawn block back from its GDS: the gate centroid of every
# device, its offset from the group's first device and its second moment about itself (um2),
# the source/drain extension of every finger to the edge of its active area, and the share of
# each resistor unit's body under each metal
import fnmatch
import sys

import pya

# devices by the instance names that the layout scripts give them; the first of a group is
# the one the others are measured from
GROUPS = {
    "ptat_core": [
        ("widlar", [("M1", ["m1"]), ("M2", ["m2_*"]), ("MFL", ["mfl_*", "mfls_*"])]),
        ("mirror", [("M4", ["m4_*"]), ("M3", ["m3_*"]), ("MA", ["ma_*"]), ("MB5", ["mb5_*"])]),
        ("R1", [("R1", ["r1"])]),
    ],
    "ntat_core": [
        ("mirror", [("MPN", ["mpn_*"]), ("MBN", ["mbn_*"])]),
        ("R2", [("R2", ["r2"])]),
    ],
    "sum_trim": [
        ("R3", [("R3", ["whole", "cut*"])]),
    ],
}

ACTIVE = (1, 0)
POLY = (5, 0)
POLYRES = (128, 0)
METALS = [("metal1", (8, 0)), ("metal2", (10, 0)), ("metal3", (30, 0)), ("metal4", (50, 0)),
          ("metal5", (67, 0)), ("topmetal1", (126, 0)), ("topmetal2", (134, 0))]


def fail(message):
    print("gds_matching: " + message, file=sys.stderr)
    sys.exit(1)


def um(value):
    return value * layout.dbu


def region_of(inst, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return pya.Region()
    shapes = pya.RecursiveShapeIterator(layout, inst.cell, index)
    return pya.Region(shapes).transformed(inst.trans).merged()


def top_region(layer):
    index = layout.find_layer(*layer)
    if index is None:
        return pya.Region()
    return pya.Region(top.begin_shapes_rec(index)).merged()


def fingers(inst, active_all):
    # a finger is one gate; the channel runs across the gate, the way the poly does not overhang
    result = []
    poly = region_of(inst, POLY)
    for gate in (region_of(inst, ACTIVE) & poly).each():
        box = gate.bbox()
        strip = (poly & pya.Region(box.enlarged(1, 1))).bbox()
        across_y = strip.height() > box.height()
        width = box.height() if across_y else box.width()
        length = box.width() if across_y else box.height()
        centre = box.center()
        diffusion = None
        for shape in active_all.each():
            if shape.inside(centre):
                diffusion = shape.bbox()
        if diffusion is None:
            fail("a gate of %s at (%.3f, %.3f) lies on no active area" % (inst_name(inst), um(centre.x), um(centre.y)))
        if across_y:
            ends = (box.left - diffusion.left, diffusion.right - box.right)
        else:
            ends = (box.bottom - diffusion.bottom, diffusion.top - box.top)
        result.append({"x": um(centre.x), "y": um(centre.y), "w": um(width), "l": um(length),
                       "ends": (um(ends[0]), um(ends[1]))})
    return result


def inst_name(inst):
    name = inst.property(61)
    return name if name is not None else ""


try:
    gds
except NameError:
    fail("no gds given (-rd gds=FILE)")
try:
    block
except NameError:
    fail("no block given (-rd block=NAME)")
if block not in GROUPS:
    fail("no matched groups are known for block %s" % block)

layout = pya.Layout()
try:
    layout.read(gds)
except Exception as error:
    fail("cannot read %s: %s" % (gds, str(error).splitlines()[0]))
if layout.top_cells() is None or len(layout.top_cells()) != 1:
    fail("%s has no single top cell" % gds)
top = layout.top_cell()
if top.name != block:
    fail("the top cell of %s is %s, not %s" % (gds, top.name, block))

instances = list(top.each_inst())
active_all = top_region(ACTIVE)
metal_regions = [(name, top_region(layer)) for name, layer in METALS]

print("block %s" % block)
for group, devices in GROUPS[block]:
    reference = None
    for device, patterns in devices:
        chosen = [inst for inst in instances
                  if any(fnmatch.fnmatchcase(inst_name(inst), pattern) for pattern in patterns)]
        if not chosen:
            fail("%s has no instance named %s for %s" % (block, " or ".join(patterns), device))
        chosen.sort(key=inst_name)

        if group.startswith("R"):
            bodies = []
            for inst in chosen:
                body = region_of(inst, POLYRES)
                bodies.extend(body.each())
            if not bodies:
                fail("%s of %s holds no resistor body" % (device, block))
            bodies.sort(key=lambda polygon: (polygon.bbox().center().y, polygon.bbox().center().x))
            spans = {}
            for number, body in enumerate(bodies):
                area = body.area()
                shares = []
                for name, metal in metal_regions:
                    share = (metal & pya.Region(body)).area() / area
                    shares.append("%s %.3f" % (name, share))
                    low, high = spans.get(name, (1.0, 0.0))
                    spans[name] = (min(low, share), max(high, share))
                print("cover %s unit %d = %s" % (device, number, ", ".join(shares)))
            print("units %s = %d" % (device, len(bodies)))
            for name, _ in metal_regions:
                low, high = spans[name]
                print("cover_range %s %s = %.3f %.3f" % (device, name, low, high))
            continue

        found = []
        for inst in chosen:
            for finger in fingers(inst, active_all):
                finger["instance"] = inst_name(inst)
                found.append(finger)
        if not found:
            fail("%s of %s has no gate" % (device, block))
        area = sum(f["w"] * f["l"] for f in found)
        x = sum(f["x"] * f["w"] * f["l"] for f in found) / area
        y = sum(f["y"] * f["w"] * f["l"] for f in found) / area
        spread_x = sum((f["x"] - x) ** 2 * f["w"] * f["l"] for f in found) / area
        spread_y = sum((f["y"] - y) ** 2 * f["w"] * f["l"] for f in found) / area
        print("centroid %s = %.3f %.3f" % (device, x, y))
        print("second_moment %s = %.1f %.1f" % (device, spread_x, spread_y))
        if reference is None:
            reference = (device, x, y)
        else:
            print("offset %s %s = %.3f %.3f" % (reference[0], device, x - reference[1], y - reference[2]))
        for number, finger in enumerate(sorted(found, key=lambda f: (f["y"], f["x"]))):
            print("finger %s %d = %s %.3f %.3f w %.3f l %.3f ends %.3f %.3f" % (
                device, number, finger["instance"], finger["x"], finger["y"], finger["w"], finger["l"],
                finger["ends"][0], finger["ends"][1]))
        ends = [end for f in found for end in f["ends"]]
        print("extension %s = %.3f %.3f" % (device, min(ends), max(ends)))
