# ==================================================================================================
# bank.py: array, row decoder and four slices by abutment
# ==================================================================================================
import os
import sys

import klayout.db as db
from shapes import Shapes, snap

SLICES   = 4
SLICE    = 11.52        # the slices' pitch, four array columns each
ARRAY_X  = 0.72         # the array's left edge is at x = -0.72, where its word lines end

folder = sys.argv[1] if len(sys.argv) > 1 else "build/layout"
out    = sys.argv[2] if len(sys.argv) > 2 else os.path.join(folder, "bank.gds")

ly = db.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("bank")

M1, VIA1, M2, M3 = (ly.layer(n, 0) for n in (8, 19, 10, 30))
PIN  = {M1: ly.layer(8, 2), M2: ly.layer(10, 2), M3: ly.layer(30, 2)}
TEXT = {M1: ly.layer(8, 25), M2: ly.layer(10, 25), M3: ly.layer(30, 25)}


box = Shapes(top).box


def label(lay, net, x, y):
    box(PIN[lay], x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    top.shapes(TEXT[lay]).insert(db.DText(net, db.DTrans(db.DVector(snap(x), snap(y)))))


# ---- blocks --------------------------------------------------------------------------------------
# Each block's labels are read, then taken out of its copy: Magic flattens the bank before
# extraction, and four slices' DIN labels, or a slice's BL0 and the array's, would join by name.
def block(name):
    source = db.Layout()
    source.read(os.path.join(folder, f"{name}.gds"))
    pins = {}
    for cell in source.each_cell():
        for index in source.layer_indexes():
            info = source.get_info(index)
            if info.datatype not in (2, 25) or info.layer not in (8, 10, 30):
                continue
            if cell.name == name:
                for shape in cell.shapes(index).each():
                    if shape.is_text():
                        pins[shape.text_string] = (shape.dtext.x, shape.dtext.y)
            cell.shapes(index).clear()
    copy = ly.create_cell(name)
    copy.copy_tree(source.cell(name))
    return copy, pins


array, array_pins = block("array")
rowdec, rowdec_pins = block("rowdec")
colslice, slice_pins = block("colslice")

# ---- placement -----------------------------------------------------------------------------------
# The slices' top edge meets the array's band (its y = 0); the decoder's word lines meet the
# array's, row for row, at the array's left edge.
slice_height = colslice.dbbox().top
rowdec_width = rowdec.dbbox().right
array_at  = db.DVector(rowdec_width + ARRAY_X, slice_height)
rowdec_at = db.DVector(0, slice_height + array_pins["WL0"][1] - rowdec_pins["WL0"][1])
for row in range(16):
    offset = array_pins[f"WL{row}"][1] + array_at.y - rowdec_pins[f"WL{row}"][1] - rowdec_at.y
    assert abs(offset) < 0.001, f"word line {row} is {offset:.3f} um off the array's"

top.insert(db.DCellInstArray(array.cell_index(), db.DTrans(array_at)))
top.insert(db.DCellInstArray(rowdec.cell_index(), db.DTrans(rowdec_at)))
for k in range(SLICES):
    top.insert(db.DCellInstArray(colslice.cell_index(), db.DTrans(db.DVector(array_at.x + SLICE * k, 0))))

# ---- decoder supplies ----------------------------------------------------------------------------
# The decoder's tie columns run on Metal1 and the array's rails on Metal2. VDD: the band's VDD
# rail is carried 1.9 um left onto the end of the decoder's highest VDD level (y = 34.64 to 34.86
# in the decoder), which lands on its N-well tie column. VSS: the array's top VSS rail is carried
# over the decoder's top edge, clear of its word line 15 level, to its substrate tie column,
# which is lengthened 0.22 um to take the via.
vdd_x, vss_x = rowdec_pins["VDD"][0], rowdec_pins["VSS"][0]
band_vdd = array_at.y + array_pins["VDD"][1]
level_vdd = rowdec_at.y + 34.64
box(M2, vdd_x - 0.14, level_vdd, vdd_x + 0.145, band_vdd + 0.10)
box(M2, vdd_x - 0.14, band_vdd - 0.10, rowdec_width, band_vdd + 0.10)

rowdec_top = rowdec_at.y + rowdec.dbbox().top
box(M1, vss_x - 0.14, rowdec_top - 0.10, vss_x + 0.14, rowdec_top + 0.22)
box(M2, vss_x - 0.14, rowdec_top - 0.08, array_at.x + 0.08, rowdec_top + 0.22)
box(VIA1, vss_x - 0.095, rowdec_top + 0.07 - 0.095, vss_x + 0.095, rowdec_top + 0.07 + 0.095)

# ---- decoder inputs ------------------------------------------------------------------------------
# Metal3 straight down from the decoder's bottom edge to the bank's, under which nothing is drawn
for net in ("AQ2", "AQ3", "AQ4", "AQ5", "WLEN"):
    x = rowdec_pins[net][0]
    box(M3, x - 0.11, 0.0, x + 0.11, rowdec_at.y + 0.30)
    label(M3, net, x, 0.15)

# ---- ports ---------------------------------------------------------------------------------------
# the slices' full-width Metal2 levels at the last slice's right edge, their data at their bottom
right = array_at.x + SLICE * SLICES
for net in ("VDD", "VSS", "PRE", "PARKW", "SE", "WDEN", "Y0", "Y1", "Y2", "Y3"):
    label(M2, net, right - 0.20, slice_pins[net][1])
for k in range(SLICES):
    x = array_at.x + SLICE * k
    label(M3, f"DQ{k}", x + slice_pins["DIN"][0], slice_pins["DIN"][1])
    label(M3, f"SAO{k}", x + slice_pins["SAO"][0], slice_pins["SAO"][1])

# ---- supply seams on metal -----------------------------------------------------------------------
# Every substrate tie is VSS in the extraction, so LVS would pass with the decoder's VSS column
# left open. The seams are traced here on Metal1 to Metal3 alone.
trace = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
metal = [trace.make_layer(ly.layer(n, 0), f"l{n}") for n in (8, 19, 10, 29, 30)]
for lower, upper in zip(metal, metal[1:]):
    trace.connect(lower)
    trace.connect(lower, upper)
trace.connect(metal[-1])
trace.extract_netlist()


def net_at(layer, x, y):
    net = trace.probe_net(metal[(8, 19, 10, 29, 30).index(layer)], db.DPoint(x, y))
    assert net is not None, f"no metal at ({x:.2f}, {y:.2f}) on layer {layer}"
    return net.circuit().name, net.cluster_id


band_vss = array_at.y + array_pins["VSS"][1]
seams = {
    "VDD": [(10, array_at.x, band_vdd), (8, vdd_x, rowdec_at.y + 1.0),
            (10, right - 0.20, slice_pins["VDD"][1])],
    "VSS": [(10, array_at.x, band_vss), (8, vss_x, rowdec_at.y + 1.0),
            (10, right - 0.20, slice_pins["VSS"][1])],
}
ids = {net: {net_at(*point) for point in points} for net, points in seams.items()}
assert len(ids["VDD"]) == 1 and len(ids["VSS"]) == 1, f"a supply seam is open: {ids}"
assert ids["VDD"] != ids["VSS"], "VDD and VSS are joined on metal"

# ---- write ---------------------------------------------------------------------------------------
os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
ly.write(out)
bbox = top.dbbox()
print(f"bank: {bbox.width():.2f} x {bbox.height():.2f} um, {bbox.width() * bbox.height():,.0f} um2, "
      f"decoder at ({rowdec_at.x:.2f}, {rowdec_at.y:.2f}), array at ({array_at.x:.2f}, "
      f"{array_at.y:.2f}), {out}")
