# ==================================================================================================
# colslice.py: column slice layout, IHP SG13G2
# ==================================================================================================
import os
import sys

import klayout.db as db

KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [KIT, KIT + "/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev
from shapes import Shapes, snap  # noqa: E402

# ---- grid ----------------------------------------------------------------------------------------
PITCH   = 2.88          # bit-cell pitch, so the array's column pitch: six tracks of 0.48
COLUMNS = 4
WIDTH   = PITCH * COLUMNS
SLOT    = 1.44          # device slot below the columns
TRACK   = 0.48          # Metal2 level and Metal3 trunk pitch
WIRE    = 0.22          # Metal2 and Metal3 width
STUB    = 0.21          # Metal1 stub width
VIA     = 0.19
END     = 0.145         # stub and wire end beyond a via centre
EDGE    = 0.36          # row's last Metal1 to a channel's first level
CLEAR   = 0.39          # stub pitch that Metal1 spacing needs
PSD_GAP = 0.31          # pSD space, pSD.b
SIDES   = (-WIDTH, 0.0, WIDTH)  # this slice and its two neighbours

# ---- devices -------------------------------------------------------------------------------------
# (name, kind, w, l, left, gate, right): left and right are the PCell's pads; a tap has only left
COLUMN_ROWS = [
    # row      gate  column j: slot A, slot B
    ("tapn",   None, [("NT{j}",    "ntap", 0,    0,    "VDD",    None,     None)]),
    ("load",   "up", [("XLD{j}",   "pmos", 0.3,  0.18, "BL{j}",  "XL{j}",  "VDD"),
                      ("XLDB{j}",  "pmos", 0.3,  0.18, "VDD",    "XL{j}",  "BLB{j}")]),
    ("eq",     "dn", [("XEQ{j}",   "pmos", 0.3,  0.13, "BL{j}",  "XL{j}",  "BLB{j}"),
                      ("XXL{j}PA", "pmos", 0.3,  0.13, "VDD",    "PRE",    "XL{j}")]),
    ("nandp",  "up", [("XYI{j}P",  "pmos", 0.3,  0.13, "VDD",    "Y{j}",   "YB{j}"),
                      ("XXL{j}PB", "pmos", 0.3,  0.13, "VDD",    "YB{j}",  "XL{j}")]),
    ("inv",    "dn", [("XYI{j}N",  "nmos", 0.15, 0.13, "VSS",    "Y{j}",   "YB{j}"),
                      ("PT{j}",    "ptap", 0,    0,    "VSS",    None,     None)]),
    ("parka",  "up", [("XXL{j}NA", "nmos", 0.3,  0.13, "XL{j}",  "PRE",    "XL{j}M"),
                      ("XPK{j}",   "nmos", 0.15, 0.13, "BL{j}",  "PARKW",  "VSS")]),
    ("parkb",  "dn", [("XXL{j}NB", "nmos", 0.3,  0.13, "VSS",    "YB{j}",  "XL{j}M"),
                      ("XPKB{j}",  "nmos", 0.15, 0.13, "VSS",    "PARKW",  "BLB{j}")]),
    ("tgn",    "up", [("XTN{j}",   "nmos", 0.5,  0.13, "BL{j}",  "Y{j}",   "DL"),
                      ("XTNB{j}",  "nmos", 0.5,  0.13, "DLB",    "Y{j}",   "BLB{j}")]),
    ("tgp",    "dn", [("XTP{j}",   "pmos", 0.5,  0.13, "BL{j}",  "YB{j}",  "DL"),
                      ("XTPB{j}",  "pmos", 0.5,  0.13, "DLB",    "YB{j}",  "BLB{j}")]),
]
COLUMN_SLOTS = (0.30, 1.60)
TAP_SLOTS    = (1.005,)

# Below the columns, eight slots of 1.44 um. The sense amplifier's mirror and input pair are
# A B B A between dummies, each device as two fingers of half its width.
SLICE_ROWS = [
    ("pre",     "up", [("XWPL",   "pmos", 0.6,  0.13, "VDD",  "GPL",   "DL"),
                       ("XDPL",   "pmos", 0.5,  0.13, "DL",   "PREB",  "VDD"),
                       ("XDEQ",   "pmos", 0.3,  0.13, "DL",   "PREB",  "DLB"),
                       ("XDPLB",  "pmos", 0.5,  0.13, "VDD",  "PREB",  "DLB"),
                       ("XWPLB",  "pmos", 0.6,  0.13, "DLB",  "GPLB",  "VDD"),
                       ("XPIP",   "pmos", 0.3,  0.13, "VDD",  "PRE",   "PREB"),
                       ("XSPM",   "pmos", 0.3,  0.13, "VDD",  "SE",    "MIR"),
                       ("XSPO",   "pmos", 0.3,  0.13, "VDD",  "SE",    "OUT")]),
    ("mirror",  "dn", [("NTM",    "ntap", 0,    0,    "VDD",  None,    None),
                       ("DMP1",   "pmos", 3.0,  0.30, "VDD",  "VDD",   "VDD"),
                       ("XSM1A",  "pmos", 3.0,  0.30, "MIR",  "MIR",   "VDD"),
                       ("XSM2A",  "pmos", 3.0,  0.30, "OUT",  "MIR",   "VDD"),
                       ("XSM2B",  "pmos", 3.0,  0.30, "VDD",  "MIR",   "OUT"),
                       ("XSM1B",  "pmos", 3.0,  0.30, "VDD",  "MIR",   "MIR"),
                       ("DMP2",   "pmos", 3.0,  0.30, "VDD",  "VDD",   "VDD"),
                       ("XSR2P",  "pmos", 3.0,  0.30, "VDD",  "OUT",   "N1")]),
    ("pair",    "up", [("PTP",    "ptap", 0,    0,    "VSS",  None,    None),
                       ("DMN1",   "nmos", 0.5,  0.5,  "VSS",  "VSS",   "VSS"),
                       ("XSI1A",  "nmos", 0.5,  0.5,  "MIR",  "DL",    "TAIL"),
                       ("XSI2A",  "nmos", 0.5,  0.5,  "OUT",  "DLB",   "TAIL"),
                       ("XSI2B",  "nmos", 0.5,  0.5,  "TAIL", "DLB",   "OUT"),
                       ("XSI1B",  "nmos", 0.5,  0.5,  "TAIL", "DL",    "MIR"),
                       ("DMN2",   "nmos", 0.5,  0.5,  "VSS",  "VSS",   "VSS"),
                       ("XST",    "nmos", 0.6,  0.5,  "TAIL", "SE",    "VSS")]),
    ("drive",   "dn", [("XWNL",   "nmos", 2.0,  0.13, "DL",   "GNL",   "VSS"),
                       ("XDPK",   "nmos", 0.15, 0.13, "DL",   "PARKW", "VSS"),
                       ("XDPKB",  "nmos", 0.15, 0.13, "VSS",  "PARKW", "DLB"),
                       ("XWNLB",  "nmos", 2.0,  0.13, "VSS",  "GNLB",  "DLB"),
                       ("XSRST",  "nmos", 0.15, 0.13, "N1",   "SEB",   "VSS"),
                       ("XSEIN",  "nmos", 0.15, 0.13, "VSS",  "SE",    "SEB"),
                       ("XSON",   "nmos", 0.6,  0.13, "SAO",  "N1",    "VSS"),
                       ("XPIN",   "nmos", 0.15, 0.13, "VSS",  "PRE",   "PREB")]),
    ("restore", "up", [("XSR2N0", "nmos", 0.6,  0.5,  "N1",   "VDD",   "NS1"),
                       ("XSR2N1", "nmos", 0.6,  0.5,  "NS1",  "VDD",   "NS2"),
                       ("XSR2N2", "nmos", 0.6,  0.5,  "NS2",  "VDD",   "NS3"),
                       ("XSR2N3", "nmos", 0.6,  0.5,  "NS3",  "VDD",   "NS4"),
                       ("XSR2N4", "nmos", 0.6,  0.5,  "NS4",  "SE",    "VSS"),
                       ("PTR",    "ptap", 0,    0,    "VSS",  None,    None),
                       ("XWIN",   "nmos", 0.6,  0.13, "VSS",  "WDEN",  "WDB"),
                       ("XDIN",   "nmos", 0.15, 0.13, "VSS",  "DIN",   "DINB")]),
    ("gaten",   "dn", [("XGPLNA", "nmos", 0.3,  0.13, "GPL",  "WDEN",  "GPLM"),
                       ("XGPLNB", "nmos", 0.3,  0.13, "GPLM", "DIN",   "VSS"),
                       ("XGPBNA", "nmos", 0.3,  0.13, "GPLB", "WDEN",  "GPBM"),
                       ("XGPBNB", "nmos", 0.3,  0.13, "GPBM", "DINB",  "VSS"),
                       ("XGNLNA", "nmos", 0.15, 0.13, "GNL",  "WDB",   "VSS"),
                       ("XGNLNB", "nmos", 0.15, 0.13, "VSS",  "DIN",   "GNL"),
                       ("XGNBNA", "nmos", 0.15, 0.13, "GNLB", "WDB",   "VSS"),
                       ("XGNBNB", "nmos", 0.15, 0.13, "VSS",  "DINB",  "GNLB")]),
    ("gatep",   "up", [("XGPLPA", "pmos", 0.3,  0.13, "VDD",  "WDEN",  "GPL"),
                       ("XGPLPB", "pmos", 0.3,  0.13, "GPL",  "DIN",   "VDD"),
                       ("XGPBPA", "pmos", 0.3,  0.13, "VDD",  "WDEN",  "GPLB"),
                       ("XGPBPB", "pmos", 0.3,  0.13, "GPLB", "DINB",  "VDD"),
                       ("XGNLPA", "pmos", 1.2,  0.13, "VDD",  "WDB",   "GNLM"),
                       ("XGNLPB", "pmos", 1.2,  0.13, "GNLM", "DIN",   "GNL"),
                       ("XGNBPA", "pmos", 1.2,  0.13, "VDD",  "WDB",   "GNBM"),
                       ("XGNBPB", "pmos", 1.2,  0.13, "GNBM", "DINB",  "GNLB")]),
    ("invp",    "dn", [("NTI",    "ntap", 0,    0,    "VDD",  None,    None),
                       ("XWIP",   "pmos", 0.6,  0.13, "VDD",  "WDEN",  "WDB"),
                       ("XDIP",   "pmos", 0.3,  0.13, "VDD",  "DIN",   "DINB"),
                       ("XSEIP",  "pmos", 0.3,  0.13, "VDD",  "SE",    "SEB"),
                       ("XSOP",   "pmos", 0.6,  0.13, "VDD",  "N1",    "SAO")]),
]

# ---- nets ----------------------------------------------------------------------------------------
# Ports that cross the slice on Metal2, on one full-width level where they first appear, to join
# the next slice.
GLOBAL = ["VDD", "VSS", "PRE", "PARKW", "SE", "WDEN", "Y0", "Y1", "Y2", "Y3"]

# Metal3 trunks. A column's six tracks: XL, BL, a supply or a control, BLB, Y, YB. BL and BLB have
# the full-height supply or control between them, and XL and Y outside, which both rise as an
# access starts, so the pair takes the same kick. Below the columns, trunks reuse the tracks whose
# column nets have ended.
COLUMN_TRUNKS = ("XL", "BL", None, "BLB", "Y", "YB")
# Bit lines close up on the middle track and the column's moving lines (XL, Y) move off them, to the
# least Metal3 space each side: the kick of XL and Y on a floating bit line (design review R2).
SHIFT = {"XL": -0.05, "BL": 0.05, "BLB": -0.05, "Y": 0.05, "YB": 0.0}
TRUNK = {"DL":   0.24, "GPL":  0.72, "VDD":  1.20, "GNL":  1.68, "DIN":  2.16, "WDEN": 2.64,
         "DLB":  3.12, "GPLB": 3.60, "VSS":  4.08, "DINB": 4.56, "MIR":  5.04, "OUT":  5.52,
         "PREB": 6.00, "SEB":  6.48, "PRE":  6.96, "WDB":  7.44, "SAO":  7.92, "SE":   8.88,
         "GNLB": 9.36, "PARKW": 9.84, "N1": 10.32}
for j in range(COLUMNS):
    for k, net in enumerate(COLUMN_TRUNKS):
        if net:
            TRUNK[f"{net}{j}"] = PITCH * j + 0.24 + TRACK * k + SHIFT[net]
TO_TOP    = [f"{net}{j}" for net in ("BL", "BLB") for j in range(COLUMNS)] + ["VDD", "VSS"]
SCREENS   = ["PRE", "PARKW"]                  # run up between a bit-line pair, short of the array
TO_BOTTOM = ["DIN", "SAO"]

# ---- layers --------------------------------------------------------------------------------------
ly = db.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("colslice")

ACTIV, POLY, CONT, M1, VIA1, M2, VIA2, M3, PSD, NWELL = (
    ly.layer(n, 0) for n in (1, 5, 6, 8, 19, 10, 29, 30, 14, 31))
PIN  = {M2: ly.layer(10, 2), M3: ly.layer(30, 2)}
TEXT = {M2: ly.layer(10, 25), M3: ly.layer(30, 25)}


box = Shapes(top).box


def via(lay, x, y):
    box(lay, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


# ---- device cells --------------------------------------------------------------------------------
PCELLS = {}


def pcell(kind, w, l):
    if (kind, w, l) not in PCELLS:
        PCELLS[kind, w, l] = ly.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": 1})
    return PCELLS[kind, w, l]


def boxes(cell, lay):
    found = (s.dbbox() for s in cell.each_shape(lay))
    return sorted({(b.left, b.bottom, b.right, b.top) for b in found})


def terminals(device, x, gate_side):
    """(net, x, side, pad y over the row base) of a device at x; side is where its stub goes."""
    name, kind, w, l, left, gate, right = device
    sd_side = "dn" if gate_side in ("up", None) else "up"
    if kind in ("ntap", "ptap"):
        return [(left, x + 0.36, sd_side, 0.18)]
    cell = pcell(kind, w, l)
    shift = x - cell.dbbox_per_layer(ACTIV).left
    pads, poly = boxes(cell, M1), boxes(cell, POLY)[0]
    height = max(w, 0.3)
    return [(left, shift + (pads[0][0] + pads[0][2]) / 2, sd_side, 0.15),
            (right, shift + (pads[-1][0] + pads[-1][2]) / 2, sd_side, 0.15),
            (gate, shift + (poly[0] + poly[2]) / 2, gate_side,
             height + 0.33 if gate_side == "up" else -0.33)]


def draw_mos(kind, w, l, x, y, gate_side):
    cell = pcell(kind, w, l)
    active = cell.dbbox_per_layer(ACTIV)
    dx, dy = x - active.left, y - active.bottom
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(dx, dy)))
    gate = db.DBox(*boxes(cell, POLY)[0]).moved(db.DVector(dx, dy))
    # poly pad and contact beyond the Activ, on the gate's side
    xc, half = gate.center().x, max(0.15, gate.width() / 2)
    if gate_side == "up":
        yc = y + active.height() + 0.33
        box(POLY, gate.left, gate.top - 0.01, gate.right, yc)
    else:
        yc = y - 0.33
        box(POLY, gate.left, yc, gate.right, gate.bottom + 0.01)
    box(POLY, xc - half, yc - 0.15, xc + half, yc + 0.15)
    box(CONT, xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)


