# ------------------------------------------------------------------------------
# linear.py              open and closed loop, bandwidth, peaking, margin
# ------------------------------------------------------------------------------

from types import SimpleNamespace

import numpy as np
from scipy.optimize import brentq, minimize_scalar

from model.filter import pump_lags

TWO_PI = 2.0 * np.pi


class Loop:
    """Small-signal loop at the reference rate.

    The two weighted pumps together give Icp / (2 pi) per radian of reference
    phase at every code, because their weights sum to one.
    """

    def __init__(self, icp_a, kvco_hz_per_v, divide, r_ohm, c1_f, c2_f, r3_ohm, c3_f,
                 fast_fraction=1.0, slow_tau_s=0.0, pump_fast_fraction=1.0, pump_tau_s=0.0, delay_s=None,
                 dump=(0.0, 0.0), period_s=4e-9, loads=(), pump_parts=None):
        if not 0.0 < fast_fraction <= 1.0:
            raise ValueError(f"fast fraction {fast_fraction} is not in (0, 1]")
        if fast_fraction < 1.0 and slow_tau_s <= 0.0:
            raise ValueError("a slow tuning part needs a positive time constant")
        pump_fast_fraction, pump_parts = pump_lags(pump_fast_fraction, pump_tau_s, pump_parts)
        dump_charge, dump_delay = dump
        if dump_charge < 0.0 or (dump_charge > 0.0 and not dump_delay > 0.0):
            raise ValueError(f"a dump node of {dump_charge} F per cycle needs a positive delay, not {dump_delay}")
        if not period_s > 0.0:
            raise ValueError(f"a reference period of {period_s} s")
        for capacitance, tau in loads:
            if not (capacitance > 0.0 and tau > 0.0):
                raise ValueError(f"a load of {capacitance} F behind a time constant of {tau} s on cp")
        self.loads = tuple(loads)
        self.dump_charge = dump_charge
        self.dump_delay = dump_delay
        self.period = period_s
        self.pump_fast_fraction = pump_fast_fraction
        self.pump_parts = pump_parts
        self.icp_a = icp_a
        self.kvco = kvco_hz_per_v
        self.fast_fraction = fast_fraction
        self.slow_tau = slow_tau_s
        self.divide = divide
        self.r = r_ohm
        self.c1 = c1_f
        self.c2 = c2_f
        self.r3 = r3_ohm
        self.c3 = c3_f
        self.delay = delay_s

    @classmethod
    def from_parameters(cls, parameters, icp_a, kvco_hz_per_v, pump_lag=(1.0, 0.0), dump=(0.0, 0.0),
                        pump_parts=None, cp_load=None):
        """The loop of a parameter file. The cp node's own capacitance from the
        pumps and bias cell sits beside C2, and its loads behind their
        resistances are carried as they are, unless cp_load is given: a
        step record of the pumps holds them, and carries (0, ())."""
        loop_filter = parameters.filter
        node_f, loads = parameters.cp_load if cp_load is None else cp_load
        return cls(icp_a, kvco_hz_per_v, parameters.divide, loop_filter["r_ohm"], loop_filter["c1_f"],
                   loop_filter["c2_f"] + node_f, loop_filter["r3_ohm"], parameters.cvctrl_f + loop_filter["c3_f"],
                   parameters.kvco_fast_fraction, parameters.kvco_slow_tau_s, *pump_lag,
                   dump=dump, period_s=1.0 / parameters.reference_hz, loads=loads, pump_parts=pump_parts)

    @classmethod
    def from_carried(cls, parameters, icp_a, kvco_hz_per_v, carried):
        """The loop with the pumps as pumpstep.carried gives them: icp_a
        times their gain, their lags, and the cp node they leave."""
        return cls.from_parameters(parameters, icp_a * carried.gain, kvco_hz_per_v, dump=carried.dump,
                                   pump_parts=carried.parts, cp_load=carried.cp_load)

    # ---- pumps ---------------------------------------------------------------
    def pump_transfer(self, s):
        """Pump charge per unit of error over the settled one, fast part and
        the parts behind their lags."""
        total = self.pump_fast_fraction * np.ones_like(s)
        for fraction, tau in self.pump_parts:
            total = total + fraction / (1.0 + s * tau)
        return total

    # ---- oscillator ----------------------------------------------------------
    def tuning_gain(self, s):
        """Oscillator gain (Hz/V), the fast part and the part behind the slow pole."""
        slow = 1.0 - self.fast_fraction
        if slow == 0.0:
            return self.kvco * np.ones_like(s)
        return self.kvco * (self.fast_fraction + slow / (1.0 + s * self.slow_tau))

    # ---- filter --------------------------------------------------------------
    def _series_branch(self, s):
        return s * self.c1 / (1.0 + s * self.r * self.c1)

    def _third_pole(self, s):
        return 1.0 + s * self.r3 * self.c3

    def _dump_admittance(self, s):
        """The pumps' dump node seen from cp: each cycle the pumps take Q = S
        (cp - vrep) from cp, and vrep follows cp after its mean delay d, so
        that Y = (S / T) s d / (1 + s d), a capacitance S d / T at low
        frequency and a conductance S / T at high."""
        if self.dump_charge == 0.0:
            return np.zeros_like(s)
        return self.dump_charge / self.period * s * self.dump_delay / (1.0 + s * self.dump_delay)

    def _load_admittance(self, s):
        """Loads on cp from the bias cell's averaging networks, each a
        capacitance C behind a resistance: s C / (1 + s tau)."""
        total = np.zeros_like(s)
        for capacitance, tau in self.loads:
            total = total + s * capacitance / (1.0 + s * tau)
        return total

    def _cp_admittance(self, s):
        return (s * self.c2 + self._series_branch(s) + s * self.c3 / self._third_pole(s)
                + self._dump_admittance(s) + self._load_admittance(s))

    def impedance(self, s):
        """vctrl over pump current (ohm)."""
        return 1.0 / (self._cp_admittance(s) * self._third_pole(s))

    def resistor_r_to_vctrl(self, s):
        """vctrl over a voltage source in series with R."""
        return self._series_branch(s) * self.impedance(s)

    def resistor_r3_to_vctrl(self, s):
        """vctrl over a voltage source in series with R3."""
        others = s * self.c2 + self._series_branch(s) + self._dump_admittance(s) + self._load_admittance(s)
        return 1.0 / (self._third_pole(s) + s * self.c3 / others)

    # ---- loop ----------------------------------------------------------------
    def loop_gain(self, s):
        """Open-loop gain at a complex frequency, behind the loop delay if one is given."""
        gain = self.icp_a * self.pump_transfer(s) * self.impedance(s) * self.tuning_gain(s) / (self.divide * s)
        if self.delay is not None:
            gain = gain * np.exp(-s * self.delay)
        return gain

    def open_loop(self, frequency_hz):
        return self.loop_gain(1j * TWO_PI * np.asarray(frequency_hz, dtype=float))

    def closed_loop(self, frequency_hz):
        """Output phase over reference phase, divided by N (1 at DC)."""
        gain = self.open_loop(frequency_hz)
        return gain / (1.0 + gain)

    def error(self, frequency_hz):
        """Output phase over oscillator phase noise."""
        return 1.0 / (1.0 + self.open_loop(frequency_hz))

    def vctrl_to_output(self, frequency_hz):
        """Output phase (rad) over a voltage at vctrl, in the closed loop."""
        s = 1j * TWO_PI * np.asarray(frequency_hz, dtype=float)
        return TWO_PI * self.tuning_gain(s) / s * self.error(frequency_hz)


