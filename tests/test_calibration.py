# ------------------------------------------------------------------------------
# test_calibration.py    the logic's calibration on a deck's frequencies
# ------------------------------------------------------------------------------

import contextlib
import io
import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import calibration, logic  # noqa: E402
from model.__main__ import main  # noqa: E402

REFERENCE_HZ = 250e6
DIVIDE       = 8
TARGET_HZ    = REFERENCE_HZ * DIVIDE
# Hz of clk_out for one count of each window
SEARCH_HZ_PER_COUNT = TARGET_HZ / logic.BAND_WINDOW_CYCLES
CAL_HZ_PER_COUNT    = TARGET_HZ / logic.CAL_WINDOW_CYCLES


class FixedPhase:

    def __init__(self, phase):
        self.phase = phase

    def random(self):
        return self.phase


def counter(phase=0.5):
    return logic.Counter(REFERENCE_HZ, DIVIDE, calibration.RecordedGenerator(FixedPhase(phase)))


def quiet(argv):
    output, errors = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
        status = main(argv)
    return status, output.getvalue(), errors.getvalue()


def figures(text):
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


def deck(slope, lock_v, presets):
    """Frequencies of a straight tuning line at the given preset voltages."""
    return {preset: TARGET_HZ + slope * (voltage - lock_v) for preset, voltage in presets.items()}


NOMINAL = {preset: logic.nominal_preset(preset) for preset in range(logic.PRESETS)}
# the presets 5 percent low, as the bias cell gives them at 1.71 V
SHORT = {preset: 0.95 * voltage for preset, voltage in NOMINAL.items()}


# ---- search window -----------------------------------------------------------
class SearchTest(unittest.TestCase):

    def test_count_and_pair(self):
        # 509.0 counts and a phase of 0.5: the pair (3, 5) holds for counts 508 to 510
        found = calibration.search(6, 509.0 * SEARCH_HZ_PER_COUNT, counter())
        self.assertEqual(found.count, 509)
        self.assertAlmostEqual(found.exact, 509.5, places=6)
        self.assertEqual(found.presets, (3, 5))
        self.assertAlmostEqual(found.margin, 1.5, places=6)
        self.assertFalse(found.failed)

    def test_margin_each_side(self):
        for counts, margin, across in ((508.7, 1.2, (4, 6)), (509.9, 0.6, (2, 4))):
            found = calibration.search(6, counts * SEARCH_HZ_PER_COUNT, counter())
            self.assertEqual(found.presets, (3, 5), counts)
            self.assertAlmostEqual(found.margin, margin, places=6, msg=counts)
            self.assertEqual(found.across, across, counts)

    def test_draws_in_the_logic_order(self):
        # band 6 is the search's second trial, band 0 its fourth window
        for band, draw in ((4, 0), (6, 1), (7, 2), (0, 3)):
            phases = [0.1, 0.2, 0.3, 0.4]
            generator = iter(phases)
            phased = logic.Counter(REFERENCE_HZ, DIVIDE, calibration.RecordedGenerator(
                type("Draws", (), {"random": lambda self: next(generator)})()))
            found = calibration.search(band, 509.0 * SEARCH_HZ_PER_COUNT, phased)
            self.assertAlmostEqual(found.exact, 509.0 + phases[draw], places=6, msg=band)

    def test_far_count_fails(self):
        found = calibration.search(6, 495.0 * SEARCH_HZ_PER_COUNT, counter())
        self.assertTrue(found.failed)

    def test_bad_frequency(self):
        for value in (None, float("nan"), -2e9, 0.0):
            with self.assertRaises(calibration.CalibrationError):
                calibration.search(6, value, counter())


