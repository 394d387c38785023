#!/usr/bin/env python3
# ==================================================================================================
# flow.py: controller through OpenROAD, then a read on it
# ==================================================================================================
# A command bench: it must exit non-zero when the flow, its DRC or the read fails, and takes every
# figure from a report that the tools wrote in $SIGNOFF_DIR.
import json
import os
import re
import subprocess
import sys

import spicerun

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
HEADER = os.environ['SIGNOFF_HEADER']
NETLIST = os.environ['SIGNOFF_NETLIST']
RUN = os.environ['SIGNOFF_DIR']
KIT_SPICE = spicerun.PDK + '/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice'

WORK = os.path.join(RUN, 'flow')
RESULTS = os.path.join(WORK, 'results/ihp-sg13g2/ctrl/base')
REPORTS = os.path.join(WORK, 'reports/ihp-sg13g2/ctrl/base')
LOGS = os.path.join(WORK, 'logs/ihp-sg13g2/ctrl/base')

# the blocks that signoff supplies in $SIGNOFF_NETLIST (the bench's cell list), by schematic file
LEAVES = ('bitcell', 'rowdec', 'coldec', 'colslice', 'timing', 'dout_latch')
PORTS = ('CLK RST_N CE WE A0 A1 A2 A3 A4 A5 DIN0 DIN1 DIN2 DIN3 PD AQ0 AQ1 AQ2 AQ3 AQ4 AQ5 '
         'DQ0 DQ1 DQ2 DQ3 WE_Q ACC PARK CKO RDY VDD VSS')


def fail(message):
    spicerun.fail('flow', message)


def read(path):
    if not os.path.isfile(path):
        fail(f'{path} is missing')
    return open(path, errors='replace').read()


