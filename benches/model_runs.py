#!/usr/bin/env python3
"""Runs the model bench at its corners through `signoff sim` and plots it for the datasheet
(make model-plots): each mode's transfer at tt against the 0.1 % band, and model against
transistors at tt, ss_hot and ss_cold. Also writes the tt parameters as a test case."""

import argparse
import json
import os
import re
import subprocess
import sys

import numpy as np

from sweep_cc import parse_figures

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = 'signoff/sc_integrator.toml'
CORNERS = ['tt', 'ss_hot', 'ss_cold']
MODES = {'fast': 'fast mode, 1 MHz', 'lp': 'low-power mode, 125 kHz'}
FIGURE = re.compile(r'^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$')
LIMIT_PCT = 15


def run_folder(corner):
    return os.path.join(ROOT, 'build', 'signoff', 'sc_integrator.sim.model', 'spec', 'model', corner)


def simulate():
    done = subprocess.run(['signoff', 'sim', CONFIG, 'model'], cwd=ROOT, capture_output=True, text=True)
    print(done.stdout, end='')
    rows = [line for line in done.stdout.splitlines() if line.startswith('row ')]
    if done.returncode not in (0, 1) or not rows:
        raise RuntimeError(f'signoff sim model failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}')


def figures(corner):
    path = os.path.join(run_folder(corner), 'command.log')
    with open(path) as f:
        values = parse_figures(f.read())
    for mode in MODES:
        for key in ('model_ns', 'transistor_ns', 'err_pct'):
            if f'{mode}_{key}' not in values:
                raise RuntimeError(f'{path}: no {mode}_{key}')
    return values


def waves(corner, mode):
    folder = run_folder(corner)
    transistor = np.loadtxt(os.path.join(folder, f'step_{mode}', 'step_wave'), ndmin=2)
    model = np.loadtxt(os.path.join(folder, f'model_wave_{mode}'), ndmin=2)
    with open(os.path.join(folder, f'step_{mode}', 'model_step.log')) as f:
        t0 = next(float(m.group(2)) for m in map(FIGURE.match, f) if m and m.group(1) == 't0_s')
    return transistor[:, 0] - t0, transistor[:, 1], model[:, 0], model[:, 1]


def plot_transfer(path, values):
    import matplotlib
    matplotlib.use('Agg')
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(2, 1, figsize=(5, 5))
    for ax, mode in zip(axes, MODES):
        t, error, t_model, error_model = waves('tt', mode)
        end = 1.6 * max(values[f'{mode}_transistor_ns'], values[f'{mode}_model_ns']) * 1e-9
        keep = (t >= 0) & (t <= end)
        ax.plot(t[keep] * 1e9, error[keep], label='transistors (extracted ota)')
        keep = t_model <= end
        ax.plot(t_model[keep] * 1e9, error_model[keep], '--', label='model')
        ax.axhspan(-1, 1, color='0.85', lw=0)
        for key, style in (('transistor_ns', '-'), ('model_ns', '--')):
            ax.axvline(values[f'{mode}_{key}'], color='k', ls=style, lw=0.8)
        ax.set_ylim(-6, 6)
        ax.set_ylabel('error / 0.1 % band')
        ax.set_title(f'{MODES[mode]}, tt, from switch-on', fontsize=8)
        ax.legend(fontsize=7)
    axes[-1].set_xlabel('time in charge transfer (ns)')
    fig.tight_layout()
    fig.savefig(path, dpi=80)


def plot_corners(path, table):
    import matplotlib
    matplotlib.use('Agg')
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, 2, figsize=(6, 2.8))
    x = np.arange(len(CORNERS))
    for ax, mode in zip(axes, MODES):
        transistor = [table[c][f'{mode}_transistor_ns'] for c in CORNERS]
        model = [table[c][f'{mode}_model_ns'] for c in CORNERS]
        ax.bar(x - 0.2, transistor, 0.4, label=f'transistors, +-{LIMIT_PCT} %')
        ax.bar(x + 0.2, model, 0.4, label='model')
        ax.errorbar(x - 0.2, transistor, yerr=[LIMIT_PCT / 100 * v for v in transistor], fmt='none',
                    ecolor='k', capsize=3, lw=0.8)
        ax.set_xticks(x, CORNERS)
        ax.set_title(MODES[mode], fontsize=8)
        ax.set_ylabel('0.1 % settling (ns)')
    axes[0].legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path, dpi=80)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split('\n')[0])
    ap.add_argument('--reuse', action='store_true', help='plot the last run without simulating')
    args = ap.parse_args()
    if not args.reuse:
        simulate()
    table = {c: figures(c) for c in CORNERS}
    doc = os.path.join(ROOT, 'doc')
    plot_transfer(os.path.join(doc, 'model_transfer_tt.png'), table['tt'])
    plot_corners(os.path.join(doc, 'model_corners.png'), table)

    with open(os.path.join(run_folder('tt'), 'model.json')) as f:
        record = json.load(f)
    case = {'generated_by': 'benches/model_runs.py (make model-plots) from the model bench at tt, '
                            'extracted ota'}
    for mode in MODES:
        case[mode] = dict(parameters=record[mode]['parameters'], step_in=2.4,
                          transistor_ns=table['tt'][f'{mode}_transistor_ns'])
    with open(os.path.join(ROOT, 'tests', 'cases', 'model_params_tt.json'), 'w') as f:
        json.dump(case, f, indent=1)
        f.write('\n')

    print('corner  mode  model_ns  transistor_ns  err_pct')
    for c in CORNERS:
        for mode in MODES:
            v = table[c]
            print(f'{c:7s} {mode:4s} {v[f"{mode}_model_ns"]:9.1f} {v[f"{mode}_transistor_ns"]:14.1f} '
                  f'{v[f"{mode}_err_pct"]:8.2f}')


if __name__ == '__main__':
    try:
        main()
    except (RuntimeError, OSError, StopIteration, ValueError) as problem:
        print(f'error: {problem}', file=sys.stderr)
        sys.exit(1)
