#!/usr/bin/env python3
"""Latch-up rule LU.b measured as written: the farthest point of N+ Activ in PWell from a pSD-PWell tie."""

import argparse
import functools
import math
import os
import sys
from collections import namedtuple

import klayout.db as db

# SG13G2 layers
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)

LIMIT_UM = 20.0
TOLERANCE_UM = 0.01
SIDES = 64

Result = namedtuple('Result', 'cell worst_um worst_at areas ties violations')
Violation = namedtuple('Violation', 'distance_um point box')


class LayoutError(Exception):
    pass


def load_cell(path, cell_name=None):
    if not os.path.isfile(path):
        raise LayoutError(f'no such file: {path}')
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f'cannot read {path}: {error}') from None

    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f'no cell {cell_name} in {path}')
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ', '.join(top.name for top in tops) or 'none'
        raise LayoutError(f'{path} has {len(tops)} top cells ({names}), name one with --cell')
    return layout, tops[0]


def flat(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def derive(layout, cell):
    """Return the N+ areas in PWell and the pSD-PWell ties, as the kit deck derives nact_fet and ptap."""
    activ = flat(layout, cell, ACTIV)
    psd = flat(layout, cell, PSD)

    # outside pwell
    # The deck cuts PWell with a 1 nm ring along the DigiSub edge, and we cut the same.
    digisub = flat(layout, cell, DIGISUB)
    one_nm = max(1, round(0.001 / layout.dbu))
    not_pwell = flat(layout, cell, NWELL) + flat(layout, cell, PWELL_BLOCK) + (digisub - digisub.sized(-one_nm))

    nactiv = activ - (psd + flat(layout, cell, NSD_BLOCK))
    areas = (nactiv - not_pwell).merged()
    ties = ((activ & psd) - not_pwell).merged()
    return areas, ties


def grown(ties, radius):
    # The polygon's corners sit one grid step inside the circle, so the grid rounding never
    # pushes them out and a point left uncovered is really farther than the polygon reaches.
    corner = radius - 1
    points = [db.Point(round(corner * math.cos(2 * math.pi * k / SIDES)),
                       round(corner * math.sin(2 * math.pi * k / SIDES))) for k in range(SIDES)]
    return ties.minkowski_sum(db.Polygon(points)).merged()


def farthest(areas, cover, low, high, tolerance):
    """Bisect on the radius between low (some area left uncovered) and high (all covered), in dbu.

    Return high and a point of what was last left uncovered. The inscribed polygon falls short of
    the circle by 1 - cos(pi / SIDES), so high may read up to 0.12 % plus the tolerance long.
    """
    point = None
    while high - low > tolerance:
        middle = (low + high) // 2
        left = areas - cover(middle)
        if left.is_empty():
            high = middle
        else:
            low = middle
            point = next(iter(left.each())).bbox().center()
    return high, point


def microns(point, dbu):
    return None if point is None else point.to_dtype(dbu)


def measure(path, cell_name=None, limit_um=LIMIT_UM):
    layout, cell = load_cell(path, cell_name)
    areas, ties = derive(layout, cell)
    if areas.is_empty():
        raise LayoutError(f'no N+ Activ in PWell in cell {cell.name}')
    if ties.is_empty():
        raise LayoutError(f'cell {cell.name} has N+ Activ in PWell but no pSD-PWell tie')

    dbu = layout.dbu
    cover = functools.lru_cache(maxsize=None)(lambda radius: grown(ties, radius))
    limit = round(limit_um / dbu)
    tolerance = max(1, round(TOLERANCE_UM / dbu))
    extent = (areas + ties).bbox()
    bound = math.ceil(math.hypot(extent.width(), extent.height()) / math.cos(math.pi / SIDES)) + 2

    # The verdict is taken at the limit itself and the bisection starts from it, so the printed
    # figure never disagrees with the verdict.
    beyond = areas - cover(limit)
    if beyond.is_empty():
        worst, point = farthest(areas, cover, 0, limit, tolerance)
    else:
        worst, point = farthest(areas, cover, limit, bound, tolerance)

    violations = []
    for area in areas.overlapping(beyond).each():
        distance, spot = farthest(db.Region(area), cover, limit, bound, tolerance)
        violations.append(Violation(distance * dbu, microns(spot, dbu), area.bbox().to_dtype(dbu)))
    violations.sort(key=lambda violation: -violation.distance_um)

    return Result(cell.name, worst * dbu, microns(point, dbu), areas.count(), ties.count(), violations)


def where(point):
    return 'none' if point is None else f'{point.x:.3f} {point.y:.3f}'


def main(argv=None):
    parser = argparse.ArgumentParser(description='Measure the SG13G2 latch-up rule LU.b on a GDS layout.')
    parser.add_argument('gds')
    parser.add_argument('--cell', help='cell to check (default: the single top cell)')
    parser.add_argument('--limit', type=float, default=LIMIT_UM, help='largest allowed distance in um')
    args = parser.parse_args(argv)

    try:
        result = measure(args.gds, args.cell, args.limit)
    except LayoutError as error:
        print(f'error: {error}', file=sys.stderr)
        return 2

    print(f'lu_b_cell = {result.cell}')
    print(f'lu_b_areas = {result.areas}')
    print(f'lu_b_ties = {result.ties}')
    print(f'lu_b_worst_um = {result.worst_um:.2f}')
    print(f'lu_b_worst_at_um = {where(result.worst_at)}')
    print(f'lu_b_limit_um = {args.limit:g}')
    for violation in result.violations:
        box = violation.box
        print(f'lu_b_violation = {violation.distance_um:.2f} um at {where(violation.point)}, '
              f'N+ area {box.left:.3f} {box.bottom:.3f} to {box.right:.3f} {box.top:.3f}')
    print(f'lu_b = {"fail" if result.violations else "pass"}')
    return 1 if result.violations else 0


if __name__ == '__main__':
    sys.exit(main())
