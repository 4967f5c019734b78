# ------------------------------------------------------------------------------
# test_reversed_step.py  lock runs stepped both ways, compared
# ------------------------------------------------------------------------------

import contextlib
import io
import math
import os
import shutil
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import reversed_step  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "reversed_step")
TIMES = [4.0 * index for index in range(100)]
HOLD  = [time for time in TIMES if 296.0 <= time <= 396.0]


# The synthetic runs: plus is drift + response, minus is drift - response,
# and the model's response is the deck's with 12.5 ps more at 40 ns.
def response(time):
    return 125.0 * (1.25 * math.exp(-time / 20.0) - 0.25 * math.exp(-time / 60.0))


def drift(time):
    return -4.0 + 10.0 * (1.0 - math.exp(-time / 100.0))


def hold_mean(function):
    return sum(function(time) for time in HOLD) / len(HOLD)


def case(name):
    return os.path.join(CASES, name)


class KnownPairTest(unittest.TestCase):

    def setUp(self):
        self.figures = reversed_step.compare(case("plus"), case("minus"))

    def test_half_difference_is_the_response(self):
        settled = hold_mean(response)
        self.assertAlmostEqual(self.figures["half_difference_40ns_ps"], response(40.0) - settled, delta=0.002)
        self.assertAlmostEqual(self.figures["half_difference_40ns_model_ps"],
                               response(40.0) + 12.5 - settled, delta=0.002)
        self.assertAlmostEqual(self.figures["half_difference_agreement_pct"], 10.0, delta=0.01)
        deepest = -min(response(time) - settled for time in TIMES)
        self.assertAlmostEqual(self.figures["undershoot_half_difference_ps"], deepest, delta=0.002)

    def test_half_sum_is_the_drift(self):
        self.assertAlmostEqual(self.figures["half_sum_at_step_ps"], drift(0.0), delta=0.002)
        self.assertAlmostEqual(self.figures["half_sum_40ns_ps"], drift(40.0), delta=0.002)
        self.assertAlmostEqual(self.figures["half_sum_hold_ps"], hold_mean(drift), delta=0.002)

    def test_undershoot_of_each_direction(self):
        level = hold_mean(lambda time: drift(time) + response(time))
        plus = -min(drift(time) + response(time) - level for time in TIMES)
        level = hold_mean(lambda time: drift(time) - response(time))
        minus = max(0.0, max(drift(time) - response(time) - level for time in TIMES))
        self.assertAlmostEqual(self.figures["undershoot_plus_ps"], plus, delta=0.002)
        self.assertAlmostEqual(self.figures["undershoot_minus_ps"], minus, delta=0.002)
        self.assertGreater(self.figures["undershoot_plus_ps"], 2.0 * self.figures["undershoot_minus_ps"])

    def test_both_directions_figures(self):
        self.assertEqual(self.figures["agreement_plus_pct"], 14.0)
        self.assertEqual(self.figures["agreement_minus_pct"], 18.5)
        self.assertEqual(self.figures["agreement_worse_pct"], 18.5)
        self.assertEqual(self.figures["agreement_worse_step_lsb"], -1)
        self.assertEqual(self.figures["position_plus_lsb"], 0.05)
        self.assertEqual(self.figures["position_minus_lsb"], -0.12)
        self.assertEqual(self.figures["position_larger_lsb"], 0.12)
        self.assertEqual(self.figures["wander_larger_ps"], 2.5)

    def test_worse_both_orders(self):
        self.assertEqual(reversed_step.worse(14.0, 18.5), (-1, 18.5))
        self.assertEqual(reversed_step.worse(18.5, 14.0), (1, 18.5))


class RefusalTest(unittest.TestCase):

    def refused(self, plus, minus, pattern):
        with self.assertRaisesRegex(reversed_step.RunError, pattern):
            reversed_step.compare(plus, minus)

    def test_swapped_folders(self):
        self.refused(case("minus"), case("plus"), "stepped -1 LSB, not \\+1")

    def test_trajectory_of_the_wrong_sign(self):
        self.refused(case("wrong_sign"), case("minus"), "deck of the plus run starts")

    def test_garbled_line(self):
        self.refused(case("garbled"), case("minus"), "step_offsets.csv:15: not two numbers")

    def test_missing_files(self):
        with tempfile.TemporaryDirectory() as folder:
            for name in ("figures.txt", "step_offsets.csv", "model_offsets.csv"):
                shutil.copytree(case("plus"), os.path.join(folder, name))
                os.remove(os.path.join(folder, name, name))
                self.refused(os.path.join(folder, name), case("minus"), "cannot read|no figures.txt")

    def test_command_exit(self):
        output, errors = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
            status = reversed_step.main(["reversed_step.py", case("minus"), case("plus")])
        self.assertEqual(status, 1)
        self.assertEqual(output.getvalue(), "")
        self.assertIn("reversed_step.py:", errors.getvalue())


if __name__ == "__main__":
    unittest.main()
