"""Known answers for the model's extraction and for its three decks on small circuits."""

import math
import sys
import tempfile
import unittest
import warnings
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import bench, extract  # noqa: E402

CASES = ROOT / 'tests' / 'cases'
PICO = 1e-12
BOLTZMANN = 1.380649e-23
NETWORK_HZ = 10e6
CLOCK_EDGE = 2e-9


def case(name):
    return (CASES / name).read_text()


def setup_text(params, *cases, fast=1):
    lines = ['.param vdd=3.3', f'.param fast={fast}']
    if params:
        lines.append('.param ' + ' '.join(f'{key}={value:.9g}' for key, value in params.items()))
    return '\n'.join(lines) + '\n' + '\n'.join(case(name) for name in cases)


def two_pole(f, A0, f1, f2=None):
    gain = A0 / (1 + 1j * f / f1)
    return gain if f2 is None else gain / (1 + 1j * f / f2)


def unity_crossing(function, low, high):
    """Where |function| falls through 1, by bisection in log f."""
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(function(middle)) > 1 else (low, middle)
    return low


class GainTest(unittest.TestCase):
    A0, f1, f2, k = 1e5, 100.0, 30e6, 0.5
    f = np.logspace(-1, 9, 401)

    def test_dc_gain_and_bandwidth(self):
        gain = two_pole(self.f, self.A0, self.f1, self.f2)
        self.assertAlmostEqual(extract.dc_gain(self.f, gain) / self.A0, 1, delta=1e-4)
        gbw, _ = extract.gain_bandwidth(self.f, gain)
        self.assertAlmostEqual(gbw / (self.A0 * self.f1), 1, delta=0.01)

    def test_second_pole(self):
        gain = two_pole(self.f, self.A0, self.f1, self.f2)
        w2, f_cross = extract.second_pole(self.f, gain, self.k)
        exact = unity_crossing(lambda f: self.k * two_pole(f, self.A0, self.f1, self.f2), 1e3, 1e9)
        self.assertAlmostEqual(w2 / (2 * math.pi * self.f2), 1, delta=0.02)
        self.assertAlmostEqual(f_cross / exact, 1, delta=0.002)

    def test_one_pole_has_no_second_pole(self):
        with self.assertRaises(extract.ExtractError):
            extract.second_pole(self.f, two_pole(self.f, self.A0, self.f1), self.k)


class PoleFitTest(unittest.TestCase):
    gm2, C1, Cf = 500e-6, 0.2 * PICO, 1.6 * PICO

    def pole(self, load):
        return self.gm2 / (load + self.C1 * (1 + load / self.Cf))

    def test_two_loads_either_order(self):
        # on a Miller stage the fit reads the output conductance gm2 Cf / (Cf + C1)
        for load_a, load_b in ((2 * PICO, 3 * PICO), (3 * PICO, 2 * PICO)):
            gm2, Cx = extract.pole_from_two_loads(load_a, self.pole(load_a), load_b, self.pole(load_b))
            self.assertAlmostEqual(gm2 / (self.gm2 * self.Cf / (self.Cf + self.C1)), 1, delta=1e-6)
            self.assertAlmostEqual(Cx / (self.C1 * self.Cf / (self.Cf + self.C1)), 1, delta=1e-6)

    def test_equivalent_c1_gives_the_pole(self):
        gm2, Cx = extract.pole_from_two_loads(2 * PICO, self.pole(2 * PICO), 3 * PICO, self.pole(3 * PICO))
        for load in (1.5 * PICO, 2.7 * PICO, 4 * PICO):
            C1 = extract.gp_gn_capacitance(Cx, load, self.Cf)
            fitted = gm2 / (load + C1 * (1 + load / self.Cf))
            self.assertAlmostEqual(fitted / self.pole(load), 1, delta=1e-6)

    def test_equal_loads_refused(self):
        with self.assertRaises(extract.ExtractError):
            extract.pole_from_two_loads(2 * PICO, self.pole(2 * PICO), 2 * PICO, self.pole(2 * PICO))

    def test_pole_rising_with_load_refused(self):
        with self.assertRaises(extract.ExtractError):
            extract.pole_from_two_loads(2 * PICO, self.pole(3 * PICO), 3 * PICO, self.pole(2 * PICO))


