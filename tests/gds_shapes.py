# klayout -zz -rd gds=FILE.gds -rd layer=111/0 -r tests/gds_shapes.py
# prints the merged shapes of one layer, flattened, one bounding box a line in um
import pya

number, datatype = (int(part) for part in layer.split("/"))
source = pya.Layout()
source.read(gds)
top = source.top_cell()
shapes = pya.Region(top.begin_shapes_rec(source.layer(number, datatype))).merged()
for polygon in sorted(shapes.each(), key=lambda p: (p.bbox().left, p.bbox().bottom)):
    box = polygon.bbox()
    print(f"{box.left * source.dbu:.3f} {box.bottom * source.dbu:.3f} {box.right * source.dbu:.3f} {box.top * source.dbu:.3f}")
