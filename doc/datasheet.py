# ==================================================================================================
# datasheet.py: doc/datasheet.rst from its source and a sign-off run
# ==================================================================================================
import argparse
import csv
import json
import os
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
FAST_LIBERTY = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_fast_1p32V_m40C.lib"

MACRO = "tomestore"
REPLICA = "tomestore_rb"
SLICE = "colslice"
SLICES = 4                      # one column slice a bit
MODEL_BENCHES = ("model", "ctrl_sim")
LAYOUT_ROWS = ("lub_reach", "wide_space")

# ---- area estimate of what is not drawn ------------------------------------------------------------
# The bank (array, row decoder, slices) is drawn; the rest of the core is costed at the drawn
# slice's area a device.
BANK = "bank"
PERIPHERY = (("column decoder", "coldec", 1), ("timing", "timing", 1), ("output latches", "dout_latch", 4))
DEVICE_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


class Missing(Exception):
    """An input that the datasheet needs is absent or unreadable."""


# ---- inputs --------------------------------------------------------------------------------------
def read_config(path):
    """The [[corner]] and [[spec]] entries of a configuration with its included files."""
    if not path.is_file():
        raise Missing(f"{path} is missing")
    data = tomllib.loads(path.read_text())
    corners, rows = [], []
    for name in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        inner_corners, inner_rows = read_config(ROOT / name)
        corners += inner_corners
        rows += inner_rows
    return corners + data.get("corner", []), rows + data.get("spec", [])


def read_values(path):
    """Figures of a run by row and corner, from signoff's spec/values.csv."""
    if not path.is_file():
        raise Missing(f"{path} is missing: no sign-off run there")
    values = {}
    with open(path, newline="") as stream:
        table = csv.DictReader(stream)
        if table.fieldnames is None or not {"row", "where", "value"} <= set(table.fieldnames):
            raise Missing(f"{path} has no row, where and value columns")
        for line in table:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise Missing(f"{path}: row {line['row']} at {line['where']} has no number ({line['value']!r})")
            corner = line["where"].split()[0].rstrip(",")
            values.setdefault(line["row"], {}).setdefault(corner, []).append(value)
    return values


def read_report(folder, partial):
    path = folder / "report.json"
    if not path.is_file():
        if partial:
            return {}
        raise Missing(f"{path} is missing: give the folder of a whole `signoff run`, or --partial")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise Missing(f"{path} is not JSON: {error}")


def report_reasons(report):
    """Text of each row's item in the report, for rows that gave no figure."""
    items = report.get("checks", {}).get("spec", {}).get("items", [])
    return {item["name"]: item.get("text", "") for item in items if "name" in item}


def read_pending(path):
    reasons = {}
    for line in path.read_text().splitlines() if path.is_file() else []:
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            reasons[key] = reason.strip()
    return reasons


def extracted_benches(folder):
    """Benches of the run whose simulated netlist held the slice as extracted by Magic."""
    found = set()
    for cells in (folder / "spec").glob("*/*/cells.spice"):
        with open(cells, errors="replace") as stream:
            head = stream.read(4096)
        if re.search(rf"(?m)^\* {SLICE}, extracted", head):
            found.add(cells.parent.parent.name)
    return found


# ---- figures ---------------------------------------------------------------------------------------
def worst(row, numbers):
    """The figure of a corner: the value nearest its limit."""
    if "min" in row and "max" not in row:
        return min(numbers)
    if "max" in row and "min" not in row:
        return max(numbers)
    raise Missing(f"row {row['name']} needs exactly one of min and max")


def within(row, number):
    return ("min" not in row or number >= row["min"]) and ("max" not in row or number <= row["max"])


def number(value):
    if value == int(value) and abs(value) < 1e6:
        return f"{int(value)}"
    return f"{value:.4g}"


def limit(row):
    if "min" in row:
        return f"≥ {number(row['min'])}"
    return f"≤ {number(row['max'])}"


# a lone "%" would read as a section title's underline
UNITS = {"%": "percent"}


def about(row):
    """The row's description without the review finding that it came from."""
    text = re.sub(r"\s*\(design review [^)]*\)", "", row.get("about", row["name"]))
    return text + (" (stretch)" if row.get("stretch") and "stretch" not in text else "")


def tag(row, extracted, layout_run):
    bench = row["figure"].split(".")[0]
    if bench in MODEL_BENCHES:
        return "model"
    if layout_run or bench in extracted:
        return "extracted"
    return "schematic"


