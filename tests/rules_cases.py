# ==================================================================================================
# rules_cases.py: small layouts for layout/rules.py's tests
# ==================================================================================================
# Generated test inputs: tests/test_rules.py calls draw() and writes tests/cases/rules_*, which git
# ignores.
import os

import klayout.db as db

# ---- kit layers ----------------------------------------------------------------------------------
ACTIV     = (1, 0)
CONT      = (6, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
PSD       = (14, 0)
NWELL     = (31, 0)
TOPMETAL2 = (134, 0)


def tie(x0, y0, x1, y1, contact=True):
    shapes = [(ACTIV, (x0, y0, x1, y1)), (PSD, (x0 - 0.05, y0 - 0.05, x1 + 0.05, y1 + 0.05))]
    if contact:
        cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
        shapes.append((CONT, (cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)))
    return shapes


def nplus(x0, y0, x1, y1):
    return [(ACTIV, (x0, y0, x1, y1))]


def mirrored(shapes):
    return [(layer, (-x1, y0, -x0, y1)) for layer, (x0, y0, x1, y1) in shapes]


# ---- LU.b ----------------------------------------------------------------------------------------
# A bar between two ties 1 and 40 um out: both reach 19.5 um at x 20.5.
BAR       = nplus(5, 0, 25, 1)
TIE_NEAR  = tie(0, 0, 1, 1)
TIE_FAR   = tie(40, 0, 41, 1)
# One tie, N+ areas 5 um along x and 12 um along y.
AREA_5    = nplus(3, 0, 6, 1)
AREA_12   = nplus(0, 8, 1, 13)
# the same reaches with x and y exchanged
AREA_5_Y  = nplus(0, 3, 1, 6)
AREA_12_X = nplus(8, 0, 13, 1)

CASES = {
    # 11 um along x and 2 um along y from the tie's corner
    "lub_corner":    tie(0, 0, 1, 1) + nplus(10, 0, 12, 3),
    "lub_ties_ab":   TIE_NEAR + TIE_FAR + BAR,
    "lub_ties_ba":   TIE_FAR + TIE_NEAR + BAR,
    "lub_areas_ab":  TIE_NEAR + AREA_5 + AREA_12,
    "lub_areas_ba":  TIE_NEAR + AREA_12 + AREA_5,
    "lub_areas_xy":  TIE_NEAR + AREA_12_X + AREA_5_Y,
    # a contacted P+ in an N-well 3 um out, and N+ in an N-well 30 um out: neither counts
    "lub_wells":     TIE_NEAR + AREA_5
                     + tie(7, 0, 8, 1) + [(NWELL, (6.5, -1, 9, 2))]
                     + nplus(30, 0, 32, 1) + [(NWELL, (29, -1, 33, 2))],
    # a tie with no contact, 1 um beside the N+ area, does not count
    "lub_bare_tie":  TIE_NEAR + AREA_5 + tie(7, 0, 8, 1, contact=False),
    "lub_no_tie":    AREA_5 + tie(7, 0, 8, 1, contact=False),
    "lub_no_nplus":  [(METAL1, (0, 0, 0.2, 2))],
}

# ---- wide-line space -----------------------------------------------------------------------------
# A 0.5 um Metal1 line 3 um long: 0.25 um to a line on its right over 2 um, 0.4 um to one on its
# left over 3 um, 0.2 um to a stub over 0.8 um (too short a run). A 0.3 um line 0.1 um from its
# neighbour is not wide.
M1_LINE  = [(METAL1, (0, 0, 0.5, 3))]
M1_RIGHT = [(METAL1, (0.75, 0, 0.95, 2))]
M1_LEFT  = [(METAL1, (-0.6, 0, -0.4, 3))]
M1_STUB  = [(METAL1, (0.7, 2.2, 0.9, 3.0))]
M1_EDGE  = [(METAL1, (5, 0, 5.3, 3)), (METAL1, (5.4, 0, 5.6, 3))]

CASES.update({
    "wide_m1_ab":     M1_LINE + M1_LEFT + M1_RIGHT + M1_STUB + M1_EDGE,
    "wide_m1_ba":     M1_EDGE + M1_STUB + M1_RIGHT + M1_LEFT + M1_LINE,
    "wide_m1_mirror": mirrored(M1_LINE + M1_LEFT + M1_RIGHT + M1_STUB + M1_EDGE),
    # the wide arm of a U, 0.3 um from its narrow arm
    "wide_m1_notch":  [(METAL1, (0, 0, 0.5, 3)), (METAL1, (0, -0.3, 1.0, 0)),
                       (METAL1, (0.8, 0, 1.0, 3))],
    # 0.23 um beside a 0.4 um Metal2 line, under the rule; a 0.35 um line is not wide on Metal2
    "wide_m2_below":  [(METAL2, (0, 0, 0.4, 2)), (METAL2, (0.63, 0, 0.83, 2)),
                       (METAL2, (5, 0, 5.35, 3)), (METAL2, (5.45, 0, 5.65, 3))],
    # a 12 um square: 0.5 um beside it over 12 um (rule 0.6), and 0.3 um over 5 um (rule 0.22)
    "wide_m1_big":    [(METAL1, (0, 0, 12, 12)), (METAL1, (12.5, 0, 12.7, 12)),
                       (METAL1, (0, 12.3, 5, 12.5))],
    # a 6 um TopMetal2 line 60 um long: 5.5 um to a line over 60 um; 4 um over 40 um is too short
    "wide_tm2":       [(TOPMETAL2, (0, 0, 6, 60)), (TOPMETAL2, (11.5, 0, 13.5, 60)),
                       (TOPMETAL2, (-6, 0, -4, 40))],
})


# ---- write ---------------------------------------------------------------------------------------
def draw(folder):
    """Every case as folder/rules_NAME.gds, top cell NAME."""
    os.makedirs(folder, exist_ok=True)
    paths = {}
    for name, shapes in CASES.items():
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell(name)
        for (layer, datatype), (x0, y0, x1, y1) in shapes:
            top.shapes(layout.layer(layer, datatype)).insert(db.DBox(x0, y0, x1, y1))
        paths[name] = os.path.join(folder, f"rules_{name}.gds")
        layout.write(paths[name])
    return paths
