# ==================================================================================================
# rules.py: latch-up reach and wide-line space, measured
# ==================================================================================================
import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout"

# ---- kit rules -----------------------------------------------------------------------------------
# (figure, layer, wider than, run above, space, (wider than, run above, space) or None)
WIDE_RULES = [
    ("m1",  "Metal1",    0.30, 1.0, 0.22, (10.0, 10.0, 0.60)),      # M1.e, M1.f
    ("m2",  "Metal2",    0.39, 1.0, 0.24, (10.0, 10.0, 0.60)),      # Mn.e, Mn.f
    ("m3",  "Metal3",    0.39, 1.0, 0.24, (10.0, 10.0, 0.60)),
    ("m4",  "Metal4",    0.39, 1.0, 0.24, (10.0, 10.0, 0.60)),
    ("m5",  "Metal5",    0.39, 1.0, 0.24, (10.0, 10.0, 0.60)),
    ("tm2", "TopMetal2", 5.00, 50.0, 5.00, None),                   # TM2.bR
]
SEARCH = {"m1": 10.0, "m2": 10.0, "m3": 10.0, "m4": 10.0, "m5": 10.0, "tm2": 50.0}
CIRCLE = 720            # sides of the polygon that stands for the tie's reach

LAYERS = ["Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "PWell.block",
          "Cont.drawing"] + [f"{layer}.drawing" for _, layer, *_ in WIDE_RULES]


def fail(message):
    print(f"rules: {message}", file=sys.stderr)
    sys.exit(1)


