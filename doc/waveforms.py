# ==================================================================================================
# waveforms.py: the datasheet's timing diagrams from simulation
# ==================================================================================================
import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import stimulus  # noqa: E402

CONFIG = "signoff/tomestore.toml"
CORNER = "tt"
BENCHES = ("wave_wake", "wave_read", "wave_write")
LARGEST = 60_000        # bytes a diagram may take
GLITCH = 1e-9           # bus values held for less than this are skew between bits
INK = "#202020"
COLOURS = ("#1f4e9a", "#c0392b", "#2e7d32", "#8e44ad")


# ---- simulation ----------------------------------------------------------------------------------
def simulate(bench, out):
    """One wave bench at the typical corner by signoff sim, one core; its run folder."""
    folder = out / bench
    log = out / f"{bench}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", CORNER, "-j", "1",
                               "--out", str(folder)], cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        sys.exit(f"waveforms: signoff sim {bench} exited with {done.returncode}; see {log}")
    return folder / "spec" / bench / CORNER


def load(run, bench):
    path = run / f"{bench}.txt"
    if not path.is_file():
        sys.exit(f"waveforms: {path} is missing")
    with open(path) as stream:
        names = stream.readline().split()
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(names) or len(data) < 100:
        sys.exit(f"waveforms: {path} is not a waveform table")
    return {name.lower(): data[:, column] for column, name in enumerate(names)}


def printed(run, name):
    """A figure that the deck printed as 'name = number' in its log."""
    path = run / "run.log"
    text = path.read_text(errors="replace") if path.is_file() else ""
    found = re.findall(rf"(?m)^\s*{name}\s*=\s*([-+0-9.eE]+)\s*$", text)
    if not found:
        sys.exit(f"waveforms: {path} prints no {name}")
    return float(found[-1])


# ---- drawing -------------------------------------------------------------------------------------
def bus_segments(waves, pins, vdd):
    """(start, end, value) of a bus read at mid-rail, with skew between its bits merged away."""
    time = waves["time"]
    value = sum((waves[f"v({pin})"] > vdd / 2).astype(int) << bit for bit, pin in enumerate(pins))
    edges = [0] + list(np.nonzero(np.diff(value))[0] + 1) + [len(time) - 1]
    segments = []
    for first, last in zip(edges[:-1], edges[1:]):
        start, end = time[first], time[last]
        if segments and end - start < GLITCH:
            segments[-1][1] = end
        elif segments and segments[-1][2] == value[first]:
            segments[-1][1] = end
        else:
            segments.append([start, end, int(value[first])])
    return segments