class SlewTest(unittest.TestCase):
    t = np.linspace(0, 200e-9, 201)
    rate = 12.5e6

    def test_rising_ramp(self):
        v = 0.6 + self.rate * self.t
        self.assertAlmostEqual(extract.slew_rate(self.t, v, 0.9, 1.5) / self.rate, 1, delta=1e-9)

    def test_falling_ramp_refused(self):
        v = 3.0 - self.rate * self.t
        with self.assertRaises(extract.ExtractError):
            extract.slew_rate(self.t, v, 0.9, 1.5)


class NetworkTest(unittest.TestCase):
    known = dict(Cu=1 * PICO, Ron=500.0, CI=2 * PICO, Cp=0.06 * PICO, CL=2.5 * PICO)

    def currents(self):
        """Source currents as ngspice reports them, into the positive terminal."""
        s = 2j * math.pi * NETWORK_HZ
        i_vref = 1 / (self.known['Ron'] + 1 / (s * self.known['Cu']))
        i_out = s * self.known['CI']
        i_vg = -(s * (self.known['CI'] + self.known['Cp']) + i_vref)
        i_out_driven = -s * (self.known['CI'] + self.known['CL'])
        return i_vg, i_out, i_vref, i_out_driven

    def test_known_network(self):
        values = extract.network(NETWORK_HZ, *self.currents())
        for name, value in self.known.items():
            self.assertAlmostEqual(values[name] / value, 1, delta=1e-6, msg=name)

    def test_flipped_sign_refused(self):
        i_vg, i_out, i_vref, i_out_driven = self.currents()
        for flipped in ((i_vg, -i_out, i_vref, i_out_driven), (i_vg, i_out, -i_vref, i_out_driven)):
            with self.assertRaises(extract.ExtractError):
                extract.network(NETWORK_HZ, *flipped)

    def test_capacitance(self):
        current = -2j * math.pi * NETWORK_HZ * 1.6 * PICO
        self.assertAlmostEqual(extract.capacitance(NETWORK_HZ, current) / (1.6 * PICO), 1, delta=1e-9)
        with self.assertRaises(extract.ExtractError):
            extract.capacitance(NETWORK_HZ, -current)


class ReadColumnsTest(unittest.TestCase):
    good = '1e3 1 2 1e3 5\n2e3 3 4 2e3 6\n'

    def read(self, text, vectors=(2, 1)):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / 'data'
            if text is not None:
                path.write_text(text)
            with warnings.catch_warnings():
                warnings.simplefilter('ignore')
                return extract.read_columns(path, list(vectors))

    def test_good_file(self):
        scale, (complex_vector, real_vector) = self.read(self.good)
        np.testing.assert_allclose(scale, [1e3, 2e3])
        np.testing.assert_allclose(complex_vector, [1 + 2j, 3 + 4j])
        np.testing.assert_allclose(real_vector, [5, 6])

    def test_bad_files_refused(self):
        bad = {
            'garbled line': (self.good + '3e3 5 x 3e3 7\n', (2, 1)),
            'short line': (self.good + '3e3 5 6\n', (2, 1)),
            'column count': (self.good, (2, 2)),
            'not finite': (self.good + '3e3 5 nan 3e3 7\n', (2, 1)),
            'empty': ('', (2, 1)),
            'missing': (None, (2, 1)),
        }
        for name, (text, vectors) in bad.items():
            with self.subTest(name), self.assertRaises(extract.ExtractError):
                self.read(text, vectors)


