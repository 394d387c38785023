# ==================================================================================================
# cell_array.py: 16 x 16 bit cells and the rail band, IHP SG13G2
# ==================================================================================================
import os
import re
import sys

import klayout.db as db
from shapes import Shapes, snap


def cell_constant(name):
    """A number set in layout/bitcell.py, which is a script and is not imported."""
    text = open(os.path.join(os.path.dirname(os.path.abspath(__file__)), "bitcell.py")).read()
    return float(re.search(rf"^{name}\s*=\s*([0-9.]+)", text, re.M).group(1))


PITCH     = cell_constant("PITCH")
ROW_PITCH = cell_constant("ROW_PITCH")
TRACKS    = {"BL": 0.77, "BLB": 1.63, "VSS": 2.64}                 # as in bitcell.py
MIDDLE    = 1.20
PADS      = (-0.24, 2.64)
WL_Y      = (0.285, 0.445)

ROWS    = 16
COLUMNS = 16
SLICE   = 11.52         # the slices' pitch under the array, four columns each
VIA     = 0.19
WIRE    = 0.22
LEFT    = -0.72         # array's left edge: the cells' N-well overhang, where the word lines end
RIGHT   = PITCH * COLUMNS + 0.42
EDGE_VDD = PITCH * COLUMNS + 0.22   # the right-hand VDD strap, clear of column 15's VSS strap

# ---- rail band -----------------------------------------------------------------------------------
# The slices bring VDD up on Metal3 on column 0's middle track and VSS on column 1's. The array
# carries VSS straps on every column edge and leaves the middle tracks empty: a VDD strap there
# added 6.2 fF to each of its column's bit lines. Its VDD rails meet one strap at the right edge,
# since they carry only leakage and write current. Every strap and trunk ends on its own net's
# Metal2 rail in the band, VDD above and VSS below.
BAND     = 1.44
VDD_RAIL = (-0.51, -0.31)
VSS_RAIL = (-1.01, -0.81)
SLICE_VDD, SLICE_VSS = MIDDLE, PITCH + MIDDLE

source = sys.argv[1] if len(sys.argv) > 1 else "build/layout/bitcell.gds"
out    = sys.argv[2] if len(sys.argv) > 2 else "build/layout/array.gds"

ly = db.Layout()
ly.read(source)
cell = ly.cell("bitcell")
top = ly.create_cell("array")

M1, VIA2, M2, M3 = (ly.layer(n, 0) for n in (8, 29, 10, 30))
PIN  = {M1: ly.layer(8, 2), M2: ly.layer(10, 2), M3: ly.layer(30, 2)}
TEXT = {M1: ly.layer(8, 25), M2: ly.layer(10, 25), M3: ly.layer(30, 25)}

# The tile's own port labels would join every cell's nets in the flat extraction.
for lay in (*PIN.values(), *TEXT.values(), ly.layer(40, 25)):
    cell.shapes(lay).clear()


box = Shapes(top).box


def label(lay, net, x, y):
    box(PIN[lay], x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    top.shapes(TEXT[lay]).insert(db.DText(net, db.DTrans(db.DVector(snap(x), snap(y)))))


# ---- cells ---------------------------------------------------------------------------------------
# Odd rows are mirrored about their lower edge, so each pair shares a VDD edge and pairs share VSS.
def word_line_y(row):
    low, high = WL_Y
    return (row * ROW_PITCH + (low + high) / 2 if row % 2 == 0
            else (row + 1) * ROW_PITCH - (low + high) / 2)


for row in range(ROWS):
    if row % 2 == 0:
        trans = db.DTrans(db.DVector(0, row * ROW_PITCH))
    else:
        trans = db.DTrans(db.DTrans.M0, db.DVector(0, (row + 1) * ROW_PITCH))
    top.insert(db.DCellInstArray(cell.cell_index(), trans, db.DVector(PITCH, 0), db.DVector(),
                                 COLUMNS, 1))
    y = word_line_y(row)
    box(M1, LEFT, y - 0.08, 0.0, y + 0.08)
    label(M1, f"WL{row}", LEFT + 0.12, y)

# ---- band ----------------------------------------------------------------------------------------
for low, high in (VDD_RAIL, VSS_RAIL):
    box(M2, LEFT, low, RIGHT, high)


def strap(x, rail, y0, y1):
    box(M3, x - WIRE / 2, y0, x + WIRE / 2, y1)
    y = sum(rail) / 2
    box(VIA2, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


vdd_y, vss_y = sum(VDD_RAIL) / 2, sum(VSS_RAIL) / 2
for column in range(COLUMNS):
    x = PITCH * column
    strap(x + TRACKS["VSS"], VSS_RAIL, vss_y - 0.145, 0.0)
    for net in ("BL", "BLB"):
        box(M3, x + TRACKS[net] - WIRE / 2, -BAND, x + TRACKS[net] + WIRE / 2, 0.0)
strap(PADS[0], VSS_RAIL, vss_y - 0.145, 0.0)
for base in (SLICE * k for k in range(COLUMNS // 4)):
    strap(base + SLICE_VDD, VDD_RAIL, -BAND, vdd_y + 0.145)
    strap(base + SLICE_VSS, VSS_RAIL, -BAND, vss_y + 0.145)
strap(EDGE_VDD, VDD_RAIL, vdd_y - 0.145, ROWS * ROW_PITCH)
for edge in range(1, ROWS, 2):
    y = edge * ROW_PITCH
    box(M2, PITCH * COLUMNS - 0.10, y - 0.10, EDGE_VDD + 0.145, y + 0.10)
    box(VIA2, EDGE_VDD - VIA / 2, y - VIA / 2, EDGE_VDD + VIA / 2, y + VIA / 2)

# ---- ports ---------------------------------------------------------------------------------------
for column in range(COLUMNS):
    for net in ("BL", "BLB"):
        label(M3, f"{net}{column}", PITCH * column + TRACKS[net], -BAND + 0.2)
label(M2, "VDD", LEFT + 0.2, vdd_y)
label(M2, "VSS", LEFT + 0.2, vss_y)

# ---- write ---------------------------------------------------------------------------------------
# the band's lower edge, where the slices' top edge abuts, at y = 0
top.transform(db.DTrans(db.DVector(0, BAND)))
os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
ly.write(out)
box_ = top.dbbox()
print(f"array: {COLUMNS} x {ROWS} cells, {box_.width():.2f} x {box_.height():.2f} um, {out}")