# ---- tables ------------------------------------------------------------------------------------------
def list_table(header, body, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header] + body:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines


class Run:
    """One configuration's run: its rows, figures, tags and the reasons of what gave no figure. A
    partial run may come from several named folders of signoff sim, whose figures are taken together."""

    def __init__(self, config, folders, partial, pending, layout_run):
        if len(folders) > 1 and not partial:
            raise Missing("several report folders make a partial run: give --partial")
        self.corners, self.rows = read_config(config)
        self.values, self.sources, self.reasons, self.extracted = {}, {}, {}, set()
        for name, folder in folders:
            for row, corners in read_values(folder / "spec" / "values.csv").items():
                self.sources.setdefault(row, set()).add(name)
                for corner, numbers in corners.items():
                    self.values.setdefault(row, {}).setdefault(corner, []).extend(numbers)
            self.report = read_report(folder, partial)
            self.reasons.update(report_reasons(self.report))
            self.extracted |= extracted_benches(folder)
        self.name = " and ".join(dict.fromkeys(name for name, _ in folders))
        self.partial, self.pending, self.layout_run = partial, pending, layout_run
        self.config = Path(config).stem
        self.folders = [folder for _, folder in folders]
        self.not_run = []

    def corners_of(self, row):
        return row.get("corners") or [corner["name"] for corner in self.corners]

    def why(self, row, none):
        """Why a row gave no figure: the pending list for a row with none at all, else the report."""
        pending = self.pending.get(f"{self.config}:spec:{row['name']}")
        for reason in ([pending] if none else []) + [self.reasons.get(row["name"])]:
            if reason:
                return reason
        if self.partial:
            return f"{'runs' if ' and ' in self.name else 'run'} {self.name} did not include it"
        raise Missing(f"row {row['name']} has no figure in run {self.name} and no reason in the report or "
                      "signoff/pending")

    def cells(self, row, corners):
        figures = self.values.get(row["name"], {})
        cells, absent = [], []
        for corner in corners:
            if corner not in self.corners_of(row):
                cells.append("")
            elif corner not in figures:
                cells.append("not run")
                absent.append(corner)
            else:
                value = worst(row, figures[corner])
                cells.append(number(value) + ("" if within(row, value) else " (missed)"))
        if absent:
            self.not_run.append((row, absent, self.why(row, len(absent) == len(self.corners_of(row)))))
        return cells

    def body(self, rows, corners):
        body = []
        for row in rows:
            figures = self.cells(row, corners)
            measured = any(cell not in ("", "not run") for cell in figures)
            tagged = tag(row, self.extracted, self.layout_run) if measured else "not run"
            body.append([about(row), UNITS.get(row.get("unit"), row.get("unit", "")), limit(row)] + figures +
                        [tagged, self.run_of(row)])
        return body

    def run_of(self, row):
        return ", ".join(sorted(self.sources.get(row["name"], ()))) or self.name

    def tag_of(self, row):
        return tag(row, self.extracted, self.layout_run)

    def figure(self, row_name, corner):
        row = next((row for row in self.rows if row["name"] == row_name), None)
        if row is None:
            raise Missing(f"{self.config} has no row {row_name}")
        numbers = self.values.get(row_name, {}).get(corner)
        return (worst(row, numbers), row) if numbers else (None, row)


# ---- power-down with the controller ----------------------------------------------------------
def liberty_header(path, text, key):
    found = re.search(rf"\b{key}\s*:\s*\"?([-\w.]+)", text)
    if not found:
        raise Missing(f"{path} has no {key}")
    return found.group(1)


def liberty_cells(text):
    """Area (um2) and cell_leakage_power of each cell, in the library's units."""
    cells = {}
    starts = [(match.start(), match.group(1)) for match in re.finditer(r"(?m)^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", text)]
    for (start, name), (end, _) in zip(starts, starts[1:] + [(len(text), "")]):
        body = text[start:end]
        area = re.search(r"\barea\s*:\s*([-+0-9.eE]+)", body)
        leakage = re.search(r"\bcell_leakage_power\s*:\s*([-+0-9.eE]+)", body)
        if area and leakage:
            cells[name] = (float(area.group(1)), float(leakage.group(1)))
    return cells


POWER_UNITS = {"1pW": 1e-12, "1nW": 1e-9, "1uW": 1e-6, "1mW": 1e-3}


