"""Known-answer tests of the measurements inside the bench decks.

Each test runs the .control block of a bench, unchanged, on a small circuit with
the same node and source names whose answer is known in closed form.
"""

import cmath
import math
import re
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S*)\s*$")


class BenchRefused(Exception):
    pass


def control_block(bench):
    text = (BENCHES / f"{bench}.sp").read_text()
    start = text.index("\n.control")
    end = text.index("\n.endc", start)
    return text[start + 1:end + len("\n.endc")]


def run(bench, circuit, params=""):
    """Run the bench's control block on a circuit; return its printed figures."""
    deck = f"* {bench} on a known circuit\n{params}\n{circuit}\n{control_block(bench)}\n.end\n"
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "case.sp"
        path.write_text(deck)
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True,
                                text=True, timeout=300)
    log = result.stdout + result.stderr
    errors = [line for line in log.splitlines() if line.startswith("Error") or line.startswith("error")]
    if result.returncode != 0 or errors:
        raise BenchRefused(errors[0] if errors else f"ngspice exit {result.returncode}")
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchRefused(f"unparsed figure: {line.strip()}")
    return figures


def case(name):
    return (CASES / name).read_text()


class IntegrateTest(unittest.TestCase):
    ends = [3.0, 4.0, 5.0, 6.0, 14.0, 22.0, 30.0, 38.0, 46.0, 47.0, 48.0, 49.0, 50.0, 51.0]
    ideal = [1.2, -1.2, 0.6, -0.6, 1.2, -1.2, 1.2, -0.6, -0.6, 1.2, -1.2, 0.6, -0.6, 0.0]

    def window(self, end):
        return 0.5 if end <= 6.0 or end >= 47.0 else 4.0

    def circuit(self, errors, start=0.6, holds=None):
        """out steps 10 ns into each transfer by the ideal step plus errors[k] volts, and moves
        by holds[k] volts through the hold after it, which the next transfer takes back."""
        holds = holds or {}
        points = [(0.0, start)]
        level = start
        for k, end in enumerate(self.ends):
            begin = end - self.window(end)
            points.append((begin, level + holds.get(k - 1, 0.0)))
            level += self.ideal[k] + errors.get(k, 0.0)
            points.append((begin + 0.01, level))
            points.append((end, level))
            if k + 1 < len(self.ends):
                following = self.ends[k + 1]
                points.append((following - self.window(following) - 0.05, level + holds.get(k, 0.0)))
        points.append((51.1, level))
        pwl = " ".join(f"{t:.3f}u {v:.6f}" for t, v in points)
        return f".param vdd=3.3\nVdd vdd 0 {{vdd}}\nVout out 0 PWL({pwl})\n"

    def test_worst_step_late(self):
        figures = run("integrate", self.circuit({2: 0.6e-3, 12: -2.4e-3, 13: 0.3e-3}))
        self.assertAlmostEqual(figures["worst_err_pct"], 0.2, delta=0.002)
        self.assertAlmostEqual(figures["inj_step_pct"], 0.025, delta=0.001)

    def test_worst_step_early(self):
        figures = run("integrate", self.circuit({0: 3.0e-3, 10: 1.2e-3, 13: -0.6e-3}))
        self.assertAlmostEqual(figures["worst_err_pct"], 0.25, delta=0.002)
        self.assertAlmostEqual(figures["inj_step_pct"], -0.05, delta=0.001)

    def test_low_power_step(self):
        figures = run("integrate", self.circuit({6: -1.8e-3}))
        self.assertAlmostEqual(figures["worst_err_pct"], 0.15, delta=0.002)

    def test_start_off_0v6_is_refused(self):
        with self.assertRaises(BenchRefused):
            run("integrate", self.circuit({}, start=0.61))

    def test_mode_steps(self):
        """Only the steps after the mode changes (5 and 9) count, the larger of the two."""
        neighbours = {4: 3.6e-3, 6: -3.6e-3, 8: 3.6e-3, 10: -3.6e-3}
        for errors, expected in (({5: 1.2e-3, 9: -2.4e-3}, 0.2), ({5: -1.8e-3, 9: 0.6e-3}, 0.15)):
            figures = run("integrate", self.circuit({**neighbours, **errors}))
            self.assertAlmostEqual(figures["mode_step_pct"], expected, delta=0.002)
            self.assertAlmostEqual(figures["worst_err_pct"], 0.3, delta=0.002)

    def test_hold_moves(self):
        """Each held step in turn moves most, and larger moves after other steps are ignored."""
        held = [0, 1, 9, 10, 6, 5]
        ignored = {2: 1.2e-3, 3: -1.2e-3, 4: 1.2e-3, 7: -1.2e-3, 8: 1.2e-3, 11: -1.2e-3}
        for largest in range(len(held)):
            holds = dict(ignored)
            for j, k in enumerate(held):
                holds[k] = (-1) ** j * (0.6e-3 if j == largest else 0.08e-3 * (j + 1))
            figures = run("integrate", self.circuit({}, holds=holds))
            self.assertAlmostEqual(figures["hold_step_pct"], 0.05, delta=0.001, msg=f"step {held[largest]}")
            self.assertLess(figures["worst_err_pct"], 0.002)

    def test_no_out_is_refused(self):
        with self.assertRaises(BenchRefused):
            run("integrate", self.circuit({}).replace("Vout out 0", "Vout outp 0"))


