# klayout -zz -rd source=IN.gds -rd target=OUT.gds -r scripts/gds_post.py
import pya

POLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

layout = pya.Layout()
layout.read(source)
if len(layout.top_cells()) != 1:
    raise RuntimeError(f"{source}: expected one top cell, found {len(layout.top_cells())}")
top = layout.top_cell()

def region(layer):
    return pya.Region(top.begin_shapes_rec(layout.layer(*layer)))

def units(um):
    return round(um / layout.dbu)

# Magic writes rppd without EXTBlock, and reads it back as plain poly without
# one. Cover each resistor's whole poly body by 0.18 um, as the kit's Magic
# output rules intend, and close gaps under the 0.31 um EXTBlock space.
bodies = region(POLY).interacting(region(POLYRES)) + region(POLYRES)
block = bodies.merged().sized(units(0.18)).sized(units(0.155)).sized(-units(0.155))
if not block.is_empty():
    top.shapes(layout.layer(*EXTBLOCK)).insert(block)
print(f"EXTBlock: {block.count()} shapes over {region(POLYRES).merged().count()} resistors")

layout.write(target)
