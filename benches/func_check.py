#!/usr/bin/env python3
# ==================================================================================================
# func_check.py: judge the function sequence from its waveforms
# ==================================================================================================
"""Post script of the func bench. A protocol error voids the run: bits_right = 0, reason printed."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import numpy as np  # noqa: E402
import stimulus as st  # noqa: E402

SAMPLE = 5.0e-9          # each read's DOUT is sampled 5 ns after the CLK rise that started it


def load(path):
    with open(path) as f:
        head = f.readline().split()
    data = np.loadtxt(path, skiprows=1)
    return {name.lower(): data[:, i] for i, name in enumerate(head)}


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    w = load(run / "func.txt")
    t = w["time"]
    vdd = float(np.median(w["v(vdd)"]))
    at = lambda sig, tt: float(np.interp(tt, t, w[sig]))
    seq = st.function()
    n = len(seq.edges)
    # CLK rises at the pin: VDD/2 crossings of v(clk)
    clk = w["v(clk)"]
    up = np.where((clk[:-1] < vdd / 2) & (clk[1:] >= vdd / 2))[0]
    rises = [t[i] + (vdd / 2 - clk[i]) * (t[i + 1] - t[i]) / (clk[i + 1] - clk[i]) for i in up]
    if len(rises) < n:
        print(f"error: {len(rises)} CLK rises in the waveform, {n} expected")
        return 1
    outs = ["v(dout0)", "v(dout1)", "v(dout2)", "v(dout3)"]
    errors = []

    def level(v):
        if v <= 0.1 * vdd:
            return 0
        if v >= 0.9 * vdd:
            return 1
        return None

    # RDY after each edge: 0 until E1 after reset, 1 to the edge that samples PD high, 0 while
    # parked, 1 from E0+1 after power-down
    reset_e0 = 2
    rdy_exp = []
    for k in range(n):
        if k < reset_e0 + 1:
            rdy_exp.append(0)
        elif k < seq.pd_edge:
            rdy_exp.append(1)
        elif k < seq.e0 + 1:
            rdy_exp.append(0)
        else:
            rdy_exp.append(1)
    for k in range(reset_e0, n):
        # levels at the rise itself (after reset): RDY and DOUT never between 10 % and 90 %
        for sig in ["v(rdy)"] + outs:
            if level(at(sig, rises[k])) is None:
                errors.append(f"{sig} at {at(sig, rises[k]):.3f} V at CLK rise {k}")
        # RDY after the edge (sampled at the CLK fall) is what the protocol says
        got = level(at("v(rdy)", rises[k] + 10e-9))
        if got != rdy_exp[k]:
            errors.append(f"RDY {got} after CLK rise {k}, expected {rdy_exp[k]}")
    # accesses presented while RDY is low change nothing: DOUT holds the last read before PD
    last = [level(at(s, rises[seq.e0] - 1e-9)) for s in outs]
    for k in (seq.e0, seq.e0 + 1):
        for s, b in zip(outs, last):
            if level(at(s, rises[k] + SAMPLE)) != b:
                errors.append(f"{s} changed after refused access at CLK rise {k}")
    right = wrong = 0
    for k, addr, exp in seq.reads:
        for b, s in enumerate(outs):
            want = (exp >> b) & 1
            v = at(s, rises[k] + SAMPLE)
            ok = (v <= 0.1 * vdd) if want == 0 else (v >= 0.9 * vdd)
            right += ok
            wrong += not ok
    # wake-up: from E0 to the first correct DOUT of the first read after RDY rises (word 0)
    k1, addr, exp = [r for r in seq.reads if r[0] > seq.e0][0]
    tw = None
    mask = t >= rises[k1]
    tt = t[mask]
    ok_all = np.ones(len(tt), dtype=bool)
    for b, s in enumerate(outs):
        v = w[s][mask]
        ok_all &= (v <= 0.1 * vdd) if ((exp >> b) & 1) == 0 else (v >= 0.9 * vdd)
    # first instant from which all four bits stay correct to the next edge
    nxt = rises[k1 + 1]
    for i in range(len(tt)):
        if tt[i] >= nxt:
            break
        if ok_all[i:][tt[i:] < nxt].all():
            tw = tt[i] - rises[seq.e0]
            break
    for e in errors[:20]:
        print("protocol error:", e)
    print(f"protocol_errors = {len(errors)}")
    print(f"bits_right = {0 if errors else right}")
    print(f"bits_wrong = {wrong}")
    print(f"t_wake_ns = {tw * 1e9 if tw is not None else 1e3:.4f}")
    # the run's time on its one core (design review B2): from the deck's start (run.sp written)
    # to the waveform's end (func.txt written), by the files' times
    deck = run / "run.sp"
    if deck.exists():
        print(f"sim_minutes = {((run / 'func.txt').stat().st_mtime - deck.stat().st_mtime) / 60:.2f}")
    if tw is None:
        print("note: word 0 never became correct after the wake; t_wake_ns printed as 1000")
    return 0


if __name__ == "__main__":
    sys.exit(main())
