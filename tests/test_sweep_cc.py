"""Known answers for the Cc sweep's own arithmetic: capacitor sides, netlist edits, log
reading and the choice of Cc. The sweep's simulations are not run here."""

import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), 'benches'))
import sweep_cc  # noqa: E402

CORNERS = ['tt', 'ss_hot', 'ss_cold', 'ff_cold', 'ff_hot']

NETLIST = """** miller_net
XR1 gp xp vss rppd w=1e-6 l=11.3e-6 m=1 b=0
XC1 yp out cap_cmim w=22.3e-6 l=22.3e-6 m=1
XC2 zp out cap_cmim w=8.1e-6 l=8.1e-6 m=1
XC3 yn out cap_cmim w=22.3e-6 l=22.3e-6 m=1
XC4 zn out cap_cmim w=8.1e-6 l=8.1e-6 m=1
"""


def row(cc, tsettle, ring=0.2, pm_tt=60.0, pm_corner=55.0, low=None, settle=None):
    """A sweep row; low = (corner, phase, deg) lowers one phase at one corner, and
    settle = (corner, figure, value) sets one settle figure at one settle corner."""
    r = {'cc_ff': cc, 'side_um': 0}
    for c in sweep_cc.SETTLE_CORNERS:
        r[f'err_pct_{c}'] = 0.0
        r[f'tsettle_ns_{c}'] = tsettle if c == 'tt' else tsettle * 1.2
        r[f'ring_ratio_{c}'] = ring
    for c in CORNERS:
        pm = pm_tt if c == 'tt' else pm_corner
        r[f'pm_fast_transfer_deg_{c}'] = pm + 5
        r[f'pm_fast_hold_deg_{c}'] = pm
    if low is not None:
        r[f'pm_fast_{low[1]}_deg_{low[0]}'] = low[2]
    if settle is not None:
        r[f'{settle[1]}_{settle[0]}'] = settle[2]
    return r


class CapacitorTest(unittest.TestCase):
    def test_unit_of_one_picofarad(self):
        # the 25.76 um unit of Cs is 1 pF: 1.5 * 663.6 + 0.16 * 25.76
        self.assertAlmostEqual(sweep_cc.cap_ff(25.76), 999.5, delta=0.5)
        self.assertAlmostEqual(sweep_cc.side_um(1000.0), 25.76, delta=0.01)

    def test_side_round_trip(self):
        for c in (50, 750, 1500):
            self.assertAlmostEqual(sweep_cc.cap_ff(sweep_cc.side_um(c)), c, delta=0.5)


class NetlistTest(unittest.TestCase):
    def test_only_named_capacitors_change(self):
        text = sweep_cc.set_sides(NETLIST, ('XC1', 'XC3'), 25.0)
        self.assertIn('XC1 yp out cap_cmim w=25e-6 l=25e-6 m=1', text)
        self.assertIn('XC3 yn out cap_cmim w=25e-6 l=25e-6 m=1', text)
        self.assertIn('XC2 zp out cap_cmim w=8.1e-6 l=8.1e-6 m=1', text)
        self.assertIn('XR1 gp xp vss rppd w=1e-6 l=11.3e-6', text)

    def test_missing_capacitor_fails(self):
        with self.assertRaises(ValueError):
            sweep_cc.set_sides(NETLIST, ('XC1', 'XC9'), 25.0)

    def test_capacitor_named_twice_fails(self):
        with self.assertRaises(ValueError):
            sweep_cc.set_sides(NETLIST + 'XC1 yq out cap_cmim w=5e-6 l=5e-6 m=1\n', ('XC1', 'XC3'), 25.0)


class LogTest(unittest.TestCase):
    def test_figures(self):
        fig = sweep_cc.parse_figures('Circuit: loop\npm_fast_hold_deg = 48.2775\nnoise\nring_ratio = 1.9e-01\n')
        self.assertEqual(fig, {'pm_fast_hold_deg': 48.2775, 'ring_ratio': 0.19})

    def test_garbled_number_fails(self):
        with self.assertRaises(ValueError):
            sweep_cc.parse_figures('tsettle_ns = 1.2.3\n')

    def test_empty_log_fails(self):
        with self.assertRaises(ValueError):
            sweep_cc.parse_figures('Circuit: loop\nerror: out is 3.3 V\n')


class ChoiceTest(unittest.TestCase):
    def test_shortest_settling_either_order(self):
        a, b = row(700, 150.0), row(900, 120.0)
        self.assertIs(sweep_cc.choose([a, b], 'pm_fast', CORNERS), b)
        self.assertIs(sweep_cc.choose([b, a], 'pm_fast', CORNERS), b)

    def test_tt_margin_under_55_is_left_out(self):
        a, b = row(700, 150.0), row(900, 120.0, pm_tt=54.0)
        self.assertIs(sweep_cc.choose([a, b], 'pm_fast', CORNERS), a)
        self.assertIs(sweep_cc.choose([b, a], 'pm_fast', CORNERS), a)

    def test_corner_margin_under_50_in_either_phase_is_left_out(self):
        a = row(700, 150.0)
        for low in (('ss_hot', 'transfer', 49.0), ('ff_cold', 'hold', 49.0)):
            b = row(900, 120.0, low=low)
            self.assertFalse(sweep_cc.allowed(b, 'pm_fast', CORNERS))
            self.assertIs(sweep_cc.choose([b, a], 'pm_fast', CORNERS), a)
        # 51 deg at the corners, 56 at tt: allowed
        self.assertTrue(sweep_cc.allowed(row(900, 120.0, pm_tt=56.0, pm_corner=51.0), 'pm_fast', CORNERS))

    def test_ring_over_70_percent_moves_to_the_settled_side(self):
        a, b = row(700, 150.0, ring=0.3), row(900, 120.0, ring=0.8)
        self.assertIs(sweep_cc.choose([a, b], 'pm_fast', CORNERS), a)
        self.assertIs(sweep_cc.choose([b, a], 'pm_fast', CORNERS), a)

    def test_nothing_allowed_is_none(self):
        self.assertIsNone(sweep_cc.choose([row(700, 150.0, pm_tt=40.0)], 'pm_fast', CORNERS))

    def test_settle_corners(self):
        self.assertEqual(sweep_cc.SETTLE_CORNERS, ['tt', 'ss_hot', 'ss_cold'])


