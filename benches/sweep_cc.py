#!/usr/bin/env python3
"""Cc sweep of the op amp's Miller network, in each mode (make sweep-cc).

Each step sets the Miller capacitor of both branches of miller_net in a copy of
the ota netlist: C1 and C3, which are all of Cc in low power, then the fast-mode
extra C2 and C4 with C1 and C3 at their low-power choice. For each size it runs
settle_fast or settle_lp at tt, ss_hot and ss_cold, the model bench at tt and
the loop bench at every corner of the limits file, through `signoff sim`, one
copy of the project and one ngspice thread a worker.

A size is allowed where the phase margin is at least 55 deg at tt and 50 deg at
every other corner in both phases, and where the next ring peak is at most 70 %
of the 0.1 % band and err_pct at most 0.1 at each settle corner, so a size whose
minimum sits just past a notch is passed over. The allowed size with the
shortest settling time at tt is chosen.

Writes sweep_cc_fast.csv, sweep_cc_lp.csv and a PNG of each to doc (or --out).
"""

import argparse
import concurrent.futures
import csv
import math
import os
import re
import subprocess
import sys
import time
import tomllib

from runs import copy_project

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = 'signoff/sc_integrator.toml'
LIMITS = 'signoff/sc_integrator.limits.toml'

# cap_cmim of the kit: 1.5 fF/um2 of area and 0.04 fF/um of edge
CAP_AREA_FF = 1.5
CAP_EDGE_FF = 0.04

PM_TT_DEG = 55.0
PM_CORNER_DEG = 50.0
RING_MAX = 0.7
ERR_MAX_PCT = 0.1

SETTLE_CORNERS = ['tt', 'ss_hot', 'ss_cold']
SETTLE_KEYS = ('err_pct', 'tsettle_ns', 'ring_ratio')
PHASES = ('transfer', 'hold')

MODES = {
    'lp': dict(bench='settle_lp', caps=('XC1', 'XC3'), pm='pm_lp',
               steps_ff=[400 + 50 * k for k in range(13)]),
    'fast': dict(bench='settle_fast', caps=('XC2', 'XC4'), pm='pm_fast',
                 steps_ff=[50 + 50 * k for k in range(14)]),
}

FIGURE = re.compile(r'^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$')


def cap_ff(side_um):
    """Capacitance of a square cap_cmim: C = Ca * s^2 + Cp * 4 s."""
    return CAP_AREA_FF * side_um ** 2 + CAP_EDGE_FF * 4 * side_um


def side_um(c_ff):
    """Side of the square cap_cmim of capacitance c_ff, on a 0.01 um grid."""
    a, b = CAP_AREA_FF, 4 * CAP_EDGE_FF
    s = (-b + math.sqrt(b * b + 4 * a * c_ff)) / (2 * a)
    return round(s, 2)


def set_sides(netlist, names, side):
    """Netlist text with the capacitors of `names` made squares of `side` um."""
    out = []
    seen = set()
    for line in netlist.splitlines():
        name = line.split()[0] if line.split() else ''
        if name in names:
            if name in seen:
                raise ValueError(f'{name} is in the netlist twice')
            new, n = re.subn(r'\bw=\S+\s+l=\S+', f'w={side:g}e-6 l={side:g}e-6', line)
            if n != 1:
                raise ValueError(f'{name}: no w= l= pair in "{line}"')
            line = new
            seen.add(name)
        out.append(line)
    missing = set(names) - seen
    if missing:
        raise ValueError(f'capacitors not in the netlist: {sorted(missing)}')
    return '\n'.join(out) + '\n'


def parse_figures(text):
    """The "name = number" lines of a bench's log, as floats; a garbled number fails."""
    figures = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if not m:
            continue
        try:
            figures[m.group(1)] = float(m.group(2))
        except ValueError:
            raise ValueError(f'unreadable figure line: "{line.strip()}"') from None
    if not figures:
        raise ValueError('no "name = number" line in the log')
    return figures


def figure(row, key):
    """One figure of a sweep row; a missing or non-finite figure fails."""
    if key not in row:
        raise ValueError(f'Cc {row.get("cc_ff")} fF: no {key}')
    value = row[key]
    if not math.isfinite(value):
        raise ValueError(f'Cc {row.get("cc_ff")} fF: {key} is {value}')
    return value


