# ------------------------------------------------------------------------------
# test_model.py          unit tests of the phase-domain model
# ------------------------------------------------------------------------------

import contextlib
import io
import json
import math
import os
import sys
import tempfile
import unittest
from types import SimpleNamespace

import numpy as np
from scipy import signal

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import events, filter as exact, linear, logic, noise, params, runs  # noqa: E402
from model.__main__ import ModelFailure, main, worst_cases  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    return os.path.join(CASES, name)


def quiet(argv):
    output, errors = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
        status = main(argv)
    return status, output.getvalue(), errors.getvalue()


# ---- parameter file ----------------------------------------------------------
class ParameterFileTest(unittest.TestCase):

    def test_good_file(self):
        parameters = params.load(case("readme_figures.json"))
        self.assertEqual(parameters.lock_band, 4)
        self.assertAlmostEqual(parameters.filter["r3_ohm"], 5000.0)

    def test_missing_key(self):
        with self.assertRaisesRegex(params.ParameterError, "kvco_hz_per_v' is missing"):
            params.load(case("missing_key.json"))

    def test_string_figure(self):
        with self.assertRaisesRegex(params.ParameterError, "cvctrl_f' holds '1.76p', not a number"):
            params.load(case("string_figure.json"))

    def test_nan_figure(self):
        with self.assertRaisesRegex(params.ParameterError, "filter.r3_ohm' holds nan"):
            params.load(case("nan_figure.json"))

    def test_missing_file(self):
        with self.assertRaisesRegex(params.ParameterError, "cannot read"):
            params.load(case("no_such_file.json"))

    def test_command_fails(self):
        for name in ("missing_key.json", "string_figure.json", "nan_figure.json"):
            status, output, errors = quiet(["rows", case(name)])
            self.assertEqual(status, 1, name)
            self.assertNotIn("bandwidth_mhz", output)
            self.assertIn("model:", errors)

    def test_response_keys_only(self):
        with self.assertRaisesRegex(params.ParameterError, "vdd_v' is missing"):
            params.load(case("response_only.json"))
        parameters = params.load(case("response_only.json"), full=False)
        self.assertEqual(parameters.up_dn_mismatch, 0.0)


# ---- pump gain ---------------------------------------------------------------
def edited(folder, name, change):
    """A copy of a case file with change applied to its JSON object."""
    with open(case(name)) as handle:
        data = json.load(handle)
    change(data)
    path = os.path.join(folder, f"edited_{name}")
    with open(path, "w") as handle:
        json.dump(data, handle)
    return path


def without_pushing(data):
    for key in ("supply_pushing_hz_per_v", "supply_pushing_fast_hz_per_v"):
        data.pop(key)


def figures_of(output):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in output.splitlines() if "=" in line and not line.startswith("note"))}


class PumpGainTest(unittest.TestCase):

    def test_read(self):
        parameters = params.load(case("readme_figures.json"))
        self.assertEqual(parameters.pump_gain, {5: 0.93, 21: 0.88})

    def test_required_in_a_full_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = edited(folder, "readme_figures.json", lambda data: data.pop("pump_gain"))
            with self.assertRaisesRegex(params.ParameterError, "pump_gain' is missing"):
                params.load(path)
            self.assertEqual(params.load(path, gain=False).pump_gain, {})
            status, output, errors = quiet(["rows", path])
            self.assertEqual(status, 1)
            self.assertNotIn("bandwidth_mhz", output)

    def test_bad_entries(self):
        for block, message in (({"code": [21], "gain": [0.0]}, "not a gain between"),
                               ({"code": [21], "gain": [-0.8]}, "not a gain between"),
                               ({"code": [21], "gain": [2.5]}, "not a gain between"),
                               ({"code": [32], "gain": [0.8]}, "a code from 0 to 31"),
                               ({"code": [20.5], "gain": [0.8]}, "a code from 0 to 31"),
                               ({"code": [21, 21], "gain": [0.8, 0.9]}, "code 21 twice"),
                               ({"code": [5, 21], "gain": [0.8]}, "holds 2 values, not 1"),
                               ({"code": [21], "gain": ["0.8"]}, "not a number"),
                               ({"code": [21], "gain": []}, "fewer than 1"),
                               ([0.8, 0.9], "must be an object")):
            with self.subTest(block=block), tempfile.TemporaryDirectory() as folder:
                path = edited(folder, "readme_figures.json", lambda data: data.update(pump_gain=block))
                with self.assertRaisesRegex(params.ParameterError, message):
                    params.load(path)

    def test_rows_take_icp_times_gain(self):
        # Half the gain must give what half the DC current gives at a gain of
        # one, and differ from the full gain.
        def halved(data):
            data["icp_scale_a"] = [0.5 * value for value in data["icp_scale_a"]]
            data["pump_gain"] = {"code": [21], "gain": [1.0]}
        with tempfile.TemporaryDirectory() as folder:
            runs_of = {}
            for name, change in (("gain", lambda data: data.update(pump_gain={"code": [21], "gain": [0.5]})),
                                 ("current", halved),
                                 ("full", lambda data: data.update(pump_gain={"code": [21], "gain": [1.0]}))):
                path = edited(folder, "readme_figures.json", change)
                os.rename(path, os.path.join(folder, f"{name}.json"))
                status, output, errors = quiet(["rows", os.path.join(folder, f"{name}.json")])
                self.assertEqual(status, 0, errors)
                runs_of[name] = figures_of(output)
        for figure in ("bandwidth_mhz", "peaking_db", "phase_margin_deg", "jitter_ps", "jitter_pump_ps",
                       "step_residual_ps"):
            self.assertEqual(runs_of["gain"][figure], runs_of["current"][figure], figure)
        self.assertLess(runs_of["gain"]["bandwidth_mhz"], 0.8 * runs_of["full"]["bandwidth_mhz"])

    def test_rows_name_each_code(self):
        status, output, errors = quiet(["rows", case("readme_figures.json")])
        self.assertEqual(status, 0, errors)
        figures = figures_of(output)
        self.assertEqual(figures["pump_gain_low"], 0.88)
        self.assertEqual(figures["bandwidth_mhz"], figures["bandwidth_c21_mhz"])
        self.assertEqual(figures["bandwidth_upper_mhz"], figures["bandwidth_c05_mhz"])
        self.assertLess(figures["bandwidth_c21_mhz"], figures["bandwidth_c05_mhz"])
        self.assertEqual(figures["peaking_db"], max(figures["peaking_c05_db"], figures["peaking_c21_db"]))
        self.assertIn("bandwidth from code 21", output)

    def test_scale_command(self):
        # The calibration's pick from a file that has no pump gain yet, at
        # the oscillator's own slope and at 0.8 of it, where it picks 6.
        def flatter(data):
            data.pop("pump_gain")
            data["band_frequency_hz"] = [[2e9 + 0.8 * (value - 2e9) for value in row]
                                         for row in data["band_frequency_hz"]]
            data["kvco_window_hz_per_v"] = [0.8 * value for value in data["kvco_window_hz_per_v"]]
            data["kvco_hz_per_v"] *= 0.8
        with tempfile.TemporaryDirectory() as folder:
            path = edited(folder, "readme_figures.json", lambda data: data.pop("pump_gain"))
            status, output, errors = quiet(["scale", path])
            self.assertEqual(status, 0, errors)
            _, rows, _ = quiet(["rows", case("readme_figures.json")])
            self.assertEqual(figures_of(output)["icp_scale"], figures_of(rows)["icp_scale"])
            status, output, errors = quiet(["scale", edited(folder, "readme_figures.json", flatter)])
            self.assertEqual(status, 0, errors)
            self.assertEqual(figures_of(output)["icp_scale"], 6)
        for name in ("missing_key.json", "string_figure.json"):
            status, output, errors = quiet(["scale", case(name)])
            self.assertEqual(status, 1, name)
            self.assertNotIn("icp_scale", output)

    def test_worst_cases_both_orders(self):
        def one(code, bandwidth, peaking, margin, jitter):
            return SimpleNamespace(code=code, jitter=SimpleNamespace(total_s=jitter),
                                   figures=SimpleNamespace(bandwidth_hz=bandwidth, peaking_db=peaking,
                                                           phase_margin_deg=margin))
        first = one(5, 7e6, 1.1, 52.0, 0.6e-12)
        second = one(21, 6e6, 1.3, 55.0, 0.5e-12)
        for order in ([first, second], [second, first]):
            low, high, peak, margin, noisy = worst_cases(order)
            self.assertEqual((low.code, high.code, peak.code, margin.code, noisy.code), (21, 5, 21, 5, 5))
        with self.assertRaises(ModelFailure):
            worst_cases([])


