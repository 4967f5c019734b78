# ------------------------------------------------------------------------------
# pumpstep.py            the pump half's step record, fitted into parts
# ------------------------------------------------------------------------------
#
# The block run parameters::pump_step steps the reference once, with the
# pulses on and the filter and oscillator node as in the loop, and records
# the charge into the filter of every cycle after the step over Icp and the
# step. That record holds what the dump node, the bias cell's loads and cp's
# own capacitance take from each pulse, so where it is given the loop takes
# the pumps' transfer from it over the bare filter, and leaves out the dump
# node and loads that runs with the pulses off measure.
#
# The transfer is gain (f0 + sum f_j / (1 + s tau_j)), f0 + sum f_j = 1: a
# part that reaches the filter with the pulse and parts behind a first-order
# lag each. A cycle's charge is the pulse's fast part plus what each lag
# passes inside the cycle's window, from every pulse since the step.

import itertools
from types import SimpleNamespace

import numpy as np

PARTS       = 3      # lags fitted beside the fast part
GRID_POINTS = 24     # time constants tried, log-spaced
SHORTEST    = 0.5    # shortest time constant, in reference periods
SPREAD      = 2.0    # least ratio between two lags' time constants
BAND_HZ     = (2e6, 3.5e6, 5.5e6, 8e6, 12e6)


class PumpStepError(Exception):
    pass


def lag_windows(tau_s, pulse_s, count, period_s):
    """Charge that a lag of tau passes in each of count windows of a period,
    for a unit charge at pulse_s into every window from the first."""
    windows = np.arange(count)
    pulses = pulse_s + np.arange(count) * period_s
    start = windows[:, None] * period_s - pulses[None, :]
    stop = start + period_s

    def passed(time):
        return np.where(time > 0.0, -np.expm1(-np.maximum(time, 0.0) / tau_s), 0.0)

    return (passed(stop) - passed(start)).sum(axis=1)


def _check(gains, pulse_s, period_s):
    values = np.asarray(gains, dtype=float)
    if values.ndim != 1 or len(values) < 2 * (PARTS + 1):
        raise PumpStepError(f"a step record of {values.size} cycles, fewer than {2 * (PARTS + 1)}")
    if not np.all(np.isfinite(values)) or np.any(values <= 0.0):
        raise PumpStepError("a step record's gain is not a positive number")
    if not period_s > 0.0:
        raise PumpStepError(f"a reference period of {period_s} s")
    if not 0.0 <= pulse_s < period_s:
        raise PumpStepError(f"a pulse at {pulse_s} s is not inside its cycle of {period_s} s")
    return values


def fit(gains, pulse_s, period_s):
    """Gain, fast fraction and lags (fraction, tau) of a step record.

    Every set of PARTS time constants from a log grid between half a period
    and the record's length, each at least SPREAD times the next shorter,
    is tried, with the fractions by least squares, and the set with the
    smallest residual is kept. Closer lags fit the record's first cycles
    as large parts of opposite sign. A rise slower than the record shows is
    not carried: the slowest lag is at most its length.
    """
    values = _check(gains, pulse_s, period_s)
    count = len(values)
    taus = np.geomspace(SHORTEST * period_s, count * period_s, GRID_POINTS)
    responses = {tau: lag_windows(tau, pulse_s, count, period_s) for tau in taus}
    best = None
    for chosen in itertools.combinations(taus, PARTS):
        if any(longer < SPREAD * shorter * (1.0 - 1e-9) for shorter, longer in zip(chosen, chosen[1:])):
            continue
        matrix = np.column_stack([np.ones(count)] + [responses[tau] for tau in chosen])
        charges, _, rank, _ = np.linalg.lstsq(matrix, values, rcond=None)
        if rank < PARTS + 1:
            continue
        residual = matrix @ charges - values
        cost = float(residual @ residual)
        if best is None or cost < best[0]:
            best = (cost, chosen, charges)
    if best is None:
        raise PumpStepError("no set of lags fits the step record")
    cost, chosen, charges = best
    gain = float(charges.sum())
    if not gain > 0.0:
        raise PumpStepError(f"the step record settles at a gain of {gain}")
    fast = float(charges[0] / gain)
    if not fast > 0.0:
        raise PumpStepError(f"the step record's fast part is {fast}, not positive")
    parts = tuple((float(charge / gain), float(tau)) for charge, tau in zip(charges[1:], chosen))
    return SimpleNamespace(gain=gain, fast_fraction=fast, parts=parts, rms=float(np.sqrt(cost / count)),
                           record=values, pulse_s=pulse_s, period_s=period_s)


def transfer(fitted, frequency_hz):
    """The fitted transfer, gain included, at the frequencies given."""
    s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
    total = fitted.fast_fraction * np.ones_like(s)
    for fraction, tau in fitted.parts:
        total = total + fraction / (1.0 + s * tau)
    return fitted.gain * total


def record_transfer(gains, period_s, frequency_hz):
    """The record's own transfer from cycle to cycle, sum of (g_k - g_k-1)
    z^-k, with the last cycle's gain held after it."""
    values = np.asarray(gains, dtype=float)
    steps = np.diff(np.concatenate(([0.0], values)))
    omega = 2.0 * np.pi * np.asarray(frequency_hz, dtype=float)
    cycles = np.arange(len(steps))
    return np.exp(-1j * np.outer(omega, cycles) * period_s) @ steps


def band_deviation(fitted, frequency_hz=BAND_HZ):
    """Largest difference of the fit from the record over the band, in dB and degrees."""
    ratio = transfer(fitted, frequency_hz) / record_transfer(fitted.record, fitted.period_s, frequency_hz)
    return (float(np.max(np.abs(20.0 * np.log10(np.abs(ratio))))),
            float(np.max(np.abs(np.degrees(np.angle(ratio))))))


def carried(parameters, code):
    """What the loop takes for the pumps at a code: the gain, the lags and
    the cp node's dump and loads. With a step record at the code the lags
    come from it and the cp node is bare, since the record holds it;
    without one, the pump gain, its two-part lag when given, and the dump
    node and loads from the runs with the pulses off."""
    records = getattr(parameters, "pump_step", {}) or {}
    if code in records:
        pulse_s, gains = records[code]
        fitted = fit(gains, pulse_s, 1.0 / parameters.reference_hz)
        return SimpleNamespace(gain=fitted.gain, parts=fitted.parts, dump=(0.0, 0.0), cp_load=(0.0, ()),
                               fit=fitted)
    if code not in parameters.pump_gain:
        raise PumpStepError(f"no pump gain and no step record at code {code}")
    fraction, tau = parameters.pump_lag.get(code, (1.0, 0.0))
    parts = () if fraction == 1.0 else ((1.0 - fraction, tau),)
    return SimpleNamespace(gain=parameters.pump_gain[code], parts=parts,
                           dump=parameters.dump.get(code, (0.0, 0.0)), cp_load=parameters.cp_load, fit=None)
