# ==================================================================================================
# bitcell.py: 6T bit cell layout, IHP SG13G2
# ==================================================================================================
import os
import sys

import klayout.db as db

KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [KIT, KIT + "/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev
from shapes import Shapes, snap  # noqa: E402

# ---- grid ----------------------------------------------------------------------------------------
# x from the column's left edge, y from the cell's VSS edge; the cell above is mirrored about its
# VDD edge at ROW_PITCH. The left half mirrors the right about x = 1.20, the column's middle track,
# and the VSS and VDD pads at -0.24 and 2.64 are shared with the neighbouring columns.
PITCH     = 2.88        # the slice's column pitch
ROW_PITCH = 2.43        # VDD edge: two PMOS poly end caps and their space
MIDDLE    = 1.20
NROW      = 0.625       # NMOS Activ: a substrate tie and two word lines below it
PROW      = 1.935       # PMOS Activ: two cross-coupling poly branches below it
VIA       = 0.19
WIRE      = 0.22        # Metal3 width
RAIL      = 0.10        # half width of a Metal2 rail, centred on the cell edge
# Metal3: the bit lines on the slice's tracks and a VSS strap on the column edge. The middle track
# stays empty: a VDD strap there at the least space added 0.58 fF to each bit line a cell.
TRACKS    = {"BL": 0.77, "BLB": 1.63, "VSS": 2.64}
PADS      = (-0.24, 2.64)   # VSS and VDD pads, one a column

# ---- devices -------------------------------------------------------------------------------------
# (name, kind, w, l, x, y) of the PCell's Activ corner. The access device's storage pad lies on
# the pull-down's, both contacts in one place, so the node is one diffusion.
DEVICES = [
    ("PD1", "nmos", 0.36, 0.13, -0.39, NROW),           # pull-down, beta 2.0 on the access device
    ("PG1", "nmos", 0.18, 0.13, 0.12,  NROW + 0.03),    # access, minimum L for leakage
    ("PG2", "nmos", 0.18, 0.13, 1.41,  NROW + 0.03),
    ("PD2", "nmos", 0.36, 0.13, 1.98,  NROW),
    ("PU1", "pmos", 0.15, 0.34, -0.39, PROW),           # pull-up, L 0.34 for leakage
    ("PU2", "pmos", 0.15, 0.34, 1.71,  PROW),
]

# ---- layers --------------------------------------------------------------------------------------
ly = db.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("bitcell")

ACTIV, POLY, CONT, M1, VIA1, M2, VIA2, M3, PSD, NWELL = (
    ly.layer(n, 0) for n in (1, 5, 6, 8, 19, 10, 29, 30, 14, 31))
PIN  = {M1: ly.layer(8, 2), M2: ly.layer(10, 2), M3: ly.layer(30, 2)}
TEXT = {M1: ly.layer(8, 25), M2: ly.layer(10, 25), M3: ly.layer(30, 25), "sub": ly.layer(40, 25)}


draw = Shapes(top)
box, square = draw.box, draw.square


def mirror(x0, x1):
    return 2 * MIDDLE - x1, 2 * MIDDLE - x0


# ---- transistors ---------------------------------------------------------------------------------
for name, kind, w, l, x, y in DEVICES:
    cell = ly.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": 1})
    active = cell.dbbox_per_layer(ACTIV)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - active.left, y - active.bottom)))

# ---- word line -----------------------------------------------------------------------------------
# Each access gate drops to a poly pad under the NMOS row and a contact onto the Metal1 word line.
WL_Y = (0.285, 0.445)
for gate in (0.555, 2 * MIDDLE - 0.555):
    box(POLY, gate - 0.065, WL_Y[1] + 0.06, gate + 0.065, NROW + 0.03 - 0.11)
    box(POLY, gate - 0.15, WL_Y[0] - 0.07, gate + 0.15, WL_Y[1] + 0.07)
    square(CONT, gate, sum(WL_Y) / 2, 0.16)
box(M1, 0.0, WL_Y[0], PITCH, WL_Y[1])

# ---- cross-coupling ------------------------------------------------------------------------------
# Each inverter's gate joins its PMOS and NMOS gates in one poly block; a branch runs from it under
# the other inverter's drain strap. QB's branch runs low, Q's high, so the two never meet.
for x0, x1 in ((-0.05, 0.32), mirror(-0.05, 0.32)):
    box(POLY, x0, NROW + 0.53, x1, PROW - 0.095)
BRANCH_A = (NROW + 0.63, NROW + 0.76)                   # QB, to the right inverter's drains
BRANCH_B = (PROW - 0.20, PROW - 0.07)                   # Q, to the left inverter's drains
box(POLY, 0.32, BRANCH_A[0], 1.60, BRANCH_A[1])
box(POLY, 1.60, BRANCH_A[0], 1.90, BRANCH_A[0] + 0.30)
square(CONT, 1.75, BRANCH_A[0] + 0.15, 0.16)
box(POLY, 0.80, BRANCH_B[0], 2.08, BRANCH_B[1])
box(POLY, 0.50, BRANCH_B[1] - 0.30, 0.80, BRANCH_B[1])
square(CONT, 0.65, BRANCH_B[1] - 0.15, 0.16)

