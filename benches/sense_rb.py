#!/usr/bin/env python3
# ==================================================================================================
# sense_rb.py: sense margin of the replica bank
# ==================================================================================================
"""Margin = DL - DLB at SE (a nominal read through the replica core) over a sigma that adds the
replica's own spread to the amplifier's offset sigma (benches/sense.py, same draw). The replica's
spread is the spread of SE's rise over NREP copies of the replica column, its trip latch and the
sense timing, each its own mismatch draw under one ideal RWL edge, converted to differential by
each read slice's data-line slope at SE. Exits non-zero if a simulation fails, a read gives the
wrong SAO, or a copy's SE does not rise."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sense  # noqa: E402
import spicerun  # noqa: E402

NREP = 40            # replica copies in the spread deck
T_RWL = 1.0e-9       # RWL's ideal edge, after PRE has fallen
EDGE = 150e-12       # RWL's 0-100 % ramp, about the replica driver's at tt
T_WINDOW = 1.6e-9    # SE rises 0.6 to 0.85 ns after RWL (ss_cold and tt, runs RBS2, RBS3)
SE_LOAD = 55e-15     # four slices' SE (13 fF of extracted wire and a tail gate each)
SLOPE_STEP = 20e-12  # data-line slope taken over SE +- this
STORED = [1, 0, 1, 0]

ROOT, RUN, VDD, NETLIST = sense.ROOT, sense.RUN, sense.VDD, sense.NETLIST


def fail(msg):
    spicerun.fail('sense_rb', msg)


def nominal_read():
    """The differential at SE and its slope, each read slice, on the replica core."""
    text = open(os.path.join(ROOT, 'benches', 'sense_path.sp')).read()
    for old, new in (('.include generated/sram_core_cp.spice\n', f'.include {ROOT}/benches/generated/sram_core_rb_cp.spice\n'),
                     ('+ sram_core_cp\n', '+ sram_core_rb_cp\n')):
        if text.count(old) != 1:
            fail(f'sense_path.sp: {old.strip()!r} is not there once')
        text = text.replace(old, new)
    path = os.path.join(RUN, 'sense_path_rb.inc')
    with open(path, 'w') as f:
        f.write(text)
    extra = [f'let ta = tse - {SLOPE_STEP:g}', f'let tb = tse + {SLOPE_STEP:g}']
    for b in range(4):
        for side in ('dl', 'dlb'):
            for at in ('ta', 'tb'):
                extra.append(f'meas tran {side}{b}{at} find v(xcore.xs{b}.{side}) at=$&{at}')
    dv, tsao, low, v = sense.part_a(path, extra)
    dvs, slopes = [], []
    for b in range(4):
        sign = 1 if STORED[b] else -1
        dvs.append(v[f'dv{b}'] * sign * 1e3)
        diff = [v[f'dl{b}{at}'] - v[f'dlb{b}{at}'] for at in ('ta', 'tb')]
        slopes.append((diff[1] - diff[0]) * sign / (2 * SLOPE_STEP) * 1e-9)     # mV/ps
    return dvs, slopes, tsao, low


def replica_spread():
    """SE's rise in NREP mismatched copies (ps): mean and sigma."""
    lines = ['* sense_rb: SE spread over the replica column, trip latch and sense timing',
             f'.include {RUN}/header_mismatch.spice', f'.include {NETLIST}',
             f'.include {ROOT}/spice/timing_rb.spice',
             f'VDD vdd 0 {VDD}', 'VSS vss 0 0', f'VRD rd 0 {VDD}', 'VPARK park 0 0',
             'VPARKW parkw 0 0',
             f'VPRE pre 0 PWL(0 {VDD} 0.5n {VDD} 0.6n 0)',
             f'VRWL rwl 0 PWL(0 0 {T_RWL:g} 0 {T_RWL + EDGE:g} {VDD})']
    for k in range(NREP):
        lines += [f'xr{k} rwl rbl{k} pre parkw vdd vss replica',
                  f'xt{k} rbl{k} rd pre park trip{k} vdd vss tm_trip',
                  f'xs{k} rd trip{k} se{k} capt{k} vdd vss tm_sense',
                  f'cse{k} se{k} 0 {SE_LOAD:g}']
    lines += ['.control', 'set num_threads=1', 'save ' + ' '.join(f'v(se{k})' for k in range(NREP)),
              f'tran 10p {T_RWL + T_WINDOW:g}', 'set wr_singlescale', 'set wr_vecnames',
              f'wrdata {RUN}/sense_rb_se.txt ' + ' '.join(f'v(se{k})' for k in range(NREP)),
              '.endc', '.end']
    sense.ngspice('\n'.join(lines) + '\n', 'sense_rb_spread')
    rows = [l.split() for l in open(os.path.join(RUN, 'sense_rb_se.txt')) if l.strip()]
    data = [[float(x) for x in r] for r in rows[1:]]
    t = [r[0] for r in data]
    rises = []
    for k in range(NREP):
        y = [r[k + 1] for r in data]
        hit = None
        for i in range(len(t) - 1):
            if y[i] < VDD / 2 <= y[i + 1]:
                hit = t[i] + (VDD / 2 - y[i]) * (t[i + 1] - t[i]) / (y[i + 1] - y[i])
                break
        if hit is None:
            fail(f'copy {k}: SE never rises')
        rises.append((hit - T_RWL) * 1e12)
    mu = sum(rises) / NREP
    sigma = (sum((r - mu) ** 2 for r in rises) / (NREP - 1)) ** 0.5
    return mu, sigma


def main():
    spicerun.spiceinit(RUN)
    dvs, slopes, tsao, low = nominal_read()
    mu_sa, sigma_sa, _, _ = sense.part_b()
    t_se, sigma_se = replica_spread()
    margins, sigmas = [], []
    for dv, slope in zip(dvs, slopes):
        sigma = (sigma_sa ** 2 + (sigma_se * slope) ** 2) ** 0.5
        sigmas.append(sigma)
        margins.append(dv / sigma)
    worst = margins.index(min(margins))
    print(f'dv_se_mv = {min(dvs):.2f}')
    print(f'dv_se_max_mv = {max(dvs):.2f}')
    print(f'slope_se_mv_ps = {max(slopes):.4f}')
    print(f't_se_sao_ps = {tsao:.1f}')
    print(f'sao_read0_pct = {low:.2f}')
    print(f'sigma_sa_mv = {sigma_sa:.3f}')
    print(f'offset_mean_mv = {mu_sa:.3f}')
    print(f't_rwl_se_ps = {t_se:.1f}')
    print(f'sigma_se_ps = {sigma_se:.2f}')
    print(f'sigma_replica_mv = {sigma_se * max(slopes):.3f}')
    print(f'sigma_mv = {sigmas[worst]:.3f}')
    print(f'margin_net_sigmas = {(dvs[worst] - abs(mu_sa)) / sigmas[worst]:.3f}')
    print(f'margin_sigmas = {margins[worst]:.3f}')


if __name__ == '__main__':
    main()