class PowerDownTest(unittest.TestCase):
    def params(self, **more):
        values = dict(vdd=3.3, ifast=350e-9, ilp=150e-9, dropfast=20e-3, droplp=45e-3,
                      p1closes=-1, p2closes=-1, flips=-1)
        values.update(more)
        return ".param " + " ".join(f"{key}={value:g}" for key, value in values.items())

    def test_current_fast_drop_low_power(self):
        figures = run("power_down", case("power_down_supply.cir"), self.params())
        self.assertAlmostEqual(figures["idd_pd_ua"], 0.35, delta=0.002)
        self.assertAlmostEqual(figures["ibias_drop_mv"], 45.0, delta=0.1)

    def test_current_low_power_drop_fast(self):
        # vdd 2.7 V also shows that the drop is taken from the supply as simulated
        figures = run("power_down", case("power_down_supply.cir"),
                      self.params(vdd=2.7, ifast=120e-9, ilp=240e-9, dropfast=60e-3, droplp=15e-3))
        self.assertAlmostEqual(figures["idd_pd_ua"], 0.24, delta=0.002)
        self.assertAlmostEqual(figures["ibias_drop_mv"], 60.0, delta=0.1)

    def test_closed_phase_is_refused(self):
        for phase in ("p1closes", "p2closes"):
            for state in (1, 0):
                with self.assertRaises(BenchRefused, msg=f"{phase} {state}"):
                    run("power_down", case("power_down_supply.cir"), self.params(**{phase: state}))

    def test_lost_mode_is_refused(self):
        for state in (1, 0):
            with self.assertRaises(BenchRefused, msg=state):
                run("power_down", case("power_down_supply.cir"), self.params(flips=state))

    def test_no_ibias_pin_is_refused(self):
        circuit = case("power_down_supply.cir").replace("Bibias ibias 0", "Bibias ibias_pin 0")
        with self.assertRaises(BenchRefused):
            run("power_down", circuit, self.params())


class ResetTest(unittest.TestCase):
    timing = {
        "reset_fast": dict(tstart=1.99e-6, treset=2.99e-6),
        "reset_lp": dict(tstart=3.99e-6, treset=11.99e-6),
    }

    def params(self, bench, **more):
        values = dict(self.timing[bench], vdd=3.3, highoff=0, lowoff=0, settlehigh=0, settlelow=0,
                      lefthigh=0, leftlow=0)
        values.update(more)
        return ".param " + " ".join(f"{key}={value:g}" for key, value in values.items())

    def test_worse_of_high_and_low(self):
        cases = (
            (dict(settlehigh=0.4e-3, settlelow=-0.9e-3, lefthigh=-1.5e-3, leftlow=0.7e-3), 0.9, 1.5),
            (dict(settlehigh=-1.1e-3, settlelow=0.3e-3, lefthigh=0.6e-3, leftlow=-1.3e-3, vdd=2.7), 1.1, 1.3),
        )
        for bench in self.timing:
            for levels, settle, left in cases:
                figures = run(bench, case("reset_levels.cir"), self.params(bench, **levels))
                self.assertAlmostEqual(figures["settle_mv"], settle, delta=0.01, msg=bench)
                self.assertAlmostEqual(figures["err_mv"], left, delta=0.01, msg=bench)

    def test_start_off_rail_is_refused(self):
        for bench in self.timing:
            for offset in (dict(highoff=10e-3), dict(highoff=-10e-3), dict(lowoff=10e-3),
                           dict(lowoff=-10e-3), dict(vdd=2.7, highoff=0.6)):
                with self.assertRaises(BenchRefused, msg=f"{bench} {offset}"):
                    run(bench, case("reset_levels.cir"), self.params(bench, **offset))

    def test_no_vg_is_refused(self):
        circuit = case("reset_levels.cir").replace("Vvg_low xlow.vg 0", "Vvg_low xlow.vgx 0")
        for bench in self.timing:
            with self.assertRaises(BenchRefused, msg=bench):
                run(bench, circuit, self.params(bench))