def draw_tap(kind, x, y):
    box(ACTIV, x, y, x + 0.72, y + 0.36)
    for cx in (x + 0.11, x + 0.45):
        box(CONT, cx, y + 0.10, cx + 0.16, y + 0.26)
    if kind == "ptap":
        box(PSD, x - 0.05, y - 0.05, x + 0.77, y + 0.41)
    box(M1, x + 0.05, y + 0.05, x + 0.67, y + 0.31)


# ---- rows ----------------------------------------------------------------------------------------
rows = []               # (name, gate side, [(device, x)], height, reach up, reach down)
for name, gate_side, devices in COLUMN_ROWS:
    slots = TAP_SLOTS if devices[0][1] == "ntap" else COLUMN_SLOTS
    placed = []
    for j in range(COLUMNS):
        for (label, kind, w, l, *nets), x in zip(devices, slots):
            nets = [n.format(j=j) if n else n for n in nets]
            placed.append(((label.format(j=j), kind, w, l, *nets), PITCH * j + x))
    rows.append([name, gate_side, placed])
for name, gate_side, devices in SLICE_ROWS:
    rows.append([name, gate_side, [(d, 0.30 + SLOT * s) for s, d in enumerate(devices)]])
for row in rows:
    name, gate_side, placed = row
    height = max(max(d[2], 0.3) if d[1] in ("nmos", "pmos") else 0.36 for d, _ in placed)
    row += [height, height + (0.46 if gate_side == "up" else 0.0),
            -0.46 if gate_side == "dn" else 0.0,
            [t for d, x in placed for t in terminals(d, x, gate_side)]]


