#!/usr/bin/env python3
# ==================================================================================================
# sense.py: sense margin over the sense amplifier's offset sigma
# ==================================================================================================
"""Margin = DL - DLB at SE (a nominal read through the critical-path core,
benches/sense_path.sp) over the
sigma of the input offset of NSA slices, each its own mismatch draw, found by one DC sweep of DL.
The header's `mos_<process>` section is taken as `mos_<process>_mismatch` with this bench's own
fixed seed, so every run draws the same devices. Exits non-zero if a simulation fails, a read gives
the wrong SAO, or an instance does not trip inside the sweep."""
import os
import re

import spicerun

SEED = 7411          # this bench's own fixed mismatch seed (replaces the header's)
NSA = 100            # sense amplifiers (colslice instances) in the offset deck
SWEEP_MV = 120       # DC sweep of DL - DLB: -SWEEP_MV .. +SWEEP_MV
STEP_MV = 4.0        # sweep step; each trip is interpolated between steps (sigma within 0.1 % of 1 mV steps)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
HEADER = os.environ['SIGNOFF_HEADER']
NETLIST = os.environ['SIGNOFF_NETLIST']
RUN = os.environ['SIGNOFF_DIR']
PROCESS = os.environ['SIGNOFF_PROCESS']
VDD = float(os.environ['SIGNOFF_VDD'])


def fail(msg):
    spicerun.fail('sense', msg)


def ngspice(deck, name):
    return spicerun.ngspice('sense', RUN, name, deck)


