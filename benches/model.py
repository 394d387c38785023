#!/usr/bin/env python3
# ==================================================================================================
# model.py: timed model's parameters from block decks, read against transistors
# ==================================================================================================
"""The model bench, row model_read (model.read_error_pct at most 15 % at every corner).

A command bench (signoff help spec, "Scripts"), run once a corner in SIGNOFF_DIR with the corner's
SIGNOFF_HEADER and SIGNOFF_NETLIST (the listed blocks, the column slice extracted). The block decks
run in the order of the core's signal flow, each taking its input edges from the figures of the
decks before it; their figures become the timed model's parameters (a defparam include), the model
reads in Icarus (benches/model_read.sv) and the whole macro reads on transistors
(benches/model_read.sp). read_error_pct is the larger of the two polarities' errors. A simulation
that fails or a figure that is missing exits non-zero.
"""
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
HEADER = os.environ['SIGNOFF_HEADER']
NETLIST = os.environ['SIGNOFF_NETLIST']
RUN = os.environ['SIGNOFF_DIR']
PDK = os.environ.get('PDK_ROOT', '/opt/pdk') + '/ihp-sg13g2'
STDCELL = PDK + '/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice'


def fail(msg):
    print(f'model: {msg}', file=sys.stderr)
    sys.exit(1)


def spiceinit():
    """The kit's OSDI models and one thread, beside the decks (ngspice reads ./.spiceinit)."""
    osdi = PDK + '/libs.tech/ngspice/osdi/'
    lines = ['set num_threads=1', 'set ng_nomodcheck', 'set numdgt=10']
    lines += [f'osdi {osdi}{m}.osdi' for m in ('psp103', 'psp103_nqs', 'r3_cmc', 'mosvar')]
    with open(os.path.join(RUN, '.spiceinit'), 'w') as f:
        f.write('\n'.join(lines) + '\n')


def values(text):
    out = {}
    for line in text.splitlines():
        m = re.match(r'^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$', line)
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def deck(name, want, params=None):
    """Run benches/NAME.sp after the header and the cells, with .params that override its own, and
    return the figures in want."""
    lines = [f'* {name}: block deck of the model bench', f'.include {HEADER}', f'.include {NETLIST}',
             f'.include {STDCELL}', f'.include {ROOT}/benches/{name}.sp']
    lines += [f'.param {key}={value:.6g}n' for key, value in (params or {}).items()]
    path = os.path.join(RUN, name + '.sp')
    with open(path, 'w') as f:
        f.write('\n'.join(lines + ['.end']) + '\n')
    r = subprocess.run(['ngspice', '-b', path], cwd=RUN, capture_output=True, text=True)
    log = r.stdout + r.stderr
    with open(os.path.join(RUN, name + '.log'), 'w') as f:
        f.write(log)
    bad = [line for line in log.splitlines()
           if re.search(r'^\s*Error|failed|no such vector|simulation\(s\) aborted|Timestep too small',
                        line, re.I)]
    if r.returncode != 0 or bad:
        fail(f'{name}: ngspice failed ({r.returncode}): ' + ' | '.join(bad[:3]))
    got = values(log)
    missing = [key for key in want if key not in got]
    if missing:
        fail(f'{name}: no figure {", ".join(missing)} in {name}.log')
    return {key: got[key] for key in want}


def crossings(t, v, level, rising):
    """The times at which v crosses level, rising or falling, interpolated between time points."""
    a, b = v[:-1] - level, v[1:] - level
    at = np.where((a < 0) & (b >= 0))[0] if rising else np.where((a > 0) & (b <= 0))[0]
    return t[at] + (level - v[at]) * (t[at + 1] - t[at]) / (v[at + 1] - v[at])


def first(times, after, before):
    inside = [x for x in times if after < x < before]
    return inside[0] if inside else None


def transistor_read():
    """The whole macro's read access of each polarity and the stages of its read 0, from the
    waveforms of benches/model_read.sp. A polarity whose bits do not all reach their rail within
    10 % by 5 ns after the CLK rise (the read access limit) has no read access."""
    deck('model_read', [])
    path = os.path.join(RUN, 'model_read.txt')
    if not os.path.exists(path):
        fail('model_read: no model_read.txt written')
    with open(path) as f:
        names = [name.lower() for name in f.readline().split()]
    data = np.loadtxt(path, skiprows=1)
    wave = {name: data[:, k] for k, name in enumerate(names)}
    t = wave['time']
    vdd = 2 * float(np.median(wave['v(vhalf)']))
    rises = crossings(t, wave['v(clk)'], vdd / 2, True)
    if len(rises) < 4:
        fail(f'model_read: {len(rises)} CLK rises in the waveforms, 4 expected')
    out = {'bits_wrong': 0}
    for rise, level, name in ((rises[2], 1, '1'), (rises[3], 0, '0')):
        worst = 0.0
        for b in range(4):
            v = wave[f'v(dout{b})']
            edge = first(crossings(t, v, vdd / 2, level == 1), rise, rise + 8e-9)
            sampled = float(np.interp(rise + 5e-9, t, v))
            if edge is None or abs(sampled - level * vdd) > 0.1 * vdd:
                out['bits_wrong'] += 1
                worst = None
            elif worst is not None:
                worst = max(worst, edge - rise)
        if worst is not None:
            out[f't_read_{name}_ns'] = worst * 1e9
    if 't_read_1_ns' in out and 't_read_0_ns' in out:
        out['t_read_ns'] = max(out['t_read_1_ns'], out['t_read_0_ns'])
    rise = rises[3]
    for stage, node, up in (('cko', 'v(xdut.cko)', True), ('wlen', 'v(xdut.xcore.wlen)', True),
                            ('se', 'v(xdut.xcore.se)', True), ('capt', 'v(xdut.xcore.capt)', True),
                            ('sao', 'v(xdut.xcore.sao0)', False)):
        edge = first(crossings(t, wave[node], vdd / 2, up), rise, rise + 8e-9)
        if edge is not None:
            out[f'stage_{stage}_ns'] = (edge - rise) * 1e9
    return out


