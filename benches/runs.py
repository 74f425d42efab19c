"""Copies of the project for runs of `signoff sim` that must not share build/signoff or spec/."""

import os
import shutil

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def copy_project(work, root=ROOT):
    """A fresh copy of what signoff sim reads: the configuration, the SPICE levels, the benches,
    the model, and the netlists and the layout already built."""
    shutil.rmtree(work, ignore_errors=True)
    for folder in ('signoff', 'spice', 'benches', 'model'):
        shutil.copytree(os.path.join(root, folder), os.path.join(work, folder),
                        ignore=shutil.ignore_patterns('__pycache__'))
    for built in ('netlist', 'bench', 'gds'):
        shutil.copytree(os.path.join(root, 'build', built), os.path.join(work, 'build', built))