class ResetSampleTest(unittest.TestCase):
    def params(self, **more):
        values = dict(vdd=3.3, startoff=0, left=0)
        values.update(more)
        return ".param " + " ".join(f"{key}={value:g}" for key, value in values.items())

    def test_charge_left_either_sign(self):
        for left, expected in ((-1.4e-3, 1.4), (0.6e-3, 0.6)):
            figures = run("reset_sample", case("reset_sample_levels.cir"), self.params(left=left))
            self.assertAlmostEqual(figures["err_mv"], expected, delta=0.01)

    def test_start_off_rail_is_refused(self):
        for offset in (30e-3, -30e-3):
            with self.assertRaises(BenchRefused, msg=offset):
                run("reset_sample", case("reset_sample_levels.cir"), self.params(startoff=offset))

    def test_start_within_offset_is_taken(self):
        for offset in (8e-3, -8e-3):
            figures = run("reset_sample", case("reset_sample_levels.cir"), self.params(startoff=offset, left=0.6e-3))
            self.assertAlmostEqual(figures["err_mv"], 0.6, delta=0.01, msg=offset)

    def test_no_vg_is_refused(self):
        circuit = case("reset_sample_levels.cir").replace("Vvg xdut.vg 0", "Vvg xdut.vgx 0")
        with self.assertRaises(BenchRefused):
            run("reset_sample", circuit, self.params())


class ResetModeTest(unittest.TestCase):
    def params(self, **more):
        values = dict(vdd=3.3, upstays=0, downstays=0, leftup=0, leftdown=0)
        values.update(more)
        return ".param " + " ".join(f"{key}={value:g}" for key, value in values.items())

    def test_worse_of_up_and_down(self):
        for left, expected in ((dict(leftup=-1.3e-3, leftdown=0.5e-3), 1.3),
                               (dict(leftup=0.8e-3, leftdown=-1.7e-3), 1.7)):
            figures = run("reset_mode", case("reset_mode_levels.cir"), self.params(**left))
            self.assertAlmostEqual(figures["err_mv"], expected, delta=0.01)

    def test_no_release_is_refused(self):
        for stays in ("upstays", "downstays"):
            with self.assertRaises(BenchRefused, msg=stays):
                run("reset_mode", case("reset_mode_levels.cir"), self.params(**{stays: 1}))


class WakeTest(unittest.TestCase):
    timing = {
        "wake_fast": dict(trelease=8e-6, tfirst=8.5e-6, tsecond=9.5e-6),
        "wake_lp": dict(trelease=20e-6, tfirst=24e-6, tsecond=32e-6),
    }

    def params(self, bench, **more):
        values = dict(self.timing[bench], vdd=3.3, stays=0, errfirst=0, errsecond=0)
        values.update(more)
        return ".param " + " ".join(f"{key}={value:g}" for key, value in values.items())

    def test_worse_of_two_transfers(self):
        """The 0.3 mV droop between the transfers counts in the second."""
        for bench in self.timing:
            for errors, expected in ((dict(errfirst=1.2e-3, errsecond=-2.1e-3), 0.2),
                                     (dict(errfirst=-1.8e-3, errsecond=0.9e-3), 0.15)):
                figures = run(bench, case("wake_steps.cir"), self.params(bench, **errors))
                self.assertAlmostEqual(figures["err_pct"], expected, delta=0.002, msg=bench)

    def test_no_release_is_refused(self):
        for bench in self.timing:
            with self.assertRaises(BenchRefused, msg=bench):
                run(bench, case("wake_steps.cir"), self.params(bench, stays=1))


