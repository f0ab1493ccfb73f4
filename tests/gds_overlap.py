# klayout -zz -rd gds=FILE.gds -rd under=128/0 -rd over=30/0,50/0 -r tests/gds_overlap.py
# prints how many merged shapes of one layer there are, flattened, and how many of them
# share area with a shape of any of the other layers
import pya


def layer_of(text):
    number, datatype = (int(part) for part in text.split("/"))
    return source.layer(number, datatype)


source = pya.Layout()
source.read(gds)
top = source.top_cell()
shapes = pya.Region(top.begin_shapes_rec(layer_of(under))).merged()
lines = pya.Region()
for text in over.split(","):
    lines += pya.Region(top.begin_shapes_rec(layer_of(text)))
print(shapes.count(), shapes.overlapping(lines.merged()).count())
