"""Known answers for our own LU.b measurement on layouts drawn at run time, and the drawn cells."""

import math
import os
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, 'layout', 'lu_b.py')
GDS = os.path.join(ROOT, 'build', 'gds')
DRAWN = ['ota', 'sc_network', 'bias_dist', 'nonoverlap']

sys.path.insert(0, os.path.join(ROOT, 'layout'))
import lu_b  # noqa: E402

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)


def tie(left, bottom, right, top):
    return [(ACTIV, (left, bottom, right, top)), (PSD, (left, bottom, right, top))]


def nplus(left, bottom, right, top):
    return [(ACTIV, (left, bottom, right, top))]


class LayoutCase(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def draw(self, shapes, name='lu_top', extra_cells=()):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(name)
        for layer, box in shapes:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        for extra in extra_cells:
            layout.create_cell(extra)
        path = os.path.join(self.folder.name, f'{name}.gds')
        layout.write(path)
        return path

    def run_script(self, *args):
        return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True, timeout=300)

    def assertFigure(self, path, expected, **options):
        worst = lu_b.measure(path, **options).worst_um
        self.assertAlmostEqual(worst, expected, delta=0.1)


class FigureTest(LayoutCase):
    def test_corner_is_euclidean(self):
        # The far corner is 11 um away on both axes, so a square grow would read 11 um.
        path = self.draw(tie(0, 0, 1, 1) + nplus(3, 3, 12, 12))
        self.assertFigure(path, 11 * math.sqrt(2))
        run = self.run_script(path)
        self.assertEqual(run.returncode, 0, run.stdout + run.stderr)
        self.assertIn('lu_b_worst_um = 15.5', run.stdout)
        self.assertIn('lu_b_limit_um = 20', run.stdout)
        self.assertIn('lu_b = pass', run.stdout)

    def test_long_strip_fails(self):
        # One Activ strip with pSD over its first micron: the tie and 25 um of N+ beyond it.
        path = self.draw([(ACTIV, (0, 0, 26, 1)), (PSD, (-0.3, -0.3, 1, 1.3))])
        self.assertFigure(path, 25.0)
        run = self.run_script(path)
        self.assertEqual(run.returncode, 1, run.stdout + run.stderr)
        self.assertIn('lu_b_worst_um = 25.0', run.stdout)
        self.assertIn('lu_b_violation = 25.0', run.stdout)
        self.assertIn('N+ area 1.000 0.000 to 26.000 1.000', run.stdout)
        self.assertIn('lu_b = fail', run.stdout)

    def test_limit_option(self):
        path = self.draw([(ACTIV, (0, 0, 26, 1)), (PSD, (-0.3, -0.3, 1, 1.3))])
        run = self.run_script(path, '--limit', '30')
        self.assertEqual(run.returncode, 0, run.stdout + run.stderr)
        self.assertIn('lu_b_limit_um = 30', run.stdout)

    def test_nearest_of_two_ties_in_either_order(self):
        # Either tie alone leaves 30 or 34 um. Together the worst point is where both are 17 um away.
        strip = nplus(0, 0, 30, 1)
        near, far = tie(-1, 0, 0, 1), tie(34, 0, 35, 1)
        for order, shapes in (('near first', strip + near + far), ('far first', far + near + strip)):
            with self.subTest(order):
                path = self.draw(shapes)
                self.assertFigure(path, 17.0)
                self.assertEqual(self.run_script(path).returncode, 0)

    def test_guard_ring_reaches_inward(self):
        # The middle of the N+ square is 19 um from every side of the ring, the corners only 18 um.
        ring = tie(0, 0, 40, 1) + tie(0, 39, 40, 40) + tie(0, 1, 1, 39) + tie(39, 1, 40, 39)
        path = self.draw(ring + nplus(19, 19, 21, 21))
        self.assertFigure(path, 19.0)

    def test_nwell_activ_is_not_counted(self):
        ntap = [(NWELL, (40, -1, 100, 5)), (ACTIV, (45, 0, 95, 2))]
        path = self.draw(nplus(0, 0, 2, 2) + tie(3, 0, 4, 2) + ntap)
        self.assertFigure(path, 3.0)
        self.assertEqual(self.run_script(path).returncode, 0)

    def test_cell_by_name_below_top(self):
        layout = db.Layout()
        child = layout.create_cell('child')
        for layer, box in nplus(0, 0, 2, 2) + tie(3, 0, 4, 2):
            child.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        top = layout.create_cell('top')
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(100, 0))))
        path = os.path.join(self.folder.name, 'hier.gds')
        layout.write(path)
        self.assertFigure(path, 3.0)
        self.assertFigure(path, 3.0, cell_name='child')


class ErrorTest(LayoutCase):
    def assertError(self, *args, message):
        run = self.run_script(*args)
        self.assertEqual(run.returncode, 2, run.stdout + run.stderr)
        self.assertIn('error:', run.stderr)
        self.assertIn(message, run.stderr)

    def test_missing_file(self):
        self.assertError(os.path.join(self.folder.name, 'absent.gds'), message='no such file')

    def test_garbled_file(self):
        path = os.path.join(self.folder.name, 'garbled.gds')
        with open(path, 'wb') as stream:
            stream.write(b'this is no stream file\n' * 20)
        self.assertError(path, message='cannot read')

    def test_truncated_file(self):
        path = self.draw(tie(0, 0, 1, 1) + nplus(3, 3, 12, 12))
        with open(path, 'rb') as stream:
            head = stream.read()[:60]
        with open(path, 'wb') as stream:
            stream.write(head)
        self.assertError(path, message='cannot read')

    def test_missing_cell(self):
        path = self.draw(tie(0, 0, 1, 1) + nplus(3, 3, 12, 12))
        self.assertError(path, '--cell', 'absent_cell', message='no cell absent_cell')

    def test_two_top_cells_need_a_name(self):
        path = self.draw(tie(0, 0, 1, 1) + nplus(3, 3, 12, 12), extra_cells=['spare'])
        self.assertError(path, message='2 top cells')
        self.assertEqual(self.run_script(path, '--cell', 'lu_top').returncode, 0)

    def test_no_nplus_area(self):
        path = self.draw(tie(0, 0, 1, 1) + [(NWELL, (10, 0, 20, 10)), (ACTIV, (12, 2, 18, 8))])
        self.assertError(path, message='no N+ Activ in PWell')

    def test_no_tie(self):
        pmos = [(NWELL, (10, -1, 20, 5)), (ACTIV, (12, 0, 18, 2)), (PSD, (11.8, -0.2, 18.2, 2.2))]
        path = self.draw(nplus(0, 0, 2, 2) + pmos)
        self.assertError(path, message='no pSD-PWell tie')


class DrawnCellsTest(unittest.TestCase):
    def test_every_drawn_cell_passes(self):
        for cell in DRAWN:
            with self.subTest(cell):
                path = os.path.join(GDS, f'{cell}.gds')
                self.assertTrue(os.path.isfile(path), f'{path} is missing: run make layout')
                run = subprocess.run([sys.executable, SCRIPT, path, '--cell', cell],
                                     capture_output=True, text=True, timeout=600)
                self.assertEqual(run.returncode, 0, run.stdout + run.stderr)


if __name__ == '__main__':
    unittest.main()
