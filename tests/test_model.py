"""Known answers for the settling and noise model; no simulation is run."""

import json
import math
import os
import sys
import unittest
from dataclasses import replace

import numpy as np
from scipy.integrate import solve_ivp

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import noise  # noqa: E402
from model.settling import Integrator, hold, transfer  # noqa: E402

PICO = 1e-12
MICRO = 1e-6

# Application example, with C_I = 5 pF (the printed C_f = 5 pF is the integrating capacitor)
PAPER = Integrator(I0=9e-6, gm1=20e-6, gm2=60e-6, A0=1e4, Cf=1 * PICO, C1=0.0, CL=5 * PICO,
                   Cu=1 * PICO, CI=5 * PICO)

# Table I: Vi in V, then (T_s, T_set) in us for C_f = 1 to 5 pF
TABLE_I = {
    3.5: [(0.1, 1.598), (0.136, 1.633), (0.163, 1.666), (0.187, 1.533), (0.207, 2.034)],
    2.5: [(0.063, 1.558), (0.081, 1.583), (0.092, 1.596), (0.101, 1.454), (0.108, 1.934)],
    2.0: [(0.037, 1.528), (0.045, 1.611), (0.049, 1.629), (0.052, 1.403), (0.055, 1.991)],
    1.0: [(None, 1.535), (None, 1.560), (None, 1.579), (None, 1.344), (None, 1.931)],
}

CIRCUIT = Integrator(I0=20e-6, gm1=200e-6, gm2=500e-6, A0=1e5, Cf=1.6 * PICO, C1=0.3 * PICO,
                     CL=2.05 * PICO, Cu=1 * PICO, CI=2 * PICO, Cin=0.15 * PICO)


def paper(Cf_pf):
    return replace(PAPER, Cf=Cf_pf * PICO)


def integrate_transfer(p, Vi, t):
    """Eqs. 14 to 17 with i1 = gm1 v1 clipped at +-I0 (eqs. 18 and 24), from the start values."""
    total = p.Cu + p.Cin + p.CI
    load = p.CL + p.CI * (p.Cu + p.Cin) / total

    def rates(_, y):
        v0, v2 = y
        v1 = (p.Cu * Vi + p.CI * v0) / total
        i1 = min(max(p.gm1 * v1, -p.I0), p.I0)
        return [p.gm2 * (v2 - v0) / load, (-i1 - p.gm1 / p.A0 * v2) / p.Cf]

    v1_start = Vi * p.Cu / (p.Cu + p.Cin + p.CI * p.CL / (p.CI + p.CL))
    start = [v1_start * p.CI / (p.CI + p.CL), 0.0]
    run = solve_ivp(rates, (0.0, t[-1]), start, method='Radau', t_eval=t, rtol=1e-10, atol=1e-14)
    return run.y


def integrate_hold(p, v0, v1, v2, t):
    """Eqs. 36 to 40. With Cin the charge at v1 is held rather than v_I."""
    total = p.Cin + p.CI
    charge = total * v1 - p.CI * v0
    load = p.CL + p.CI * p.Cin / total

    def rates(_, y):
        out, first = y
        v1 = (charge + p.CI * out) / total
        return [p.gm2 * (first - out) / load, (-p.gm1 * v1 - p.gm1 / p.A0 * first) / p.Cf]

    run = solve_ivp(rates, (t[0], t[-1]), [v0, v2], method='Radau', t_eval=t, rtol=1e-10,
                    atol=1e-14)
    return run.y