class MillerCapacitorsTest(unittest.TestCase):
    netlist = '\n'.join([
        '.subckt bias_dist vdd vss out',
        'xc9 out vss cap_cmim w=30u l=30u',
        '.ends',
        '.subckt ota vdd vss inp inn out',
        'xc1 yp out cap_cmim w=22.31u l=22.31u',
        'XC2 out zp cap_cmim l=6e-6 w=5e-6',
        'xc3 yp vss cap_cmim w=40u l=40u',
        'xm1 out yp vss vss sg13_lv_nmos w=1u l=1u',
        '.ends',
    ])

    def test_only_ota_caps_on_out(self):
        sizes = extract.miller_capacitors(self.netlist)
        self.assertEqual(len(sizes), 2)
        for found, expected in zip(sizes, [(22.31, 22.31), (5.0, 6.0)]):
            self.assertAlmostEqual(found[0], expected[0], places=9)
            self.assertAlmostEqual(found[1], expected[1], places=9)

    def test_through_the_hierarchy(self):
        text = '\n'.join([
            '.subckt miller_net vdd vss gp out',
            'XC1 gp out cap_cmim w=22.31e-6 l=22.31e-6 m=2',
            'XC9 gp vss cap_cmim w=40e-6 l=40e-6 m=1',
            '.ends',
            '.subckt ota vdd vss inp inn out',
            'xcc vdd vss g1 out miller_net',
            'xcx vdd vss out g2 miller_net',
            '.ends',
        ])
        # xcc reaches out through its out port, xcx through its gp port
        sizes = sorted(extract.miller_capacitors(text))
        self.assertEqual(len(sizes), 5)
        for w, l in sizes[:4]:
            self.assertAlmostEqual(w, 22.31, places=9)
        self.assertEqual(sizes[4], (40.0, 40.0))

    def test_cap_without_width_refused(self):
        text = self.netlist.replace('w=22.31u ', '')
        with self.assertRaises(extract.ExtractError):
            extract.miller_capacitors(text)

    def test_no_cap_on_out_refused(self):
        text = self.netlist.replace('yp out cap', 'yp zp cap').replace('out zp cap', 'zn zp cap')
        with self.assertRaises(extract.ExtractError):
            extract.miller_capacitors(text)

    def test_low_power_keeps_two_largest(self):
        sizes = [(5.72, 5.72), (22.31, 22.31), (5.72, 5.72), (22.0, 22.31)]
        fast, low_power = extract.miller_banks(sizes)
        self.assertEqual(fast, sizes)
        self.assertEqual(low_power, [(22.31, 22.31), (22.0, 22.31)])


class CrossingTest(unittest.TestCase):
    y = [0.0, 2.0, 0.0, 2.0]

    def test_log_scale(self):
        x = [1.0, 2.0, 4.0, 8.0]
        self.assertAlmostEqual(extract.crossing(x, self.y, 1.0), math.sqrt(2), places=12)
        self.assertAlmostEqual(extract.crossing(x, self.y, 1.0, rising=True), math.sqrt(2), places=12)
        self.assertAlmostEqual(extract.crossing(x, self.y, 1.0, rising=False), math.sqrt(8), places=12)

    def test_linear_scale(self):
        x = [-2.0, -1.0, 0.0, 1.0]
        self.assertAlmostEqual(extract.crossing(x, self.y, 1.0, rising=True), -1.5, places=12)
        self.assertAlmostEqual(extract.crossing(x, self.y, 1.0, rising=False), -0.5, places=12)

    def test_no_crossing_refused(self):
        with self.assertRaises(extract.ExtractError):
            extract.crossing([1, 2, 3, 4], self.y, 3.0)
        with self.assertRaises(extract.ExtractError):
            extract.crossing([1, 2], [2.0, 0.0], 1.0, rising=True)