# ---- figures -----------------------------------------------------------------
GRID_LOW_HZ  = 1e3
GRID_HIGH_HZ = 1e10


def _magnitude_db(loop, frequency):
    return 20.0 * np.log10(abs(loop.closed_loop(frequency)))


def figures(loop):
    """Bandwidth, peaking and phase margin of a loop."""
    grid = np.logspace(np.log10(GRID_LOW_HZ), np.log10(GRID_HIGH_HZ), 4001)
    magnitude = 20.0 * np.log10(np.abs(loop.closed_loop(grid)))

    # peak, refined between the grid's neighbours
    index = int(np.argmax(magnitude))
    if 0 < index < len(grid) - 1:
        best = minimize_scalar(lambda log_f: -_magnitude_db(loop, 10.0 ** log_f),
                               bounds=(np.log10(grid[index - 1]), np.log10(grid[index + 1])),
                               method="bounded", options={"xatol": 1e-9})
        peaking = max(float(-best.fun), float(magnitude[index]))
    else:
        peaking = float(magnitude[index])
    peaking = max(peaking, 0.0)

    # -3 dB point above the peak
    threshold = -10.0 * np.log10(2.0)
    below = np.nonzero((magnitude < threshold) & (np.arange(len(grid)) > index))[0]
    if len(below) == 0:
        raise ValueError("the closed loop does not fall 3 dB below 10 GHz")
    upper = below[0]
    bandwidth = brentq(lambda log_f: _magnitude_db(loop, 10.0 ** log_f) - threshold,
                       np.log10(grid[upper - 1]), np.log10(grid[upper]), xtol=1e-12)

    # unity gain and margin
    gain_db = 20.0 * np.log10(np.abs(loop.open_loop(grid)))
    crossings = np.nonzero((gain_db[:-1] >= 0.0) & (gain_db[1:] < 0.0))[0]
    if len(crossings) == 0:
        raise ValueError("the open loop never falls through unity gain")
    start = crossings[-1]
    unity = 10.0 ** brentq(lambda log_f: 20.0 * np.log10(abs(loop.open_loop(10.0 ** log_f))),
                           np.log10(grid[start]), np.log10(grid[start + 1]), xtol=1e-12)
    # The delay's lag is taken apart, so that a lag past 180 degrees is not wrapped.
    lag = 0.0 if loop.delay is None else TWO_PI * unity * loop.delay
    margin = 180.0 + np.degrees(np.angle(loop.open_loop(unity) * np.exp(1j * lag)) - lag)

    return SimpleNamespace(bandwidth_hz=10.0 ** bandwidth, peaking_db=peaking,
                           unity_gain_hz=unity, phase_margin_deg=float(margin))