def icarus(params):
    """The model's read in Icarus, with the parameters as defparams; its figures."""
    with open(os.path.join(RUN, 'model_params.svh'), 'w') as f:
        f.write('// Generated by benches/model.py from the block decks of this run.\n')
        for key, value in params.items():
            f.write(f'defparam dut.{key} = {value:.6g};\n')
    vvp = os.path.join(RUN, 'model_sv.vvp')
    sources = [f'{ROOT}/rtl/ctrl.sv', f'{ROOT}/model/tomestore_core.sv', f'{ROOT}/model/tomestore.sv',
               f'{ROOT}/benches/model_read.sv']
    steps = [['iverilog', '-g2012', '-o', vvp, f'-DMODEL_PARAMS="{RUN}/model_params.svh"'] + sources,
             ['vvp', '-n', vvp]]
    log = ''
    for step in steps:
        r = subprocess.run(step, cwd=RUN, capture_output=True, text=True)
        log += r.stdout + r.stderr
        if r.returncode != 0:
            with open(os.path.join(RUN, 'model_sv.log'), 'w') as f:
                f.write(log)
            fail(f'{step[0]} failed ({r.returncode}); see model_sv.log')
    with open(os.path.join(RUN, 'model_sv.log'), 'w') as f:
        f.write(log)
    want = ['t_read_1_ns', 't_read_0_ns', 't_read_ns', 't_write_ns', 't_wake_ns', 'i_read_ua',
            'i_write_ua', 'i_idle_ua', 'i_pd_ua', 'i_avg_ua', 't_latch_setup_ps', 't_decode_lead_ps',
            'model_bits_wrong_1', 'model_bits_wrong_0', 'model_bits_wrong']
    got = values(log)
    missing = [key for key in want if key not in got]
    if missing:
        fail(f'model_read.sv: no figure {", ".join(missing)} in model_sv.log')
    return got