def controller_cells(netlist):
    """Instances of the kit's cells in the controller's gate netlist, by cell name."""
    if not netlist.is_file():
        raise Missing(f"{netlist} is missing: run `make ctrl`")
    found = re.findall(r"(?m)^\s*(sg13g2_\w+)\s+\\?[\w\[\]$.]+\s*\(", netlist.read_text())
    if not found:
        raise Missing(f"{netlist} instantiates no sg13g2 cell")
    counts = {}
    for name in found:
        counts[name] = counts.get(name, 0) + 1
    return counts


def controller_leakage(netlist, liberty):
    """Leakage current (A), cell area (um2), cell count, and the library's voltage and temperature."""
    if not liberty.is_file():
        raise Missing(f"{liberty} is missing")
    text = liberty.read_text(errors="replace")
    unit = liberty_header(liberty, text, "leakage_power_unit")
    if unit not in POWER_UNITS:
        raise Missing(f"{liberty}: leakage_power_unit {unit} is not one this script knows")
    volts = float(liberty_header(liberty, text, "nom_voltage"))
    celsius = float(liberty_header(liberty, text, "nom_temperature"))
    library = liberty_cells(text)
    counts = controller_cells(netlist)
    if unknown := sorted(set(counts) - set(library)):
        raise Missing(f"{liberty} has no leakage for {', '.join(unknown)}")
    power = sum(count * library[name][1] for name, count in counts.items()) * POWER_UNITS[unit]
    area = sum(count * library[name][0] for name, count in counts.items())
    return power / volts, area, sum(counts.values()), volts, celsius


# ---- area ----------------------------------------------------------------------------------------
def spice_devices(folder):
    """Transistors in each subcircuit of the SPICE files of a folder, counted through the hierarchy."""
    bodies, current = {}, None
    for path in sorted(folder.glob("*.spice")):
        lines = []
        for line in path.read_text().splitlines():
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        for line in lines:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                current = words[1]
                bodies[current] = []
            elif words[0].lower() == ".ends":
                current = None
            elif current and words[0][0] in "xXmM":
                bodies[current].append([word for word in words[1:] if "=" not in word][-1])

    def count(name, depth=0):
        if depth > 20:
            raise Missing(f"subcircuit {name} includes itself")
        return sum(1 if model in DEVICE_MODELS else count(model, depth + 1) if model in bodies else 0
                   for model in bodies[name])

    return {name: count(name) for name in bodies}


def read_area(argument):
    """The controller's routed area from a number, or from a log that prints die_area_um2."""
    if argument is None:
        return None
    try:
        return float(argument)
    except ValueError:
        pass
    path = Path(argument)
    if not path.is_file():
        raise Missing(f"--ctrl-area {argument} is neither a number nor a file")
    found = re.findall(r"(?m)^\s*die_area_um2\s*=\s*([-+0-9.eE]+)", path.read_text(errors="replace"))
    if not found:
        raise Missing(f"{path} prints no die_area_um2")
    return float(found[-1])


def routed_area(argument, macro, folders):
    """The controller's routed area and where it came from: the command line, else the run's flow bench."""
    if argument is not None:
        source = "given" if re.fullmatch(r"[-+0-9.eE]+", argument) else f"from {argument}"
        return read_area(argument), f"routed block, {source}"
    logs = (log for folder in folders for name in ("run.log", "command.log")
            for log in (folder / "spec" / "flow").glob(f"*/{name}"))
    for log in sorted(logs):
        if re.search(r"(?m)^\s*die_area_um2\s*=", log.read_text(errors="replace")):
            return read_area(str(log)), f"routed block, run {macro.name}"
    return None, ""


# ---- sections --------------------------------------------------------------------------------------
def rows_table(body, corners):
    header = ["Parameter", "Unit", "Limit"] + corners + ["Tag", "Run"]
    return list_table(header, body, [30, 7, 7] + [8] * len(corners) + [9, 5])


def corners_table(run):
    body = [[corner["name"], corner["process"], f"{corner['vdd']:.2f}", f"{corner['temp']}"] for corner in run.corners]
    return list_table(["Corner", "Process", "VDD (V)", "Temperature (C)"], body, [12, 10, 10, 14])