class SettleTest(unittest.TestCase):
    timing = {
        "settle_fast": dict(tstart=2.5e-6, tend=3e-6, tp1=498e-9, tp2=500e-9),
        "settle_lp": dict(tstart=8e-6, tend=12e-6, tp1=3.998e-6, tp2=4e-6),
    }

    def params(self, bench, **more):
        values = dict(self.timing[bench], **more)
        values.pop("tend")
        return ".param " + " ".join(f"{key}={value:g}" for key, value in values.items())

    def single_pole(self, bench, tau):
        window = self.timing[bench]["tend"] - self.timing[bench]["tstart"]
        figures = run(bench, case("settle_single_pole.cir"),
                      self.params(bench, tau=tau, fhmove=0.0, fgmove=0.0))
        self.assertAlmostEqual(figures["err_pct"], 100 * math.exp(-window / tau), delta=0.002)
        self.assertAlmostEqual(figures["tsettle_ns"], tau * math.log(1000) * 1e9,
                               delta=0.005 * tau * 1e9)
        self.assertAlmostEqual(figures["idd_ua"], 100.0, delta=0.1)
        self.assertLess(figures["ring_ratio"], 0.01)
        self.assertLess(figures["fold_move_mv"], 1.0)

    def test_single_pole_fast(self):
        self.single_pole("settle_fast", 70e-9)

    def test_single_pole_lp(self):
        self.single_pole("settle_lp", 560e-9)

    def fold_move(self, bench):
        """The larger move of the two fold nodes, up or down, in either order."""
        for fh, fg in ((0.4, -0.25), (-0.25, 0.4), (-0.4, 0.25), (0.25, -0.4)):
            figures = run(bench, case("settle_single_pole.cir"),
                          self.params(bench, tau=70e-9, fhmove=fh, fgmove=fg))
            self.assertAlmostEqual(figures["fold_move_mv"], 400.0, delta=8.0)

    def test_fold_move_fast(self):
        self.fold_move("settle_fast")

    def test_fold_move_lp(self):
        self.fold_move("settle_lp")

    def leak_ramp(self, bench, tau, slope):
        """The ramp is taken out: a single pole's error and time, whatever the slope's sign."""
        window = self.timing[bench]["tend"] - self.timing[bench]["tstart"]
        for sign in (1, -1):
            figures = run(bench, case("settle_leak.cir"), self.params(bench, tau=tau, slope=sign * slope))
            self.assertAlmostEqual(figures["err_pct"], 100 * math.exp(-window / tau), delta=0.002)
            self.assertAlmostEqual(figures["tsettle_ns"], tau * math.log(1000) * 1e9,
                                   delta=0.005 * tau * 1e9)

    def test_leak_ramp_fast(self):
        # 3.5 mV over the stretched transfer, 0.3 % if the ramp were left in
        self.leak_ramp("settle_fast", 70e-9, 1000.0)

    def test_leak_ramp_lp(self):
        self.leak_ramp("settle_lp", 560e-9, 200.0)

    def ringing(self, bench, tau, tring):
        """Last exit, and the next peak on the other side, from a dense grid."""
        tstart = self.timing[bench]["tstart"]
        figures = run(bench, case("settle_ringing.cir"), self.params(bench, tau=tau, tring=tring))
        step = tring / 20000
        error = [(k * step, -1.2 * math.exp(-k * step / tau) * math.cos(2 * math.pi * k / 20000))
                 for k in range(int(12 * tau / step))]
        exit_time, exit_error = max((t, e) for t, e in error if abs(e) > 1.2e-3)
        side = 1 if exit_error > 0 else -1
        ring = max(-side * e for t, e in error if t > exit_time)
        self.assertAlmostEqual(figures["tsettle_ns"], exit_time * 1e9, delta=0.01 * tring * 1e9)
        self.assertAlmostEqual(figures["ring_ratio"], ring / 1.2e-3, delta=0.03)
        self.assertLess(figures["tsettle_ns"], tstart * 1e9)

    def test_ringing_fast(self):
        self.ringing("settle_fast", 30e-9, 25e-9)

    def test_ringing_lp(self):
        self.ringing("settle_lp", 240e-9, 200e-9)

    def test_start_off_0v6_is_refused(self):
        for bench in self.timing:
            with self.assertRaises(BenchRefused):
                run(bench, case("settle_early.cir"), self.params(bench, tau=50e-9))

    def test_no_step_is_refused(self):
        for bench in self.timing:
            with self.assertRaises(BenchRefused):
                run(bench, case("settle_stuck.cir"), self.params(bench))