# ---- icp_scale ---------------------------------------------------------------
class ScaleTest(unittest.TestCase):

    def scale(self, slope, presets, lock_v=0.95):
        frequencies = deck(slope, lock_v, presets)
        return calibration.calibrate(6, frequencies[logic.SEARCH_PRESET], frequencies, counter())

    def test_short_span_changes_the_scale(self):
        # 98 MHz/V: 1.2 x 98 is nearest 120, but the short span reads 93.1
        self.assertEqual(logic.choose_icp_scale(98e6), 5)
        self.assertEqual(self.scale(98e6, NOMINAL).calibration.icp_scale, 5)
        short = self.scale(98e6, SHORT)
        self.assertEqual(short.calibration.presets, (3, 5))
        self.assertAlmostEqual(short.calibration.slope_hz_per_v, 0.95 * 98e6, delta=1.5e6)
        self.assertEqual(short.calibration.icp_scale, 6)

    def test_unequal_slopes_both_orders(self):
        for first, second in ((98e6, 125e6), (125e6, 98e6)):
            scales = [self.scale(slope, NOMINAL).calibration.icp_scale for slope in (first, second)]
            expected = [5 if slope == 98e6 else 3 for slope in (first, second)]
            self.assertEqual(scales, expected)

    def test_scale_margin(self):
        # scale 5 holds for count steps of 79 to 85 at a phase of 0.5
        low = 8142
        for step, margin, neighbour in ((81.0, 2.5, 6), (84.3, 1.2, 4), (79.2, 0.7, 6)):
            frequencies = {3: (low + 0.0) * CAL_HZ_PER_COUNT, 5: (low + step) * CAL_HZ_PER_COUNT}
            result = calibration.calibrate(6, 509.0 * SEARCH_HZ_PER_COUNT, frequencies, counter())
            self.assertEqual(result.calibration.counts, (low, int(low + step + 0.5)), step)
            self.assertEqual(result.calibration.icp_scale, 5, step)
            self.assertAlmostEqual(result.margin, margin, places=6, msg=step)
            self.assertEqual(result.neighbour, neighbour, step)

    def test_swapped_presets_fail(self):
        frequencies = deck(98e6, 0.95, NOMINAL)
        frequencies[3], frequencies[5] = frequencies[5], frequencies[3]
        result = calibration.calibrate(6, 509.0 * SEARCH_HZ_PER_COUNT, frequencies, counter())
        self.assertTrue(result.calibration.failed)

    def test_missing_preset_fails(self):
        frequencies = deck(98e6, 0.95, NOMINAL)
        del frequencies[5]
        with self.assertRaisesRegex(calibration.CalibrationError, "no frequency for preset 5"):
            calibration.calibrate(6, frequencies[3], frequencies, counter())


# ---- command -----------------------------------------------------------------
class CommandTest(unittest.TestCase):

    SEARCH = f"{509.0 * SEARCH_HZ_PER_COUNT:.6e}"

    def presets(self, slope=98e6):
        frequencies = deck(slope, 0.95, SHORT)
        return [f"3={frequencies[3]:.6e}", f"5={frequencies[5]:.6e}"]

    def test_search_only(self):
        status, output, errors = quiet(["calibrate", "--band", "6", "--search-hz", self.SEARCH])
        self.assertEqual(status, 0, errors)
        values = figures(output)
        self.assertEqual((values["preset_low"], values["preset_high"]), (3, 5))
        self.assertNotIn("icp_scale", values)

    def test_presets_in_either_order(self):
        results = []
        for order in (1, -1):
            status, output, errors = quiet(["calibrate", "--band", "6", "--search-hz", self.SEARCH,
                                            "--preset", *self.presets()[::order]])
            self.assertEqual(status, 0, errors)
            results.append(figures(output))
        self.assertEqual(results[0], results[1])
        self.assertEqual(results[0]["icp_scale"], 6)

    def test_missing_or_garbled_fails(self):
        for preset in (self.presets()[:1], ["5=nan", self.presets()[0]], ["3=1.9e9", "3=1.95e9"], ["9=2e9"]):
            status, output, errors = quiet(["calibrate", "--band", "6", "--search-hz", self.SEARCH,
                                            "--preset", *preset])
            self.assertEqual(status, 1, preset)
            self.assertIn("model:", errors)
            self.assertNotIn("icp_scale", output)

    def test_unreadable_value_fails(self):
        with self.assertRaises(SystemExit) as caught:
            quiet(["calibrate", "--band", "6", "--search-hz", self.SEARCH, "--preset", "5:2e9"])
        self.assertNotEqual(caught.exception.code, 0)


if __name__ == "__main__":
    unittest.main()