def main():
    spiceinit()

    # ---- block decks ---------------------------------------------------------------------------
    ctrl = deck('model_ctrl', ['t_clk_cko_ns', 't_clk_cko_fall_ns', 't_clk_aq_ns', 't_clk_acc_ns',
                               't_clk_park_ns', 't_clk_rdy_ns', 'q_ctrl_read_fc', 'q_ctrl_write_fc',
                               'q_ctrl_idle_fc', 'i_ctrl_pd_ua'])
    timing = deck('model_timing',
                  ['t_cko_wlen_ns', 't_wlen_se_ns', 't_wlen_wden_ns', 't_se_capt_ns', 't_se_close_ns',
                   't_se_off_ns', 't_cko_pre_off_ns', 't_fall_wlen_ns', 't_fall_wden_ns',
                   't_fall_pre_ns', 't_wake_parkw_ns', 't_wake_pre_ns', 'q_timing_read_fc',
                   'q_timing_write_fc', 'q_timing_idle_fc', 'i_timing_pd_ua', 'q_coldec_read_fc',
                   'q_coldec_write_fc', 'q_coldec_idle_fc', 'i_coldec_pd_ua'],
                  {'t_acc': ctrl['t_clk_acc_ns'], 't_aq': ctrl['t_clk_aq_ns'],
                   't_park': ctrl['t_clk_park_ns']})
    t_wlen = ctrl['t_clk_cko_ns'] + timing['t_cko_wlen_ns']
    t_wlen_fall = ctrl['t_clk_cko_fall_ns'] + timing['t_fall_wlen_ns']
    rowdec = deck('model_rowdec', ['t_wlen_wl_ns', 't_wlen_wl_fall_ns', 't_aq_decode_ns',
                                   't_wlen_ph_ns', 'q_rowdec_access_fc', 'q_rowdec_idle_fc', 'i_rowdec_pd_ua'],
                  {'t_aq': ctrl['t_clk_aq_ns'], 't_wlen': t_wlen, 't_wlen_fall': t_wlen_fall})
    fall = ctrl['t_clk_cko_fall_ns']
    slice_ = deck('model_slice', ['t_precharge_ns', 't_wl_se_ns', 'dv_se_mv', 't_se_sao_ns',
                                  't_se_sao_settle_ns', 't_wl_write_ns', 'q_slice_read_fc',
                                  'q_slice_write_fc', 'q_slice_idle_fc', 'i_slice_pd_ua'],
                  {'t_aq': ctrl['t_clk_aq_ns'], 't_wlen': t_wlen, 't_wlen_fall': t_wlen_fall,
                   't_se': t_wlen + timing['t_wlen_se_ns'], 't_se_off': timing['t_se_off_ns'],
                   't_wden': t_wlen + timing['t_wlen_wden_ns'],
                   't_wden_fall': fall + timing['t_fall_wden_ns'],
                   't_pre_off': ctrl['t_clk_cko_ns'] + timing['t_cko_pre_off_ns'],
                   't_pre': fall + timing['t_fall_pre_ns'],
                   't_wake_parkw': fall + timing['t_wake_parkw_ns'],
                   't_wake_pre': fall + timing['t_wake_pre_ns']})
    t_se = t_wlen + timing['t_wlen_se_ns']
    latch = deck('model_latch', ['t_capt_dout_rise_ns', 't_capt_dout_fall_ns', 'q_latch_read_fc',
                                 'q_latch_idle_fc', 'i_latch_pd_ua'],
                 {'t_capt': t_se + timing['t_se_capt_ns'], 't_close': t_se + timing['t_se_close_ns']})

    # ---- the model's parameters ----------------------------------------------------------------
    params = {
        'T_CLK_CKO': ctrl['t_clk_cko_ns'], 'T_CLK_CKO_FALL': ctrl['t_clk_cko_fall_ns'],
        'T_CLK_AQ': ctrl['t_clk_aq_ns'], 'T_CLK_RDY': ctrl['t_clk_rdy_ns'],
        'T_CKO_WLEN': timing['t_cko_wlen_ns'], 'T_WLEN_SE': timing['t_wlen_se_ns'],
        'T_SE_CAPT': timing['t_se_capt_ns'], 'T_SE_CLOSE': timing['t_se_close_ns'],
        'T_WLEN_WDEN': timing['t_wlen_wden_ns'], 'T_FALL_PRE': timing['t_fall_pre_ns'],
        'T_WAKE_PRE': timing['t_wake_pre_ns'],
        'T_AQ_DECODE': rowdec['t_aq_decode_ns'], 'T_WLEN_PH': rowdec['t_wlen_ph_ns'],
        'T_WLEN_WL': rowdec['t_wlen_wl_ns'],
        'DV_SE_MV': slice_['dv_se_mv'], 'T_SE_SAO': slice_['t_se_sao_ns'],
        'T_SE_SAO_SETTLE': slice_['t_se_sao_settle_ns'], 'T_WL_WRITE': slice_['t_wl_write_ns'],
        'T_PRECHARGE': slice_['t_precharge_ns'],
        'T_CAPT_DOUT_RISE': latch['t_capt_dout_rise_ns'],
        'T_CAPT_DOUT_FALL': latch['t_capt_dout_fall_ns'],
    }
    for block, figures in (('CTRL', ctrl), ('TIMING', timing), ('COLDEC', timing),
                           ('ROWDEC', rowdec), ('SLICE', slice_), ('LATCH', latch)):
        for key, value in figures.items():
            m = re.fullmatch(rf'([qi])_{block.lower()}_(\w+)_(fc|ua)', key)
            if m:
                params[f'{m.group(1).upper()}_{block}_{m.group(2).upper()}'] = value
    model = icarus(params)

    # ---- the transistors' read -----------------------------------------------------------------
    transistors = transistor_read()

    # ---- figures -------------------------------------------------------------------------------
    for figures in (ctrl, timing, rowdec, slice_, latch):
        for key, value in figures.items():
            print(f'{key} = {value:.6g}')
    for key, value in model.items():
        print(f'{key} = {value:.6g}')
    for key, value in transistors.items():
        print(f'transistor_{key} = {value:.6g}')
    errors = {}
    for polarity in ('1', '0'):
        key = f't_read_{polarity}_ns'
        if key in transistors and model[f'model_bits_wrong_{polarity}'] == 0:
            errors[polarity] = abs(model[key] - transistors[key]) / transistors[key] * 100
            print(f'read_error_{polarity}_pct = {errors[polarity]:.3f}')
    # A read that the transistors or the model lose has no access time, so read_error_pct is left
    # unprinted and row model_read fails for want of it.
    if len(errors) == 2:
        print(f'read_error_pct = {max(errors.values()):.3f}')
    else:
        print(f'model: the transistors read {transistors["bits_wrong"]:.0f} bits wrong and the model '
              f'{model["model_bits_wrong_1"] + model["model_bits_wrong_0"]:.0f}, so read_error_pct '
              'has no value', file=sys.stderr)


if __name__ == '__main__':
    main()