# Q: NMOS drain, contact B, PMOS drain
box(M1, 0.19, NROW, 0.35, BRANCH_B[1] - 0.02)
box(M1, 0.19, BRANCH_B[1] - 0.28, 0.78, BRANCH_B[1] - 0.02)
box(M1, 0.46, BRANCH_B[1] - 0.28, 0.62, PROW + 0.28)
# QB: NMOS drain, contact A, PMOS drain
box(M1, 2.05, NROW, 2.21, BRANCH_A[0] + 0.28)
box(M1, 1.62, BRANCH_A[0] + 0.02, 2.21, BRANCH_A[0] + 0.28)
box(M1, 1.78, BRANCH_A[0] + 0.02, 1.94, PROW + 0.28)

# ---- well tie ------------------------------------------------------------------------------------
# The N-well tie sits between the pull-ups and runs to the VDD edge, where it meets the mirrored
# row's. The substrate tie sits on the VSS edge at the VSS pad, whole in each cell so that the cell
# alone meets LU.b; the mirrored row's copy lies on it.
box(ACTIV, MIDDLE - 0.15, PROW, MIDDLE + 0.15, ROW_PITCH)
square(CONT, MIDDLE, PROW + 0.15, 0.16)
box(M1, MIDDLE - 0.105, PROW + 0.02, MIDDLE + 0.105, ROW_PITCH + 0.15)
box(NWELL, -0.70, PROW - 0.31, PITCH + 0.22, ROW_PITCH + 0.24)
TIE = PADS[1]
box(ACTIV, TIE - 0.175, -0.175, TIE + 0.175, 0.175)
box(PSD, TIE - 0.26, -0.25, TIE + 0.26, 0.25)
square(CONT, TIE, 0.0, 0.16)
box(M1, TIE - 0.22, -0.105, TIE + 0.22, 0.105)
square(VIA1, TIE, 0.0, VIA)

# ---- bit lines, rails and straps -----------------------------------------------------------------
PAD_Y = NROW + 0.18
for pad, track in ((0.84, TRACKS["BL"]), (2 * MIDDLE - 0.84, TRACKS["BLB"])):
    box(M1, pad - 0.11, NROW + 0.035, pad + 0.11, NROW + 0.47)
    square(VIA1, pad, PAD_Y, VIA)
    box(M2, min(pad, track) - 0.20, NROW - 0.01, max(pad, track) + 0.20, NROW + 0.37)
    square(VIA2, track, PAD_Y, VIA)
for pad in PADS:
    # VSS: pull-down sources up to the Metal2 rail on the VSS edge and the Metal3 strap
    box(M1, pad - 0.105, NROW, pad + 0.105, NROW + 0.435)
    square(VIA1, pad, PAD_Y, VIA)
    box(M2, pad - 0.19, -RAIL, pad + 0.19, NROW + 0.37)
    square(VIA2, pad, PAD_Y, VIA)
    # VDD: pull-up sources up to the Metal2 rail on the VDD edge
    box(M1, pad - 0.105, PROW + 0.02, pad + 0.105, ROW_PITCH)
    square(VIA1, pad, PROW + 0.19, VIA)
    box(M2, pad - 0.10, PROW, pad + 0.10, ROW_PITCH)
box(M2, PADS[0] - 0.19, -RAIL, PADS[1] + 0.19, RAIL)
box(M2, PADS[0] - 0.19, ROW_PITCH - RAIL, PADS[1] + 0.19, ROW_PITCH + RAIL)
# the N-well tie's via onto the VDD rail lies on the edge, shared with the mirrored row
square(VIA1, MIDDLE, ROW_PITCH, VIA)
for x in (*TRACKS.values(), PADS[0]):
    box(M3, x - WIRE / 2, 0.0, x + WIRE / 2, ROW_PITCH)


# ---- ports ---------------------------------------------------------------------------------------
def label(lay, net, x, y):
    if lay in PIN:
        box(PIN[lay], x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    top.shapes(TEXT[lay]).insert(db.DText(net, db.DTrans(db.DVector(snap(x), snap(y)))))


if "--bare" not in sys.argv:
    for net in ("BL", "BLB", "VSS"):
        label(M3, net, TRACKS[net], ROW_PITCH / 2)
    label(M2, "VDD", 0.30, ROW_PITCH)
    label(M1, "WL", 1.20, sum(WL_Y) / 2)

# ---- write ---------------------------------------------------------------------------------------
args = [a for a in sys.argv[1:] if not a.startswith("--")]
out = args[0] if args else "build/layout/bitcell.gds"
os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
ly.write(out)
print(f"bitcell: {PITCH:.2f} x {ROW_PITCH:.2f} um, {out}")