def power_down(macro, netlist):
    core, core_row = macro.figure("pd_current", "ff_hot")
    with_clock, clock_row = macro.figure("pd_clk", "ff_hot")
    leakage, _, cells, volts, celsius = controller_leakage(netlist, FAST_LIBERTY)
    leak_ua = leakage * 1e6
    source = (f"kit Liberty {FAST_LIBERTY.name} ({volts:.2f} V, {celsius:g} C), "
              f"cell_leakage_power of the {cells} cells of the routed netlist")
    body = [["Core in power-down, CLK running (pd_current, ff_hot)",
             number(core) if core is not None else "not run",
             f"{macro.tag_of(core_row)}, run {macro.run_of(core_row)}" if core is not None else "not run"],
            ["Controller leakage, library figure", f"{leak_ua:.4f}", source],
            ["Core at ff_hot plus the controller's library leakage",
             number(core + leak_ua) if core is not None else "not run", "sum of the two rows above"],
            ["Core and controller at transistor level, CLK running (pd_clk, ff_hot)",
             number(with_clock) if with_clock is not None else "not run",
             f"{macro.tag_of(clock_row)}, run {macro.run_of(clock_row)}" if with_clock is not None else "not run"]]
    return list_table(["Quantity", "Current (uA)", "Source"], body, [40, 12, 48])


def area(layout, bank, netlist, routed, routed_source):
    slice_area = layout.report.get("figures", {}).get(f"{SLICE}.area_um2")
    if slice_area is None:
        raise Missing(f"the {SLICE} report has no {SLICE}.area_um2 figure")
    bank_area = bank.report.get("figures", {}).get(f"{BANK}.area_um2")
    if bank_area is None:
        raise Missing(f"the {BANK} report has no {BANK}.area_um2 figure")
    devices = spice_devices(ROOT / "spice")
    per_device = slice_area / devices[SLICE]
    _, cell_area, cells, _, _ = controller_leakage(netlist, FAST_LIBERTY)
    body = [["Bank: array, row decoder and four slices", number(round(bank_area, 1)),
             f"drawn layout, run {bank.name}"]]
    total = bank_area
    for label, cell, copies in PERIPHERY:
        share = copies * devices[cell] * per_device
        total += share
        body.append([label.capitalize() + (f" ({copies})" if copies > 1 else ""), number(round(share, 1)),
                     f"estimate from {copies * devices[cell]} transistors"])
    body.append(["Core", number(round(total, 1)), "sum of the rows above, an estimate"])
    if routed is None:
        body.append(["Controller, routed", "not run",
                     f"no routed area was given (its {cells} cells take {number(round(cell_area, 1))} um2)"])
        body.append(["Macro", "not run", "the controller's routed area is missing"])
    else:
        body.append(["Controller, routed", number(round(routed, 1)), routed_source])
        body.append(["Macro", number(round(total + routed, 1)), "core and controller, an estimate"])
    return list_table(["Block", "Area (um2)", "Source"], body, [36, 12, 52]), per_device


def layout_checks(layout):
    """The slice's DRC, LVS and two measured rules, as sentences of the layout paragraph."""
    checks = layout.report.get("checks", {})
    status = {name: checks.get(name, {}).get("status") for name in ("drc", "lvs")}
    if status == {"drc": "pass", "lvs": "pass"}:
        sentences = [f"In run {layout.name} it is DRC-clean in the kit's KLayout deck and matches its "
                     "schematic in netgen."]
    else:
        sentences = [f"In run {layout.name} its DRC check ended {status['drc'] or 'without a result'} and its "
                     f"LVS check {status['lvs'] or 'without a result'}."]
    reach, reach_row = layout.figure("lub_reach", "tt")
    pairs, pairs_row = layout.figure("wide_space", "tt")
    for value, row in ((reach, reach_row), (pairs, pairs_row)):
        if value is None:
            layout.not_run.append((row, ["tt"], layout.why(row, True)))
    if reach is not None:
        sentences.append(f"Its farthest N+ area outside a well lies {number(reach)} um from a substrate tie, "
                         f"where rule LU.b allows {number(reach_row['max'])} um.")
    if pairs is not None:
        count = "No pair" if pairs == 0 else f"{number(pairs)} pairs"
        sentences.append(f"{count} of shapes beside a wide line {'is' if pairs == 0 else 'are'} closer than "
                         "the wide-line space rule.")
    return [" ".join(sentences)]


def not_run_table(runs):
    body = []
    for run in runs:
        for row, corners, reason in run.not_run:
            every = set(corners) == {corner["name"] for corner in run.corners}
            body.append([about(row), "every corner" if every else ", ".join(corners), reason])
    if not body:
        return ["Every row gave a figure at each of its corners."]
    return (["The rows below gave no figure at the corners listed, each for the reason given.", ""] +
            list_table(["Parameter", "Corners", "Reason"], body, [30, 14, 56]))


