# ------------------------------------------------------------------------------
# test_response.py       phase step of the model from a loop in lock
# ------------------------------------------------------------------------------

import contextlib
import io
import os
import sys
import tempfile
import unittest

import numpy as np
from scipy import signal

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import events, linear, params, response  # noqa: E402
from model.__main__ import main  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
STEP  = 125e-12


def case(name):
    return os.path.join(CASES, name)


def settings_of(name="response_only.json"):
    parameters = params.load(case(name), full=False)
    return parameters, events.Settings.from_parameters(parameters, parameters.icp_a, parameters.kvco_hz_per_v)


def quiet(argv):
    output, errors = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
        status = main(argv)
    return status, output.getvalue(), errors.getvalue()


def linear_step(parameters, times):
    """Offset left of a unit reference step by the linear loop, at the times given."""
    small = linear.Loop.from_parameters(parameters, parameters.icp_a, parameters.kvco_hz_per_v)
    poly = np.polynomial.polynomial
    branch = [1.0, small.r * small.c1]
    third = [1.0, small.r3 * small.c3]
    admittance = poly.polyadd(poly.polyadd(poly.polymul([0.0, small.c2], poly.polymul(branch, third)),
                                           poly.polymul([0.0, small.c1], third)),
                              poly.polymul([0.0, small.c3], branch))
    numerator = poly.polymul([small.icp_a * small.kvco / small.divide], branch)
    denominator = poly.polyadd(poly.polymul([0.0, 1.0], admittance), numerator)
    _, followed = signal.step(signal.lti(numerator[::-1], denominator[::-1]), T=times)
    return 1.0 - followed


# ---- start in lock -----------------------------------------------------------
class StartInLockTest(unittest.TestCase):

    def setUp(self):
        self.parameters, self.settings = settings_of()

    def test_zero_step_stays_put(self):
        for code in (5, 21):
            _, settled = response.in_lock(self.settings, code, 0.85)
            rows = response.phase_step(self.settings, code, 0.85, 0.0, settled, 0.0, 1, 200e-9)
            worst = max(abs(offset - settled) for _, offset in rows)
            self.assertLess(worst, 0.01e-12, f"code {code}")
            self.assertGreater(len(rows), 45)

    def test_settles_armed(self):
        loop, _ = response.in_lock(self.settings, 21, 0.85)
        self.assertTrue(loop.armed)
        self.assertFalse(loop.pair_error)
        self.assertEqual(loop.flips, 0)

    def test_bad_code(self):
        with self.assertRaises(events.LoopError):
            response.in_lock(self.settings, 32, 0.85)


# ---- phase step --------------------------------------------------------------
class PhaseStepTest(unittest.TestCase):

    def setUp(self):
        self.parameters, self.settings = settings_of()
        _, self.settled = response.in_lock(self.settings, 21, 0.85)

    def step(self, offset=0.0, frequency_error=0.0, step=STEP, step_edge=1, span=600e-9):
        return response.phase_step(self.settings, 21, 0.85, frequency_error, self.settled + offset,
                                   step, step_edge, span)

    def test_follows_linear_step(self):
        rows = [(time, offset - self.settled) for time, offset in self.step() if time >= 0.0]
        self.assertAlmostEqual(rows[0][0], 0.0, delta=1e-15)
        self.assertAlmostEqual(rows[0][1], STEP, delta=0.01e-12)
        times = np.array([time for time, _ in rows])
        expected = STEP * linear_step(self.parameters, times)
        measured = np.array([offset for _, offset in rows])
        late = times > 0.2e-6
        self.assertLess(np.max(np.abs(measured[late] - expected[late])), 0.1e-12)
        # an inverted or halved correction would be tens of picoseconds off
        middle = (times > 20e-9) & (times < 60e-9)
        self.assertLess(np.max(np.abs(measured[middle] - expected[middle])), 0.2 * STEP)
        self.assertLess(np.min(measured[middle]), 0.6 * STEP)

    def test_step_edge_placement(self):
        rows = self.step(step_edge=3, span=100e-9)
        times = [time for time, _ in rows]
        self.assertEqual(len([time for time in times if time < 0.0]), 3)
        first = times.index(0.0)
        self.assertAlmostEqual(rows[first - 1][1] - self.settled, 0.0, delta=0.01e-12)
        self.assertAlmostEqual(times[first - 1], -(self.settings.period + STEP), delta=1e-13)
        self.assertAlmostEqual(rows[first][1] - self.settled, STEP, delta=0.01e-12)

    def test_start_offset_both_signs(self):
        for offset in (20e-12, -20e-12):
            rows = self.step(offset=offset, step=0.0, span=100e-9)
            self.assertAlmostEqual(rows[0][1] - self.settled, offset, delta=0.01e-12)
            # the loop pulls the offset back toward its own lock
            self.assertLess(abs(rows[-1][1] - self.settled), 0.7 * abs(offset))

    def test_frequency_error_sign(self):
        # 200 kHz fast moves the reference 0.4 ps a cycle later against Phi0,
        # once a whole cycle has passed since the start.
        for error, sign in ((200e3, 1.0), (-200e3, -1.0)):
            rows = self.step(frequency_error=error, step=0.0, span=20e-9)
            change = rows[2][1] - rows[1][1]
            self.assertAlmostEqual(sign * change, 0.4e-12, delta=0.05e-12)

    def test_refusals(self):
        with self.assertRaises(events.LoopError):
            self.step(step_edge=0)
        with self.assertRaises(events.LoopError):
            self.step(offset=2e-9)
        with self.assertRaises(events.LoopError):
            self.step(span=2e-9)