class OpenLoopTest(unittest.TestCase):
    def expected(self, centre, k, level):
        """1 mS into the load plus the 1 Gohm of the DC feedback path."""
        conductance = 1e-3 / (k * (1 - ((level - centre) / 2) ** 2)) + 1e-9
        return 20 * math.log10(1e-3 / conductance)

    def check(self, name, centre):
        figures = run("openloop", case(name))
        for mode, k in (("fast", 10000), ("lp", 3000)):
            least = min(self.expected(centre, k, level) for level in (0.25, 3.05))
            self.assertAlmostEqual(figures[f"a0_{mode}_db"], self.expected(centre, k, 1.2), delta=0.05)
            self.assertAlmostEqual(figures[f"amin_{mode}_db"], least, delta=0.05)

    def test_least_gain_at_low_end(self):
        self.check("openloop_load_low.cir", 1.8)

    def test_least_gain_at_high_end(self):
        self.check("openloop_load_high.cir", 1.5)


class OtaGainTest(unittest.TestCase):
    def test_gain_at_1v2(self):
        figures = run("ota_gain", case("ota_gain_load.cir"))
        for mode, k in (("fast", 10000), ("lp", 3000)):
            conductance = 1e-3 / (0.91 * k) + 1e-9
            self.assertAlmostEqual(figures[f"a0_{mode}_db"], 20 * math.log10(1e-3 / conductance), delta=0.05)

    def test_out_away_from_1v2_is_refused(self):
        for levels in (".param vfast=2 vlp=1.2", ".param vfast=1.2 vlp=2"):
            with self.assertRaises(BenchRefused, msg=levels):
                run("ota_gain", case("ota_gain_held.cir"), levels)


class LoopTest(unittest.TestCase):
    """Phase margin of gm R1 / (1 + s R1 C1) * Zout / (Zout + Ro) * Cf / (Cf + Cg)."""

    def margin(self, gm, cvg):
        cf, cload, ro, r1, c1 = 2e-12, 2e-12, 1e3, 1e6, 1.5915e-12
        cout = cload + cf * cvg / (cf + cvg)

        def gain(f):
            s = 2j * math.pi * f
            zout = 1 / (s * cout)
            return gm * r1 / (1 + s * r1 * c1) * zout / (zout + ro) * cf / (cf + cvg)

        low, high = 1e3, 1e9
        for _ in range(200):
            middle = math.sqrt(low * high)
            low, high = (middle, high) if abs(gain(middle)) > 1 else (low, middle)
        return 180 + math.degrees(cmath.phase(gain(low)))

    def check(self, name, transfer_cvg, hold_cvg):
        figures = run("loop", case(name))
        for mode, gm in (("fast", 1e-3), ("lp", 0.5e-3)):
            transfer = self.margin(gm, transfer_cvg)
            hold = self.margin(gm, hold_cvg)
            self.assertAlmostEqual(figures[f"pm_{mode}_transfer_deg"], transfer, delta=0.3)
            self.assertAlmostEqual(figures[f"pm_{mode}_hold_deg"], hold, delta=0.3)
            self.assertAlmostEqual(figures[f"pm_{mode}_deg"], min(transfer, hold), delta=0.3)

    def test_transfer_loaded(self):
        self.check("loop_two_pole.cir", 2e-12, 1e-12)

    def test_hold_loaded(self):
        self.check("loop_two_pole_hold_worse.cir", 1e-12, 2e-12)


class OffsetTest(unittest.TestCase):
    def test_positive(self):
        figures = run("offset", case("offset_plus.cir"))
        self.assertAlmostEqual(figures["vos_fast_mv"], 2.0, delta=0.01)
        self.assertAlmostEqual(figures["vos_lp_mv"], 1.0, delta=0.01)

    def test_negative(self):
        figures = run("offset", case("offset_minus.cir"))
        self.assertAlmostEqual(figures["vos_fast_mv"], -3.0, delta=0.01)
        self.assertAlmostEqual(figures["vos_lp_mv"], -0.5, delta=0.01)


class NoiseTest(unittest.TestCase):
    def test_resistor(self):
        figures = run("noise", case("noise_resistor.cir"))
        expected = math.sqrt(4 * 1.380649e-23 * 300.15 * 10e3) * 1e9
        self.assertAlmostEqual(figures["vn_10k_nv"], expected, delta=0.01 * expected)