# ---- the flow -----------------------------------------------------------------------------------
def run_flow():
    with open(os.path.join(RUN, 'flow.log'), 'w') as log:
        done = subprocess.run(['bash', os.path.join(ROOT, 'flow/run.sh'), WORK], cwd=ROOT,
                              stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        fail(f'flow/run.sh exited with {done.returncode}; see {RUN}/flow.log')


def worst_slack(name):
    """Least slack of the path groups in report_checks -format slack_only."""
    rows = re.findall(r'(?m)^\s*(\S+)\s+(-?\d+\.\d+)\s*$', read(os.path.join(REPORTS, name)))
    if not rows:
        fail(f'{name} lists no path group')
    return min(float(slack) for _, slack in rows)


def metric(data, key, where):
    if key not in data:
        fail(f'{where} has no {key}')
    return data[key]


def leakage_w(name):
    match = re.search(r'(?m)^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)', read(os.path.join(REPORTS, name)))
    if not match:
        fail(f'{name} has no Total row')
    return float(match.group(3))


def area():
    text = read(os.path.join(REPORTS, '7_area.rpt'))
    found = dict(re.findall(r'(?m)^(\w+)\s+(\d+\.\d+)$', text))
    for key in ('die_width_um', 'die_height_um', 'cell_area_um2'):
        if key not in found:
            fail(f'7_area.rpt has no {key}')
    return {key: float(value) for key, value in found.items()}


def drc_violations():
    """Markers in the kit decks' report databases; each deck must have run to its end."""
    total = 0
    for name, finished in (('ihp-sg13g2', r"tables 'main' completed"),
                           ('sg13g2_maximal', r'maximum ruleSet completed')):
        if not re.search(finished, read(os.path.join(WORK, 'drc', name + '.log'))):
            fail(f'the kit deck {name} did not finish; see {WORK}/drc/{name}.log')
        database = read(os.path.join(WORK, 'drc', name + '.lyrdb'))
        if '<report-database>' not in database:
            fail(f'{name}.lyrdb is no report database')
        total += database.count('<item>')
    return total


# ---- the read on the routed netlist -------------------------------------------------------------
def flat_core(path, routed, out):
    """The macro's files from path down, each leaf's schematic left to $SIGNOFF_NETLIST and the
    synthesised controller replaced by the routed one."""
    for line in open(path):
        match = re.match(r'\s*\.include\s+(\S+)', line, re.I)
        if not match:
            out.append(line.rstrip('\n'))
            continue
        target = os.path.normpath(os.path.join(os.path.dirname(path), match.group(1)))
        if target == os.path.join(ROOT, 'build/ctrl.spice'):
            out.append(f'.include {routed}')
        elif os.path.basename(target) not in [leaf + '.spice' for leaf in LEAVES]:
            flat_core(target, routed, out)


def read_run():
    final = os.path.join(RESULTS, '6_final.v')
    routed = os.path.join(RUN, 'ctrl_routed.spice')
    done = subprocess.run([sys.executable, os.path.join(ROOT, 'scripts/verilog2spice.py'), final,
                           KIT_SPICE, routed, '--top', 'ctrl', '--ports', PORTS,
                           '--spef', os.path.join(RESULTS, '6_final.spef')],
                          capture_output=True, text=True)
    if done.returncode != 0:
        fail(f'verilog2spice: {done.stdout}{done.stderr}'.strip())

    bench = os.path.join(ROOT, 'benches/read.sp')
    lines = open(bench).read().split('\n')
    deck = [lines[0] + ' (routed controller)', f'.include {HEADER}', f'.include {NETLIST}']
    for line in lines[1:]:
        match = re.match(r'\s*\.include\s+(\S+)', line, re.I)
        if not match:
            deck.append(line)
        elif re.search(r'tomestore(_cp)?\.spice$', match.group(1)):
            flat_core(os.path.join(ROOT, 'benches', match.group(1)), routed, deck)
        else:
            deck.append(f'.include {os.path.join(ROOT, "benches", match.group(1))}')

    # the pin drivers of the stimulus are kit cells that the routed controller need not use
    used = set(re.findall(r'(?im)^\.subckt\s+(\S+)', read(routed)))
    wanted = set(re.findall(r'(?m)^X\S*\s.*\s(sg13g2_\w+)\s*$', read(os.path.join(ROOT, 'benches/generated/stim_read.inc'))))
    kit = read(KIT_SPICE)
    for cell in sorted(wanted - used):
        match = re.search(rf'(?ims)^\.subckt\s+{cell}\s.*?^\.ends\b.*?$', kit)
        if not match:
            fail(f'{cell} is not in the kit SPICE')
        deck.append(match.group(0))

    spicerun.spiceinit(RUN)
    log = spicerun.ngspice('flow', RUN, 'read_routed', '\n'.join(deck) + '\n')
    figures = spicerun.values(log)
    for key in ('t_lead_ps', 't_read_ns'):
        if key not in figures:
            fail(f'read on the routed netlist printed no {key}; see {RUN}/read_routed.log')
    return float(figures['t_lead_ps']), float(figures['t_read_ns'])


def main():
    run_flow()

    setup = worst_slack('7_setup_slow.rpt')
    hold = worst_slack('7_hold_fast.rpt')
    drc = drc_violations()
    route = json.loads(read(os.path.join(LOGS, '5_2_route.json')))
    final = json.loads(read(os.path.join(LOGS, '6_report.json')))
    route_violations = metric(route, 'detailedroute__route__drc_errors', '5_2_route.json')
    antenna = (metric(route, 'detailedroute__antenna__violating__nets', '5_2_route.json') +
               metric(route, 'detailedroute__antenna__violating__pins', '5_2_route.json'))
    electrical = sum(metric(final, f'finish__timing__drv__{kind}', '6_report.json')
                     for kind in ('max_slew', 'max_cap', 'max_fanout'))
    size = area()

    print(f'setup_slack_ns = {setup:.4f}')
    print(f'hold_slack_ns = {hold:.4f}')
    print(f'drc_violations = {drc}')
    print(f'route_violations = {route_violations}')
    print(f'antenna_violations = {antenna}')
    print(f'electrical_violations = {electrical}')
    print(f'setup_slack_fast_ns = {worst_slack("7_setup_fast.rpt"):.4f}')
    print(f'hold_slack_slow_ns = {worst_slack("7_hold_slow.rpt"):.4f}')
    print(f'die_area_um2 = {size["die_width_um"] * size["die_height_um"]:.1f}')
    print(f'cell_area_um2 = {size["cell_area_um2"]:.1f}')
    print(f'leakage_fast_nw = {leakage_w("7_power_fast.rpt") * 1e9:.2f}')
    print(f'leakage_slow_nw = {leakage_w("7_power_slow.rpt") * 1e9:.2f}')
    if route_violations or antenna or electrical:
        fail('the routed controller is not clean (router, antenna or slew, capacitance and fanout)')

    lead, access = read_run()
    print(f't_lead_routed_ps = {lead:.1f}')
    print(f't_read_routed_ns = {access:.4f}')


if __name__ == '__main__':
    main()
