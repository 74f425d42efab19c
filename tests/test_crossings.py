"""Known answers for the crossings run's log reading, judging and corners; no simulation is run."""

import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), 'benches'))
import crossings  # noqa: E402

ROWS = [
    {'name': 'pm_fast', 'figure': 'loop.pm_fast_deg', 'min': 45, 'unit': 'deg'},
    {'name': 'settle_fast', 'figure': 'settle_fast.err_pct', 'max': 0.1, 'unit': '%'},
    {'name': 'idd_fast', 'figure': 'settle_fast.idd_ua', 'max': 200, 'unit': 'uA', 'corners': ['tt'],
     'reason': 'the specification sets this row at 3.3 V, typical, 27 C'},
    {'name': 'idd_fast_stretch', 'figure': 'settle_fast.idd_ua', 'max': 120, 'unit': 'uA', 'stretch': True},
]


def verdicts(bench, name, value, corner='ss_hot_hv'):
    return [(entry['row'], entry['verdict']) for entry in crossings.judge(bench, name, value, corner, ROWS)]


class JudgeTest(unittest.TestCase):
    def test_min_row(self):
        self.assertEqual(verdicts('loop', 'pm_fast_deg', 46.0), [('pm_fast', 'met')])
        self.assertEqual(verdicts('loop', 'pm_fast_deg', 45.0), [('pm_fast', 'met')])
        self.assertEqual(verdicts('loop', 'pm_fast_deg', 44.0), [('pm_fast', 'missed')])
        self.assertEqual(verdicts('loop', 'pm_fast_deg', 22.6), [('pm_fast', 'missed')])
        self.assertEqual(verdicts('loop', 'pm_fast_deg', -46.0), [('pm_fast', 'missed')])

    def test_max_row(self):
        self.assertEqual(verdicts('settle_fast', 'err_pct', 0.09), [('settle_fast', 'met')])
        self.assertEqual(verdicts('settle_fast', 'err_pct', 0.11), [('settle_fast', 'missed')])
        self.assertEqual(verdicts('settle_fast', 'err_pct', 0.2), [('settle_fast', 'missed')])

    def test_row_at_tt_is_not_judged_at_a_crossing(self):
        entries = crossings.judge('settle_fast', 'idd_ua', 500.0, 'ss_cold_bcs', ROWS)
        first = entries[0]
        self.assertEqual((first['row'], first['verdict']), ('idd_fast', 'not judged'))
        self.assertIn('3.3 V, typical, 27 C', first['reason'])
        self.assertEqual(verdicts('settle_fast', 'idd_ua', 500.0, 'tt')[0], ('idd_fast', 'missed'))

    def test_stretch_row_is_judged_and_marked(self):
        entry = crossings.judge('settle_fast', 'idd_ua', 130.0, 'ff_cold_wcs', ROWS)[1]
        self.assertEqual((entry['row'], entry['verdict'], entry['stretch']), ('idd_fast_stretch', 'missed', 'yes'))

    def test_figure_with_no_row(self):
        self.assertEqual(verdicts('settle_fast', 'tsettle_ns', 150.0), [('', 'no row')])
        self.assertEqual(verdicts('loop', 'err_pct', 0.5), [('', 'no row')])


class LogTest(unittest.TestCase):
    def test_figures_in_order(self):
        text = ('Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n'
                'fc                  =  1.226720e+07\n'
                'pm_fast_hold_deg = 52.9235\n'
                'idd = -9.53e-05 from= 2.000000e-06 to= 3.000000e-06\n'
                'fc = 5.769464e+06\n')
        self.assertEqual(crossings.parse_figures(text), [('fc', 1.22672e7), ('pm_fast_hold_deg', 52.9235),
                                                         ('idd', -9.53e-5), ('fc', 5.769464e6)])

    def test_garbled_figure_line_fails(self):
        for line in ('tsettle_ns = 1.2.3', 'err_pct = ', 'pm_fast_deg = 52.9Warning: x', 'a0_fast_db = nan',
                     'ring_ratio = failed'):
            with self.subTest(line=line), self.assertRaises(ValueError):
                crossings.parse_figures(f'err_pct = 0.01\n{line}\n')

    def test_empty_log_fails(self):
        with self.assertRaises(ValueError):
            crossings.parse_figures('')
        with self.assertRaises(ValueError):
            crossings.parse_figures('Circuit: loop\nerror: out is 3.3 V\n')

    def test_missing_log_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(crossings.RunFailed):
                crossings.read_log(os.path.join(folder, 'run.log'))

    def test_signoff_fault_fails(self):
        with self.assertRaises(crossings.RunFailed):
            crossings.check_output('loop', 'ss_hot_hv', 1, 'loop ss_hot_hv: ngspice failed at ss_hot_hv: '
                                   'Timestep too small\nrow pm_fast, not measured: ngspice failed\n')
        with self.assertRaises(crossings.RunFailed):
            crossings.check_output('loop', 'ss_hot_hv', 2, 'SIGNOFF ERROR: there is no bench loop\n')
        crossings.check_output('loop', 'ss_hot_hv', 1, 'loop ss_hot_hv: pm_fast_deg=44.1\n'
                               'row pm_fast, missed on the schematic: 44.1 deg (at least 45) at ss_hot_hv\n')


class CornerTest(unittest.TestCase):
    def test_three_crossing_corners(self):
        found = {(corner['process'], corner['vdd'], corner['temp'], crossings.passives(corner))
                 for corner in crossings.crossing_corners()}
        self.assertEqual(found, {('ss', 2.7, -40, 'bcs'), ('ff', 3.6, -40, 'wcs'), ('ss', 3.6, 125, 'wcs')})

    def test_corners_are_new(self):
        def key(corner):
            return corner['process'], corner['vdd'], corner['temp'], crossings.passives(corner)

        added = crossings.crossing_corners()
        signoff = crossings.load_config('signoff/sc_integrator.toml')['corner']
        self.assertFalse({corner['name'] for corner in added} & {corner['name'] for corner in signoff})
        self.assertFalse({key(corner) for corner in added} & {key(corner) for corner in signoff})

    def test_passives_spelled_out_when_mixed(self):
        self.assertEqual(crossings.passives({'res': 'bcs', 'cap': 'wcs'}), 'res=bcs cap=wcs hbt=typ')


if __name__ == '__main__':
    unittest.main()
