# klayout -zz -rd out=DIR -r tests/cases/matching_layout.py
# writes test layouts for the GDS matching measurement, all in um:
# known.gds, an ntat_core with MPN fingers at x = -10 and +10 and MBN fingers at x = -4 and +8,
# so MBN's centroid sits 2 um right of MPN's; MPN's left finger has 0.3 um of diffusion on its
# left and 0.5 um on its right, MBN's right finger the reverse; R2 has two 2 x 8 um bodies, the
# second half under metal4 and the first under nothing
# swapped.gds, the same with the two unequal extensions exchanged between the devices
# unnamed.gds, the same with no MBN instance
import pya


def device_cell(layout, name, left, right):
    # one finger, w 4 l 1, gate centred on the cell origin
    cell = layout.create_cell(name)
    active = layout.layer(1, 0)
    poly = layout.layer(5, 0)
    cell.shapes(active).insert(pya.DBox(-0.5 - left, -2.0, 0.5 + right, 2.0))
    cell.shapes(poly).insert(pya.DBox(-0.5, -2.5, 0.5, 2.5))
    return cell


def place(top, cell, name, x, y):
    instance = top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    instance.set_property(61, name)


def write(path, swapped, with_mbn):
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ntat_core")
    plain = device_cell(layout, "finger", 0.34, 0.34)
    uneven = device_cell(layout, "uneven", 0.3, 0.5)
    mirrored = device_cell(layout, "mirrored", 0.5, 0.3)
    first, second = (mirrored, uneven) if swapped else (uneven, mirrored)
    place(top, first, "mpn_1", -10.0, 0.0)
    place(top, plain, "mpn_2", 10.0, 0.0)
    if with_mbn:
        place(top, plain, "mbn_1", -4.0, 0.0)
        place(top, second, "mbn_2", 8.0, 0.0)

    resistor = layout.create_cell("r2_array")
    body = layout.layer(128, 0)
    resistor.shapes(body).insert(pya.DBox(0.0, 0.0, 2.0, 8.0))
    resistor.shapes(body).insert(pya.DBox(5.0, 0.0, 7.0, 8.0))
    place(top, resistor, "r2", 0.0, 20.0)
    top.shapes(layout.layer(50, 0)).insert(pya.DBox(4.0, 24.0, 8.0, 30.0))
    for cell in [cell for cell in layout.top_cells() if cell.name != "ntat_core"]:
        layout.delete_cell(cell.cell_index())
    layout.write(path)


write(out + "/known.gds", False, True)
write(out + "/swapped.gds", True, True)
write(out + "/unnamed.gds", False, False)
