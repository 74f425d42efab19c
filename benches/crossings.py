#!/usr/bin/env python3
"""Shortest benches of the integrator at the crossing corners of benches/crossings.toml (make crossings)."""

import argparse
import concurrent.futures
import csv
import os
import re
import subprocess
import sys
import tomllib

from runs import copy_project

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = 'benches/crossings.toml'
BENCHES = ['settle_fast', 'settle_lp', 'loop', 'openloop', 'integrate']
TIMEOUT_S = 3600

# exit codes
EXIT_MISSED = 1
EXIT_FAILED = 2

NUMBER = r'[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?'
FIGURE_LINE = re.compile(r'^\s*([A-Za-z_]\w*)\s*=(.*)$')
# ngspice adds "at= ...", "from= ... to= ..." or "targ= ... trig= ..." after a measured value
MEASURE_TAIL = re.compile(r'(?:\s+\w+\s*=\s*\S+)*\s*')
COLUMNS = ['corner', 'process', 'vdd', 'temp', 'passives', 'bench', 'figure', 'value', 'unit',
           'row', 'limit', 'verdict', 'stretch', 'reason']


class RunFailed(Exception):
    pass


# configuration

def read_toml(path):
    with open(path, 'rb') as f:
        return tomllib.load(f)


def load_config(path, root=ROOT):
    """The configuration with its includes followed, tables of every file in order."""
    config = read_toml(os.path.join(root, path))
    included = config.pop('include', [])
    merged = {}
    for other in [included] if isinstance(included, str) else included:
        for key, value in load_config(other, root).items():
            if isinstance(value, list) and isinstance(merged.get(key), list):
                merged[key] = merged[key] + value
            else:
                merged.setdefault(key, value)
    for key, value in config.items():
        if isinstance(value, list) and isinstance(merged.get(key), list):
            merged[key] = merged[key] + value
        else:
            merged[key] = value
    return merged


def crossing_corners(path=CONFIG, root=ROOT):
    """The corners that the crossings configuration adds, in its own order."""
    corners = read_toml(os.path.join(root, path)).get('corner', [])
    if not corners:
        raise ValueError(f'{path} adds no [[corner]]')
    return corners


def passives(corner):
    parts = {key: corner.get(key, 'typ') for key in ('res', 'cap', 'hbt')}
    if len(set(parts.values())) == 1:
        return parts['res']
    return ' '.join(f'{key}={value}' for key, value in parts.items())


# log reading

def parse_figures(text):
    """Every "name = number" line of a log, in order, as (name, value); a garbled line fails."""
    figures = []
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        words = match.group(2).split(None, 1)
        value = words[0] if words else ''
        tail = words[1] if len(words) > 1 else ''
        if tail.strip() == 'bytes.':
            continue
        # A complex result with a zero imaginary part still counts as real.
        real = re.fullmatch(rf'({NUMBER})(?:,-?0\.0*e\+00)?', value)
        if not real or not MEASURE_TAIL.fullmatch(' ' + tail):
            raise ValueError(f'garbled figure line: "{line.strip()}"')
        figures.append((match.group(1), float(real.group(1))))
    if not figures:
        raise ValueError('no "name = number" line in the log')
    return figures


def read_log(path):
    shown = os.path.relpath(path, ROOT)
    if not os.path.isfile(path):
        raise RunFailed(f'no log at {shown}')
    with open(path, errors='replace') as f:
        text = f.read()
    try:
        return parse_figures(text)
    except ValueError as error:
        raise RunFailed(f'{error} in {shown}') from None


def check_output(bench, corner, returncode, stdout):
    """signoff sim exits 1 when a row is missed, which a crossing may do, so a run counts when
    signoff summed it up with figures and judged each of its rows met or missed."""
    tail = stdout.strip().splitlines()[-3:]
    if returncode not in (0, 1):
        raise RunFailed(f'signoff sim exited {returncode}: {" / ".join(tail)}')
    summaries = [line.split(': ', 1)[1] for line in stdout.splitlines()
                 if line.startswith(f'{bench} {corner}') and ': ' in line]
    if not summaries or not all(re.match(r'\w+=', summary) for summary in summaries):
        raise RunFailed(f'signoff gave no figures: {" / ".join(summaries or tail)}')
    unjudged = [line for line in stdout.splitlines()
                if line.startswith('row ') and not re.match(r'row \w+, (met|missed)\b', line)]
    if unjudged:
        raise RunFailed(f'signoff could not judge a row: {" / ".join(unjudged)}')


# judging

def limit_text(row):
    return ', '.join(f'{word} {row[word]:g}' for word in ('min', 'max') if word in row)


def judge(bench, name, value, corner, rows):
    """One entry for each row that names BENCH.NAME, or a lone "no row" entry."""
    found = []
    for row in rows:
        if row.get('figure', '').lower() != f'{bench}.{name}'.lower():
            continue
        entry = {'row': row['name'], 'unit': row.get('unit', ''), 'limit': limit_text(row),
                 'stretch': 'yes' if row.get('stretch') else '', 'reason': ''}
        if 'corners' in row and corner not in row['corners']:
            entry.update(verdict='not judged', reason=row.get('reason', f'set at {", ".join(row["corners"])}'))
        elif row.get('samples'):
            entry.update(verdict='not judged',
                         reason=f'a {row.get("statistic", "worst")} over {row["samples"]} mismatch samples')
        elif 'min' not in row and 'max' not in row:
            entry.update(verdict='not judged', reason='the row has no limit')
        else:
            within = ('min' not in row or value >= row['min']) and ('max' not in row or value <= row['max'])
            entry['verdict'] = 'met' if within else 'missed'
        found.append(entry)
    if not found:
        found.append({'row': '', 'unit': '', 'limit': '', 'verdict': 'no row', 'stretch': '', 'reason': ''})
    return found