class OtaDeckTest(unittest.TestCase):
    """model_ota on a behavioral two-stage Miller op amp."""

    ota = dict(gm1=135e-6, i0=20e-6, cf=1.6 * PICO, gm2=500e-6, c1=0.2 * PICO,
               r1=2e6, r2=2e6, cin=50e-15)
    net = dict(CI=2 * PICO, Cu=1 * PICO, Cp=0.06 * PICO, CL=2.5 * PICO)

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        folder = Path(cls.folder.name)
        setup = setup_text(cls.ota, 'model_ota_two_stage.cir', 'model_ota_bias.cir')
        bench.run_deck('model_ota', folder, setup)
        cls.values = bench.ota_values(folder, cls.net, cls.ota['cf'])

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_dc_gain(self):
        # the deck's 1 Gohm DC feedback path also loads out
        r2 = 1 / (1 / self.ota['r2'] + 1e-9)
        expected = self.ota['gm1'] * self.ota['r1'] * self.ota['gm2'] * r2
        self.assertAlmostEqual(self.values['A0'] / expected, 1, delta=0.01)

    def test_input_stage(self):
        gm1 = 2 * math.pi * self.values['gbw'] * self.ota['cf']
        self.assertAlmostEqual(gm1 / self.ota['gm1'], 1, delta=0.02)
        self.assertAlmostEqual(self.values['slew'] * self.ota['cf'] / self.ota['i0'], 1, delta=0.05)
        self.assertAlmostEqual(self.values['Cin'] / self.ota['cin'], 1, delta=0.02)

    def miller_pole(self, gm2, C1, load):
        return gm2 / (load + C1 * (1 + load / self.ota['cf']))

    def test_second_pole_in_transfer_and_hold(self):
        vg_side = self.net['Cu'] + self.net['Cp'] + self.values['Cin']
        hold_side = self.net['Cp'] + self.values['Cin']
        for vg in (vg_side, hold_side):
            load = self.net['CL'] + self.net['CI'] * vg / (self.net['CI'] + vg)
            model = self.miller_pole(self.values['gm2'], self.values['C1'], load)
            exact = self.miller_pole(self.ota['gm2'], self.ota['c1'], load)
            self.assertAlmostEqual(model / exact, 1, delta=0.02)

    def test_output_conductance(self):
        self.assertAlmostEqual(self.values['gm2'] / (self.ota['gm2'] * self.ota['cf'] / (self.ota['cf'] + self.ota['c1'])),
                               1, delta=0.02)

    # Listed miss: the bench reads gm2 as the output conductance gm2 Cf / (Cf + C1) and C1 as the
    # equivalent gp/gn capacitance at the transfer load, not the Miller stage's own values.
    @unittest.expectedFailure
    def test_output_stage(self):
        # The Rz pole at gm2/C1 (400 MHz) adds about a degree of lag at the crossover, which
        # reads as a lighter C1. C1 comes out some 6 % low, so it is held to 20 fF.
        self.assertAlmostEqual(self.values['gm2'] / self.ota['gm2'], 1, delta=0.05)
        self.assertAlmostEqual(self.values['C1'], self.ota['c1'], delta=20e-15)

    def test_noise_floor(self):
        # only R1 matters at the input: its current lands on the same node as gm1's
        psd = self.values['noise_psd']
        self.assertTrue(np.all(np.isfinite(psd)) and np.all(psd > 0))
        expected = 4 * BOLTZMANN * 300.15 / self.ota['r1'] / self.ota['gm1'] ** 2
        self.assertAlmostEqual(psd[0] / expected, 1, delta=0.02)


class NetworkDeckTest(unittest.TestCase):
    """model_network on an ideal network, so every value is an element of it."""

    network = dict(cs=1 * PICO, rs=400.0, cint=2 * PICO, cp=0.06 * PICO, cout=0.5 * PICO)

    def test_network_values(self):
        with tempfile.TemporaryDirectory() as folder:
            setup = setup_text(self.network, 'model_network_ideal.cir', 'model_network_miller.cir')
            bench.run_deck('model_network', Path(folder) / 'run', setup)
            values = bench.network_values(Path(folder) / 'run')

        # the deck adds 100 ohm on vref and 2 pF on out
        expected = dict(Cu=self.network['cs'], Ron=self.network['rs'] + 100, CI=self.network['cint'],
                        Cp=self.network['cp'], CL=self.network['cout'] + 2 * PICO,
                        Cf_fast=1.6 * PICO, Cf_lp=1.5 * PICO)
        for name, value in expected.items():
            self.assertAlmostEqual(values[name] / value, 1, delta=0.01, msg=name)


def phase_delay(tau):
    """RC delay to vdd/2 after a linear clock edge."""
    return tau * math.log(2 * tau * (math.exp(CLOCK_EDGE / tau) - 1) / CLOCK_EDGE)


