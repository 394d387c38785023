#!/usr/bin/env python3
# ==================================================================================================
# check_reads.py: judge the reads of a whole-macro sequence
# ==================================================================================================
"""Usage: python3 benches/check_reads.py SEQUENCE FILE"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import numpy as np  # noqa: E402
import stimulus as st  # noqa: E402


def main(seq_name, fname):
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / fname
    with open(path) as f:
        head = [h.lower() for h in f.readline().split()]
    data = np.loadtxt(path, skiprows=1)
    w = {h: data[:, i] for i, h in enumerate(head)}
    t, clk = w["time"], w["v(clk)"]
    vdd = float(np.median(w["v(vdd)"]))
    up = np.where((clk[:-1] < vdd / 2) & (clk[1:] >= vdd / 2))[0]
    rises = [t[i] + (vdd / 2 - clk[i]) * (t[i + 1] - t[i]) / (clk[i + 1] - clk[i]) for i in up]
    seq = st.SEQUENCES[seq_name]()
    if len(rises) < len(seq.edges):
        print(f"error: {len(rises)} CLK rises, {len(seq.edges)} expected")
        return 1
    right = wrong = 0
    for k, addr, exp in seq.reads:
        if addr not in seq.mem and exp is None:
            continue
        for b in range(4):
            v = float(np.interp(rises[k] + 5e-9, t, w[f"v(dout{b})"]))
            ok = v <= 0.1 * vdd if not (exp >> b) & 1 else v >= 0.9 * vdd
            right += ok
            wrong += not ok
            if not ok:
                print(f"miss: CLK rise {k}, word {addr}, bit {b}: {v:.3f} V, expected {(exp >> b) & 1}")
    print(f"bits_right = {right}")
    print(f"bits_wrong = {wrong}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1], sys.argv[2]))