# ---------------------------------------------------------------------------------------------
# (a) nominal bit-line differential at SE
# ---------------------------------------------------------------------------------------------
def part_a(path='sense_path.sp', extra=()):
    """The read of PATH, under benches/ unless absolute (a deck that instantiates a core as xcore),
    with EXTRA control lines after its measures. Returns the least differential at SE (mV), SE to
    SAO (ps), the read-0 SAO at the latch's close (% of VDD) and every measured value."""
    stored = [1, 0, 1, 0]            # row 15, column 1 of slices 0..3 (as benches/sense_path.sp)
    ic = []
    for r in (0, 15):                # the critical-path array's whole rows
        for c in range(16):
            q = stored[c // 4] if (r == 15 and c % 4 == 1) else (r + c) % 2
            ic.append(f'.ic v(xcore.xarr.xr{r}.xc{c}.q)={q * VDD} '
                      f'v(xcore.xarr.xr{r}.xc{c}.qb)={(1 - q) * VDD}')
    saves = ' '.join(f'v(xcore.xs{b}.dl) v(xcore.xs{b}.dlb) v(xcore.sao{b})' for b in range(4))
    ctl = ['.control', 'set num_threads=1', f'save v(xcore.se) v(xcore.capt) v(vhalf) {saves}',
           'tran 20p 8n 0 100p', 'let vh = v(vhalf)[0]',
           'meas tran tse when v(xcore.se)=vh rise=1',
           'meas tran tcl when v(xcore.capt)=vh fall=1']
    for b in range(4):
        ctl.append(f'let dd{b} = v(xcore.xs{b}.dl) - v(xcore.xs{b}.dlb)')
        ctl.append(f'meas tran dv{b} find dd{b} when v(xcore.se)=vh rise=1')
        # SAO where the output latch closes: the restored bit, for the polarity check
        ctl.append(f'meas tran saoat{b} find v(xcore.sao{b}) at=tcl')
        if not stored[b]:
            ctl.append(f'meas tran tf{b} when v(xcore.sao{b})=vh fall=1')
    ctl += list(extra) + ['.endc']
    deck = '\n'.join(['* sense part (a): bit-line differential at SE (nominal devices)',
                      f'.include {HEADER}', f'.include {NETLIST}',
                      f'.include {spicerun.PDK}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice',
                      '.include ' + os.path.join(ROOT, 'benches', path)] + ic + ctl + ['.end']) + '\n'
    v = spicerun.values(ngspice(deck, os.path.basename(path).rsplit('.', 1)[0]))
    dvs = []
    for b in range(4):
        dv = v[f'dv{b}'] * (1 if stored[b] else -1)      # positive when the right way
        # polarity check only (the read bench times SAO into the latch): SAO on the right side of
        # VDD/2 where the output latch closes
        ok = (v[f'saoat{b}'] > VDD / 2) if stored[b] else (v[f'saoat{b}'] < VDD / 2)
        if not ok:
            fail(f'slice {b} read {stored[b]}: SAO = {v[f"saoat{b}"]:.3f} V when the latch closes')
        dvs.append(dv)
    # SE (VDD/2) to the slowest read-0 SAO fall (VDD/2); negative when SAO falls while SE is still
    # rising (the tail turns on below VDD/2)
    t0 = max(v[f'tf{b}'] for b in range(4) if not stored[b]) - v['tse']
    low = max(v[f'saoat{b}'] for b in range(4) if not stored[b]) / VDD
    return min(dvs) * 1e3, t0 * 1e12, low * 100, v


# ---------------------------------------------------------------------------------------------
# (b) offset sigma over NSA mismatch draws, one DC sweep
# ---------------------------------------------------------------------------------------------
def part_b():
    hdr = open(HEADER).read()
    pat = re.compile(r'(cornerMOSlv\.lib\s+)mos_(\w+)')
    if not pat.search(hdr):
        fail('header has no cornerMOSlv.lib section to take as _mismatch')
    hdr = pat.sub(lambda m: m.group(1) + 'mos_' + m.group(2) + '_mismatch', hdr)
    hdr = re.sub(r'\bseed\s*=\s*\S+', f'seed={SEED}', hdr)          # our own fixed draw
    if f'seed={SEED}' not in hdr:
        hdr += f'\n.option seed={SEED}\n'
    with open(os.path.join(RUN, 'header_mismatch.spice'), 'w') as f:
        f.write(hdr)
    lines = ['* sense part (b): SA input offset over mismatch draws, one DC sweep',
             f'.include {RUN}/header_mismatch.spice', f'.include {NETLIST}',
             f'VDD vdd 0 {VDD}', 'VSS vss 0 0', f'VDL dlin 0 {VDD}', f'VSE se 0 {VDD}',
             f'VY0 y0 0 {VDD}', 'VOFF off 0 0']
    # column 0's TG on (Y0 high) passes DL = dlin, DLB = VDD; columns 1-3 idle at VDD; loads, park
    # and write driver off; SE high.
    for k in range(NSA):
        lines.append(f'x{k} dlin vdd vdd vdd vdd vdd vdd vdd y0 off off off off off se off off '
                     f'sao{k} vdd vss colslice')
    lo, hi = VDD - SWEEP_MV / 1e3, VDD + SWEEP_MV / 1e3
    lines += ['.control', 'set num_threads=1', f'dc VDL {lo:.5f} {hi:.5f} {STEP_MV / 1e3:.5f}',
              'set wr_singlescale', 'set wr_vecnames',
              f'wrdata {RUN}/sense_offset.txt ' + ' '.join(f'v(sao{k})' for k in range(NSA)),
              '.endc', '.end']
    ngspice('\n'.join(lines) + '\n', 'sense_offset')
    rows = [l.split() for l in open(os.path.join(RUN, 'sense_offset.txt')) if l.strip()]
    data = [[float(x) for x in r] for r in rows[1:]]
    x = [r[0] for r in data]
    offs = []
    for k in range(NSA):
        y = [r[k + 1] for r in data]
        trip = None
        for i in range(len(x) - 1):
            if (y[i] - VDD / 2) * (y[i + 1] - VDD / 2) <= 0 and y[i] != y[i + 1]:
                trip = x[i] + (VDD / 2 - y[i]) * (x[i + 1] - x[i]) / (y[i + 1] - y[i])
                break
        if trip is None:
            fail(f'instance {k} does not trip within +-{SWEEP_MV} mV')
        offs.append((trip - VDD) * 1e3)
    mu = sum(offs) / NSA
    sigma = (sum((o - mu) ** 2 for o in offs) / (NSA - 1)) ** 0.5
    return mu, sigma, min(offs), max(offs)


def main():
    spicerun.spiceinit(RUN)
    dv, tsao, low, _ = part_a()
    mu, sigma, omin, omax = part_b()
    print(f'dv_se_mv = {dv:.2f}')
    print(f't_se_sao_ps = {tsao:.1f}')
    print(f'sao_read0_pct = {low:.2f}')
    print(f'sigma_mv = {sigma:.3f}')
    print(f'offset_mean_mv = {mu:.3f}')
    print(f'offset_min_mv = {omin:.3f}')
    print(f'offset_max_mv = {omax:.3f}')
    print(f'margin_net_sigmas = {(dv - abs(mu)) / sigma:.3f}')
    print(f'margin_sigmas = {dv / sigma:.3f}')


if __name__ == '__main__':
    main()
