# ------------------------------------------------------------------------------
# test_pumpstep.py       the pumps' step record: fit, reading and carrying
# ------------------------------------------------------------------------------

import json
import math
import os
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import events, filter as exact, linear, params, pumpstep, runs  # noqa: E402

CASES  = os.path.join(ROOT, "tests", "cases")
PERIOD = 4e-9
PULSE  = 1.63e-9


def record(gain, fast, parts, count=80, pulse=PULSE):
    """A step record made from known parts, as the block run's windows see them."""
    values = fast * np.ones(count)
    for fraction, tau in parts:
        values = values + fraction * pumpstep.lag_windows(tau, pulse, count, PERIOD)
    return gain * values


# The shape of the record at slow: a dip in the second cycle, a rise over
# about 20 ns and a slow rise over the record.
KNOWN = (1.10, 0.93, ((-0.48, 2.5e-9), (0.43, 18e-9), (0.12, 200e-9)))


class FitTest(unittest.TestCase):

    def test_known_parts(self):
        gain, fast, parts = KNOWN
        fitted = pumpstep.fit(record(gain, fast, parts), PULSE, PERIOD)
        self.assertLess(fitted.rms, 2e-3)
        frequencies = np.array([1e6, 3.5e6, 8e6, 12e6])
        expected = gain * (fast + sum(fraction / (1.0 + 2j * math.pi * frequencies * tau) for fraction, tau in parts))
        ratio = pumpstep.transfer(fitted, frequencies) / expected
        self.assertLess(np.max(np.abs(20 * np.log10(np.abs(ratio)))), 0.05)
        self.assertLess(np.max(np.abs(np.degrees(np.angle(ratio)))), 0.5)

    def test_half_gain(self):
        gain, fast, parts = KNOWN
        full = pumpstep.fit(record(gain, fast, parts), PULSE, PERIOD)
        half = pumpstep.fit(record(gain / 2, fast, parts), PULSE, PERIOD)
        self.assertAlmostEqual(half.gain / full.gain, 0.5, delta=1e-9)
        self.assertAlmostEqual(half.fast_fraction, full.fast_fraction, delta=1e-9)

    def test_lag_sign(self):
        # A record that rises lags; one that falls from an early excess leads.
        rising = pumpstep.fit(record(1.0, 0.7, ((0.3, 20e-9),)), PULSE, PERIOD)
        falling = pumpstep.fit(record(1.0, 1.3, ((-0.3, 20e-9),)), PULSE, PERIOD)
        tone = 5e6
        self.assertLess(np.angle(pumpstep.transfer(rising, tone)), -0.05)
        self.assertGreater(np.angle(pumpstep.transfer(falling, tone)), 0.05)

    def test_record_transfer_known(self):
        # A flat record is its gain at every frequency; one that doubles after
        # the first cycle is 1 + z^-1 there.
        flat = pumpstep.record_transfer([0.9] * 20, PERIOD, [1e6, 50e6])
        self.assertTrue(np.allclose(flat, 0.9, atol=1e-12))
        doubled = pumpstep.record_transfer([1.0] + [2.0] * 19, PERIOD, [62.5e6])
        self.assertTrue(np.allclose(doubled, 1.0 + np.exp(-2j * math.pi * 62.5e6 * PERIOD), atol=1e-12))

    def test_band_deviation_of_an_exact_fit(self):
        fitted = pumpstep.fit(record(1.0, 0.8, ((0.2, 20e-9),)), PULSE, PERIOD)
        deviation_db, deviation_deg = pumpstep.band_deviation(fitted)
        self.assertLess(deviation_db, 0.05)
        self.assertLess(deviation_deg, 1.0)

    def test_bad_records(self):
        for gains, pulse, message in (([1.0] * 5, PULSE, "fewer than"),
                                      ([1.0] * 40 + [float("nan")], PULSE, "not a positive number"),
                                      ([1.0] * 40 + [-0.2], PULSE, "not a positive number"),
                                      ([1.0] * 40, 4.5e-9, "not inside its cycle")):
            with self.subTest(message=message):
                with self.assertRaisesRegex(pumpstep.PumpStepError, message):
                    pumpstep.fit(gains, pulse, PERIOD)


