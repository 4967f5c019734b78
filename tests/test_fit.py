# ------------------------------------------------------------------------------
# test_fit.py            linear loop fitted to a phase step
# ------------------------------------------------------------------------------

import contextlib
import io
import os
import sys
import tempfile
import unittest
from types import SimpleNamespace

import numpy as np
from scipy import signal

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import fit, linear, params  # noqa: E402
from model.__main__ import main  # noqa: E402

CASES    = os.path.join(ROOT, "tests", "cases")
STEP     = 125e-12
SETTLED  = 40e-12
PERIOD   = 4e-9
EDGES    = np.arange(91) * PERIOD
WINDOW   = (260e-9, 360e-9)


def case(name):
    return os.path.join(CASES, name)


def quiet(argv):
    output, errors = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
        status = main(argv)
    return status, output.getvalue(), errors.getvalue()


def printed(output):
    figures = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return figures


def loop_of(name):
    parameters = params.load(case(name), full=False)
    return linear.Loop.from_parameters(parameters, parameters.icp_a, parameters.kvco_hz_per_v)


# ---- independent step ----------------------------------------------------------
def simulate(loop, gain, delay, times, step=0.01e-9):
    """Fraction of a unit reference step left, from the open loop stepped in time.

    The open loop is discretized with a held input, and the phase error
    reaches it through a delay line of whole steps.
    """
    poly = np.polynomial.polynomial
    branch = [1.0, loop.r * loop.c1]
    third = [1.0, loop.r3 * loop.c3]
    admittance = poly.polyadd(poly.polyadd(poly.polymul([0.0, loop.c2], poly.polymul(branch, third)),
                                           poly.polymul([0.0, loop.c1], third)),
                              poly.polymul([0.0, loop.c3], branch))
    tuning_zero, tuning_pole = [1.0], [1.0]
    if loop.fast_fraction < 1.0:
        tuning_zero = [1.0, loop.fast_fraction * loop.slow_tau]
        tuning_pole = [1.0, loop.slow_tau]
    numerator = poly.polymul([gain * loop.icp_a * loop.kvco / loop.divide], poly.polymul(branch, tuning_zero))
    denominator = poly.polymul([0.0, 1.0], poly.polymul(admittance, tuning_pole))
    a, b, c, _, _ = signal.cont2discrete(signal.tf2ss(numerator[::-1], denominator[::-1]), step, method="zoh")

    count = int(round(times[-1] / step)) + 1
    lag = int(round(delay / step))
    state = np.zeros((a.shape[0], 1))
    errors = np.zeros(count + lag + 1)
    followed = np.zeros(count)
    for index in range(count):
        followed[index] = (c @ state)[0, 0]
        errors[index + lag] = 1.0 - followed[index]
        state = a @ state + b * errors[index]
    return 1.0 - np.interp(times, np.arange(count) * step, followed)


def write_trajectory(path, times, offsets):
    with open(path, "w") as handle:
        handle.write("time_ns,offset_error_ps\n")
        for time, offset in zip(times, offsets):
            handle.write(f"{time * 1e9:.4f},{offset * 1e12:.3f}\n")


def run_fit(deck, model=None, step=STEP, parameters="tuning_two_part.json"):
    argv = ["fit", case(parameters), "--deck", deck, f"--step-s={step}",
            "--settled-from-s", str(WINDOW[0]), "--settled-to-s", str(WINDOW[1])]
    if model is not None:
        argv += ["--model", model]
    return quiet(argv)