def least_margin(row, pm, corners):
    """Least phase margin of the two phases at each corner: {corner: deg}."""
    return {c: min(figure(row, f'{pm}_{phase}_deg_{c}') for phase in PHASES) for c in corners}


def margins_met(row, pm, corners):
    """At least 55 deg at tt and 50 deg at every other corner, in both phases."""
    return all(deg >= (PM_TT_DEG if c == 'tt' else PM_CORNER_DEG)
               for c, deg in least_margin(row, pm, corners).items())


def settled(row):
    """Ring peak at most 70 % of the band and err_pct at most 0.1 at every settle corner."""
    ok = True
    for c in SETTLE_CORNERS:
        figure(row, f'tsettle_ns_{c}')
        if figure(row, f'ring_ratio_{c}') > RING_MAX or figure(row, f'err_pct_{c}') > ERR_MAX_PCT:
            ok = False
    return ok


def allowed(row, pm, corners):
    # both checks run on every row, so a missing figure fails wherever it is
    ok_settle = settled(row)
    ok_margin = margins_met(row, pm, corners)
    return ok_settle and ok_margin


def choose(rows, pm, corners):
    """Allowed row with the shortest settling time at tt; None where none is allowed."""
    best = None
    for row in rows:
        if not allowed(row, pm, corners):
            continue
        if best is None or (row['tsettle_ns_tt'], row['cc_ff']) < (best['tsettle_ns_tt'], best['cc_ff']):
            best = row
    return best


def signoff_sim(work, bench, corner, needed):
    """Runs one bench at one corner in `work` and returns its figures.

    signoff sim exits 1 when a row is missed, which a sweep expects, so a run counts
    when every row line says met or missed and the log holds every needed figure."""
    # A point changes Cc in the schematic alone, and the drawn ota would then fail LVS, so the
    # sweep simulates every cell from its schematic.
    cmd = ['signoff', 'sim', CONFIG, bench, '--corner', corner, '--schematic']
    done = subprocess.run(cmd, cwd=work, capture_output=True, text=True, timeout=3600)
    rows = [line for line in done.stdout.splitlines() if line.startswith('row ')]
    judged = rows and all(re.match(r'row \w+, (met|missed) ', line) for line in rows)
    folder = os.path.join(work, 'build', 'signoff', f'sc_integrator.sim.{bench}', 'spec', bench, corner)
    log = os.path.join(folder, 'run.log')
    if not os.path.exists(log):
        log = os.path.join(folder, 'command.log')
    if done.returncode not in (0, 1) or not judged or not os.path.exists(log):
        raise RuntimeError(f'{bench} at {corner} in {work} failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}')
    with open(log) as f:
        figures = parse_figures(f.read())
    missing = [k for k in needed if k not in figures]
    if missing:
        raise RuntimeError(f'{bench} at {corner} in {work}: no {", ".join(missing)} in {log}')
    return figures