# ---- channels ------------------------------------------------------------------------------------
# A terminal drops a Metal1 stub into the channel on its side of the row, a Via1 onto a Metal2
# level, and a Via2 onto its net's Metal3 trunk where the net reaches more than one channel.
def levels_for(upper, lower, full):
    """Levels of a channel, top first, each [(x0, x1, net)]: a net above any net whose lower stub
    stands within CLEAR of its upper stub, upper-row nets first, spans packed left to right and
    clear of the abutted neighbours' spans on the level too."""
    xs = {}
    for net, x in upper + lower:
        xs.setdefault(net, []).append(x)
    spans = {}
    for net, points in xs.items():
        points = points + ([TRUNK[net]] if net in TRUNK else [])
        x0, x1 = (0.0, WIDTH) if net in full else (min(points) - END, max(points) + END)
        if x1 - x0 < 0.70:                               # Metal2 area, inside the slice
            middle = min(max((x0 + x1) / 2, 0.35), WIDTH - 0.35)
            x0, x1 = middle - 0.35, middle + 0.35
        spans[net] = (x0, x1)
    above = {n: {a for a, xa in upper for b, xb in lower
                 if b == n and a != n and abs(xa - xb) < CLEAR} for n in xs}
    up, dn = {n for n, _ in upper}, {n for n, _ in lower}
    rank = {n: (0 if n not in dn else 2 if n not in up else 1) for n in xs}
    levels, placed = [], set()
    while len(placed) < len(xs):
        ready = sorted((n for n in xs if n not in placed and above[n] <= placed),
                       key=lambda n: (rank[n], spans[n][0]))
        if not ready:
            raise SystemExit(f"stub order has a loop among {sorted(set(xs) - placed)}")
        level = []
        for net in ready:
            x0, x1 = spans[net]
            if all(x1 + 0.25 <= a + s or b + s + 0.25 <= x0
                   for a, b, _ in level for s in SIDES):
                level.append((x0, x1, net))
        placed |= {n for *_, n in level}
        levels.append(sorted(level))
    return levels


