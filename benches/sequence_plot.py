#!/usr/bin/env python3
"""Plots the reset, power-down and wake-up sequence that benches/sequence.sp wrote."""

import sys

import numpy as np

COLUMNS = ['time', 'v(clk)', 'v(rst)', 'v(pd)', 'v(xdut.sr)', 'v(out)', 'v(xdut.vg)', 'v(xdut.vbn)',
           'v(xdut.vbnc)', 'i(vdd)']


def read(path):
    """The columns of a wrdata file written with one scale and vector names."""
    with open(path) as f:
        header = f.readline().split()
        if header != COLUMNS:
            raise ValueError(f'{path}: columns {header}, expected {COLUMNS}')
        data = np.loadtxt(f)
    if data.ndim != 2 or data.shape[1] != len(COLUMNS) or len(data) < 100:
        raise ValueError(f'{path}: not a waveform of {len(COLUMNS)} columns')
    return {name: data[:, k] for k, name in enumerate(COLUMNS)}


def plot(waves, path):
    import matplotlib
    matplotlib.use('Agg')
    import matplotlib.pyplot as plt

    t = waves['time'] * 1e6
    fig, axes = plt.subplots(3, 1, figsize=(8, 6.5), sharex=True, gridspec_kw={'height_ratios': [1.2, 2, 1.2]})

    # logic
    top = axes[0]
    for offset, (name, label) in enumerate([('v(clk)', 'clk'), ('v(rst)', 'rst'), ('v(pd)', 'pd'),
                                            ('v(xdut.sr)', 'Sr closed')]):
        level = waves[name] / max(waves[name].max(), 1e-3)
        top.plot(t, 3 - offset + 0.7 * level, lw=0.8)
        top.text(-0.3, 3 - offset + 0.2, label, ha='right', fontsize=8)
    top.set_yticks([])
    top.set_title('reset, power-down and wake-up, fast mode (sequence bench, tt, extracted ota)', fontsize=9)

    middle = axes[1]
    middle.plot(t, waves['v(out)'], label='out')
    middle.plot(t, waves['v(xdut.vg)'], label='vg', lw=0.8)
    middle.set_ylabel('V')
    middle.legend(fontsize=8, loc='upper left')

    bottom = axes[2]
    bottom.plot(t, waves['v(xdut.vbn)'], label='vbn')
    bottom.plot(t, waves['v(xdut.vbnc)'], label='vbnc')
    bottom.set_ylabel('V')
    bottom.set_xlabel('time (us)')
    bottom.legend(fontsize=8, loc='center right')

    for axis in axes:
        axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path, dpi=80)


def main():
    if len(sys.argv) != 3:
        sys.exit('usage: sequence_plot.py WAVES PNG')
    plot(read(sys.argv[1]), sys.argv[2])


if __name__ == '__main__':
    main()