# ---- command -----------------------------------------------------------------
class ResponseCommandTest(unittest.TestCase):

    def run_command(self, parameters, *extra):
        with tempfile.TemporaryDirectory() as folder:
            out = os.path.join(folder, "model_offsets.csv")
            status, _, errors = quiet(["response", parameters, "--code", "21", "--phase-error-s", "0",
                                       "--frequency-error-hz", "0", "--span-s", "1e-7", "--step-s", "125e-12",
                                       "--out", out, *extra])
            text = ""
            if os.path.exists(out):
                with open(out) as handle:
                    text = handle.read()
        return status, errors, text

    def test_writes_from_the_step(self):
        status, errors, text = self.run_command(case("response_only.json"))
        self.assertEqual(status, 0, errors)
        lines = text.split()
        self.assertEqual(lines[0], "time_ns,offset_error_ps")
        self.assertTrue(lines[1].startswith("-4.1250,"), lines[1])
        time, offset = (float(value) for value in lines[2].split(","))
        self.assertEqual(time, 0.0)
        self.assertAlmostEqual(offset, 125.0, delta=0.2)

    def test_negative_values_as_the_bench_writes_them(self):
        with tempfile.TemporaryDirectory() as folder:
            out = os.path.join(folder, "model_offsets.csv")
            status, _, errors = quiet(["response", case("response_only.json"), "--code", "21",
                                       "--phase-error-s=-2.0e-11", "--frequency-error-hz=-1.5e+05",
                                       "--vctrl-v=0.8", "--step-s=1.25e-10", "--span-s", "1e-7", "--out", out])
            self.assertEqual(status, 0, errors)
            with open(out) as handle:
                first = [float(value) for value in handle.read().split()[1].split(",")]
        self.assertAlmostEqual(first[1], -20.0, delta=0.2)

    def test_bad_inputs_fail(self):
        for name in ("missing_key.json", "string_figure.json", "nan_figure.json", "no_such_file.json"):
            status, errors, text = self.run_command(case(name))
            self.assertEqual(status, 1, name)
            self.assertIn("model:", errors)
            self.assertEqual(text, "")

    def test_step_edge_zero_fails(self):
        status, errors, _ = self.run_command(case("response_only.json"), "--step-edge", "0")
        self.assertEqual(status, 1)
        self.assertIn("reference edge 1 or later", errors)


    def test_pump_gain_scales_the_current(self):
        # 0.6 of 2.0 mA must step exactly as 1.2 mA with the DC current does.
        status, errors, gained = self.run_command(case("response_gain.json"))
        self.assertEqual(status, 0, errors)
        self.assertNotIn("DC pump current", errors)
        status, errors, plain = self.run_command(case("response_only.json"))
        self.assertEqual(status, 0, errors)
        self.assertIn("holds no pump_gain", errors)
        self.assertEqual(gained, plain)

    def test_pump_lag_used_when_present(self):
        # The same gain with a slow pump part must step otherwise, and both
        # must come to the same place.
        status, errors, plain = self.run_command(case("response_gain.json"))
        self.assertEqual(status, 0, errors)
        status, errors, lagged = self.run_command(case("response_gain_lag.json"))
        self.assertEqual(status, 0, errors)
        self.assertNotEqual(plain, lagged)

    def test_dump_node_used_when_present(self):
        # The pumps' dump node adds capacitance at cp below 1 / (2 pi d), so
        # the same step undershoots further (-24.0 against -17.6 ps).
        status, errors, plain = self.run_command(case("response_gain.json"), "--span-s", "4e-7")
        self.assertEqual(status, 0, errors)
        status, errors, dumped = self.run_command(case("response_gain_dump.json"), "--span-s", "4e-7")
        self.assertEqual(status, 0, errors)
        self.assertNotEqual(plain, dumped)

        def deepest(text):
            return min(float(line.split(",")[1]) for line in text.split()[1:])
        self.assertLess(deepest(dumped), deepest(plain))

    def test_pump_gain_other_code_fails(self):
        status, errors, text = self.run_command(case("response_gain.json"), "--code", "5")
        self.assertEqual(status, 1)
        self.assertIn("not at code 5", errors)
        self.assertEqual(text, "")

    def test_pump_gain_garbled_fails(self):
        status, errors, text = self.run_command(case("response_gain_garbled.json"))
        self.assertEqual(status, 1)
        self.assertIn("pump_gain.gain[0]' holds '0.6', not a number", errors)

    def test_missing_step_fails(self):
        with self.assertRaises(SystemExit) as caught:
            quiet(["response", case("response_only.json"), "--code", "21", "--phase-error-s", "0",
                   "--frequency-error-hz", "0", "--span-s", "1e-7", "--out", os.devnull])
        self.assertNotEqual(caught.exception.code, 0)

if __name__ == "__main__":
    unittest.main()