channels = []           # (channel, level y, [(x0, x1, net)]); channel k lies above row k
row_y = [-rows[0][3] - 0.6]
placed_full = set()
for index in range(1, len(rows) + 1):
    above = rows[index - 1]
    below = rows[index] if index < len(rows) else None
    upper = [(n, x) for n, x, side, _ in above[6] if side == "dn"]
    lower = [(n, x) for n, x, side, _ in below[6] if side == "up"] if below else []
    full = {n for n, _ in upper + lower if n in GLOBAL} - placed_full
    placed_full |= full
    levels = levels_for(upper, lower, full)
    first = row_y[-1] + above[5] - EDGE
    ys = [first - TRACK * i for i in range(len(levels))]
    channels += [(index, y, level) for y, level in zip(ys, levels)]
    if below:
        row_y.append((ys[-1] if ys else first) - EDGE - below[4])
bottom_edge = min(y for _, y, _ in channels) - 0.6
top_edge = 0.0

spread = {}
for ch, _, level in channels:
    for *_, net in level:
        spread.setdefault(net, set()).add(ch)
loose = sorted(n for n, chs in spread.items() if len(chs) > 1 and n not in TRUNK)
if loose:
    raise SystemExit(f"nets in more than one channel with no trunk: {loose}")


def level_of(net, x, channel):
    for ch, y, level in channels:
        if ch == channel and any(n == net and x0 <= x <= x1 for x0, x1, n in level):
            return y
    raise SystemExit(f"no level for {net} at {x:.3f} in channel {channel}")