# ---- pump lag ----------------------------------------------------------------
class PumpLagTest(unittest.TestCase):
    """Pump transfer gain (f + (1 - f) / (1 + s tau))."""

    def setUp(self):
        self.parameters = params.load(case("readme_figures.json"))

    def test_read(self):
        self.assertEqual(self.parameters.pump_lag, {5: (1.0, 3e-8), 21: (1.0, 3e-8)})

    def test_all_fast_is_unchanged(self):
        plain = linear.Loop.from_parameters(self.parameters, 1.2e-3 * 0.88, 115e6)
        fast = linear.Loop.from_parameters(self.parameters, 1.2e-3 * 0.88, 115e6, (1.0, 3e-8))
        self.assertEqual(vars(linear.figures(plain)), vars(linear.figures(fast)))
        self.assertEqual(noise.jitter(plain, self.parameters).total_s, noise.jitter(fast, self.parameters).total_s)
        settled = [runs.settle(events.Settings.from_parameters(self.parameters, 1.2e-3 * 0.88, 115e6, lag), 5,
                               0.85)[1] for lag in ((1.0, 0.0), (1.0, 3e-8))]
        self.assertEqual(settled[0], settled[1])

    def test_rows_all_fast_unchanged(self):
        with tempfile.TemporaryDirectory() as folder:
            def other_tau(data):
                data["pump_gain"]["tau_s"] = [1e-9, 1e-9]
            status, first, errors = quiet(["rows", case("readme_figures.json")])
            self.assertEqual(status, 0, errors)
            status, second, errors = quiet(["rows", edited(folder, "readme_figures.json", other_tau)])
            self.assertEqual(status, 0, errors)
        drop = ("cpu_seconds", "pump_tau_c05_ns", "pump_tau_c21_ns")
        self.assertEqual({key: value for key, value in figures_of(first).items() if key not in drop},
                         {key: value for key, value in figures_of(second).items() if key not in drop})

    def test_open_loop_lag(self):
        # At 1 / (2 pi tau) a pump 0.7 fast lags by atan(0.15 / 0.85), 10.01 degrees.
        plain = linear.Loop.from_parameters(self.parameters, 1.2e-3, 115e6)
        lagged = linear.Loop.from_parameters(self.parameters, 1.2e-3, 115e6, (0.7, 30e-9))
        frequency = 1.0 / (2.0 * math.pi * 30e-9)
        ratio = lagged.open_loop(frequency) / plain.open_loop(frequency)
        self.assertAlmostEqual(math.degrees(np.angle(ratio)), -10.0080, delta=1e-3)
        self.assertAlmostEqual(abs(ratio), math.hypot(0.85, 0.15), delta=1e-12)
        self.assertAlmostEqual(abs(lagged.open_loop(1e9) / plain.open_loop(1e9)), 0.7, delta=1e-3)
        self.assertAlmostEqual(abs(lagged.open_loop(1e3) / plain.open_loop(1e3)), 1.0, delta=1e-3)
        self.assertLess(linear.figures(lagged).phase_margin_deg, linear.figures(plain).phase_margin_deg)

    def test_filter_charge(self):
        # A constant current from rest puts i (t - (1 - f) tau (1 - exp(-t / tau))) on the capacitors.
        c1, c2, c3 = 200e-12, 3.5e-12, 1.8e-12
        network = exact.ExactFilter(1600.0, c1, c2, 5000.0, c3, 1.0, 0.0, 0.7, 30e-9)
        current, time = 1e-4, 50e-9
        voltages = network.voltages(network.advance(network.modal([0.0, 0.0, 0.0]), current, time))
        charge = c1 * voltages[0] + c2 * voltages[1] + c3 * voltages[2]
        expected = current * (time - 0.3 * 30e-9 * (1.0 - math.exp(-time / 30e-9)))
        self.assertAlmostEqual(charge / expected, 1.0, delta=1e-9)
        self.assertAlmostEqual(voltages[3], current * (1.0 - math.exp(-time / 30e-9)), delta=1e-12)
        shifted = network.voltages(network.shifted(network.modal(voltages), 0.1))
        self.assertAlmostEqual(shifted[1], voltages[1] + 0.1, delta=1e-9)
        self.assertAlmostEqual(shifted[3], voltages[3], delta=1e-12)

    def test_keys_in_pairs(self):
        def without(*keys):
            return lambda data: [data["pump_gain"].pop(key) for key in keys]
        with tempfile.TemporaryDirectory() as folder:
            for change, message in ((without("tau_s"), "needs 'pump_gain.tau_s'"),
                                    (without("fast_fraction"), "needs 'pump_gain.fast_fraction'")):
                with self.subTest(message=message):
                    with self.assertRaisesRegex(params.ParameterError, message):
                        params.load(edited(folder, "readme_figures.json", change))
            self.assertEqual(params.load(edited(folder, "readme_figures.json", without("fast_fraction", "tau_s")))
                             .pump_lag, {5: (1.0, 0.0), 21: (1.0, 0.0)})

    def test_bad_entries(self):
        for fractions, taus, message in (([float("nan"), 1.0], [3e-8, 3e-8], "not a finite number"),
                                         ([0.7, 1.0], [float("inf"), 3e-8], "not a finite number"),
                                         (["0.7", 1.0], [3e-8, 3e-8], "not a number"),
                                         ([0.0, 1.0], [3e-8, 3e-8], "not between 0 and"),
                                         ([0.7, 1.0], [0.0, 3e-8], "must be positive"),
                                         ([0.7], [3e-8], "holds 1 values, not 2")):
            def change(data):
                data["pump_gain"]["fast_fraction"] = fractions
                data["pump_gain"]["tau_s"] = taus
            with self.subTest(fractions=fractions, taus=taus), tempfile.TemporaryDirectory() as folder:
                with self.assertRaisesRegex(params.ParameterError, message):
                    params.load(edited(folder, "readme_figures.json", change))