def run_point(mode, c_ff, base_side, corners, workroot):
    """One size: a copy of the project with the new sides, the settle bench at each settle corner
    and loop at each corner.

    base_side, where given, is the side of C1 and C3 under a fast-mode sweep of C2 and C4."""
    m = MODES[mode]
    side = side_um(c_ff)
    work = os.path.join(workroot, f'{mode}_{c_ff:04d}')
    copy_project(work)
    # The sides are set in ota.spice, because signoff simulates the ota's schematic from that file
    # and it holds its own copy of miller_net.
    path = os.path.join(work, 'build', 'netlist', 'ota.spice')
    with open(path) as f:
        text = f.read()
    total = c_ff
    if base_side is not None:
        text = set_sides(text, ('XC1', 'XC3'), base_side)
        total = round(cap_ff(base_side) + c_ff, 1)
    text = set_sides(text, m['caps'], side)
    with open(path, 'w') as f:
        f.write(text)

    row = {'cc_ff': c_ff, 'side_um': side, 'total_ff': total}
    seconds = {}

    # settle benches
    for c in SETTLE_CORNERS:
        start = time.monotonic()
        settle = signoff_sim(work, m['bench'], c, SETTLE_KEYS)
        seconds[f'settle@{c}'] = time.monotonic() - start
        for key in SETTLE_KEYS:
            row[f'{key}_{c}'] = settle[key]

    # model against the transistors' own step at tt, both timed from switch-on
    model_keys = [f'{mode}_model_ns', f'{mode}_transistor_ns', f'{mode}_model_ring']
    start = time.monotonic()
    model = signoff_sim(work, 'model', 'tt', model_keys)
    seconds['model@tt'] = time.monotonic() - start
    row['model_ns_tt'] = model[f'{mode}_model_ns']
    row['model_transistor_ns_tt'] = model[f'{mode}_transistor_ns']
    row['model_ring_tt'] = model[f'{mode}_model_ring']

    # loop at every corner
    loop_keys = [f"{m['pm']}_{phase}_deg" for phase in PHASES]
    for c in corners:
        start = time.monotonic()
        loop = signoff_sim(work, 'loop', c, loop_keys)
        seconds[f'loop@{c}'] = time.monotonic() - start
        for key in loop_keys:
            row[f'{key}_{c}'] = loop[key]

    tsettle = ', '.join(f'{row[f"tsettle_ns_{c}"]:.1f}' for c in SETTLE_CORNERS)
    ring = ', '.join(f'{row[f"ring_ratio_{c}"]:.2f}' for c in SETTLE_CORNERS)
    timing = ' '.join(f'{k} {v:.0f}' for k, v in seconds.items())
    print(f'{mode} Cc {c_ff} fF (side {side} um, {total} fF in all): '
          f'tsettle {tsettle} ns and ring {ring} at {", ".join(SETTLE_CORNERS)}, '
          f'least pm {min(least_margin(row, m["pm"], corners).values()):.1f} deg; seconds: {timing}',
          flush=True)
    return row


def columns(mode, corners):
    pm = MODES[mode]['pm']
    keys = ['cc_ff', 'side_um', 'total_ff']
    keys += [f'{key}_{c}' for c in SETTLE_CORNERS for key in SETTLE_KEYS]
    keys += [f'{pm}_{phase}_deg_{c}' for c in corners for phase in PHASES]
    keys += ['model_ns_tt', 'model_transistor_ns_tt', 'model_ring_tt']
    return keys


def write_csv(path, mode, rows, corners, chosen):
    pm = MODES[mode]['pm']
    keys = columns(mode, corners)
    with open(path, 'w', newline='') as f:
        f.write(f'# generated by benches/sweep_cc.py (make sweep-cc): {MODES[mode]["bench"]} at '
                f'{", ".join(SETTLE_CORNERS)}, loop at {", ".join(corners)}; schematic netlists\n')
        w = csv.writer(f)
        w.writerow(keys + ['allowed', 'chosen'])
        for r in rows:
            w.writerow([r[k] for k in keys] + [int(allowed(r, pm, corners)), int(r is chosen)])


def plot(path, mode, rows, corners, chosen):
    import matplotlib
    matplotlib.use('Agg')
    import matplotlib.pyplot as plt
    pm = MODES[mode]['pm']
    cc = [r['total_ff'] for r in rows]
    fig, ax = plt.subplots(3, 1, figsize=(5, 6.5), sharex=True)

    for c in SETTLE_CORNERS:
        ax[0].plot(cc, [r[f'tsettle_ns_{c}'] for r in rows], 'o-', label=c)
    ax[0].plot(cc, [r['model_transistor_ns_tt'] for r in rows], 'k.:', label='tt from switch-on')
    ax[0].plot(cc, [r['model_ns_tt'] for r in rows], 'ks--', mfc='none', label='tt model')
    ax[0].set_ylabel('0.1 % settling (ns)')
    ax[0].legend(fontsize=7)

    for c in corners:
        ax[1].plot(cc, [least_margin(r, pm, corners)[c] for r in rows], 'o-', label=c)
    ax[1].axhline(PM_TT_DEG, color='k', ls=':')
    ax[1].axhline(PM_CORNER_DEG, color='k', ls='--')
    ax[1].set_ylabel('least phase margin (deg)')
    ax[1].legend(fontsize=7, ncol=2)

    for c in SETTLE_CORNERS:
        ax[2].plot(cc, [r[f'ring_ratio_{c}'] for r in rows], 'o-', label=c)
    ax[2].axhline(RING_MAX, color='k', ls='--')
    ax[2].set_ylabel('ring peak / band')
    ax[2].set_xlabel('Cc per branch in this mode (fF)')
    ax[2].legend(fontsize=7)

    # grey bands on sizes left out, red line on the choice
    for a in ax:
        for r in rows:
            if not allowed(r, pm, corners):
                a.axvspan(r['total_ff'] - 25, r['total_ff'] + 25, color='0.9', lw=0)
        if chosen is not None:
            a.axvline(chosen['total_ff'], color='r')
    ax[0].set_title(f'{mode} mode (grey: left out, red: chosen)', fontsize=8)
    fig.tight_layout()
    fig.savefig(path, dpi=80)


