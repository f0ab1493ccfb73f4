# klayout -zz -rd gds=FILE.gds -r tests/gds_devices.py
# prints the gates inside and outside the n-well, the rppd bodies and the mim plates of a
# layout, flattened, then the labels of its top cell
import pya

layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()


def region(number, datatype):
    return pya.Region(top.begin_shapes_rec(layout.layer(number, datatype))).merged()


gates = region(5, 0) & region(1, 0)
nwell = region(31, 0)
print("nmos", (gates - nwell).count())
print("pmos", (gates & nwell).count())
print("rppd", region(128, 0).count())
print("mim", region(36, 0).count())

labels = set()
for index in layout.layer_indexes():
    for shape in top.shapes(index).each():
        if shape.is_text():
            labels.add(shape.text_string)
print("labels", " ".join(sorted(labels)))