# ---- inputs --------------------------------------------------------------------------------------
def layer_table(path):
    """Layer name -> (layer, datatype) from a KLayout layer properties file."""
    if not os.path.isfile(path):
        fail(f"no layer table {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        fail(f"layer table {path} unreadable: {error}")
    table = {}
    for entry in root.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source and "/" in source:
            layer, datatype = source.split("@")[0].split("/")
            if layer.strip().isdigit() and datatype.strip().isdigit():
                table.setdefault(name.strip(), (int(layer), int(datatype)))
    missing = [name for name in LAYERS if name not in table]
    if missing:
        fail(f"layer table {path} lacks {', '.join(missing)}")
    return table


def read_layout(path, top_name):
    if not os.path.isfile(path):
        fail(f"no layout {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"layout {path} unreadable: {error}")
    top = layout.cell(top_name)
    if top is None:
        fail(f"layout {path} has no cell {top_name}")
    return layout, top


def check_netlist(path, top_name):
    """The netlist of a sign-off run must be the extraction of the cell measured here."""
    try:
        with open(path) as netlist:
            names = {line.split()[1].lower() for line in netlist
                     if line.lower().startswith(".subckt") and len(line.split()) > 1}
    except OSError as error:
        fail(f"netlist {path} unreadable: {error}")
    if top_name.lower() not in names:
        fail(f"netlist {path} has no subcircuit {top_name}")


def region(layout, top, table, name):
    index = layout.find_layer(*table[name])
    shapes = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
    return shapes.merged()


# ---- LU.b ----------------------------------------------------------------------------------------
# The kit's deck: N+ Activ is Activ outside pSD and nSD.block, a tie is Activ in pSD, both in the
# P-well (the extent outside NWell and PWell.block). A tie here must also hold a Cont, since one
# without it ties nothing. The deck flags an N+ shape only when no part of it is in reach; the
# figure here is the reach that covers every part of it, so it is never below the deck's.
def latchup(layout, top, table):
    activ, psd = (region(layout, top, table, name) for name in ("Activ.drawing", "pSD.drawing"))
    well = region(layout, top, table, "NWell.drawing") + region(layout, top, table, "PWell.block")
    pwell = db.Region(top.bbox()) - well
    nplus = (activ - psd - region(layout, top, table, "nSD.block")) & pwell
    ties = (activ & psd & pwell).interacting(region(layout, top, table, "Cont.drawing"))
    if nplus.is_empty():
        print("lub: none, no N+ area outside a well")
        return
    if ties.is_empty():
        fail("N+ area outside a well but no substrate tie")

    def uncovered(reach):
        step = 2 * math.pi / CIRCLE
        disc = db.Polygon([db.Point(round(reach * math.cos(step * k)),
                                    round(reach * math.sin(step * k))) for k in range(CIRCLE)])
        return nplus - ties.minkowski_sum(disc)

    # Grow the ties until they cover every N+ area, to 1 nm; the inscribed polygon reads high by
    # 0.2 nm at 20 um. The worst place is the last part left uncovered, a sliver good to 0.1 um.
    span = (nplus + ties).bbox()
    low = 0
    high = math.ceil(math.hypot(span.width(), span.height()) / math.cos(math.pi / CIRCLE)) + 2
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(middle).is_empty():
            high = middle
        else:
            low = middle
    worst = min((polygon.bbox().center() for polygon in uncovered(low).each()),
                key=lambda point: (point.x, point.y))
    print(f"lub_max_um       = {high * layout.dbu:.3f}")
    print(f"lub_worst_x_um   = {worst.x * layout.dbu:.1f}")
    print(f"lub_worst_y_um   = {worst.y * layout.dbu:.1f}")


# ---- wide-line space -----------------------------------------------------------------------------
def span_along(edge, direction):
    a, b = (point.x * direction[0] + point.y * direction[1] for point in (edge.p1, edge.p2))
    return min(a, b), max(a, b)


def run_length(edge, other):
    """Overlap of two edges' spans along the first."""
    length = edge.length()
    direction = ((edge.p2.x - edge.p1.x) / length, (edge.p2.y - edge.p1.y) / length)
    (a0, a1), (b0, b1) = span_along(edge, direction), span_along(other, direction)
    return min(a1, b1) - max(a0, b0)


def width_at(edge, widths):
    """Width of the wide line behind one of its edges, from its width pairs."""
    found = [pair.distance() for pair in widths.each()
             for side in (pair.first, pair.second)
             if not (db.Edges([side]) & db.Edges([edge])).is_empty()]
    if not found:
        fail(f"no width found behind wide edge {edge}")
    return min(found)


def wide_space(layout, top, table, figure, layer, wider, run_above, space, big):
    dbu = layout.dbu
    metal = region(layout, top, table, f"{layer}.drawing")
    half = round(wider / 2 / dbu)
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        print(f"{figure}_wide_space: none, no {layer} line wider than {wider:g} um")
        return 0
    wide_edges = wide.edges()
    widths = wide.width_check(round(2 * max(wide.bbox().width(), wide.bbox().height())), False,
                              db.Region.Projection, None, None, None, True)

    # spaces and notches, shielded; those beside a wide edge
    pairs = metal.space_check(round(SEARCH[figure] / dbu), False, db.Region.Projection,
                              None, None, None, True)
    found, short = [], 0
    for pair in pairs.each():
        beside = []
        for side, other in ((pair.first, pair.second), (pair.second, pair.first)):
            for part in (db.Edges([side]) & wide_edges).each():
                run = run_length(part, other) * dbu
                if run <= run_above:
                    continue
                width = width_at(part, widths) * dbu
                gap = pair.distance() * dbu
                rule = big[2] if big and width > big[0] and run > big[1] else space
                beside.append((gap, -rule, -run, -width))
        found += beside
        short += any(gap < -rule - 1e-9 for gap, rule, *_ in beside)
    if not found:
        print(f"{figure}_wide_space: none, no line within {SEARCH[figure]:g} um of a {layer} line "
              f"wider than {wider:g} um over a run above {run_above:g} um")
        return 0
    gap, rule, run, width = min(found)
    print(f"{figure}_wide_space_min_um   = {gap:.3f}")
    print(f"{figure}_wide_space_run_um   = {-run:.3f}")
    print(f"{figure}_wide_space_width_um = {-width:.3f}")
    print(f"{figure}_wide_space_rule_um  = {-rule:.2f}")
    return short


# ---- main ----------------------------------------------------------------------------------------
parser = argparse.ArgumentParser(description="LU.b reach and wide-line space of a drawn cell")
parser.add_argument("gds")
parser.add_argument("--top", default="colslice")
parser.add_argument("--layers", default=KIT + "/tech/sg13g2.lyp", help="layer properties (.lyp)")
parser.add_argument("--netlist", help="extracted netlist that must hold the top cell")
arguments = parser.parse_args()

table = layer_table(arguments.layers)
layout, top = read_layout(arguments.gds, arguments.top)
if arguments.netlist is not None:
    check_netlist(arguments.netlist, arguments.top)
latchup(layout, top, table)
below = sum(wide_space(layout, top, table, *rule) for rule in WIDE_RULES)
print(f"wide_pairs_below_rule = {below}")