# ---- draw devices --------------------------------------------------------------------------------
for (name, gate_side, placed, height, *_), base in zip(rows, row_y):
    for (label, kind, w, l, *_), x in placed:
        if kind in ("ntap", "ptap"):
            draw_tap(kind, x, base)
        else:
            draw_mos(kind, w, l, x, base, gate_side)

# ---- stubs and Via1 ------------------------------------------------------------------------------
# Kit PMOS and NMOS pads sit 60 nm apart, so two stubs of a net from the two rows may land side by
# side: they share one Via1 and a Metal1 bridge.
stubs, landing = [], {}
for index, ((*_, terms), base) in enumerate(zip(rows, row_y)):
    for net, x, side, dy in terms:
        target = level_of(net, x, index if side == "up" else index + 1)
        y0, y1 = base + dy, target + (END if side == "up" else -END)
        if dy < 0 or dy > 0.5:                      # gate contact: cover it from the device side
            y0 += -0.13 if side == "up" else 0.13
        box(M1, x - STUB / 2, y0, x + STUB / 2, y1)
        stubs.append((net, x, min(y0, y1), max(y0, y1)))
        landing.setdefault((target, net), []).append(x)
for (target, net), xs in landing.items():
    xs.sort()
    groups = [[xs[0]]]
    for x in xs[1:]:
        if x - groups[-1][-1] < CLEAR:
            groups[-1].append(x)
        else:
            groups.append([x])
    for group in groups:
        box(M1, group[0] - STUB / 2, target - END, group[-1] + STUB / 2, target + END)
        via(VIA1, snap((group[0] + group[-1]) / 2), target)