def with_record(folder, codes=(5, 21), gains=None, pulses=None):
    gain, fast, parts = KNOWN
    values = list(record(gain, fast, parts)) if gains is None else gains
    with open(os.path.join(CASES, "readme_figures.json")) as handle:
        data = json.load(handle)
    data["pump_step"] = {"code": list(codes), "pulse_s": pulses or [PULSE] * len(codes),
                         "gains": [values] * len(codes)}
    path = os.path.join(folder, "stepped.json")
    with open(path, "w") as handle:
        json.dump(data, handle)
    return path


class CarriedTest(unittest.TestCase):

    def test_absent_keeps_the_pulses_off_structure(self):
        parameters = params.load(os.path.join(CASES, "readme_figures.json"))
        self.assertEqual(parameters.pump_step, {})
        carried = pumpstep.carried(parameters, 21)
        self.assertIsNone(carried.fit)
        self.assertEqual(carried.gain, parameters.pump_gain[21])
        self.assertEqual(carried.cp_load, parameters.cp_load)

    def test_record_carried_over_a_bare_filter(self):
        with tempfile.TemporaryDirectory() as folder:
            parameters = params.load(with_record(folder))
        carried = pumpstep.carried(parameters, 21)
        self.assertAlmostEqual(carried.gain, KNOWN[0], delta=0.02)
        self.assertEqual(carried.dump, (0.0, 0.0))
        self.assertEqual(carried.cp_load, (0.0, ()))
        loop = linear.Loop.from_carried(parameters, 1.2e-3, 115e6, carried)
        plain = linear.Loop.from_parameters(parameters, 1.2e-3 * carried.gain, 115e6, cp_load=(0.0, ()))
        tone = 5e6
        ratio = loop.open_loop(tone) / plain.open_loop(tone)
        self.assertAlmostEqual(complex(ratio), complex(pumpstep.transfer(carried.fit, tone) / carried.gain),
                               delta=1e-9)

    def test_events_match_the_linear_lags(self):
        # A constant current from rest through three lags puts
        # i (t - sum f_j tau_j (1 - exp(-t / tau_j))) on the capacitors.
        parts = ((-0.4, 2.5e-9), (0.3, 18e-9), (0.1, 200e-9))
        c1, c2, c3 = 200e-12, 3.5e-12, 1.8e-12
        network = exact.ExactFilter(1600.0, c1, c2, 5000.0, c3, pump_parts=parts)
        current, time = 1e-4, 50e-9
        voltages = network.voltages(network.advance(network.modal([0.0, 0.0, 0.0]), current, time))
        charge = c1 * voltages[0] + c2 * voltages[1] + c3 * voltages[2]
        expected = current * (time - sum(f * tau * (1.0 - math.exp(-time / tau)) for f, tau in parts))
        self.assertAlmostEqual(charge / expected, 1.0, delta=1e-9)
        self.assertEqual(network.size, 6)

    def test_settles_where_the_pumps_without_lags_do(self):
        # The lags move the charge in time, not its sum, so the settled offset stays.
        with tempfile.TemporaryDirectory() as folder:
            parameters = params.load(with_record(folder))
        carried = pumpstep.carried(parameters, 21)
        lagged = events.Settings.from_carried(parameters, 1.2e-3, 115e6, carried)
        plain = events.Settings.from_parameters(parameters, 1.2e-3 * carried.gain, 115e6)
        offsets = [runs.settle(settings, 21, 0.85)[1] for settings in (lagged, plain)]
        self.assertAlmostEqual(offsets[0], offsets[1], delta=0.1e-12)

    def test_bad_entries(self):
        with tempfile.TemporaryDirectory() as folder:
            for change, message in ((dict(codes=(5,)), "not the pump gain's"),
                                    (dict(gains=[1.0] * 40 + ["x"]), "not a number"),
                                    (dict(gains=[1.0] * 40 + [2.5]), "not a gain between"),
                                    (dict(gains=[1.0] * 4), "fewer than 8"),
                                    (dict(pulses=[5e-9, PULSE]), "not inside a reference cycle")):
                with self.subTest(message=message):
                    with self.assertRaisesRegex(params.ParameterError, message):
                        params.load(with_record(folder, **change))


if __name__ == "__main__":
    unittest.main()