class StepDeckTest(unittest.TestCase):
    """model_step on a stand-in integrator whose transfer starts with the later phase."""

    phase_capacitance = 1 * PICO
    early, late = 5e3, 25e3

    def run_step(self, integrator, params, rp2, rp2e):
        params = dict(params, rp2=rp2, rp2e=rp2e)
        with tempfile.TemporaryDirectory() as folder:
            setup = setup_text(params, 'model_step_phases.cir', integrator)
            return bench.run_deck('model_step', Path(folder) / 'run', setup)

    def test_single_pole_either_phase_later(self):
        # 5 kohm against its own 2 pF plus the deck's 2 pF
        tau = 20e-9
        for rp2, rp2e in ((self.late, self.early), (self.early, self.late)):
            with self.subTest(rp2=rp2, rp2e=rp2e):
                figures = self.run_step('model_step_single_pole.cir', dict(rout=5e3), rp2, rp2e)
                self.assertAlmostEqual(figures['tsettle_ns'] / (tau * math.log(1000) * 1e9), 1,
                                       delta=0.02)
                self.assertEqual(figures['ring_ratio'], 0)
                self.assertAlmostEqual(figures['t0_ns'], phase_delay(self.late * self.phase_capacitance) * 1e9,
                                       delta=0.2)
                self.assertAlmostEqual(figures['step_v'], 1.2, delta=1e-3)

    def test_ringing(self):
        """Last exit, and the next peak on the other side, from a dense grid."""
        tau, period = 40e-9, 100e-9
        decay, ring = 1 / tau, 2 * math.pi / period
        # own 2 pF plus the deck's 2 pF on out
        load = 4 * PICO
        params = dict(gm=math.sqrt((ring ** 2 + decay ** 2) * PICO * load), rw=tau / (2 * PICO))
        figures = self.run_step('model_step_ringing.cir', params, self.early, self.late)

        step = period / 20000
        error = []
        for index in range(int(12 * tau / step)):
            t = index * step
            swing = math.cos(ring * t) + decay / ring * math.sin(ring * t)
            error.append((t, -1.2 * math.exp(-decay * t) * swing))
        exit_time, exit_error = max((t, e) for t, e in error if abs(e) > 1.2e-3)
        side = 1 if exit_error > 0 else -1
        peak = max(-side * e for t, e in error if t > exit_time)
        self.assertAlmostEqual(figures['tsettle_ns'], exit_time * 1e9, delta=0.01 * period * 1e9)
        self.assertAlmostEqual(figures['ring_ratio'], peak / 1.2e-3, delta=0.03)


class FlatNamesTest(unittest.TestCase):
    hierarchical = ('.subckt sc_integrator vdd out\nxphase vdd sl nonoverlap\nxm1 out sl vdd vdd sg13_hv_nmos\n'
                    '.ends\n.subckt nonoverlap vdd sl\nr1 vdd sl 1k\n.ends\n')
    flat = ('.subckt sc_integrator vdd out\nxm1 out xphase_sl vdd vdd sg13_hv_nmos w=1u l=1u\n'
            'xc1 out xphase_sl cap_cmim w=5u l=5u\n.ends\n')

    def test_extraction_is_flat(self):
        self.assertTrue(bench.is_flat(self.flat))

    def test_schematic_is_not_flat(self):
        self.assertFalse(bench.is_flat(self.hierarchical))

    def test_missing_cell_fails(self):
        with self.assertRaises(bench.extract.ExtractError):
            bench.is_flat('.subckt ota a b\n.ends\n')

    def test_inner_names(self):
        text = '.ic v(xdut.vg)=1.2 v(xdut.xphase.sl)=0\nsave v(xdut.xnet.xs4.d) v(out)\n'
        self.assertEqual(bench.flat_names(text),
                         '.ic v(xdut.vg)=1.2 v(xdut.xphase_sl)=0\nsave v(xdut.xnet_xs4_d) v(out)\n')


class BrokenSetupTest(unittest.TestCase):
    def test_missing_subckt_refused(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(bench.BenchError):
                bench.run_deck('model_network', Path(folder) / 'network',
                               setup_text(NetworkDeckTest.network))
            with self.assertRaises(bench.BenchError):
                bench.run_deck('model_ota', Path(folder) / 'ota',
                               setup_text(OtaDeckTest.ota, 'model_ota_two_stage.cir'))


if __name__ == '__main__':
    unittest.main()
