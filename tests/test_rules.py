# ==================================================================================================
# test_rules.py: known answers and bad inputs for layout/rules.py
# ==================================================================================================
import os
import re
import subprocess
import sys

ROOT  = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "tests"))
import rules_cases  # noqa: E402

LAYERS = ["m1", "m2", "m3", "m4", "m5", "tm2"]

# ---- expected figures ----------------------------------------------------------------------------
# lub_max_um to 2 nm (1 nm steps), the worst place to 0.1 um; spaces, runs and widths exact.
LUB = {
    "lub_corner":   (11.180, 12.0, 3.0),        # hypot(11, 2)
    "lub_ties_ab":  (19.5, 20.5, 0.5),
    "lub_ties_ba":  (19.5, 20.5, 0.5),
    "lub_areas_ab": (12.0, 0.5, 13.0),
    "lub_areas_ba": (12.0, 0.5, 13.0),
    "lub_areas_xy": (12.0, 13.0, 0.5),
    "lub_wells":    (5.0, 6.0, 0.5),
    "lub_bare_tie": (5.0, 6.0, 0.5),
}

# (layer, least space, run, width, rule), pairs below their rule
WIDE = {
    "wide_m1_ab":     (("m1", 0.25, 2.0, 0.5, 0.22), 0),
    "wide_m1_ba":     (("m1", 0.25, 2.0, 0.5, 0.22), 0),
    "wide_m1_mirror": (("m1", 0.25, 2.0, 0.5, 0.22), 0),
    "wide_m1_notch":  (("m1", 0.30, 3.0, 0.5, 0.22), 0),
    "wide_m2_below":  (("m2", 0.23, 2.0, 0.4, 0.24), 1),
    "wide_m1_big":    (("m1", 0.30, 5.0, 12.0, 0.22), 1),
    "wide_tm2":       (("tm2", 5.5, 60.0, 6.0, 5.0), 0),
}

passed, failed = 0, 0


def check(name, condition, detail=""):
    global passed, failed
    if condition:
        passed += 1
    else:
        failed += 1
        print(f"FAIL {name} {detail}")


def run(gds, *options):
    command = [sys.executable, os.path.join(ROOT, "layout", "rules.py"), gds, *options]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    figures = {m[1]: float(m[2]) for m in re.finditer(r"^(\w+)\s*=\s*(\S+)$", result.stdout, re.M)}
    return result, figures


def near(value, expected, tolerance):
    return value is not None and abs(value - expected) <= tolerance


# ---- known answers -------------------------------------------------------------------------------
paths = rules_cases.draw(CASES)

for name, (reach, x, y) in LUB.items():
    result, figures = run(paths[name], "--top", name)
    check(name, result.returncode == 0, result.stderr.strip())
    check(f"{name} reach", near(figures.get("lub_max_um"), reach, 0.002), figures.get("lub_max_um"))
    check(f"{name} place", near(figures.get("lub_worst_x_um"), x, 0.1)
          and near(figures.get("lub_worst_y_um"), y, 0.1),
          (figures.get("lub_worst_x_um"), figures.get("lub_worst_y_um")))

for name, ((layer, space, run_length, width, rule), below) in WIDE.items():
    result, figures = run(paths[name], "--top", name)
    check(name, result.returncode == 0, result.stderr.strip())
    keys = ("min", "run", "width", "rule")
    got = tuple(figures.get(f"{layer}_wide_space_{key}_um") for key in keys)
    expected = (space, run_length, width, rule)
    check(f"{name} pair", all(near(g, e, 0.0005) for g, e in zip(got, expected)), got)
    count = figures.get("wide_pairs_below_rule")
    check(f"{name} below", count == below, count)
    for other in LAYERS:
        if other != layer:
            check(f"{name} {other} none", f"{other}_wide_space: none" in result.stdout
                  and f"{other}_wide_space_min_um" not in figures)

# no N+ outside a well: a plain none, no figure
result, figures = run(paths["lub_no_nplus"], "--top", "lub_no_nplus")
check("lub_no_nplus", result.returncode == 0 and "lub: none" in result.stdout
      and "lub_max_um" not in figures, result.stdout + result.stderr)

# ---- inputs that must fail -----------------------------------------------------------------------
with open(paths["lub_corner"], "rb") as source:
    whole = source.read()
garbled = os.path.join(CASES, "rules_garbled.gds")
with open(garbled, "wb") as target:
    target.write(b"not a stream file\n" * 20)
truncated = os.path.join(CASES, "rules_truncated.gds")
with open(truncated, "wb") as target:
    target.write(whole[: len(whole) // 2])
bad_table = os.path.join(CASES, "rules_garbled.lyp")
with open(bad_table, "w") as target:
    target.write("<layer-properties><properties><name>Activ.drawing</name><source>1/0")
short_table = os.path.join(CASES, "rules_short.lyp")
with open(short_table, "w") as target:
    target.write("<layer-properties><properties><name>Activ.drawing</name><source>1/0</source>"
                 "</properties></layer-properties>\n")
other_netlist = os.path.join(CASES, "rules_other.spice")
with open(other_netlist, "w") as target:
    target.write(".subckt other A B\nR1 A B 1k\n.ends\n")
own_netlist = os.path.join(CASES, "rules_own.spice")
with open(own_netlist, "w") as target:
    target.write(".subckt lub_corner A B\nR1 A B 1k\n.ends\n")

FAILS = {
    "missing gds":       [os.path.join(CASES, "rules_absent.gds")],
    "garbled gds":       [garbled, "--top", "lub_corner"],
    "truncated gds":     [truncated, "--top", "lub_corner"],
    "missing top cell":  [paths["lub_corner"], "--top", "absent"],
    "missing layers":    [paths["lub_corner"], "--top", "lub_corner", "--layers",
                          os.path.join(CASES, "rules_absent.lyp")],
    "garbled layers":    [paths["lub_corner"], "--top", "lub_corner", "--layers", bad_table],
    "short layers":      [paths["lub_corner"], "--top", "lub_corner", "--layers", short_table],
    "missing netlist":   [paths["lub_corner"], "--top", "lub_corner", "--netlist",
                          os.path.join(CASES, "rules_absent.spice")],
    "other netlist":     [paths["lub_corner"], "--top", "lub_corner", "--netlist", other_netlist],
    "no substrate tie":  [paths["lub_no_tie"], "--top", "lub_no_tie"],
}
for name, arguments in FAILS.items():
    result, figures = run(*arguments)
    check(name, result.returncode != 0 and "lub_max_um" not in figures, result.stdout)

result, figures = run(paths["lub_corner"], "--top", "lub_corner", "--netlist", own_netlist)
check("own netlist", result.returncode == 0 and "lub_max_um" in figures, result.stderr.strip())

print(f"{passed} passed, {failed} failed")
sys.exit(1 if failed else 0)