class SettleCornerTest(unittest.TestCase):
    def choose_both_orders(self, a, b):
        first = sweep_cc.choose([a, b], 'pm_fast', CORNERS)
        second = sweep_cc.choose([b, a], 'pm_fast', CORNERS)
        self.assertIs(first, second)
        return first

    def test_ring_over_70_percent_at_a_slow_corner_only_is_left_out(self):
        a = row(700, 150.0)
        for corner in ('ss_hot', 'ss_cold'):
            b = row(900, 120.0, settle=(corner, 'ring_ratio', 0.71))
            self.assertFalse(sweep_cc.allowed(b, 'pm_fast', CORNERS))
            self.assertIs(self.choose_both_orders(a, b), a)

    def test_ring_of_exactly_70_percent_is_allowed(self):
        a = row(700, 150.0)
        b = row(900, 120.0, settle=('ss_cold', 'ring_ratio', 0.7))
        self.assertIs(self.choose_both_orders(a, b), b)

    def test_error_over_a_tenth_at_one_settle_corner_is_left_out(self):
        a = row(700, 150.0)
        for corner in sweep_cc.SETTLE_CORNERS:
            b = row(900, 120.0, settle=(corner, 'err_pct', 0.11))
            self.assertFalse(sweep_cc.allowed(b, 'pm_fast', CORNERS))
            self.assertIs(self.choose_both_orders(a, b), a)

    def test_fast_corner_settling_is_not_judged(self):
        # ff corners run the loop bench only, so no settle figure there is asked for
        a, b = row(700, 150.0), row(900, 120.0)
        self.assertNotIn('ring_ratio_ff_hot', b)
        self.assertIs(self.choose_both_orders(a, b), b)

    def test_missing_settle_figure_fails(self):
        a = row(700, 150.0)
        for corner in sweep_cc.SETTLE_CORNERS:
            for key in sweep_cc.SETTLE_KEYS:
                b = row(900, 120.0)
                del b[f'{key}_{corner}']
                for rows in ([a, b], [b, a]):
                    with self.assertRaises(ValueError, msg=f'{key}_{corner}'):
                        sweep_cc.choose(rows, 'pm_fast', CORNERS)

    def test_missing_settle_figure_fails_where_margin_is_low(self):
        b = row(900, 120.0, pm_tt=40.0)
        del b['ring_ratio_ss_hot']
        with self.assertRaises(ValueError):
            sweep_cc.choose([b], 'pm_fast', CORNERS)

    def test_unreadable_settle_figure_fails(self):
        b = row(900, 120.0, settle=('ss_cold', 'ring_ratio', float('nan')))
        with self.assertRaises(ValueError):
            sweep_cc.choose([b], 'pm_fast', CORNERS)

    def test_choice_by_settling_at_tt(self):
        # b settles faster at tt but slower at ss_hot: the tt figure decides
        a = row(700, 150.0, settle=('ss_hot', 'tsettle_ns', 160.0))
        b = row(900, 120.0, settle=('ss_hot', 'tsettle_ns', 200.0))
        self.assertIs(self.choose_both_orders(a, b), b)
        c = row(700, 110.0, settle=('ss_cold', 'tsettle_ns', 300.0))
        self.assertIs(self.choose_both_orders(b, c), c)

    def test_missing_margin_fails(self):
        b = row(900, 120.0)
        del b['pm_fast_hold_deg_ff_hot']
        with self.assertRaises(ValueError):
            sweep_cc.choose([b], 'pm_fast', CORNERS)


class StepTest(unittest.TestCase):
    def test_default_and_coarser_lists(self):
        steps = sweep_cc.MODES['fast']['steps_ff']
        self.assertEqual(sweep_cc.step_list('fast', None, 1), steps)
        self.assertEqual(sweep_cc.step_list('fast', None, 2), steps[::2])

    def test_own_sizes(self):
        self.assertEqual(sweep_cc.step_list('lp', [750, 700, 750], 1), [700, 750])
        self.assertEqual(sweep_cc.size_list('650,700'), [650, 700])

    def test_columns(self):
        keys = sweep_cc.columns('fast', CORNERS)
        for name in ('tsettle_ns_tt', 'ring_ratio_ss_hot', 'err_pct_ss_cold', 'pm_fast_hold_deg_ff_hot',
                     'model_ns_tt', 'model_transistor_ns_tt'):
            self.assertIn(name, keys)
        self.assertNotIn('tsettle_ns_ff_hot', keys)
        self.assertNotIn('model_ns_ss_hot', keys)
        self.assertEqual(len(keys), 3 + 3 * 3 + 2 * 5 + 3)


if __name__ == '__main__':
    unittest.main()