# ---- linear loop with a delay --------------------------------------------------
class DelayedLoopTest(unittest.TestCase):

    def test_no_delay_unchanged(self):
        loop = loop_of("tuning_two_part.json")
        plain = linear.figures(loop)
        zero = linear.figures(fit.scaled(loop, 1.0, 0.0))
        self.assertEqual(vars(plain), vars(zero))

    def test_margin_falls_by_the_delay(self):
        loop = loop_of("tuning_two_part.json")
        plain = linear.figures(loop)
        for delay in (4e-9, 20e-9):
            delayed = linear.figures(fit.scaled(loop, 1.0, delay))
            lag = 360.0 * plain.unity_gain_hz * delay
            self.assertAlmostEqual(delayed.unity_gain_hz / plain.unity_gain_hz, 1.0, delta=1e-9)
            self.assertAlmostEqual(delayed.phase_margin_deg, plain.phase_margin_deg - lag, delta=1e-6)
            self.assertGreater(delayed.peaking_db, plain.peaking_db + 0.1)

    def test_step_against_time_steps(self):
        loop = loop_of("tuning_two_part.json")
        response = fit.StepResponse(loop, EDGES)
        left = response.left([0.8, 1.0, 1.2], [4e-9, 0.0, 12.5e-9])
        for row, (gain, delay) in enumerate(((0.8, 4e-9), (1.0, 0.0), (1.2, 12.5e-9))):
            expected = simulate(loop, gain, delay, EDGES)
            self.assertLess(np.max(np.abs(left[row] - expected)) * STEP, 0.05e-12, f"{gain} {delay}")
        self.assertAlmostEqual(left[0][0], 1.0, delta=1e-6)

    def test_stability_against_time_steps(self):
        loop = loop_of("response_only.json")
        times = np.arange(500) * PERIOD
        held, growing = (simulate(loop, 1.2, delay, times, step=0.05e-9) for delay in (20e-9, 60e-9))
        self.assertLess(np.max(np.abs(held[-50:])), 0.01)
        self.assertGreater(np.max(np.abs(growing[-50:])), 100.0)
        self.assertEqual(list(fit.stable(loop, [1.2, 1.2], [20e-9, 60e-9])), [True, False])


