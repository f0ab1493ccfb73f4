# klayout -zz -rd source=IN.gds -rd target=OUT.gds -r scripts/gds_flat.py
# one flat cell for Magic's own extraction; the labels of the kit's device cells go, because
# every device carries the same terminal names and only the block's own labels name nets
import sys

import pya

layout = pya.Layout()
try:
    layout.read(source)
except Exception as error:
    print("gds_flat: cannot read %s: %s" % (source, str(error).splitlines()[0]), file=sys.stderr)
    sys.exit(1)
if len(layout.top_cells()) != 1:
    print("gds_flat: %s holds %d top cells, 1 expected" % (source, len(layout.top_cells())), file=sys.stderr)
    sys.exit(1)
top = layout.top_cell()
for cell in layout.each_cell():
    if cell.cell_index() != top.cell_index():
        for index in layout.layer_indexes():
            texts = [shape for shape in cell.shapes(index).each() if shape.is_text()]
            for shape in texts:
                cell.shapes(index).erase(shape)
top.flatten(True)
layout.write(target)