class DumpNodeTest(unittest.TestCase):
    """The pumps' dump node at cp, admittance (S / T) s d / (1 + s d)."""

    def setUp(self):
        self.parameters = params.load(case("readme_figures.json"))

    def with_dump(self, folder, codes=(5, 21), charges=(1.0e-12, 1.4e-12), delay=20e-9):
        def change(data):
            data["dump"] = {"code": list(codes), "charge_f": list(charges), "delay_s": delay}
        return edited(folder, "readme_figures.json", change)

    def test_absent_is_none(self):
        self.assertEqual(self.parameters.dump, {5: (0.0, 0.0), 21: (0.0, 0.0)})
        plain = linear.Loop.from_parameters(self.parameters, 1.2e-3, 115e6)
        none = linear.Loop.from_parameters(self.parameters, 1.2e-3, 115e6, dump=(0.0, 0.0))
        self.assertEqual(vars(linear.figures(plain)), vars(linear.figures(none)))

    def test_read(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(params.load(self.with_dump(folder)).dump, {5: (1.0e-12, 20e-9), 21: (1.4e-12, 20e-9)})

    def test_admittance_known(self):
        # At 1 / (2 pi d) the admittance is (S / T) j / (1 + j): S / T / sqrt(2) at 45 degrees.
        loop = linear.Loop.from_parameters(self.parameters, 1.2e-3, 115e6, dump=(1.0e-12, 20e-9))
        s = 1j / 20e-9
        value = loop._dump_admittance(s)
        self.assertAlmostEqual(abs(value), 1.0e-12 / 4e-9 / math.sqrt(2.0), delta=1e-12)
        self.assertAlmostEqual(math.degrees(np.angle(value)), 45.0, delta=1e-9)
        # far below, a capacitance S d / T; far above, a conductance S / T
        low = loop._dump_admittance(1j * 2.0 * math.pi * 1e3)
        self.assertAlmostEqual(low.imag / (2.0 * math.pi * 1e3), 1.0e-12 * 20e-9 / 4e-9, delta=1e-16)
        self.assertAlmostEqual(loop._dump_admittance(1j * 1e13).real, 1.0e-12 / 4e-9, delta=1e-9)

    def test_dump_lowers_the_margin(self):
        plain = linear.figures(linear.Loop.from_parameters(self.parameters, 1.2e-3, 115e6))
        dumped = linear.figures(linear.Loop.from_parameters(self.parameters, 1.2e-3, 115e6, dump=(1.0e-12, 20e-9)))
        self.assertLess(dumped.phase_margin_deg, plain.phase_margin_deg)
        self.assertGreater(dumped.peaking_db, plain.peaking_db)

    def test_rows_carry_the_dump_node(self):
        with tempfile.TemporaryDirectory() as folder:
            status, plain, errors = quiet(["rows", case("readme_figures.json")])
            self.assertEqual(status, 0, errors)
            status, dumped, errors = quiet(["rows", self.with_dump(folder)])
            self.assertEqual(status, 0, errors)
        plain, dumped = figures_of(plain), figures_of(dumped)
        self.assertNotIn("peaking_without_dump_db", plain)
        self.assertEqual(dumped["peaking_without_dump_db"], plain["peaking_db"])
        self.assertEqual(dumped["bandwidth_without_dump_mhz"], plain["bandwidth_mhz"])
        self.assertGreater(dumped["peaking_db"], plain["peaking_db"])
        self.assertLess(dumped["phase_margin_deg"], plain["phase_margin_deg"])
        self.assertNotEqual(dumped["step_residual_ps"], plain["step_residual_ps"])

    def test_worse_code_in_both_orders(self):
        # the code with the larger charge per volt peaks higher, in either order
        for charges, worse in (((1.0e-12, 1.4e-12), "c21"), ((1.4e-12, 1.0e-12), "c05")):
            with self.subTest(charges=charges), tempfile.TemporaryDirectory() as folder:
                status, output, errors = quiet(["rows", self.with_dump(folder, charges=charges)])
                self.assertEqual(status, 0, errors)
                values = figures_of(output)
                self.assertEqual(values["peaking_db"], values[f"peaking_{worse}_db"])

    def test_bad_entries(self):
        for codes, charges, delay, message in (((5, 21), (1e-12, float("nan")), 2e-8, "not a finite number"),
                                               ((5, 21), (1e-12, -1e-12), 2e-8, "must be positive"),
                                               ((5, 21), (1e-12, 1e-12), 0.0, "must be positive"),
                                               ((5, 21), (1e-12, "1e-12"), 2e-8, "not a number"),
                                               ((5,), (1e-12,), 2e-8, "not the pump gain's"),
                                               ((5, 5), (1e-12, 1e-12), 2e-8, "or is there twice"),
                                               ((5, 21), (1e-12,), 2e-8, "holds 2 values, not 1")):
            with self.subTest(codes=codes, charges=charges, delay=delay), \
                    tempfile.TemporaryDirectory() as folder:
                with self.assertRaisesRegex(params.ParameterError, message):
                    params.load(self.with_dump(folder, codes, charges, delay))
        with tempfile.TemporaryDirectory() as folder:
            def garbled(data):
                data["dump"] = [1e-12]
            with self.assertRaisesRegex(params.ParameterError, "must be an object"):
                params.load(edited(folder, "readme_figures.json", garbled))

    def test_exact_filter_ramp(self):
        # A constant current ramps every node at i / (C1 + C2 + C3 + G d) once
        # the filter and the dump node have settled, G d being the dump node's
        # capacitance at low frequency; r trails the C2 node by the ramp times d.
        c1, c2, c3, g, d = 200e-12, 3.5e-12, 1.8e-12, 0.25e-3, 20e-9
        network = exact.ExactFilter(1600.0, c1, c2, 5000.0, c3, dump_conductance_s=g, dump_delay_s=d)
        current = 1e-4
        modes = network.advance(network.modal([0.0, 0.0, 0.0]), current, 20e-6)
        later = network.advance(modes, current, 1e-6)
        slope = (network.vctrl(later) - network.vctrl(modes)) / 1e-6
        self.assertAlmostEqual(slope * (c1 + c2 + c3 + g * d) / current, 1.0, delta=1e-6)
        voltages = network.voltages(later)
        self.assertEqual(len(voltages), 4)
        self.assertAlmostEqual((voltages[1] - voltages[3]) / (slope * d), 1.0, delta=1e-4)
        plain = exact.ExactFilter(1600.0, c1, c2, 5000.0, c3)
        self.assertEqual(len(plain.voltages(plain.modal([0.0, 0.0, 0.0]))), 3)
        # r starts at the C2 node and moves with the others in a shift
        start = network.voltages(network.modal([0.1, 0.2, 0.3]))
        self.assertAlmostEqual(start[3], 0.2, delta=1e-12)
        self.assertAlmostEqual(network.voltages(network.shifted(network.modal([0.1, 0.2, 0.3]), 0.05))[3], 0.25,
                               delta=1e-12)
        with self.assertRaisesRegex(ValueError, "needs a positive delay"):
            exact.ExactFilter(1600.0, c1, c2, 5000.0, c3, dump_conductance_s=g, dump_delay_s=0.0)

    def test_loop_refuses_a_dump_without_delay(self):
        with self.assertRaisesRegex(ValueError, "needs a positive delay"):
            linear.Loop.from_parameters(self.parameters, 1.2e-3, 115e6, dump=(1e-12, 0.0))


class CpLoadTest(unittest.TestCase):
    """The cp node's own capacitance beside C2 and the bias cell's loads on cp, s C / (1 + s tau)."""

    def setUp(self):
        self.parameters = params.load(case("readme_figures.json"))

    def with_load(self, folder, node=0.2e-12, loads=(1.0e-12, 1.2e-12), taus=(3e-9, 13e-9)):
        def change(data):
            data["cp_load"] = {"capacitance_f": node, "load_f": list(loads), "tau_s": list(taus)}
        return edited(folder, "readme_figures.json", change)

    def test_absent_is_none(self):
        self.assertEqual(self.parameters.cp_load, (0.0, ()))

    def test_read(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(params.load(self.with_load(folder)).cp_load,
                             (0.2e-12, ((1.0e-12, 3e-9), (1.2e-12, 13e-9))))

    def test_admittance_known(self):
        # At 1 / tau a load's admittance is C / tau j / (1 + j): C / tau / sqrt(2) at 45 degrees.
        loop = linear.Loop(1.2e-3, 115e6, 8, 1600.0, 200e-12, 4e-12, 2000.0, 1.2e-12, loads=((1.0e-12, 3e-9),))
        value = loop._load_admittance(np.array([1j / 3e-9]))[0]
        self.assertAlmostEqual(abs(value), 1.0e-12 / 3e-9 / math.sqrt(2.0), delta=1e-9)
        self.assertAlmostEqual(math.degrees(np.angle(value)), 45.0, delta=1e-9)
        # far below, the capacitance itself
        low = loop._load_admittance(np.array([1j * 2.0 * math.pi * 1e3]))[0]
        self.assertAlmostEqual(low.imag / (2.0 * math.pi * 1e3), 1.0e-12, delta=1e-17)

    def test_node_beside_c2(self):
        with tempfile.TemporaryDirectory() as folder:
            loaded = params.load(self.with_load(folder))
        loop = linear.Loop.from_parameters(loaded, 1.2e-3, 115e6)
        plain = linear.Loop.from_parameters(self.parameters, 1.2e-3, 115e6)
        self.assertAlmostEqual(loop.c2 - plain.c2, 0.2e-12, delta=1e-18)
        self.assertEqual(loop.loads, ((1.0e-12, 3e-9), (1.2e-12, 13e-9)))
        settings = events.Settings.from_parameters(loaded, 1.2e-3, 115e6)
        self.assertEqual(len(settings.filter.voltages(settings.filter.modal([0.0, 0.0, 0.0]))),
                         3 + (self.parameters.kvco_fast_fraction < 1.0) + 2)

    def test_load_is_a_dump_branch(self):
        # A load C behind tau is the dump node's form with G = C / tau and d = tau.
        c1, c2, c3 = 200e-12, 3.5e-12, 1.8e-12
        loaded = exact.ExactFilter(1600.0, c1, c2, 5000.0, c3, loads=((1.0e-12, 5e-9),))
        dumped = exact.ExactFilter(1600.0, c1, c2, 5000.0, c3, dump_conductance_s=0.2e-3, dump_delay_s=5e-9)
        self.assertEqual(sorted(round(value, 3) for value in loaded.eigenvalues),
                         sorted(round(value, 3) for value in dumped.eigenvalues))
        # a constant current ramps every node at i / (C1 + C2 + C3 + C)
        current = 1e-4
        modes = loaded.advance(loaded.modal([0.0, 0.0, 0.0]), current, 20e-6)
        later = loaded.advance(modes, current, 1e-6)
        slope = (loaded.vctrl(later) - loaded.vctrl(modes)) / 1e-6
        self.assertAlmostEqual(slope * (c1 + c2 + c3 + 1.0e-12) / current, 1.0, delta=1e-6)
        for load in ((0.0, 5e-9), (1e-12, 0.0), (-1e-12, 5e-9)):
            with self.assertRaisesRegex(ValueError, "behind a time constant"):
                exact.ExactFilter(1600.0, c1, c2, 5000.0, c3, loads=(load,))
            with self.assertRaisesRegex(ValueError, "behind a time constant"):
                linear.Loop(1.2e-3, 115e6, 8, 1600.0, c1, c2, 2000.0, c3, loads=(load,))

    def test_loads_lower_the_margin(self):
        with tempfile.TemporaryDirectory() as folder:
            status, plain, errors = quiet(["rows", case("readme_figures.json")])
            self.assertEqual(status, 0, errors)
            status, loaded, errors = quiet(["rows", self.with_load(folder)])
            self.assertEqual(status, 0, errors)
            status, doubled, errors = quiet(["rows", self.with_load(folder, 0.4e-12, (2.0e-12, 2.4e-12))])
            self.assertEqual(status, 0, errors)
        plain, loaded, doubled = figures_of(plain), figures_of(loaded), figures_of(doubled)
        self.assertNotIn("peaking_without_cp_load_db", plain)
        self.assertEqual(loaded["peaking_without_cp_load_db"], plain["peaking_db"])
        self.assertEqual(loaded["bandwidth_without_cp_load_mhz"], plain["bandwidth_mhz"])
        self.assertGreater(loaded["peaking_db"], plain["peaking_db"])
        self.assertGreater(doubled["peaking_db"], loaded["peaking_db"])
        self.assertLess(loaded["phase_margin_deg"], plain["phase_margin_deg"])

    def test_bad_entries(self):
        for node, loads, taus, message in ((-1e-13, (1e-12,), (3e-9,), "is negative"),
                                           (0.0, (1e-12, -1e-12), (3e-9, 13e-9), "must be positive"),
                                           (0.0, (1e-12,), (0.0,), "must be positive"),
                                           (0.0, (1e-12, 1e-12), (3e-9,), "holds 1 values, not 2"),
                                           (0.0, (float("nan"),), (3e-9,), "not a finite number"),
                                           ("0", (1e-12,), (3e-9,), "not a number")):
            with self.subTest(node=node, loads=loads, taus=taus), tempfile.TemporaryDirectory() as folder:
                with self.assertRaisesRegex(params.ParameterError, message):
                    params.load(self.with_load(folder, node, loads, taus))
        with tempfile.TemporaryDirectory() as folder:
            def garbled(data):
                data["cp_load"] = [1e-12]
            with self.assertRaisesRegex(params.ParameterError, "must be an object"):
                params.load(edited(folder, "readme_figures.json", garbled))


# ---- linear loop -------------------------------------------------------------
class SecondOrderLoopTest(unittest.TestCase):
    """R and C1 alone give the textbook type-II loop."""

    def setUp(self):
        self.icp, self.kvco, self.divide = 1.0e-3, 100e6, 8
        self.r, self.c1 = 560.0, 500e-12
        self.loop = linear.Loop(self.icp, self.kvco, self.divide, self.r, self.c1, 0.0, 0.0, 0.0)
        natural_squared = self.icp * self.kvco / (self.divide * self.c1)
        self.natural = math.sqrt(natural_squared)
        self.damping = self.icp * self.kvco * self.r / (self.divide * 2.0 * self.natural)

    def test_bandwidth(self):
        zeta = self.damping
        term = 1.0 + 2.0 * zeta ** 2
        expected = self.natural * math.sqrt(term + math.sqrt(term ** 2 + 1.0)) / (2.0 * math.pi)
        result = linear.figures(self.loop)
        self.assertAlmostEqual(result.bandwidth_hz / expected, 1.0, delta=1e-4)

    def test_peaking(self):
        zeta2 = self.damping ** 2
        x = (math.sqrt(1.0 + 8.0 * zeta2) - 1.0) / (4.0 * zeta2)
        peak = (1.0 + 4.0 * zeta2 * x) / ((1.0 - x) ** 2 + 4.0 * zeta2 * x)
        result = linear.figures(self.loop)
        self.assertAlmostEqual(result.peaking_db, 10.0 * math.log10(peak), delta=1e-3)
        self.assertGreater(result.peaking_db, 0.5)

    def test_phase_margin(self):
        result = linear.figures(self.loop)
        gain = self.loop.open_loop(result.unity_gain_hz)
        self.assertAlmostEqual(abs(gain), 1.0, delta=1e-6)
        omega = 2.0 * math.pi * result.unity_gain_hz
        expected = math.degrees(math.atan(omega * self.r * self.c1))
        self.assertAlmostEqual(result.phase_margin_deg, expected, delta=1e-3)


class NoiseTest(unittest.TestCase):

    def test_flat_oscillator_noise(self):
        # A loop far below 10 kHz passes the free-running oscillator noise.
        parameters = params.load(case("readme_figures.json"))
        parameters.noise = dict(parameters.noise, vco_offset_hz=[1e3, 1e9], vco_dbc_hz=[-100.0, -100.0])
        loop = linear.Loop.from_parameters(parameters, 1e-12, parameters.kvco_hz_per_v)
        result = noise.jitter(loop, parameters)
        power = 2.0 * 1e-10 * (noise.HIGH_HZ - noise.LOW_HZ)
        expected = math.sqrt(power) / (2.0 * math.pi * 2.0e9)
        self.assertAlmostEqual(result.by_source["vco"] / expected, 1.0, delta=1e-3)

    def test_reference_jitter_in_band(self):
        # Well inside the loop the output follows the reference's own timing.
        parameters = params.load(case("readme_figures.json"))
        loop = linear.Loop.from_parameters(parameters, 1.2e-3, parameters.kvco_hz_per_v)
        density = noise.spectra(loop, parameters, np.array([1e4]))["reference"][0]
        timing = 2.0 * parameters.noise["edge_jitter_s"] ** 2 / parameters.reference_hz
        self.assertAlmostEqual(density / ((2.0 * math.pi * 2.0e9) ** 2 * timing), 1.0, delta=1e-3)


class SupplyToneTest(unittest.TestCase):

    def free(self, pushing, amplitude, tone):
        return abs(pushing) * amplitude / tone / math.sqrt(2.0) / (2.0 * math.pi * 2.0e9)

    def loop(self):
        parameters = params.load(case("supply_pushing.json"))
        return parameters, linear.Loop.from_parameters(parameters, 1.2e-3, parameters.kvco_hz_per_v)

    def test_flat_error_known(self):
        # 70 MHz/V and 10 mV at 10 MHz: 70 mrad peak, 3.939 ps rms at 2 GHz.
        flat = SimpleNamespace(error=lambda frequency: 1.0)
        result = noise.supply_tone(flat, -70e6, 10e-3, 10e6, 2.0e9)
        self.assertAlmostEqual(result / 3.9389e-12, 1.0, delta=1e-4)
        self.assertEqual(noise.supply_tone(flat, 70e6, 10e-3, 10e6, 2.0e9), result)
        self.assertAlmostEqual(noise.supply_tone(flat, -70e6, 10e-3, 100e6, 2.0e9) / result, 0.1, delta=1e-9)

    def test_pushing_static_fast_and_corner(self):
        tau = 200e-9
        corner = 1.0 / (2.0 * math.pi * tau)
        low = noise.supply_pushing(-70e6, -105e6, tau, 1.0)
        high = noise.supply_pushing(-70e6, -105e6, tau, 1e10)
        middle = noise.supply_pushing(-70e6, -105e6, tau, corner)
        self.assertAlmostEqual(low.real / -70e6, 1.0, delta=1e-5)
        self.assertAlmostEqual(high.real / -105e6, 1.0, delta=1e-5)
        # -70 - 35 j / (1 + j) at the corner
        self.assertAlmostEqual(middle.real / -87.5e6, 1.0, delta=1e-9)
        self.assertAlmostEqual(middle.imag / -17.5e6, 1.0, delta=1e-9)
        self.assertEqual(noise.supply_pushing(-70e6, -70e6, 0.0, 1e6), -70e6)

    def test_pushing_bad_values(self):
        for static, fast, tau in ((float("nan"), -105e6, 2e-7), (-70e6, None, 2e-7), (-70e6, -105e6, 0.0),
                                  (-70e6, -105e6, float("inf"))):
            with self.assertRaises(ValueError, msg=repr((static, fast, tau))):
                noise.supply_pushing(static, fast, tau, 1e6)
        with self.assertRaises(ValueError):
            noise.supply_pushing(-70e6, -105e6, 2e-7, 0.0)

    def test_loop_far_above_bandwidth(self):
        parameters, loop = self.loop()
        result = noise.supply_tone(loop, -105e6, 10e-3, 1e9, 2.0e9)
        self.assertAlmostEqual(result / self.free(-105e6, 10e-3, 1e9), 1.0, delta=0.01)

    def test_loop_in_band_suppressed(self):
        parameters, loop = self.loop()
        result = noise.supply_tone(loop, -71.6e6, 10e-3, 1e4, 2.0e9)
        self.assertLess(result / self.free(-71.6e6, 10e-3, 1e4), 1e-3)

    def test_bad_tone_arguments(self):
        flat = SimpleNamespace(error=lambda frequency: 1.0)
        for pushing in (None, float("nan"), complex(float("inf"), 0.0), "-70e6"):
            with self.assertRaises(ValueError, msg=repr(pushing)):
                noise.supply_tone(flat, pushing, 10e-3, 10e6, 2.0e9)
        with self.assertRaises(ValueError):
            noise.supply_tone(flat, -70e6, 10e-3, 0.0, 2.0e9)

    def test_keys_read(self):
        parameters = params.load(case("supply_pushing.json"))
        self.assertEqual(parameters.supply_pushing_hz_per_v, -7.16e7)
        self.assertEqual(parameters.supply_pushing_fast_hz_per_v, -1.05e8)
        with tempfile.TemporaryDirectory() as folder:
            path = edited(folder, "readme_figures.json", without_pushing)
            self.assertIsNone(params.load(path).supply_pushing_hz_per_v)
        with self.assertRaisesRegex(params.ParameterError, "supply_pushing_fast_hz_per_v' beside it"):
            params.load(case("supply_pushing_only.json"))

    def test_nan_pushing_fails(self):
        with self.assertRaisesRegex(params.ParameterError, "supply_pushing_hz_per_v' holds nan"):
            params.load(case("supply_pushing_nan.json"))
        status, output, errors = quiet(["rows", case("supply_pushing_nan.json")])
        self.assertEqual(status, 1)
        self.assertNotIn("supply_tone_jitter_fs_1", output)

    def test_missing_pushing_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            status, output, errors = quiet(["rows", edited(folder, "readme_figures.json", without_pushing)])
        self.assertEqual(status, 1)
        self.assertIn("supply_pushing_hz_per_v", errors)
        self.assertNotIn("supply_tone_jitter_fs_1", output)

    def test_rows_print_tones(self):
        # Far above both the loop and the slow corner the fast pushing counts.
        status, output, errors = quiet(["rows", case("supply_pushing.json")])
        self.assertEqual(status, 0, errors)
        printed = dict(line.split(" = ") for line in output.splitlines() if " = " in line)
        for name in ("1mhz", "10mhz", "100mhz"):
            self.assertIn(f"supply_tone_jitter_fs_{name}", printed)
        far = float(printed["supply_tone_jitter_fs_100mhz"]) * 1e-15
        self.assertAlmostEqual(far / self.free(-105e6, 10e-3, 100e6), 1.0, delta=0.1)
        self.assertLess(float(printed["supply_tone_jitter_fs_1mhz"]) * 1e-15, self.free(-105e6, 10e-3, 1e6))


# ---- exact filter ------------------------------------------------------------
class ExactFilterTest(unittest.TestCase):

    def test_charge_from_rest(self):
        r, c1, c2, current, time = 1600.0, 200e-12, 3.5e-12, 1e-3, 3e-9
        network = exact.ExactFilter(r, c1, c2, 1e18, 1e-12)
        voltages = network.voltages(network.advance(network.modal([0.0, 0.0, 0.0]), current, time))
        total = c1 + c2
        tau = r * c1 * c2 / total
        difference = current * r * c1 / total * (1.0 - math.exp(-time / tau))
        across_c2 = (current * time + c1 * difference) / total
        self.assertAlmostEqual(voltages[1] / across_c2, 1.0, delta=1e-9)
        self.assertAlmostEqual(voltages[0] / (across_c2 - difference), 1.0, delta=1e-9)

    def test_third_pole_discharge(self):
        r3, c3, time = 5000.0, 1.76e-12, 10e-9
        network = exact.ExactFilter(1600.0, 1.0, 1.0, r3, c3)
        modes = network.modal([0.0, 0.0, 1.0])
        tau = r3 * c3
        self.assertAlmostEqual(network.vctrl_after(modes, 0.0, time), math.exp(-time / tau), delta=1e-9)
        self.assertAlmostEqual(network.vctrl_integral(modes, 0.0, time) / (tau * (1.0 - math.exp(-time / tau))),
                               1.0, delta=1e-9)

    def test_steps_compose(self):
        parameters = params.load(case("readme_figures.json"))
        network = events.Settings.from_parameters(parameters, 1.2e-3, 1.15e8).filter
        modes = network.modal([0.8, 0.9, 0.7])
        once = network.advance(modes, 0.6e-3, 3e-9)
        twice = network.advance(network.advance(modes, 0.6e-3, 1e-9), 0.6e-3, 2e-9)
        for first, second in zip(network.voltages(once), network.voltages(twice)):
            self.assertAlmostEqual(first, second, delta=1e-12)


# ---- event-driven loop -------------------------------------------------------
class StepResidualTest(unittest.TestCase):

    def test_residual_of_known_decay(self):
        tau, amplitude, settled = 0.2e-6, -40e-12, 3e-12
        records = [(time, settled + amplitude * math.exp(-time / tau), 0.0)
                   for time in np.arange(0.0, 1.2e-6, 4e-9)]
        result = events.residual(records, settled, 0.5e-6, 1.0e-6)
        self.assertAlmostEqual(result / (abs(amplitude) * math.exp(-0.5e-6 / tau)), 1.0, delta=0.03)

    def test_event_loop_follows_linear_step(self):
        # A reference step on a loop with no mismatch and no reset pulse follows
        # the linear model's step response once the first cycles are past.
        parameters = params.load(case("readme_figures.json"))
        parameters.up_dn_mismatch = 0.0
        parameters.pfd_min_pulse_s = 0.0
        settings = events.Settings.from_parameters(parameters, 1.2e-3, parameters.kvco_hz_per_v)
        loop, settled = runs.settle(settings, 8, 0.8)
        start = loop.time
        loop.shift_reference(125e-12)
        loop.run(start + 0.6e-6)
        records = [(time - start, offset - settled) for time, offset, _ in loop.records if time > start]

        small = linear.Loop.from_parameters(parameters, 1.2e-3, parameters.kvco_hz_per_v)
        poly = np.polynomial.polynomial
        branch = [1.0, small.r * small.c1]
        admittance = poly.polyadd(poly.polyadd(poly.polymul([0.0, small.c2], poly.polymul(branch, [1.0, small.r3 * small.c3])),
                                               poly.polymul([0.0, small.c1], [1.0, small.r3 * small.c3])),
                                  poly.polymul([0.0, small.c3], branch))
        gain = small.icp_a * small.kvco / small.divide
        numerator = poly.polymul([gain], branch)
        denominator = poly.polyadd(poly.polymul([0.0, 1.0], admittance), numerator)
        times = np.array([time for time, _ in records])
        _, response = signal.step(signal.lti(numerator[::-1], denominator[::-1]), T=times)
        late = times > 0.2e-6
        expected = 125e-12 * (1.0 - response[late])
        measured = np.array([offset for _, offset in records])[late]
        self.assertLess(np.max(np.abs(measured - expected)), 0.1e-12)
        self.assertGreater(np.max(np.abs(measured)), 1e-12)

    def test_settled_offset_refuses_a_moving_loop(self):
        records = [(index * 4e-9, index * 1e-15, 0.0) for index in range(100)]
        with self.assertRaises(events.LoopError):
            events.settled_offset(records)

    def test_phase_slips(self):
        period = 4e-9
        records = [(0.0, 0.0, 1e-9), (4e-9, 0.0, -9e-9), (8e-9, 0.0, 2e-9)]
        self.assertEqual(events.phase_slips(records, period), 2)
        self.assertEqual(events.phase_slips([(0.0, 0.0, 3.9e-9)], period), 0)

    def test_weights(self):
        self.assertEqual(events.weights(0), (16, 0, 0))
        self.assertEqual(events.weights(15), (1, 15, 0))
        self.assertEqual(events.weights(16), (0, 16, 1))
        self.assertEqual(events.weights(31), (15, 1, 1))

    def test_missing_pulse_needs_the_monitor(self):
        parameters = params.load(case("readme_figures.json"))
        settings = events.Settings.from_parameters(parameters, 1.2e-3, parameters.kvco_hz_per_v)
        settled = {5: runs.settle(settings, 5, 0.8)}
        caught = runs.missing_pulse(settled, 5)
        self.assertTrue(caught.pair_error)
        self.assertTrue(caught.relocked)
        unwatched = runs.missing_pulse(settled, 5, monitor=False)
        self.assertFalse(unwatched.relocked)
        self.assertGreater(abs(unwatched.final_error_s), settings.lsb)


# ---- worst-of picks ----------------------------------------------------------
class PickTest(unittest.TestCase):

    def test_worst_step_both_orders(self):
        small = SimpleNamespace(residual_s=2e-12, old=1, new=2)
        large = SimpleNamespace(residual_s=5e-12, old=3, new=4)
        self.assertIs(runs.worst_residual([small, large]), large)
        self.assertIs(runs.worst_residual([large, small]), large)
        with self.assertRaises(events.LoopError):
            runs.worst_residual([])

    def test_residual_takes_magnitude_both_signs(self):
        records = [(0.6e-6, 3e-12, 0.0), (0.7e-6, -5e-12, 0.0)]
        self.assertAlmostEqual(events.residual(records, 0.0, 0.5e-6, 1e-6), 5e-12)
        records = [(0.6e-6, -5e-12, 0.0), (0.7e-6, 3e-12, 0.0)]
        self.assertAlmostEqual(events.residual(records, 0.0, 0.5e-6, 1e-6), 5e-12)
        with self.assertRaises(events.LoopError):
            events.residual(records, 0.0, 2e-6, 3e-6)

    def test_nearer_band_both_orders(self):
        self.assertEqual(logic.nearer((3, 505), (4, 514), 512), (4, 514))
        self.assertEqual(logic.nearer((4, 514), (3, 505), 512), (4, 514))
        self.assertEqual(logic.nearer((3, 510), (4, 514), 512), (3, 510))

    def test_band_search_nearest(self):
        # counts at the search preset for bands 0 to 7
        counts = [470, 482, 494, 506, 518, 530, 542, 554]
        measured = []

        def measure(band):
            measured.append(band)
            return counts[band]

        result = logic.band_search(measure, 508)
        self.assertEqual(result.band, 3)
        self.assertEqual(len(measured), 3)
        result = logic.band_search(measure, 516)
        self.assertEqual(result.band, 4)
        self.assertFalse(result.failed)
        result = logic.band_search(measure, 600)
        self.assertEqual(result.band, 7)
        self.assertTrue(result.failed)
        del measured[:]
        result = logic.band_search(measure, 472)
        self.assertEqual((result.band, result.windows, len(measured)), (0, 4, 4))
        self.assertFalse(result.failed)

    def test_calibration_checks(self):
        counter = logic.Counter(250e6, 8, np.random.default_rng(1))
        counts = {2: 8100, 4: 8200}
        result = logic.calibrate(counts.get, counter, 512)
        self.assertEqual(result.presets, (2, 4))
        self.assertFalse(result.failed)
        self.assertAlmostEqual(result.lock_vctrl_v, 0.75 + 0.2 * 92 / 100)
        self.assertEqual(result.icp_scale, 3)
        self.assertEqual(logic.calibrate(lambda preset: 8100 + 50 * preset, counter, 518).presets, (0, 2))
        self.assertEqual(logic.calibrate(lambda preset: 8100 + 50 * preset, counter, 506).presets, (4, 6))
        flat = {2: 8190, 4: 8200}
        self.assertTrue(logic.calibrate(flat.get, counter, 512).failed)
        high = {2: 7900, 4: 8000}
        self.assertTrue(logic.calibrate(high.get, counter, 512).failed)

    def test_icp_scale(self):
        self.assertEqual(logic.choose_icp_scale(120e6), 3)
        self.assertEqual(logic.choose_icp_scale(120e6 / 1.3), 6)
        self.assertEqual(logic.choose_icp_scale(84e6), 7)
        self.assertEqual(logic.choose_icp_scale(120e6 / 0.8), 1)
        self.assertEqual(logic.choose_icp_scale(120e6 / 0.2), 0)

    def test_presets_bracket(self):
        self.assertEqual(logic.calibration_presets(0.80), (1, 3))
        self.assertEqual(logic.calibration_presets(0.97), (3, 5))
        self.assertEqual(logic.calibration_presets(0.40), (0, 2))
        self.assertEqual(logic.calibration_presets(1.30), (5, 7))

    def test_next_code(self):
        self.assertEqual(logic.next_code(31, 2), 0)
        self.assertEqual(logic.next_code(0, 20), 31)
        self.assertEqual(logic.next_code(0, 16), 1)
        self.assertEqual(logic.next_code(7, 7), 7)

    def test_counter_quantisation(self):
        generator = np.random.default_rng(1)
        counter = logic.Counter(250e6, 8, generator)
        counts = {counter.count(2.0e9 * (1 + 0.3 / 8192), 8192) for _ in range(200)}
        self.assertEqual(counts, {8192, 8193})


# ---- commands ----------------------------------------------------------------
class CommandTest(unittest.TestCase):

    def test_plant_include(self):
        with tempfile.TemporaryDirectory() as folder:
            out = os.path.join(folder, "plant.svh")
            status, _, errors = quiet(["plant", case("readme_figures.json"), out])
            self.assertEqual(status, 0, errors)
            with open(out) as handle:
                text = handle.read()
        self.assertTrue(text.startswith("// Generated by python3 -m model plant"))
        self.assertIn("localparam int  PLANT_LOCK_BAND          = 4;", text)
        self.assertIn("function automatic real plant_icp_a(input int icp_scale);", text)


if __name__ == "__main__":
    unittest.main()


# ---- two-part tuning ---------------------------------------------------------
class TwoPartTuningTest(unittest.TestCase):
    """K (a + (1 - a) / (1 + s tau)), with the slow state x following vctrl."""

    def setUp(self):
        self.parameters = params.load(case("tuning_full.json"))
        self.gain = 1.2e8
        self.fast = self.parameters.kvco_fast_fraction
        self.tau = self.parameters.kvco_slow_tau_s

    def test_files_read(self):
        self.assertAlmostEqual(self.fast, 0.87)
        self.assertAlmostEqual(self.tau, 250e-9)
        response = params.load(case("tuning_two_part.json"), full=False)
        self.assertAlmostEqual(response.kvco_fast_fraction, 0.87)
        self.assertAlmostEqual(response.kvco_slow_tau_s, 250e-9)

    def test_single_part_without_keys(self):
        for parameters in (params.load(case("readme_figures.json")),
                           params.load(case("response_only.json"), full=False)):
            self.assertEqual(parameters.kvco_fast_fraction, 1.0)
            self.assertEqual(parameters.kvco_slow_tau_s, 0.0)

    def test_parameter_errors(self):
        for name, message in (("tuning_fraction_only", "needs 'kvco_slow_tau_s'"),
                              ("tuning_tau_only", "needs 'kvco_fast_fraction'"),
                              ("tuning_fraction_zero", r"must lie in \(0, 1\]"),
                              ("tuning_fraction_above", r"must lie in \(0, 1\]"),
                              ("tuning_tau_negative", "kvco_slow_tau_s' must be positive"),
                              ("tuning_fraction_text", "not a number")):
            with self.subTest(name=name):
                with self.assertRaisesRegex(params.ParameterError, message):
                    params.load(case(name + ".json"), full=False)
                status, output, errors = quiet(["response", case(name + ".json"), "--code", "0",
                                                "--phase-error-s", "0", "--frequency-error-hz", "0",
                                                "--step-s", "125e-12", "--span-s", "1e-7", "--out", os.devnull])
                self.assertEqual(status, 1)
                self.assertIn("model:", errors)

    # ---- linear part ---------------------------------------------------------
    def test_linear_gain(self):
        loop = linear.Loop.from_parameters(self.parameters, 1.2e-3, self.gain)
        self.assertAlmostEqual(abs(loop.tuning_gain(np.array(0j))) / self.gain, 1.0, delta=1e-12)
        high = loop.tuning_gain(np.array(1j * 2.0 * math.pi * 1e12))
        self.assertAlmostEqual(abs(high) / (self.fast * self.gain), 1.0, delta=1e-4)
        corner = loop.tuning_gain(np.array(1j / self.tau)) / self.gain
        self.assertAlmostEqual(corner.real, self.fast + (1.0 - self.fast) / 2.0, delta=1e-12)
        self.assertAlmostEqual(corner.imag, -(1.0 - self.fast) / 2.0, delta=1e-12)

    def test_linear_open_loop_carries_both_parts(self):
        single = linear.Loop.from_parameters(params.load(case("readme_figures.json")), 1.2e-3, self.gain)
        double = linear.Loop.from_parameters(self.parameters, 1.2e-3, self.gain)
        frequency = 1.0 / (2.0 * math.pi * self.tau)
        ratio = double.open_loop(frequency) / single.open_loop(frequency)
        self.assertAlmostEqual(ratio, self.fast + (1.0 - self.fast) / (1.0 + 1j), delta=1e-12)
        self.assertAlmostEqual(abs(double.open_loop(1e3) / single.open_loop(1e3)), 1.0, delta=1e-3)
        noise_ratio = double.vctrl_to_output(1e9) / single.vctrl_to_output(1e9)
        self.assertAlmostEqual(abs(noise_ratio), self.fast, delta=1e-3)

    def test_linear_single_part_unchanged(self):
        parameters = params.load(case("readme_figures.json"))
        loop = linear.Loop.from_parameters(parameters, 1.2e-3, self.gain)
        plain = linear.Loop(1.2e-3, self.gain, parameters.divide, parameters.filter["r_ohm"],
                            parameters.filter["c1_f"], parameters.filter["c2_f"], parameters.filter["r3_ohm"],
                            parameters.cvctrl_f + parameters.filter["c3_f"])
        frequencies = np.logspace(3, 9, 13)
        s = 1j * 2.0 * math.pi * frequencies
        expected = plain.icp_a * plain.impedance(s) * self.gain / (plain.divide * s)
        self.assertTrue(np.allclose(loop.open_loop(frequencies), expected, rtol=1e-12, atol=0.0))

    # ---- event-driven part ---------------------------------------------------
    def _held_step(self, fast, tau, time):
        self.parameters.kvco_fast_fraction = fast
        self.parameters.kvco_slow_tau_s = tau
        settings = events.Settings.from_parameters(self.parameters, 1.2e-3, self.gain)
        before, after, start_hz = 0.80, 0.82, 2.0e9
        loop = events.Loop(settings, 0, before, start_hz, 0.0, 1.0)
        self.assertAlmostEqual(loop.frequency(), start_hz, delta=1e-3)
        # vctrl stepped and held with no pump current, the slow state left behind
        state = [after, after, after] + ([before] if settings.filter.size == 4 else [])
        loop.modes = settings.filter.modal(state)
        loop._advance(time)
        return loop, start_hz, after - before

    def test_events_held_step_phase(self):
        for time in (0.3 * self.tau, self.tau, 3.0 * self.tau):
            loop, start_hz, step = self._held_step(self.fast, self.tau, time)
            lag = (1.0 - self.fast) * self.tau * (1.0 - math.exp(-time / self.tau))
            expected = start_hz * time + self.gain * step * (time - lag)
            self.assertAlmostEqual(loop.phase / expected, 1.0, delta=1e-12)
            # the lag alone, to catch a factor of two in the slow part
            self.assertAlmostEqual((start_hz * time + self.gain * step * time - loop.phase)
                                   / (self.gain * step * lag), 1.0, delta=1e-6)
            settled = self.fast + (1.0 - self.fast) * (1.0 - math.exp(-time / self.tau))
            self.assertAlmostEqual((loop.frequency() - start_hz) / (self.gain * step * settled), 1.0, delta=1e-9)
            self.assertAlmostEqual(loop.vctrl(), 0.82, delta=1e-12)

    def test_events_single_part_unchanged(self):
        time = 100e-9
        loop, start_hz, step = self._held_step(1.0, 0.0, time)
        self.assertEqual(loop.settings.filter.size, 3)
        self.assertAlmostEqual(loop.phase / ((start_hz + self.gain * step) * time), 1.0, delta=1e-12)

    def test_events_start_at_rest(self):
        settings = events.Settings.from_parameters(self.parameters, 1.2e-3, self.gain)
        loop = events.from_enable(settings, 3, 0.9, 2.001e9, 0.0)
        voltages = settings.filter.voltages(loop.modes)
        self.assertEqual(len(voltages), 4)
        for voltage in voltages:
            self.assertAlmostEqual(voltage, 0.9, delta=1e-12)
        self.assertEqual(settings.fast_fraction, 0.87)
        self.assertEqual(settings.slow_tau_s, 250e-9)

    def test_events_closed_loop_follows_linear(self):
        # The reference step of the single-part test above, with the tuning's
        # slow pole and zero in the closed form as well.
        parameters = self.parameters
        parameters.up_dn_mismatch = 0.0
        parameters.pfd_min_pulse_s = 0.0
        parameters.kvco_slow_tau_s = 60e-9
        settings = events.Settings.from_parameters(parameters, 1.2e-3, parameters.kvco_hz_per_v)
        loop, settled = runs.settle(settings, 8, 0.8)
        start = loop.time
        loop.shift_reference(125e-12)
        loop.run(start + 0.6e-6)
        records = [(time - start, offset - settled) for time, offset, _ in loop.records if time > start]

        small = linear.Loop.from_parameters(parameters, 1.2e-3, parameters.kvco_hz_per_v)
        poly = np.polynomial.polynomial
        branch = [1.0, small.r * small.c1]
        pole = [1.0, small.r3 * small.c3]
        admittance = poly.polyadd(poly.polyadd(poly.polymul([0.0, small.c2], poly.polymul(branch, pole)),
                                               poly.polymul([0.0, small.c1], pole)),
                                  poly.polymul([0.0, small.c3], branch))
        tau = small.slow_tau
        gain = small.icp_a * small.kvco / small.divide
        numerator = poly.polymul([gain], poly.polymul(branch, [1.0, small.fast_fraction * tau]))
        denominator = poly.polyadd(poly.polymul(poly.polymul([0.0, 1.0], admittance), [1.0, tau]), numerator)
        times = np.array([time for time, _ in records])
        _, response = signal.step(signal.lti(numerator[::-1], denominator[::-1]), T=times)
        late = times > 0.2e-6
        expected = 125e-12 * (1.0 - response[late])
        measured = np.array([offset for _, offset in records])[late]
        # The slow tail is about 12 ps here, and the DC gain alone misses it by 2 ps.
        self.assertLess(np.max(np.abs(measured - expected)), 0.25e-12)
        self.assertGreater(np.max(np.abs(measured)), 5e-12)

        # the same step read with the DC gain alone must miss
        numerator = poly.polymul([gain], branch)
        denominator = poly.polyadd(poly.polymul([0.0, 1.0], admittance), numerator)
        _, single = signal.step(signal.lti(numerator[::-1], denominator[::-1]), T=times)
        self.assertGreater(np.max(np.abs(measured - 125e-12 * (1.0 - single[late]))), 1e-12)