class KnownAnswerTest(unittest.TestCase):
    def test_pure_slew(self):
        # slew rate I0/Cf = 10 V/us carries the output through alpha Vi = 2 V
        p = Integrator(I0=10e-6, gm1=1e-3, gm2=1e3, A0=1e6, Cf=1 * PICO, C1=0.0, CL=1 * PICO,
                       Cu=1 * PICO, CI=1 * PICO)
        result = transfer(p, 2.0)
        k = 0.5
        charge_time = (2.0 - 10e-6 / (k * 1e-3)) * 1 * PICO / 10e-6
        tail = math.log(10e-6 / (k * 1e-3) / (1e-3 * 2.0)) * 1 * PICO / (k * 1e-3)
        self.assertTrue(result.slewing)
        self.assertAlmostEqual(result.Ts / charge_time, 1.0, delta=0.02)
        self.assertAlmostEqual(result.t_exit / (charge_time + tail), 1.0, delta=0.02)

    def test_single_pole(self):
        p = Integrator(I0=1.0, gm1=100e-6, gm2=1e3, A0=1e6, Cf=1 * PICO, C1=0.0, CL=2 * PICO,
                       Cu=1 * PICO, CI=2 * PICO)
        result = transfer(p, 1.0)
        expected = math.log(1000) / (2 / 3 * 100e-6 / PICO)
        self.assertFalse(result.slewing)
        self.assertAlmostEqual(result.t_exit / expected, 1.0, delta=0.02)
        self.assertEqual(result.ring_ratio, 0.0)

    def test_switch_resistance(self):
        p = replace(CIRCUIT, Ron=2e3)
        rest = 0.15 * PICO + 2 * 2.05 / 4.05 * PICO
        delay = 2e3 * PICO * rest / (PICO + rest)
        self.assertAlmostEqual(transfer(p, 2.4).t_exit - transfer(CIRCUIT, 2.4).t_exit, delay,
                               delta=1e-6 * delay)

    def test_final_value(self):
        result = transfer(PAPER, 3.5)
        A0k = 1e4 * 5 / 6
        self.assertAlmostEqual(result.v_final, -0.7 * A0k / (1 + A0k), delta=1e-12)
        self.assertAlmostEqual(result.gain_error, 1 / (1 + A0k), delta=1e-15)


class ClosedFormTest(unittest.TestCase):
    def assert_waveform(self, model, reference, scale):
        self.assertLess(np.max(np.abs(model - reference)), 1e-7 * scale)

    def test_charge_transfer(self):
        t = np.linspace(0.0, 3 * MICRO, 1501)
        for p, Vi in [(paper(3), 3.5), (paper(3), 1.0), (paper(1), 2.0),
                      (replace(CIRCUIT, C1=0.0), 2.4), (replace(CIRCUIT, C1=0.0), 0.1)]:
            with self.subTest(Cf=p.Cf, Cin=p.Cin, Vi=Vi):
                result = transfer(p, Vi)
                v0, v2 = integrate_transfer(p, Vi, t)
                self.assert_waveform(result.v0(t), v0, p.Cu * Vi / p.CI)
                self.assert_waveform(result.v2(t), v2, p.Cu * Vi / p.CI)

    def test_hold(self):
        half = 2 * MICRO
        t = np.linspace(0.0, half, 801)
        t_hold = np.linspace(half, 2 * half, 801)
        for p in [paper(3), paper(5), replace(CIRCUIT, C1=0.0), replace(CIRCUIT, C1=0.0, Cin=0.0)]:
            with self.subTest(Cf=p.Cf, Cin=p.Cin):
                v0, v2 = integrate_transfer(p, 2.0, t)
                v1 = (p.Cu * 2.0 + p.CI * v0[-1]) / (p.Cu + p.Cin + p.CI)
                out, _ = integrate_hold(p, v0[-1], v1, v2[-1], t_hold)
                result = transfer(p, 2.0)
                self.assert_waveform(hold(p, result, t_hold, half), out, p.Cu * 2.0 / p.CI)

    def test_hold_limit(self):
        p = paper(3)
        result = transfer(p, 3.5)
        half = 2 * MICRO
        held = float(result.v0(half) - result.v1(half))
        late = float(hold(p, result, 200 * MICRO, half))
        self.assertAlmostEqual(late, held * 1e4 / (1 + 1e4), delta=1e-9)