def sweep(mode, steps, base_side, corners, workroot, outdir, jobs):
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        rows = list(pool.map(lambda c: run_point(mode, c, base_side, corners, workroot), steps))
    chosen = choose(rows, MODES[mode]['pm'], corners)
    write_csv(os.path.join(outdir, f'sweep_cc_{mode}.csv'), mode, rows, corners, chosen)
    plot(os.path.join(outdir, f'sweep_cc_{mode}.png'), mode, rows, corners, chosen)
    if chosen is None:
        print(f'error: no {mode}-mode Cc meets the margins with a ring peak under {RING_MAX} of the band '
              f'and err_pct under {ERR_MAX_PCT} at {", ".join(SETTLE_CORNERS)}')
        return None
    print(f'{mode}: chosen {chosen["cc_ff"]} fF per branch, side {chosen["side_um"]} um, '
          f'{chosen["total_ff"]} fF in all, '
          f'tsettle {chosen["tsettle_ns_tt"]:.1f} ns at tt')
    return chosen


def step_list(mode, cc, every):
    """The sizes to sweep: those of --cc, or every n-th of the mode's own list."""
    if cc:
        return sorted(set(cc))
    return MODES[mode]['steps_ff'][::every]


def size_list(text):
    try:
        return [int(v) for v in text.split(',')]
    except ValueError:
        raise argparse.ArgumentTypeError(f'not a list of whole fF: {text}') from None


def main():
    ap = argparse.ArgumentParser(description=__doc__.split('\n')[0])
    ap.add_argument('--mode', choices=['fast', 'lp', 'both'], default='both')
    ap.add_argument('--cc', type=size_list,
                    help='sizes to sweep in fF per branch, comma-separated (one mode only), e.g. 650,700,750')
    ap.add_argument('--every', type=int, default=1, help='take every n-th size of the default list')
    ap.add_argument('--base-side', type=float, help='side of C1 and C3 (um) for the fast-mode sweep; '
                    'default: the low-power choice of this run, or the netlist as it is')
    ap.add_argument('--jobs', type=int, default=4, help='workers, each with its own copy and one ngspice')
    ap.add_argument('--work', default=os.path.join(ROOT, 'build', 'sweep_cc'))
    ap.add_argument('--out', default=os.path.join(ROOT, 'doc'), help='folder of the CSV and PNG files')
    args = ap.parse_args()
    if args.cc and args.mode == 'both':
        ap.error('--cc needs --mode fast or --mode lp')
    if args.every < 1 or args.jobs < 1:
        ap.error('--every and --jobs must be at least 1')

    # the plots come after the whole sweep, so a missing matplotlib fails before it
    try:
        import matplotlib  # noqa: F401
    except ImportError:
        sys.exit('error: the plots need matplotlib (pip install matplotlib)')

    with open(os.path.join(ROOT, LIMITS), 'rb') as f:
        corners = [c['name'] for c in tomllib.load(f)['corner']]
    missing = [c for c in SETTLE_CORNERS if c not in corners]
    if missing:
        sys.exit(f'error: no {", ".join(missing)} corner in the limits file')
    os.makedirs(args.out, exist_ok=True)

    base_side = args.base_side
    if args.mode in ('lp', 'both'):
        chosen = sweep('lp', step_list('lp', args.cc, args.every), None, corners, args.work, args.out, args.jobs)
        if chosen is None:
            sys.exit(1)
        base_side = base_side or chosen['side_um']
    if args.mode in ('fast', 'both'):
        if base_side is None:
            with open(os.path.join(ROOT, 'build', 'netlist', 'ota.spice')) as f:
                base_side = float(re.search(r'^XC1 .*\bw=(\S+?)e-6', f.read(), re.M).group(1))
        chosen = sweep('fast', step_list('fast', args.cc, args.every), base_side, corners, args.work, args.out,
                       args.jobs)
        if chosen is None:
            sys.exit(1)


if __name__ == '__main__':
    main()
