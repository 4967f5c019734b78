# ------------------------------------------------------------------------------
# oscillator.py          oscillator frequency against vctrl, band by band
# ------------------------------------------------------------------------------

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

# Ends of the lock window where the oscillator bench takes its Kvco figures.
KVCO_LOW_V  = 0.65
KVCO_HIGH_V = 1.05


class BandCurve:
    """Frequency at clk_out against vctrl for one band."""

    def __init__(self, frequency, slope, low_v, high_v):
        self._frequency = frequency
        self._slope = slope
        self.low_v = low_v
        self.high_v = high_v

    def frequency(self, vctrl):
        return float(self._frequency(np.clip(vctrl, self.low_v, self.high_v)))

    def slope(self, vctrl):
        return float(self._slope(np.clip(vctrl, self.low_v, self.high_v)))

    def solve(self, frequency):
        """vctrl that gives the frequency, or None outside the window."""
        low = self.frequency(self.low_v) - frequency
        high = self.frequency(self.high_v) - frequency
        if low > 0 or high < 0:
            return None
        return brentq(lambda vctrl: self.frequency(vctrl) - frequency, self.low_v, self.high_v, xtol=1e-9)


def _table_curve(points, frequencies):
    curve = PchipInterpolator(points, frequencies)
    derivative = curve.derivative()
    return BandCurve(curve, derivative, points[0], points[-1])


def _lock_curve(parameters, target):
    # The lock band is built from the three slopes that the oscillator bench
    # measures, anchored at the lock point, because a band table 0.4 V apart
    # cannot give the slope that calibration and the loop both depend on. The
    # slope is linear between its knots and constant beyond them.
    knots = {KVCO_LOW_V: parameters.kvco_window_hz_per_v[0],
             KVCO_HIGH_V: parameters.kvco_window_hz_per_v[1]}
    knots = {vctrl: slope for vctrl, slope in knots.items() if abs(vctrl - parameters.lock_vctrl_v) > 0.02}
    knots[parameters.lock_vctrl_v] = parameters.kvco_hz_per_v
    voltages = np.array(sorted(knots))
    slopes = np.array([knots[vctrl] for vctrl in voltages])

    low_v = parameters.band_vctrl_v[0]
    high_v = parameters.band_vctrl_v[-1]
    grid = np.union1d(np.linspace(low_v, high_v, 801), voltages)
    grid_slopes = np.interp(grid, voltages, slopes)
    steps = 0.5 * (grid_slopes[1:] + grid_slopes[:-1]) * np.diff(grid)
    integral = np.concatenate(([0.0], np.cumsum(steps)))
    integral -= np.interp(parameters.lock_vctrl_v, grid, integral)

    def frequency(vctrl):
        return target + np.interp(vctrl, grid, integral)

    def slope(vctrl):
        return np.interp(vctrl, voltages, slopes)

    return BandCurve(frequency, slope, low_v, high_v)


class Oscillator:
    """Every band of the oscillator, from the parameter file."""

    def __init__(self, parameters):
        self.target = parameters.reference_hz * parameters.divide
        points = np.array(parameters.band_vctrl_v)
        self.bands = [_table_curve(points, np.array(row)) for row in parameters.band_frequency_hz]
        self.bands[parameters.lock_band] = _lock_curve(parameters, self.target)
        self.lock_band = parameters.lock_band
        self.table_points = points
        self.table = np.array(parameters.band_frequency_hz)

    def frequency(self, band, vctrl):
        return self.bands[band].frequency(vctrl)

    def slope(self, band, vctrl):
        return self.bands[band].slope(vctrl)

    def lock_vctrl(self, band):
        return self.bands[band].solve(self.target)

    def table_mismatch(self):
        """Largest gap between the lock band's curve and its own band table (Hz)."""
        band = self.bands[self.lock_band]
        return max(abs(band.frequency(vctrl) - frequency)
                   for vctrl, frequency in zip(self.table_points, self.table[self.lock_band]))