# ---- fit command -----------------------------------------------------------------
class FitCommandTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        loop = loop_of("tuning_two_part.json")
        cls.slow_left = simulate(loop, 0.8, 4e-9, EDGES)
        cls.unity_left = simulate(loop, 1.0, 0.0, EDGES)
        cls.fast_left = simulate(loop, 1.2, 0.0, EDGES)

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.deck = os.path.join(self.folder.name, "step_offsets.csv")
        self.model = os.path.join(self.folder.name, "model_offsets.csv")

    def tearDown(self):
        self.folder.cleanup()

    @staticmethod
    def undershoot(left):
        about = left - np.mean(left[(EDGES >= WINDOW[0]) & (EDGES <= WINDOW[1])])
        return -STEP * np.min(about)

    def test_known_gain_and_delay(self):
        write_trajectory(self.deck, EDGES, SETTLED + STEP * self.slow_left)
        write_trajectory(self.model, EDGES, -SETTLED + STEP * self.fast_left)
        status, output, errors = run_fit(self.deck, self.model)
        self.assertEqual(status, 0, errors)
        figures = printed(output)
        self.assertAlmostEqual(figures["fit_gain"], 0.8, delta=0.02)
        self.assertAlmostEqual(figures["fit_delay_ns"], 4.0, delta=0.5)
        self.assertLess(figures["fit_rms_ps"], 0.1)
        self.assertEqual(figures["fit_at_grid_edge"], 0)

        expected = linear.figures(fit.scaled(loop_of("tuning_two_part.json"), 0.8, 4e-9))
        self.assertAlmostEqual(figures["fit_peaking_db"], expected.peaking_db, delta=0.02)
        self.assertAlmostEqual(figures["fit_bandwidth_mhz"], expected.bandwidth_hz * 1e-6, delta=0.1)
        self.assertLessEqual(figures["fit_peaking_spread_low_db"], figures["fit_peaking_db"])
        self.assertGreaterEqual(figures["fit_peaking_spread_high_db"], figures["fit_peaking_db"])

        # the faster loop dips further, so a swapped pair would show
        deck_dip, model_dip = self.undershoot(self.slow_left), self.undershoot(self.fast_left)
        self.assertGreater(model_dip, deck_dip + 2e-12)
        self.assertAlmostEqual(figures["undershoot_deck_ps"], deck_dip * 1e12, delta=0.01)
        self.assertAlmostEqual(figures["undershoot_model_ps"], model_dip * 1e12, delta=0.01)

    def test_unit_gain_no_delay(self):
        write_trajectory(self.deck, EDGES, SETTLED + STEP * self.unity_left)
        status, output, errors = run_fit(self.deck)
        self.assertEqual(status, 0, errors)
        figures = printed(output)
        self.assertAlmostEqual(figures["fit_gain"], 1.0, delta=0.02)
        self.assertLess(figures["fit_delay_ns"], 0.5)
        self.assertNotIn("undershoot_model_ps", figures)

    def test_earlier_step(self):
        write_trajectory(self.deck, EDGES, SETTLED - STEP * self.slow_left)
        status, output, errors = run_fit(self.deck, step=-STEP)
        self.assertEqual(status, 0, errors)
        figures = printed(output)
        self.assertAlmostEqual(figures["fit_gain"], 0.8, delta=0.02)
        self.assertAlmostEqual(figures["fit_delay_ns"], 4.0, delta=0.5)
        self.assertAlmostEqual(figures["undershoot_deck_ps"], self.undershoot(self.slow_left) * 1e12, delta=0.01)

    def test_wrong_sign_fails(self):
        write_trajectory(self.deck, EDGES, SETTLED - STEP * self.slow_left)
        status, output, errors = run_fit(self.deck)
        self.assertEqual(status, 1)
        self.assertIn("not about the step", errors)
        self.assertNotIn("fit_gain", output)

    def test_twice_the_step_fails(self):
        write_trajectory(self.deck, EDGES, SETTLED + 2.0 * STEP * self.slow_left)
        status, output, errors = run_fit(self.deck)
        self.assertEqual(status, 1)
        self.assertIn("not about the step", errors)

    def test_bad_model_file_fails(self):
        write_trajectory(self.deck, EDGES, SETTLED + STEP * self.slow_left)
        write_trajectory(self.model, EDGES, SETTLED - STEP * self.unity_left)
        for model in (self.model, case("no_such_offsets.csv")):
            status, output, errors = run_fit(self.deck, model)
            self.assertEqual(status, 1, model)
            self.assertNotIn("fit_gain", output)

    def test_bad_files_fail(self):
        good = [f"{time * 1e9:.4f},{STEP * 1e12:.3f}" for time in EDGES]
        bodies = {
            "header": ["time,offset"] + good,
            "nan": ["time_ns,offset_error_ps"] + good[:5] + ["20.0000,nan"] + good[6:],
            "backwards": ["time_ns,offset_error_ps"] + good[:5] + ["12.0000,125.000"] + good[6:],
            "no_edge": ["time_ns,offset_error_ps"] + good[1:],
            "short": ["time_ns,offset_error_ps"] + good[:5],
        }
        paths = [case("response_garbled.csv"), case("no_such_offsets.csv")]
        for name, lines in bodies.items():
            paths.append(os.path.join(self.folder.name, f"{name}.csv"))
            with open(paths[-1], "w") as handle:
                handle.write("\n".join(lines) + "\n")
        for path in paths:
            status, output, errors = run_fit(path)
            self.assertEqual(status, 1, path)
            self.assertIn("model:", errors)
            self.assertNotIn("fit_gain", output)

    def test_bad_window_and_step_fail(self):
        write_trajectory(self.deck, EDGES, SETTLED + STEP * self.slow_left)
        for argv in (["--settled-from-s", "400e-9", "--settled-to-s", "500e-9"],
                     ["--settled-from-s", "300e-9", "--settled-to-s", "200e-9"],
                     ["--step-s", "0", "--settled-from-s", "260e-9", "--settled-to-s", "360e-9"]):
            status, output, _ = quiet(["fit", case("tuning_two_part.json"), "--deck", self.deck,
                                       "--step-s", str(STEP), *argv])
            self.assertEqual(status, 1, argv)
            self.assertNotIn("fit_gain", output)
        status, _, errors = run_fit(self.deck, parameters="missing_key.json")
        self.assertEqual(status, 1)
        self.assertIn("kvco_hz_per_v' is missing", errors)


# ---- undershoot ------------------------------------------------------------------
class UndershootTest(unittest.TestCase):

    def test_deepest_dip_in_both_orders(self):
        times = np.arange(20) * PERIOD
        settled = (times >= 50e-9)
        for first, second in ((-30e-12, -10e-12), (-10e-12, -30e-12)):
            offsets = np.zeros(len(times))
            offsets[0], offsets[3], offsets[8] = STEP, first, second
            later = SimpleNamespace(times=times, offsets=offsets, settled=settled)
            earlier = SimpleNamespace(times=times, offsets=-offsets, settled=settled)
            self.assertAlmostEqual(fit.undershoot(later, STEP), 30e-12, delta=1e-18)
            self.assertAlmostEqual(fit.undershoot(earlier, -STEP), 30e-12, delta=1e-18)


if __name__ == "__main__":
    unittest.main()