# ---- chain against replica, and the current block by block -------------------------------------
def bench_figures(folder, bench, name):
    """A figure that a bench prints but no row judges, at every point that ran, from its logs."""
    found = []
    for log in sorted((folder / "spec" / bench).glob("*/*.log")):
        if log.name in ("run.log", "command.log"):
            printed = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log.read_text(errors="replace"))
            if not printed:
                raise Missing(f"{log} prints no {name}")
            try:
                found.append(float(printed[-1]))
            except ValueError:
                raise Missing(f"{log}: {name} is not a number ({printed[-1]!r})")
    if not found:
        raise Missing(f"{folder / 'spec' / bench} holds no run of bench {bench}")
    return found


def every_point(run, row_name):
    numbers = [value for values in run.values.get(row_name, {}).values() for value in values]
    if not numbers:
        raise Missing(f"run {run.name} has no figure of row {row_name}")
    return numbers


# (quantity, unit, chain bank's source, replica bank's source, least or greatest); a source is a row
# of the run, or (bench, printed figure) where no row judges the figure
REPLICA_TABLE = (
    ("Read access, worst of 20 points", "ns", "read_access", "read_access_rb", max),
    ("Read access, best of 20 points", "ns", "read_access", "read_access_rb", min),
    ("Bit-line differential at SE, lowest of 20 points", "mV", ("sense", "dv_se_mv"), ("sense_rb", "dv_se_mv"), min),
    ("Bit-line differential at SE, highest of 20 points", "mV", ("sense", "dv_se_mv"), ("sense_rb", "dv_se_mv"), max),
    ("Sense margin, worst of 20 points", "sigma", "sense_margin", "sense_margin_rb", min),
    ("Average current, tt", "uA", "avg_current", "avg_current_rb", max),
    ("Power-down current, ff_hot", "uA", "pd_current", "pd_current_rb", max),
)


def replica_table(chain, replica):
    def figure(run, source, pick):
        if isinstance(source, tuple):
            return pick(value for folder in run.folders for value in bench_figures(folder, *source))
        return pick(every_point(run, source))

    body = [[quantity, unit, number(round(figure(chain, ours, pick), 3)), number(round(figure(replica, theirs, pick), 3))]
            for quantity, unit, ours, theirs, pick in REPLICA_TABLE]
    return list_table(["Quantity", "Unit", f"Chain B (run {chain.name})", f"Replica (run {replica.name})"],
                      body, [46, 10, 22, 22])


# the avg_split bench's figures, in the table's order
SPLIT_BLOCKS = (("ctrl", "Controller (routed, clock tree and wires)"), ("timing", "Timing block"),
                ("rowdec", "Row decoder"), ("coldec", "Column decoder"), ("array", "Array (256 cells)"),
                ("slices", "Column slices (4)"), ("latches", "Output latches (4)"), ("avg", "Macro"))


def current_split(folder):
    """The avg_split bench's mean current of each block, and where it ran."""
    logs = sorted((folder / "spec" / "avg_split").glob("*/run.log"))
    if len(logs) != 1:
        raise Missing(f"{folder / 'spec' / 'avg_split'} must hold exactly one run of bench avg_split")
    text = logs[0].read_text(errors="replace")
    body = []
    for name, label in SPLIT_BLOCKS:
        printed = re.findall(rf"(?m)^\s*i_{name}_ua\s*=\s*(\S+)\s*$", text)
        if not printed:
            raise Missing(f"{logs[0]} prints no i_{name}_ua")
        try:
            body.append([label, number(round(float(printed[-1]), 2))])
        except ValueError:
            raise Missing(f"{logs[0]}: i_{name}_ua is not a number ({printed[-1]!r})")
    return list_table(["Block", "Current (uA)"], body, [60, 40]), logs[0].parent.name