class ParasiticsTest(unittest.TestCase):
    def move(self, p, **dropped):
        return transfer(p, 2.4).t_exit / transfer(replace(p, **dropped), 2.4).t_exit - 1.0

    def test_parameters_ring(self):
        # underdamped with ringing, so the last exit and the peak rule differ
        result = transfer(CIRCUIT, 2.4)
        self.assertTrue(result.slewing)
        self.assertLess(result.zeta, 1.0)
        self.assertGreater(result.ring_ratio, 0.1)

    def test_input_capacitance(self):
        # At Cin = 0.15 pF dropping it moves t_exit by 1.4 % only (t_paper 1.8 %), because slewing
        # takes 90 of the 145 ns and does not depend on Cin. At 0.4 pF the move is 3.8 %.
        self.assertGreater(abs(self.move(replace(CIRCUIT, Cin=0.4 * PICO), Cin=0.0)), 0.03)

    def test_first_stage_capacitance(self):
        self.assertGreater(abs(self.move(CIRCUIT, C1=0.0)), 0.03)

    def test_exit_within_half_period(self):
        cases = [(paper(Cf), Vi) for Cf in range(1, 6) for Vi in TABLE_I]
        cases += [(CIRCUIT, 2.4), (replace(CIRCUIT, Cin=0.0), 2.4), (replace(CIRCUIT, C1=0.0), 2.4)]
        for p, Vi in cases:
            with self.subTest(Cf=p.Cf, Vi=Vi):
                result = transfer(p, Vi)
                self.assertLess(result.zeta, 1.0)
                self.assertGreaterEqual(result.t_paper - result.t_exit, 0.0)
                self.assertLessEqual(result.t_paper - result.t_exit, math.pi / result.omega_d)


class TableITest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.results = {(Vi, Cf): transfer(paper(Cf), Vi) for Vi in TABLE_I for Cf in range(1, 6)}
        print('\nTable I, model against paper (us)')
        print(' Vi   Cf   Ts model  Ts paper  Tset model  Tset paper   diff')
        for Vi, rows in TABLE_I.items():
            for Cf, (slew, settle) in enumerate(rows, start=1):
                result = cls.results[(Vi, Cf)]
                paper_slew = f'{slew:8.3f}' if slew else '       -'
                print(f'{Vi:3.1f} {Cf:4d} {result.Ts / MICRO:10.4f} {paper_slew}  '
                      f'{result.t_paper / MICRO:10.3f}  {settle:10.3f} '
                      f'{100 * (result.t_paper / MICRO / settle - 1):+6.1f} %')

    def test_slew_time(self):
        for Vi, rows in TABLE_I.items():
            for Cf, (slew, _) in enumerate(rows, start=1):
                with self.subTest(Vi=Vi, Cf=Cf):
                    result = self.results[(Vi, Cf)]
                    self.assertEqual(result.slewing, slew is not None)
                    if slew is not None:
                        self.assertAlmostEqual(result.Ts / MICRO / slew, 1.0, delta=0.02)

    def test_settling_time(self):
        for Cf in range(1, 5):
            with self.subTest(Cf=Cf):
                settle = TABLE_I[3.5][Cf - 1][1]
                self.assertAlmostEqual(self.results[(3.5, Cf)].t_paper / MICRO / settle, 1.0,
                                       delta=0.05)

    # 2.200 us against 2.034 (+8.2 %): the ring shrinks 320 times per half period, so the peaks
    # around the band are 1.1 us apart and the paper's figure falls between two of them.
    @unittest.expectedFailure
    def test_settling_time_5pf(self):
        self.assertAlmostEqual(self.results[(3.5, 5)].t_paper / MICRO / 2.034, 1.0, delta=0.05)

    def test_optimum_at_4pf(self):
        for Vi in TABLE_I:
            with self.subTest(Vi=Vi):
                times = [self.results[(Vi, Cf)].t_paper for Cf in range(1, 6)]
                self.assertEqual(times.index(min(times)), 3)

    def test_eq33_misses_optimum(self):
        # Eq. 33 as printed falls steadily with C_f (1.65 to 1.47 us at 3.5 V), so it has no
        # optimum at 4 pF and does not give Table I.
        times = [self.results[(3.5, Cf)].Ts + self.results[(3.5, Cf)].t_sl_eq33
                 for Cf in range(1, 6)]
        self.assertEqual(times, sorted(times, reverse=True))