# Two stubs of different nets closer than the Metal1 rules allow would be a short or a DRC error.
for a in range(len(stubs)):
    for b in range(a + 1, len(stubs)):
        (na, xa, a0, a1), (nb, xb, b0, b1) = stubs[a], stubs[b]
        if na != nb and abs(xa - xb) < CLEAR and a0 < b1 + 0.18 and b0 < a1 + 0.18:
            raise SystemExit(f"stubs of {na} and {nb} meet at x {xa:.3f}, {xb:.3f}")

# ---- levels, Via2 and trunks ---------------------------------------------------------------------
trunk_ys = {}
for ch, y, level in channels:
    for x0, x1, net in level:
        box(M2, x0, y - WIRE / 2, x1, y + WIRE / 2)
        if net in TRUNK:
            via(VIA2, TRUNK[net], y)
            trunk_ys.setdefault(net, []).append(y)
spans = {}
for net, ys in trunk_ys.items():
    y0, y1 = min(ys) - END, max(ys) + END
    y1 = top_edge if net in TO_TOP else top_edge - 0.5 if net in SCREENS else y1
    y0 = bottom_edge if net in TO_BOTTOM else y0
    box(M3, TRUNK[net] - WIRE / 2, y0, TRUNK[net] + WIRE / 2, y1)
    spans.setdefault(round(TRUNK[net], 3), []).append((y0, y1, net))
for x, runs in spans.items():
    runs.sort()
    for (a0, a1, na), (b0, b1, nb) in zip(runs, runs[1:]):
        if b0 < a1 + 0.21:
            raise SystemExit(f"trunks {na} and {nb} overlap at x {x}")

# ---- wells and implants --------------------------------------------------------------------------
# One pSD band over each run of PMOS in a row: the PCells' own pSD would leave 0.21 um notches.
# A band closer to the slice edge than pSD.b runs to it, to merge with the neighbour's band.
for (name, gate_side, placed, height, *_), base in zip(rows, row_y):
    run = []
    for device, x in placed + [(None, None)]:
        if device and device[1] == "pmos":
            run.append((x, x + pcell(*device[1:4]).dbbox_per_layer(ACTIV).width()))
        elif run:
            x0, x1 = run[0][0] - 0.18, run[-1][1] + 0.18
            x0 = min(x0, 0.0) if x0 < PSD_GAP else x0
            x1 = max(x1, WIDTH) if x1 > WIDTH - PSD_GAP else x1
            box(PSD, x0, base - 0.30, x1, base + height + 0.30)
            run = []

# N-well over each run of rows that hold PMOS or N taps, its edges halfway to the next row's Activ
nwell = [any(d[1] in ("pmos", "ntap") for d, _ in row[2]) for row in rows]
index = 0
while index < len(rows):
    if not nwell[index]:
        index += 1
        continue
    first = index
    while index < len(rows) and nwell[index]:
        index += 1
    last = index - 1
    high = row_y[first] + rows[first][3]
    high = high + 0.6 if first == 0 else (high + row_y[first - 1]) / 2
    low = row_y[last]
    low = low - 0.6 if index == len(rows) else (low + row_y[index] + rows[index][3]) / 2
    box(NWELL, 0.0, low, WIDTH, high)


# ---- ports ---------------------------------------------------------------------------------------
def label(lay, net, x, y):
    box(PIN[lay], x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    top.shapes(TEXT[lay]).insert(db.DText(net, db.DTrans(db.DVector(snap(x), snap(y)))))


for ch, y, level in channels:
    for x0, x1, net in level:
        if net in GLOBAL and x1 - x0 >= WIDTH:
            label(M2, net, 0.2, y)
for net in TO_TOP:
    if net not in GLOBAL:
        label(M3, net, TRUNK[net], top_edge - 0.2)
for net in TO_BOTTOM:
    label(M3, net, TRUNK[net], bottom_edge + 0.2)

# ---- write ---------------------------------------------------------------------------------------
top.transform(db.DTrans(db.DVector(0, -bottom_edge)))
out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/colslice.gds"
os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
ly.write(out)
print(f"colslice: {WIDTH:.2f} x {top_edge - bottom_edge:.2f} um, {out}")