class Diagram:
    """Stacked traces on one time axis in ns; rows are (label, kind, content, height)."""

    def __init__(self, rows, span, vdd, width=7.0):
        heights = [row[3] for row in rows]
        self.figure, axes = plt.subplots(len(rows), 1, sharex=True, figsize=(width, 0.42 * sum(heights) + 0.7),
                                         gridspec_kw={"height_ratios": heights, "hspace": 0.12})
        self.axes = dict(zip([row[0] for row in rows], axes))
        self.vdd, self.span = vdd, span
        for axis, (label, kind, content, _) in zip(axes, rows):
            axis.set_xlim(span[0] * 1e9, span[1] * 1e9)
            axis.set_ylim(-0.15 * vdd, 1.2 * vdd)
            axis.set_ylabel(label, rotation=0, ha="right", va="center", fontsize=8)
            for side in ("top", "right", "left"):
                axis.spines[side].set_visible(False)
            axis.tick_params(labelsize=7, length=2)
            axis.set_yticks([0, vdd] if kind == "analog" else [])
            axis.set_yticklabels(["0", f"{vdd:.2f}"] if kind == "analog" else [])
            getattr(self, kind)(axis, content)
        axes[-1].set_xlabel("time (ns)", fontsize=8)

    def logic(self, axis, trace):
        time, volts = trace
        axis.plot(time * 1e9, volts, color=INK, linewidth=0.9)

    def analog(self, axis, traces):
        for (time, volts, name), colour in zip(traces, COLOURS):
            axis.plot(time * 1e9, volts, color=colour, linewidth=0.9, label=name)
        if all(name for _, _, name in traces):
            axis.legend(fontsize=6, loc="center left", bbox_to_anchor=(1.0, 0.5), frameon=False)

    def bus(self, axis, content):
        segments, text = content
        low, high, slope = 0.1 * self.vdd, 0.9 * self.vdd, 0.4
        for start, end, value in segments:
            start, end = max(start, self.span[0]) * 1e9, min(end, self.span[1]) * 1e9
            if end <= start:
                continue
            axis.plot([start, start + slope, end - slope, end], [0.5 * self.vdd, high, high, 0.5 * self.vdd],
                      color=INK, linewidth=0.9)
            axis.plot([start, start + slope, end - slope, end], [0.5 * self.vdd, low, low, 0.5 * self.vdd],
                      color=INK, linewidth=0.9)
            if end - start > 9:
                axis.text((start + end) / 2, 0.5 * self.vdd, text(value), ha="center", va="center", fontsize=7)

    def edges(self, names):
        """Dotted lines at the CLK rises named, each labelled above the top row."""
        top = next(iter(self.axes.values()))
        for edge, name in names.items():
            at = stimulus.t_edge(edge) * 1e9
            for axis in self.axes.values():
                axis.axvline(at, color="#909090", linewidth=0.6, linestyle=":")
            top.text(at, 1.3 * self.vdd, name, ha="center", va="bottom", fontsize=7)

    def delay(self, row, edge, nanoseconds, name, height=0.5):
        """Arrow from a CLK rise to where a delay ends, on one row."""
        axis = self.axes[row]
        start = stimulus.t_edge(edge) * 1e9
        axis.annotate("", xy=(start + nanoseconds, height * self.vdd), xytext=(start, height * self.vdd),
                      arrowprops={"arrowstyle": "->", "color": INK, "linewidth": 0.8})
        axis.text(start + nanoseconds + 1, height * self.vdd, f"{name} {nanoseconds:.2f} ns",
                  va="center", fontsize=7)

    def save(self, path, title):
        self.figure.suptitle(title, fontsize=9, y=0.995)
        self.figure.savefig(path, dpi=100, bbox_inches="tight")
        plt.close(self.figure)
        Image.open(path).convert("RGB").quantize(colors=32).save(path, optimize=True)
        size = path.stat().st_size
        if size > LARGEST:
            sys.exit(f"waveforms: {path} is {size} bytes, over {LARGEST}")
        print(f"waveforms: {path} ({size // 1000} kB)")


def pin(waves, name):
    return waves["time"], waves[f"v({name})"]


def word(bits):
    return lambda value: format(value, f"0{bits}b")


ADDRESS = [f"a{bit}" for bit in range(6)]
DATA_IN = [f"din{bit}" for bit in range(4)]
DATA_OUT = [f"dout{bit}" for bit in range(4)]


# ---- the three diagrams --------------------------------------------------------------------------
def read_diagram(run, path):
    waves = load(run, "wave_read")
    vdd = float(np.median(waves["v(vdd)"]))
    time = waves["time"]
    rows = [("CLK", "logic", pin(waves, "clk"), 1),
            ("CE", "logic", pin(waves, "ce"), 1),
            ("WE", "logic", pin(waves, "we"), 1),
            ("A[5:0]", "bus", (bus_segments(waves, ADDRESS, vdd), str), 1),
            ("BL3, BLB3\n(inside)", "analog", [(time, waves["v(xdut.xcore.bl3)"], "BL3"),
                                              (time, waves["v(xdut.xcore.blb3)"], "BLB3")], 2),
            ("SE\n(inside)", "logic", pin(waves, "xdut.xcore.se"), 1),
            ("DOUT[3:0]", "analog", [(time, waves[f"v({name})"], "") for name in DATA_OUT], 2)]
    drawing = Diagram(rows, (30e-9, time[-1]), vdd)
    drawing.edges({2: "read 63", 3: "read 59", 4: "read 3", 5: "read 7"})
    drawing.delay("DOUT[3:0]", 2, printed(run, "t_read_1_ns"), "t_read", 0.25)
    drawing.delay("DOUT[3:0]", 4, printed(run, "t_read_0_ns"), "t_read", 0.75)
    drawing.save(path, f"Read, typical corner (tt, {vdd:.2f} V, 27 C)")


