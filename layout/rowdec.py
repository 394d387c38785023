# ==================================================================================================
# rowdec.py: row decoder layout at the array's row pitch, IHP SG13G2
# ==================================================================================================
import os
import sys

import klayout.db as db

KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [KIT, KIT + "/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev
from shapes import Shapes, snap  # noqa: E402

# ---- grid ----------------------------------------------------------------------------------------
ROW_PITCH = 2.43        # bit-cell row pitch; even rows have VSS at the bottom edge, odd rows at the top
WL_Y      = (0.285, 0.445)  # the cell's Metal1 word line, up from its row's VSS edge
PRE_PITCH = 3.2         # predecoder strips, below the rows
ROWS      = 16
TRACK     = 0.44        # Metal2 level pitch in a strip
HIGH      = (4.0, 0.60) # high predecoder strips and their level pitch, spread for less PHB coupling
WIRE      = 0.22        # Metal2 and Metal3 width
STUB      = 0.30        # Metal1 gate stub width, as its landings and no wider than a wide line
VIA       = 0.19
LAND      = 0.30        # Metal1 landing under a Via1, the least area
END       = 0.145       # wire end beyond a via centre
RAIL      = 0.28        # Metal1 supply rail over a tap column
TAP       = 0.30        # tap column's Activ width
GAP       = 0.50        # Activ to Activ in a region, no stub between
STUB_GAP  = 0.75        # room a gate contact takes beside its device
CONTACT_X = 0.36        # gate contact centre beyond its Activ
WELL_IN   = 0.31        # NWell over PMOS Activ, and from NMOS Activ
CLEAR     = 0.25        # Metal2 end to end on a level
TRUNK_PITCH = 0.90      # Metal3 trunks, wider apart than their 0.48 minimum for less coupling

# A strip is drawn upright (active side at u = 0, contacts at the top) or mirrored; neighbours face
# active to active or contact to contact, as the array's rows do.
ACTIVE_EDGE  = 0.27     # Activ from the active-side edge: poly end caps of both strips apart
CONTACT_EDGE = 0.25     # gate contact centre from the contact-side edge
TOP_GAP      = 0.25     # Activ top to the gate contact centre

# ---- devices -------------------------------------------------------------------------------------
# (kind, w, l, left, gate, right, contact end); fingers alternate left and right pads. Each strip
# holds its NMOS left of the N-well column and its PMOS in it, each gate's inverter on both sides of
# the well's edge, so that the nodes between stages stay short. Contact end E: the inverter's NMOS
# and PMOS share one gate contact on the well's edge.
def driver(row):
    group, low = row // 4, row % 4
    ph, pl, wlb, n1, wl = f"PH{group}", f"PL{low}", f"WLB{row}", f"WN{row}", f"WL{row}"
    return {
        # NAND2, PH on top of the stack: 1.2 NMOS against the inverter's 3.6 um of gate; the
        # inverter NMOS 1.2 holds WL low against the access gates' coupling
        "left":  [("nmos", 1.2, 0.13, "VSS", pl, n1,  "L"),
                  ("nmos", 1.2, 0.13, n1,   ph, wlb, "R"),
                  ("nmos", 1.2, 0.13, wl,  wlb, "VSS", "E")],
        # the PH-sourced inverter PMOS 2.4 drives WL; NAND2 PMOS 0.9 raise WLB at the WLEN fall
        "well":  [("pmos", 2.4, 0.13, wl,   wlb, ph,  "E"),
                  ("pmos", 0.9, 0.13, "VDD", ph, wlb, "L"),
                  ("pmos", 0.9, 0.13, wlb, pl, "VDD", "R")],
        "exit":  wl,
        # Metal2 levels, 0 the contact level: PH rises as WLB falls, so a quiet level lies
        # between them; WL rises with PH
        "levels": {pl: 0, wlb: 1, "VSS": 2, "VDD": 2, ph: 3, wl: 4},
    }


def pre_high(group):
    a4 = "AQ4" if group & 1 else "A4B"
    a5 = "AQ5" if group & 2 else "A5B"
    phb, ph = f"PHB{group}", f"PH{group}"
    return {
        # NAND3, WLEN on top: three 1.5 NMOS in series, the pull-down of a 0.5 inverter; the
        # inverter NMOS 1.6 pulls PH down at the WLEN fall
        "left":  [("nmos", 1.5, 0.13, "VSS", a5,   f"HN{group}B", "L"),
                  ("nmos", 1.5, 0.13, f"HN{group}B", a4, f"HN{group}A", "L"),
                  ("nmos", 1.5, 0.13, f"HN{group}A", "WLEN", phb, "R"),
                  ("nmos", 1.6, 0.13, ph, phb, "VSS", "E")],
        # inverter PMOS 5.0 at L 0.18 (off in power-down) feeds the group's word-line drivers;
        # NAND3 PMOS 1.2 each
        "well":  [("pmos", 5.0, 0.18, ph, phb, "VDD", "E"),
                  ("pmos", 1.2, 0.13, "VDD", "WLEN", phb, "R"),
                  ("pmos", 1.2, 0.13, phb, a4, "VDD", "R"),
                  ("pmos", 1.2, 0.13, phb, a5, "VDD", "R")],
        # PHB falls between WLEN and PH, which rise: quiet levels between them
        "levels": {phb: 1, a4: 2, "WLEN": 3, ph: 4, "VSS": 5, "VDD": 5},
    }


def pre_low(low):
    a2 = "AQ2" if low & 1 else "A2B"
    a3 = "AQ3" if low & 2 else "A3B"
    plb, pl = f"PLB{low}", f"PL{low}"
    return {
        # NAND2 0.6/0.4, settled before WLEN
        "left":  [("nmos", 0.6, 0.13, "VSS", a3, f"LN{low}", "L"),
                  ("nmos", 0.6, 0.13, f"LN{low}", a2, plb, "R"),
                  ("nmos", 1.2, 0.13, pl, plb, "VSS", "E")],
        # inverter PMOS 2.4 at L 0.18 (three of four off in power-down) drives four NAND2 inputs
        # and the PL line
        "well":  [("pmos", 2.4, 0.18, pl, plb, "VDD", "E"),
                  ("pmos", 0.4, 0.13, "VDD", a2, plb, "R"),
                  ("pmos", 0.4, 0.13, plb, a3, "VDD", "R")],
    }


def complements(bits):
    # address complements 0.6/1.2, PMOS L 0.18 (off while the address is 0)
    return {
        "left":  [("nmos", 0.6, 0.13, "VSS", f"AQ{b}", f"A{b}B", "R" if b == bits[0] else "E")
                  for b in bits],
        "well":  [("pmos", 1.2, 0.18, "VDD", f"AQ{b}", f"A{b}B", "L" if b == bits[0] else "E")
                  for b in reversed(bits)],
    }


# bottom to top: complements, low predecoders, high predecoders, word-line drivers
STRIPS = ([(PRE_PITCH, TRACK, complements((2, 3))), (PRE_PITCH, TRACK, complements((4, 5)))]
          + [(PRE_PITCH, TRACK, pre_low(k)) for k in range(4)]
          + [(*HIGH, pre_high(g)) for g in range(4)]
          + [(ROW_PITCH, TRACK, driver(r)) for r in range(ROWS)])
FIRST_ROW = len(STRIPS) - ROWS

# ---- layers --------------------------------------------------------------------------------------
ly = db.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("rowdec")

ACTIV, POLY, CONT, M1, VIA1, M2, VIA2, M3, PSD, NWELL = (
    ly.layer(n, 0) for n in (1, 5, 6, 8, 19, 10, 29, 30, 14, 31))
PIN  = {M1: ly.layer(8, 2), M2: ly.layer(10, 2), M3: ly.layer(30, 2)}
TEXT = {M1: ly.layer(8, 25), M2: ly.layer(10, 25), M3: ly.layer(30, 25)}


draw = Shapes(top)
box, square = draw.box, draw.square


# ---- device cells --------------------------------------------------------------------------------
PCELLS = {}


def fingers(w, most):
    """Fewest fingers of at most `most` um each, every finger a whole number of 10 nm."""
    for ng in range(1, 20):
        if w / ng <= most + 1e-9 and abs(round(w / ng, 2) - w / ng) < 1e-9:
            return ng
    raise SystemExit(f"no finger split of {w} um under {most} um")


def pcell(kind, w, l, ng):
    if (kind, w, l, ng) not in PCELLS:
        PCELLS[kind, w, l, ng] = ly.create_cell(
            kind, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": ng})
    return PCELLS[kind, w, l, ng]


def boxes(cell, lay):
    found = (s.dbbox() for s in cell.each_shape(lay))
    return sorted({(b.left, b.bottom, b.right, b.top) for b in found})


# ---- placement -----------------------------------------------------------------------------------
# Devices are folded into fingers that fit the strip and top-aligned under the gate contacts. Widths
# come first, for the columns' x.
class Device:
    def __init__(self, spec, most):
        self.kind, self.w, self.l, self.left, self.gate, self.right, self.end = spec
        self.ng = fingers(self.w, most)
        self.cell = pcell(self.kind, self.w, self.l, self.ng)
        active = self.cell.dbbox_per_layer(ACTIV)
        self.width, self.height = active.width(), active.height()
        self.origin = (active.left, active.top)

    def pads(self, x):
        """(net, pad centre x) of each source and drain, the Activ's left edge at x."""
        shift = x - self.origin[0]
        return [(self.left if i % 2 == 0 else self.right, shift + (a + b) / 2)
                for i, (a, _, b, _) in enumerate(boxes(self.cell, M1))]

    def contact_x(self, x):
        left = self.end == "L" or (self.end == "E" and self.kind == "pmos")
        return x - CONTACT_X if left else x + self.width + CONTACT_X


def lay_out(devices, start):
    """x of each device's Activ left edge, packed from `start`; the region's width."""
    xs, x = [], start
    for k, device in enumerate(devices):
        if k == 0:
            x += STUB_GAP if device.end == "L" else 2 * (CONTACT_X - WELL_IN) if device.end == "E" else 0.0
        else:
            before = devices[k - 1]
            x += GAP + STUB_GAP * ((before.end == "R") + (device.end == "L"))
        xs.append(x)
        x += device.width
    if devices and devices[-1].end == "R":
        x += STUB_GAP
    return xs, x - start


strips = []
for height, track, spec in STRIPS:
    most = height - CONTACT_EDGE - TOP_GAP - ACTIVE_EDGE
    strips.append({"height": height, "track": track, "spec": spec,
                   "devices": {r: [Device(d, most) for d in spec[r]] for r in ("left", "well")}})

# columns: [VSS tap | NMOS] [VDD tap | PMOS] [word-line exit]
RAIL_X = {}
RAIL_X["VSS"] = TAP / 2 + 0.05          # its pSD inside the edge
left_start = TAP + 0.05 + GAP
left_width = max(lay_out(s["devices"]["left"], 0)[1] for s in strips)
well_x0 = left_start + left_width + WELL_IN
well_start = well_x0 + WELL_IN
well_width = max(lay_out(s["devices"]["well"], 0)[1] for s in strips)
RAIL_X["VDD"] = well_start + well_width + GAP + TAP / 2
well_x1 = RAIL_X["VDD"] + TAP / 2 + 0.24
# The array's N-well reaches 0.70 um past its edge: the decoder's own stays an NWell space from it.
EXIT_X = well_x1 + 0.50
WIDTH = well_x1 + 1.40

for s in strips:
    d = s["devices"]
    left_x, width = lay_out(d["left"], 0)
    s["x"] = {"left": [left_start + left_width - width + x for x in left_x],
              "well": lay_out(d["well"], well_start)[0]}

# ---- trunks --------------------------------------------------------------------------------------
# Metal3 over the devices, one x each: WLEN and the PH lines at the N-well's edge, between the
# gates and drains that they reach, so that their Metal2 spans stay short.
TRUNK = {}
order = ["AQ2", "A2B", "AQ3", "A3B", "AQ4", "A4B", "AQ5", "A5B",
         "WLEN", "PH0", "PH1", "PH2", "PH3", "PL0", "PL1", "PL2", "PL3"]
first = (left_start + left_width + well_start) / 2 - TRUNK_PITCH * order.index("PH0")
for k, net in enumerate(order):
    TRUNK[net] = snap(max(first, 0.6) + TRUNK_PITCH * k)
TO_BOTTOM = ["AQ2", "AQ3", "AQ4", "AQ5", "WLEN"]


# ---- levels --------------------------------------------------------------------------------------
# A strip's nets each take one Metal2 level: the contact level (gate-only nets, straight onto the
# gate contacts) or a level over the devices, which pads reach by Via1 and gate contacts by a
# Metal1 stub beside their device.
def terminals(strip):
    """net -> [(kind, x, device)]; kind is pad, gate, rail, trunk or exit."""
    found = {}
    for region in ("left", "well"):
        for device, x in zip(strip["devices"][region], strip["x"][region]):
            for net, px in device.pads(x):
                found.setdefault(net, []).append(("pad", px, device))
            found.setdefault(device.gate, []).append(("gate", device.contact_x(x), device))
    for key in list(found):
        if key in RAIL_X:
            found[key].append(("rail", RAIL_X[key], None))
        if key in TRUNK:
            found[key].append(("trunk", TRUNK[key], None))
    if "exit" in strip["spec"]:
        found[strip["spec"]["exit"]].append(("exit", EXIT_X, None))
    return found


def assign(strip, index):
    height = strip["height"]
    y_contact = height - CONTACT_EDGE
    levels = [y_contact - strip["track"] * (i + 1) for i in range(10)]
    levels = [y for y in levels if y >= 0.40]
    found = terminals(strip)
    spans = {}
    for net, terms in found.items():
        xs = [x for _, x, _ in terms]
        x0, x1 = min(xs) - END, max(xs) + END
        if x1 - x0 < 0.70:                  # Metal2 area
            x0, x1 = (x0 + x1) / 2 - 0.35, (x0 + x1) / 2 + 0.35
        spans[net] = (x0, x1)
    used = {}                                   # level y -> [(x0, x1, net)]
    chosen = {}
    prefer = strip["spec"].get("levels", {})
    for net in sorted(found, key=lambda n: (n not in prefer, spans[n][0] - spans[n][1])):
        gate_only = all(kind in ("gate", "trunk") for kind, _, _ in found[net])
        candidates = ([y_contact] if gate_only else []) + levels
        if net in prefer:
            candidates = [levels[prefer[net] - 1] if prefer[net] else y_contact]
        x0, x1 = spans[net]
        for y in candidates:
            if all(x1 + CLEAR <= a or b + CLEAR <= x0 for a, b, _ in used.get(y, [])):
                used.setdefault(y, []).append((x0, x1, net))
                chosen[net] = y
                break
        else:
            raise SystemExit(f"strip {index}: no Metal2 level free for {net}")
    return found, spans, chosen, y_contact


# ---- draw ----------------------------------------------------------------------------------------
base = 0.30                     # room below the first strip for the tap columns' ends
trunk_points = {}
for index, strip in enumerate(strips):
    height = strip["height"]
    upright = index % 2 == 0

    def Y(u, base=base, height=height, upright=upright):
        return base + (u if upright else height - u)

    found, spans, chosen, y_contact = assign(strip, index)
    a_top = y_contact - TOP_GAP

    # devices, poly bars and gate contacts
    for region in ("left", "well"):
        for device, x in zip(strip["devices"][region], strip["x"][region]):
            ox, oy = device.origin
            trans = db.DTrans(db.DTrans.R0 if upright else db.DTrans.M0,
                              db.DVector(x - ox, Y(a_top) - (oy if upright else -oy)))
            top.insert(db.DCellInstArray(device.cell.cell_index(), trans))
            polys = boxes(device.cell, POLY)
            poly0, poly1 = x - ox + polys[0][0], x - ox + polys[-1][2]
            xc = device.contact_x(x)
            box(POLY, min(poly0, xc), Y(a_top + 0.10), max(poly1, xc), Y(a_top + 0.28))
            square(POLY, xc, Y(y_contact), 0.30)
            square(CONT, xc, Y(y_contact), 0.16)
            square(M1, xc, Y(y_contact), LAND)
            level = chosen[device.gate]
            if level != y_contact:
                box(M1, xc - STUB / 2, Y(y_contact), xc + STUB / 2, Y(level))
                square(M1, xc, Y(level), LAND)
            square(VIA1, xc, Y(level), VIA)

    # pads, rails and trunks onto their levels
    for net, terms in found.items():
        y = chosen[net]
        for kind, x, device in terms:
            if kind == "pad":
                bottom = a_top - device.height
                if y < bottom + 0.10:
                    box(M1, x - 0.08, Y(y), x + 0.08, Y(bottom + 0.05))
                square(M1, x, Y(y), LAND)
                square(VIA1, x, Y(y), VIA)
            elif kind == "rail":
                square(VIA1, x, Y(y), VIA)
            elif kind == "trunk":
                square(VIA2, x, Y(y), VIA)
                trunk_points.setdefault(net, []).append(Y(y))
            elif kind == "exit":
                square(VIA1, x, Y(y), VIA)
                strip["exit_y"] = Y(y)
        x0, x1 = spans[net]
        box(M2, x0, Y(y) - WIRE / 2, x1, Y(y) + WIRE / 2)

    # one pSD band over the strip's PMOS, from the active-side edge
    if strip["devices"]["well"]:
        box(PSD, well_start - 0.18, Y(0), well_start + well_width + 0.18, Y(a_top + 0.30))
    strip["base"] = base
    base += height

top_edge = base
bottom_edge = 0.0

# ---- taps and rails ------------------------------------------------------------------------------
# Tap columns run the decoder's height: Activ with a contact every 0.36 um under a Metal1 rail.
y0, y1 = bottom_edge + 0.30, top_edge - 0.30
for net, x in RAIL_X.items():
    box(ACTIV, x - TAP / 2, y0, x + TAP / 2, y1)
    n = int((y1 - y0 - 0.50) / 0.36)
    for k in range(n + 1):
        square(CONT, x, y0 + 0.15 + 0.36 * k + 0.08, 0.16)
    box(M1, x - RAIL / 2, bottom_edge, x + RAIL / 2, top_edge)
    if net != "VDD":
        box(PSD, x - TAP / 2 - 0.05, y0 - 0.05, x + TAP / 2 + 0.05, y1 + 0.05)
box(NWELL, well_x0, bottom_edge, well_x1, top_edge)


# ---- trunks --------------------------------------------------------------------------------------
for net, ys in trunk_points.items():
    t0 = bottom_edge if net in TO_BOTTOM else min(ys) - END
    box(M3, TRUNK[net] - WIRE / 2, t0, TRUNK[net] + WIRE / 2, max(ys) + END)


# ---- word-line exits -----------------------------------------------------------------------------
# Each word line drops from its Metal2 level to Metal1 right of the N-well, and runs to the
# right edge at the height of the cell's word line, so that the array abuts.
for row in range(ROWS):
    strip = strips[FIRST_ROW + row]
    y = strip["exit_y"]
    base, height = strip["base"], strip["height"]
    low, high = ((base + WL_Y[0], base + WL_Y[1]) if row % 2 == 0
                 else (base + height - WL_Y[1], base + height - WL_Y[0]))
    square(M1, EXIT_X, y, LAND)
    box(M1, EXIT_X - STUB / 2, y, EXIT_X + STUB / 2, (low + high) / 2)
    box(M1, EXIT_X - STUB / 2, low, WIDTH, high)
    strip["wl_y"] = (low + high) / 2


# ---- ports ---------------------------------------------------------------------------------------
def label(lay, net, x, y, size=0.20):
    box(PIN[lay], x - 0.10, y - size / 2, x + 0.10, y + size / 2)
    top.shapes(TEXT[lay]).insert(db.DText(net, db.DTrans(db.DVector(snap(x), snap(y)))))


for net in TO_BOTTOM:
    label(M3, net, TRUNK[net], bottom_edge + 0.15)
label(M1, "VDD", RAIL_X["VDD"], bottom_edge + 0.15)
label(M1, "VSS", RAIL_X["VSS"], bottom_edge + 0.15)
for row in range(ROWS):
    label(M1, f"WL{row}", WIDTH - 0.15, strips[FIRST_ROW + row]["wl_y"], WL_Y[1] - WL_Y[0])

# ---- write ---------------------------------------------------------------------------------------
out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/rowdec.gds"
os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
ly.write(out)
row0 = strips[FIRST_ROW]["base"]
print(f"rowdec: {WIDTH:.2f} x {top_edge - bottom_edge:.2f} um, row pitch {ROW_PITCH}, "
      f"row 0 from y = {row0:.2f}, {out}")
