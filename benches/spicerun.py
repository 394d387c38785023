# ==================================================================================================
# spicerun.py: ngspice runs for the command benches
# ==================================================================================================
"""Shared by benches/model.py, benches/sense.py and benches/flow.py: the run folder's .spiceinit,
one batch ngspice run whose log must hold no error, and the figures that a deck prints."""
import os
import re
import subprocess
import sys

PDK = os.environ.get('PDK_ROOT', '/opt/pdk') + '/ihp-sg13g2'
OSDI = ('psp103', 'psp103_nqs', 'r3_cmc', 'mosvar')               # the kit's compact models
STOPS = re.compile(r'^\s*Error|failed|no such vector|simulation\(s\) aborted|Timestep too small',
                   re.I)                                           # a log line that fails the run


def fail(bench, message):
    print(f'{bench}: {message}', file=sys.stderr)
    sys.exit(1)


def spiceinit(run):
    """The kit's OSDI models and one thread, beside the decks (ngspice reads ./.spiceinit)."""
    osdi = PDK + '/libs.tech/ngspice/osdi/'
    lines = ['set num_threads=1', 'set ng_nomodcheck', 'set numdgt=10']
    lines += [f'osdi {osdi}{model}.osdi' for model in OSDI]
    with open(os.path.join(run, '.spiceinit'), 'w') as f:
        f.write('\n'.join(lines) + '\n')


def ngspice(bench, run, name, deck):
    """Write RUN/NAME.sp, run it in batch, keep RUN/NAME.log, and return the log; exit non-zero
    when ngspice fails or its log holds an error, a failed measure or a stop."""
    path = os.path.join(run, name + '.sp')
    with open(path, 'w') as f:
        f.write(deck)
    done = subprocess.run(['ngspice', '-b', path], cwd=run, capture_output=True, text=True)
    log = done.stdout + done.stderr
    with open(os.path.join(run, name + '.log'), 'w') as f:
        f.write(log)
    bad = [line for line in log.splitlines() if STOPS.search(line)]
    if done.returncode != 0 or bad:
        fail(bench, f'{name}: ngspice failed ({done.returncode}): ' + ' | '.join(bad[:3]))
    return log


def values(text):
    """Every line that opens NAME = NUMBER in a log (a measure may print from= and to= after it),
    as a dict."""
    out = {}
    for line in text.splitlines():
        match = re.match(r'^\s*(\w+)\s*=\s*([-+0-9.eE]+)(?=\s|$)', line)
        if match:
            try:
                out[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return out