class PhaseGapTest(unittest.TestCase):
    # delays in ns of each line from the clock edge that moves it
    fall = dict(p1e=1.0, p1eb=1.2, p1b=3.0, p1=3.5, p2eb=4.5, p2e=4.8, p2b=6.0, p2=6.3)
    rise = dict(p2e=1.0, p2eb=1.3, p2b=2.2, p2=2.5, p1eb=4.5, p1e=4.7, p1b=6.0, p1=6.5)

    def figures(self, **changes):
        """changes: EDGE_LINE_MODE=delay, e.g. fall_p2eb_lp=4.0, or ramp_LINE=ramp."""
        values = {"vdd": 3.3}
        values.update({f"ramp_{line}": 0.2 for line in self.fall})
        for edge, delays in (("fall", self.fall), ("rise", self.rise)):
            for line, delay in delays.items():
                for mode in ("fast", "lp"):
                    values[f"{edge}_{line}_{mode}"] = delay
        values.update(changes)
        params = ".param " + " ".join(f"{key}={value:g}" for key, value in values.items())
        return run("phase_gap", case("phase_gap_edges.cir"), params)

    def test_gaps_leads_and_window(self):
        figures = self.figures()
        for mode in ("fast", "lp"):
            self.assertAlmostEqual(figures[f"gap12_{mode}_ns"], 1.0, delta=0.01)
            self.assertAlmostEqual(figures[f"gap21_{mode}_ns"], 2.0, delta=0.01)
            self.assertAlmostEqual(figures[f"lead_p1_off_{mode}_ns"], 2.5, delta=0.01)
            self.assertAlmostEqual(figures[f"lead_p1_on_{mode}_ns"], 1.8, delta=0.01)
            self.assertAlmostEqual(figures[f"lead_p2_on_{mode}_ns"], 1.5, delta=0.01)
            self.assertAlmostEqual(figures[f"lead_p2_off_{mode}_ns"], 1.5, delta=0.01)
        self.assertAlmostEqual(figures["window_fast_ns"], 494.7, delta=0.01)
        self.assertAlmostEqual(figures["window_lp_ns"], 3994.7, delta=0.01)
        self.assertAlmostEqual(figures["gap_ns"], 1.0, delta=0.01)
        self.assertAlmostEqual(figures["lead_ns"], 1.5, delta=0.01)
        self.assertAlmostEqual(figures["edge_ns"], 0.16, delta=0.01)

    def test_slowest_edge(self):
        """10-90 % of a linear ramp is 0.8 of it, on the larger of two slow lines either way."""
        for ramps in (dict(ramp_p1e=1.5, ramp_p2=1.0), dict(ramp_p1e=1.0, ramp_p2=1.5),
                      dict(ramp_p2b=1.5, ramp_p1eb=0.5)):
            figures = self.figures(**ramps)
            for name in ("edge_fast_ns", "edge_lp_ns", "edge_ns"):
                self.assertAlmostEqual(figures[name], 1.2, delta=0.01, msg=f"{ramps} {name}")

    def test_least_gap_in_either_mode_and_direction(self):
        figures = self.figures(fall_p2eb_lp=4.0)
        self.assertAlmostEqual(figures["gap12_lp_ns"], 0.5, delta=0.01)
        self.assertAlmostEqual(figures["gap_ns"], 0.5, delta=0.01)
        figures = self.figures(rise_p1eb_fast=2.8)
        self.assertAlmostEqual(figures["gap21_fast_ns"], 0.3, delta=0.01)
        self.assertAlmostEqual(figures["gap12_lp_ns"], 1.0, delta=0.01)
        self.assertAlmostEqual(figures["gap_ns"], 0.3, delta=0.01)

    def test_complements_count_and_overlap_is_negative(self):
        figures = self.figures(fall_p1b_fast=4.2)
        self.assertAlmostEqual(figures["gap_ns"], 0.3, delta=0.01)
        figures = self.figures(fall_p2eb_fast=3.0)
        self.assertAlmostEqual(figures["gap_ns"], -0.5, delta=0.01)

    def test_lagging_early_phase_is_negative(self):
        figures = self.figures(rise_p1e_lp=7.0)
        self.assertAlmostEqual(figures["lead_p1_on_lp_ns"], -0.5, delta=0.01)
        self.assertAlmostEqual(figures["lead_ns"], -0.5, delta=0.01)
        self.assertAlmostEqual(figures["lead_p1_on_fast_ns"], 1.8, delta=0.01)

    def test_missing_edge_is_refused(self):
        with self.assertRaises(BenchRefused):
            self.figures(fall_p2_lp=5000)


if __name__ == "__main__":
    unittest.main()