def write_diagram(run, path):
    waves = load(run, "wave_write")
    vdd = float(np.median(waves["v(vdd)"]))
    time = waves["time"]
    cell = "xdut.xcore.xarr.xr15.xc3"
    rows = [("CLK", "logic", pin(waves, "clk"), 1),
            ("CE", "logic", pin(waves, "ce"), 1),
            ("WE", "logic", pin(waves, "we"), 1),
            ("A[5:0]", "bus", (bus_segments(waves, ADDRESS, vdd), str), 1),
            ("DIN[3:0]", "bus", (bus_segments(waves, DATA_IN, vdd), word(4)), 1),
            ("WL15\n(inside)", "logic", pin(waves, "xdut.xcore.wl15"), 1),
            ("Q, QB of\nword 63 bit 0\n(inside)", "analog", [(time, waves[f"v({cell}.q)"], "Q"),
                                                          (time, waves[f"v({cell}.qb)"], "QB")], 2)]
    drawing = Diagram(rows, (30e-9, time[-1]), vdd)
    drawing.edges({2: "write 63", 3: "read 3", 4: "write 63"})
    drawing.delay("Q, QB of\nword 63 bit 0\n(inside)", 2, printed(run, "t_write_1_ns"), "t_write", 0.25)
    drawing.delay("Q, QB of\nword 63 bit 0\n(inside)", 4, printed(run, "t_write_0_ns"), "t_write", 0.75)
    drawing.save(path, f"Write, typical corner (tt, {vdd:.2f} V, 27 C)")


def wake_diagram(run, path):
    waves = load(run, "wave_wake")
    vdd = float(np.median(waves["v(vdd)"]))
    time = waves["time"]
    e0 = stimulus.wake().e0
    rows = [("CLK", "logic", pin(waves, "clk"), 1),
            ("RST_N", "logic", pin(waves, "rst_n"), 1),
            ("PD", "logic", pin(waves, "pd"), 1),
            ("CE", "logic", pin(waves, "ce"), 1),
            ("WE", "logic", pin(waves, "we"), 1),
            ("A[5:0]", "bus", (bus_segments(waves, ADDRESS, vdd), str), 1),
            ("PARK\n(inside)", "logic", pin(waves, "xdut.park"), 1),
            ("RDY", "logic", pin(waves, "rdy"), 1),
            ("DOUT[3:0]", "bus", (bus_segments(waves, DATA_OUT, vdd), word(4)), 1)]
    drawing = Diagram(rows, (0, time[-1]), vdd, width=8.5)
    drawing.edges({2: "write 0", 3: "write 1", 4: "read 1", 5: "PD", e0: "E0", e0 + 1: "E1", e0 + 2: "read 0"})
    drawing.delay("RDY", e0, printed(run, "t_wake_ns"), "t_wake", 0.5)
    drawing.save(path, f"Power-down and wake, typical corner (tt, {vdd:.2f} V, 27 C)")


DIAGRAMS = {"wave_read": ("timing_read.png", read_diagram),
            "wave_write": ("timing_write.png", write_diagram),
            "wave_wake": ("timing_wake.png", wake_diagram)}


def main(argv):
    parser = argparse.ArgumentParser(description="The datasheet's timing diagrams from simulation.")
    parser.add_argument("--out", default="build/waves", help="folder of the runs (default build/waves)")
    parser.add_argument("--redraw", action="store_true", help="draw from the runs already in --out")
    args = parser.parse_args(argv)
    out = ROOT / args.out
    if args.redraw:
        runs = {bench: out / bench / "spec" / bench / CORNER for bench in BENCHES}
    else:
        out.mkdir(parents=True, exist_ok=True)
        with ThreadPoolExecutor(max_workers=2) as pool:
            runs = dict(zip(BENCHES, pool.map(lambda bench: simulate(bench, out), BENCHES)))
    for bench, (name, draw) in DIAGRAMS.items():
        draw(runs[bench], ROOT / "doc" / name)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