# ---- the document --------------------------------------------------------------------------------
def main(argv):
    parser = argparse.ArgumentParser(description="Write doc/datasheet.rst from its source and a sign-off run.")
    parser.add_argument("--run", required=True, help="name of the run that made the reports, e.g. C2")
    parser.add_argument("--waves", required=True, help="name of the run of `make waveforms` that drew the diagrams")
    parser.add_argument("--layout-run", help="name of the colslice run, if it is not --run")
    parser.add_argument("--macro", nargs="+", default=[f"build/signoff/{MACRO}"], metavar="[NAME=]FOLDER",
                        help="the macro's report folder; with --partial several, each named by its run")
    parser.add_argument("--layout", default=f"build/signoff/{SLICE}", help="the slice's report folder")
    parser.add_argument("--replica", default=f"build/signoff/{REPLICA}", help="the replica bank's report folder")
    parser.add_argument("--bank", default=f"build/signoff/{BANK}", help="the drawn bank's report folder")
    parser.add_argument("--split", required=True, metavar="NAME=FOLDER",
                        help="the run of `make avg-split` and its folder, e.g. A1=build/avg_split")
    parser.add_argument("--ctrl-area", help="the controller's routed area in um2, or a log that prints die_area_um2")
    parser.add_argument("--partial", action="store_true", help="accept a run that left rows out, such as signoff sim")
    parser.add_argument("--source", default="doc/datasheet.in.rst")
    parser.add_argument("--output", default="doc/datasheet.rst")
    args = parser.parse_args(argv)
    if not args.run.strip() or not args.waves.strip():
        raise Missing("--run and --waves need a name")
    pending = read_pending(ROOT / "signoff" / "pending")
    folders = [(named[0], ROOT / named[1]) if len(named := folder.split("=", 1)) == 2 else (args.run, ROOT / folder)
               for folder in args.macro]
    macro = Run(ROOT / "signoff" / f"{MACRO}.toml", folders, args.partial, pending, False)
    layout = Run(ROOT / "signoff" / f"{SLICE}.toml", [(args.layout_run or args.run, ROOT / args.layout)],
                 False, pending, True)
    replica = Run(ROOT / "signoff" / f"{REPLICA}.toml", [(args.run, ROOT / args.replica)], False, pending, False)
    bank = Run(ROOT / "signoff" / f"{BANK}.toml", [(args.layout_run or args.run, ROOT / args.bank)],
               False, pending, True)
    split_name, _, split_folder = args.split.partition("=")
    if not split_name or not split_folder:
        raise Missing("--split takes NAME=FOLDER")
    split_table, split_point = current_split(ROOT / split_folder)
    netlist = ROOT / "build" / "flow" / "results" / "ihp-sg13g2" / "ctrl" / "base" / "6_final.v"

    limits = [row["name"] for row in read_config(ROOT / "signoff" / f"{MACRO}.limits.toml")[1]]
    corners = [corner["name"] for corner in macro.corners]
    specified = [row for row in macro.rows if row["name"] in limits]
    own = [row for row in macro.rows if row["name"] not in limits]
    slice_rows = [row for row in layout.rows if row["name"] not in LAYOUT_ROWS]
    area_table, per_device = area(layout, bank, netlist, *routed_area(args.ctrl_area, macro, [path for _, path in folders]))
    parts = {
        "conditions": corners_table(macro),
        "specification": rows_table(macro.body(specified, corners), corners),
        "design": rows_table(macro.body(own, corners) + layout.body(slice_rows, corners), corners),
        "power_down": power_down(macro, netlist),
        "area": area_table,
        "layout_checks": layout_checks(layout),
        "replica": replica_table(macro, replica),
        "replica_rows": rows_table(replica.body(replica.rows, corners), corners),
        "split": split_table,
    }
    parts["not_run"] = not_run_table([macro, replica, layout])
    words = {"WAVES": args.waves, "PER_DEVICE": number(round(per_device, 2)), "SPLIT": split_name,
             "SPLIT_AT": split_point}

    source = ROOT / args.source
    if not source.is_file():
        raise Missing(f"{source} is missing")
    names = list(dict.fromkeys([name for name, _ in folders] + [layout.name, split_name]))
    runs = f"run {names[0]}" if len(names) == 1 else f"runs {', '.join(names[:-1])} and {names[-1]}"
    out = [f".. Generated by doc/datasheet.py from {args.source}, the sign-off reports of {runs} and the",
           f".. diagrams of run {args.waves}; do not edit.", ""]
    for line in source.read_text().splitlines():
        slot = re.fullmatch(r"@@(\w+)@@", line.strip())
        if slot:
            if slot.group(1) not in parts:
                raise Missing(f"{source} asks for @@{slot.group(1)}@@, which this script does not make")
            out += parts[slot.group(1)]
            continue
        for key, value in words.items():
            line = line.replace(f"@@{key}@@", value)
        if "@@" in line:
            raise Missing(f"{source}: unknown slot in {line.strip()!r}")
        out.append(line)
    (ROOT / args.output).write_text("\n".join(out) + "\n")
    print(f"datasheet: {args.output} from {runs}; "
          f"{sum(len(run.not_run) for run in (macro, layout))} rows not run")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except Missing as error:
        sys.exit(f"datasheet: {error}")