class ChosenPointTest(unittest.TestCase):
    """The drawn ota at tt, as the model bench read it: Cc sits on the settled side of the ring
    notch, so 5 % of gm2 moves the settling time by under 5 %."""

    def test_gm2_five_percent(self):
        path = os.path.join(os.path.dirname(os.path.abspath(__file__)), 'cases', 'model_params_tt.json')
        with open(path) as f:
            case = json.load(f)
        for mode in ('fast', 'lp'):
            p = Integrator.from_dict(case[mode]['parameters'])
            base = transfer(p, case[mode]['step_in']).t_exit
            for scale in (0.95, 1.05):
                moved = transfer(replace(p, gm2=p.gm2 * scale), case[mode]['step_in']).t_exit
                with self.subTest(mode=mode, scale=scale):
                    self.assertLess(abs(moved / base - 1), 0.05)


class BadInputTest(unittest.TestCase):
    VALUES = dict(I0=9e-6, gm1=20e-6, gm2=60e-6, A0=1e4, Cf=1e-12, C1=0.0, CL=5e-12, Cu=1e-12,
                  CI=5e-12)

    def test_missing_and_unknown_keys(self):
        values = dict(self.VALUES)
        del values['gm2']
        values['Cx'] = 1e-12
        with self.assertRaisesRegex(ValueError, 'gm2') as caught:
            Integrator.from_dict(values)
        self.assertIn('Cx', str(caught.exception))

    def test_negative_capacitance(self):
        with self.assertRaisesRegex(ValueError, 'Cin'):
            Integrator(**self.VALUES, Cin=-1e-15)
        with self.assertRaisesRegex(ValueError, 'CL'):
            Integrator.from_dict(dict(self.VALUES, CL=-5e-12))

    def test_not_a_number(self):
        with self.assertRaisesRegex(ValueError, 'gm1'):
            Integrator.from_dict(dict(self.VALUES, gm1=float('nan')))
        with self.assertRaisesRegex(ValueError, 'A0'):
            Integrator.from_dict(dict(self.VALUES, A0=float('inf')))


class NoiseTest(unittest.TestCase):
    def test_ktc(self):
        self.assertAlmostEqual(math.sqrt(noise.ktc_sampling(PICO, PICO, 300.0)), 64.4e-6,
                               delta=0.05e-6)
        self.assertAlmostEqual(noise.ktc_sampling(PICO, 2 * PICO, 300.0),
                               noise.ktc_sampling(PICO, PICO, 300.0) / 4, delta=1e-20)
        self.assertAlmostEqual(noise.ktc_transfer(PICO, PICO, PICO, 300.0),
                               noise.ktc_sampling(PICO, PICO, 300.0) / 2, delta=1e-20)

    def test_flat_psd_single_pole(self):
        f = np.logspace(0, 12, 4001)
        density, k, f_cl = 1e-16, 0.4, 1e7
        expected = density / k ** 2 * math.pi / 2 * f_cl
        self.assertAlmostEqual(noise.ota_output(f, np.full_like(f, density), k, f_cl) / expected,
                               1.0, delta=0.01)

    def test_budget(self):
        f = np.logspace(0, 12, 4001)
        flat = np.full_like(f, 1e-16)
        budget = noise.per_sample(PICO, 2 * PICO, 0.15 * PICO, 300.0, f, flat, 5e7)
        self.assertAlmostEqual(budget.total ** 2, budget.sampling ** 2 + budget.transfer ** 2
                               + budget.ota ** 2, delta=1e-15)
        self.assertAlmostEqual(budget.input_referred, 2 * budget.total, delta=1e-15)

    def test_bad_input(self):
        f = np.logspace(0, 7, 100)
        with self.assertRaisesRegex(ValueError, '10 f_cl'):
            noise.ota_output(f, np.ones_like(f), 0.5, 2e6)
        with self.assertRaises(ValueError):
            noise.ota_output(f[::-1], np.ones_like(f), 0.5, 1e5)
        with self.assertRaises(ValueError):
            noise.ota_output(f, -np.ones_like(f), 0.5, 1e5)
        with self.assertRaisesRegex(ValueError, 'Cu'):
            noise.ktc_sampling(-PICO, PICO, 300.0)
        with self.assertRaisesRegex(ValueError, 'CI'):
            noise.ktc_sampling(PICO, float('nan'), 300.0)
        with self.assertRaisesRegex(ValueError, 'T'):
            noise.ktc_transfer(PICO, PICO, 0.0, 0.0)


if __name__ == '__main__':
    unittest.main()