def fail(message):
    print(f'error: {message}', file=sys.stderr)
    sys.exit(EXIT_FAILED)


# runs

def signoff_sim(work, bench, corner):
    """One bench at one corner in its copy, on one core; returns its figures."""
    out = os.path.join('build', 'signoff', f'crossings.{bench}')
    command = ['signoff', 'sim', CONFIG, bench, '--corner', corner, '-j', '1', '--out', out]
    process = subprocess.Popen(command, cwd=work, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                               text=True, env=os.environ | {'OMP_NUM_THREADS': '1'})
    try:
        stdout, _ = process.communicate(timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        # SIGTERM, not SIGKILL, so that signoff stops its own ngspice on the way out.
        process.terminate()
        process.communicate()
        raise RunFailed(f'timed out after {TIMEOUT_S} s') from None
    with open(os.path.join(work, 'signoff_sim.log'), 'w') as f:
        f.write(stdout)
    check_output(bench, corner, process.returncode, stdout)
    return read_log(os.path.join(work, out, 'spec', bench, corner, 'run.log'))


def run_one(workroot, bench, corner):
    work = os.path.join(workroot, corner, bench)
    try:
        copy_project(work)
        return signoff_sim(work, bench, corner), ''
    except RunFailed as error:
        return [], f'{error} (see {os.path.relpath(work, ROOT)})'
    except Exception as error:  # a crash counts as a failed run, never as a pass
        return [], f'{type(error).__name__}: {error} (see {os.path.relpath(work, ROOT)})'


def table(results, corners, rows):
    """CSV lines of every figure of every run, and a "run failed" line for each run that failed."""
    lines = []
    for (corner, bench), (figures, fault) in results.items():
        where = corners[corner]
        common = {'corner': corner, 'process': where['process'], 'vdd': where['vdd'], 'temp': where['temp'],
                  'passives': passives(where), 'bench': bench}
        if fault:
            lines.append(common | {'verdict': 'run failed', 'reason': fault})
            continue
        for name, value in figures:
            for entry in judge(bench, name, value, corner, rows):
                lines.append(common | {'figure': name, 'value': f'{value:.7g}'} | entry)
    return lines


def write_csv(path, lines, benches, corners):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, 'w', newline='') as f:
        f.write(f'# generated by benches/crossings.py (make crossings): {", ".join(benches)} '
                f'at {", ".join(corners)}; the ota extracted from its layout, the other cells from their schematics\n')
        writer = csv.DictWriter(f, COLUMNS, restval='')
        writer.writeheader()
        writer.writerows(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split('\n')[0])
    parser.add_argument('--benches', nargs='+', default=BENCHES, help='benches to run (default: %(default)s)')
    parser.add_argument('--corners', nargs='+', help='crossing corners to run (default: every one)')
    parser.add_argument('--jobs', type=int, default=3, help='runs at once, each on one core (default: 3)')
    parser.add_argument('--work', default=os.path.join(ROOT, 'build', 'crossings'))
    parser.add_argument('--csv', default=os.path.join(ROOT, 'doc', 'crossings.csv'))
    args = parser.parse_args()

    # configuration
    try:
        config = load_config(CONFIG)
        corners = {corner['name']: corner for corner in crossing_corners()}
    except (OSError, ValueError) as error:
        fail(error)
    benches = [name for word in args.benches for name in word.split(',') if name]
    chosen = [name for word in args.corners or corners for name in word.split(',') if name]
    known = [bench['name'] for bench in config.get('bench', [])]
    if unknown := [name for name in benches if name not in known]:
        fail(f'no bench {", ".join(unknown)} in {CONFIG}')
    if unknown := [name for name in chosen if name not in corners]:
        fail(f'{", ".join(unknown)} is not a crossing corner of {CONFIG}')
    netlist = os.path.join(ROOT, 'build', 'netlist')
    if not os.path.isdir(netlist) or not os.listdir(netlist):
        fail('build/netlist is missing; run make netlist')
    rows = config.get('spec', [])

    # runs
    pairs = [(corner, bench) for corner in chosen for bench in benches]
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max(1, args.jobs)) as pool:
        futures = {pair: pool.submit(run_one, args.work, pair[1], pair[0]) for pair in pairs}
        for pair, future in futures.items():
            figures, fault = results[pair] = future.result()
            print(f'{pair[1]} at {pair[0]}: ' + (f'failed, {fault}' if fault else f'{len(figures)} figures'),
                  flush=True)

    # table and verdict
    lines = table(results, corners, rows)
    write_csv(args.csv, lines, benches, chosen)
    failed = [line for line in lines if line['verdict'] == 'run failed']
    missed = [line for line in lines if line['verdict'] == 'missed' and not line['stretch']]
    stretch = [line for line in lines if line['verdict'] == 'missed' and line['stretch']]
    met = [line for line in lines if line['verdict'] == 'met']
    print(f'{len(pairs)} runs, {len(failed)} failed; {len(met)} rows met, {len(missed)} missed, '
          f'{len(stretch)} stretch rows missed; written to {os.path.relpath(args.csv, ROOT)}')
    for line in missed + stretch:
        print(f'  {line["row"]}{" (stretch)" * bool(line["stretch"])} missed at {line["corner"]}: '
              f'{line["bench"]}.{line["figure"]} = {line["value"]} {line["unit"]}, {line["limit"]}')
    if failed:
        sys.exit(EXIT_FAILED)
    if missed:
        sys.exit(EXIT_MISSED)


if __name__ == '__main__':
    main()
