# ------------------------------------------------------------------------------
# fit.py                 linear loop fitted to a measured phase step
# ------------------------------------------------------------------------------

import copy
import math
from types import SimpleNamespace

import numpy as np
from scipy.optimize import minimize

from model import linear

HEADER            = "time_ns,offset_error_ps"
GAINS             = np.round(np.arange(50, 121) * 0.01, 2)
DELAYS_S          = np.arange(41) * 0.5e-9
SPREAD_RMS        = 1.2
SAMPLE_S          = 0.1e-9
DAMPING           = 25.0
START_LOW         = 0.5
START_HIGH        = 1.5
EDGE_TOLERANCE_S  = 1e-12
MINIMUM_POINTS    = 10
MINIMUM_SETTLED   = 2
STABILITY_POINTS  = 4001


class FitError(ValueError):
    pass


# ---- trajectories ------------------------------------------------------------
def read_trajectory(path):
    """Times (s) and offset errors (s) of a time_ns,offset_error_ps file."""
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise FitError(f"{path}: cannot read ({error.strerror})") from None
    if lines[0].strip() != HEADER:
        raise FitError(f"{path}: does not start with {HEADER}")
    times, offsets = [], []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.strip().split(",")
        try:
            time, offset = (float(field) for field in fields)
        except ValueError:
            raise FitError(f"{path}: line {number} is not two numbers") from None
        if not (math.isfinite(time) and math.isfinite(offset)):
            raise FitError(f"{path}: line {number} is not two finite numbers")
        times.append(time * 1e-9)
        offsets.append(offset * 1e-12)
    if len(times) < 2:
        raise FitError(f"{path}: holds {len(times)} lines of data")
    times = np.array(times)
    if np.any(np.diff(times) <= 0.0):
        raise FitError(f"{path}: times do not rise line by line")
    return times, np.array(offsets)


def after_step(path, step_s, settled_s):
    """The trajectory from the step's edge to the end of the settled window.

    Values are taken about their mean over the settled window, as the lock
    bench's agreement takes them. The first must be the step's own edge, and
    it must stand off the settled value by about the step, in its direction.
    """
    times, offsets = read_trajectory(path)
    start, stop = settled_s
    inside = (times >= start) & (times <= stop)
    if np.count_nonzero(inside) < MINIMUM_SETTLED:
        raise FitError(f"{path}: {np.count_nonzero(inside)} points in the settled window "
                       f"{start * 1e9:.1f} to {stop * 1e9:.1f} ns, need {MINIMUM_SETTLED}")
    settled = float(np.mean(offsets[inside]))

    kept = (times >= 0.0) & (times <= stop)
    times, offsets = times[kept], offsets[kept] - settled
    if len(times) < MINIMUM_POINTS:
        raise FitError(f"{path}: {len(times)} points after the step, need {MINIMUM_POINTS}")
    if times[0] > EDGE_TOLERANCE_S:
        raise FitError(f"{path}: the first point after the step is at {times[0] * 1e9:.4f} ns, not at 0")
    if not START_LOW <= offsets[0] / step_s <= START_HIGH:
        raise FitError(f"{path}: the step's edge stands {offsets[0] * 1e12:.2f} ps off the settled value, "
                       f"not about the step of {step_s * 1e12:.2f} ps")
    return SimpleNamespace(times=times, offsets=offsets, settled=inside[kept])


def undershoot(trajectory, step_s):
    """Farthest the trajectory passes its settled value against the step."""
    return float(np.max(-np.sign(step_s) * trajectory.offsets))


# ---- linear loop with gain and delay -----------------------------------------
def scaled(loop, gain, delay_s):
    """The loop with its pump current times gain and a delay in the loop."""
    result = copy.copy(loop)
    result.icp_a = loop.icp_a * gain
    result.delay = delay_s
    return result


class StepResponse:
    """Offset left of a reference step, for many gains and delays at once.

    The step's followed part comes from the closed loop over s by a damped
    inverse FFT. The damping keeps the pole at s = 0 off the contour and
    makes the period's wrap-around negligible, and the response is read in
    the first half of the period only, where the damping's growth stays small.
    """

    def __init__(self, loop, times):
        count = 2 ** int(math.ceil(math.log2(2.0 * times[-1] / SAMPLE_S + 2.0)))
        period = count * SAMPLE_S
        sigma = DAMPING / period
        self.count = count
        self.s = sigma + 2j * np.pi * np.arange(count // 2 + 1) / period
        self.open_loop = scaled(loop, 1.0, None).loop_gain(self.s)
        self.growth = np.exp(sigma * np.arange(count) * SAMPLE_S)

        position = times / SAMPLE_S
        self.index = np.minimum(np.floor(position).astype(int), count - 2)
        self.fraction = position - self.index

    def left(self, gains, delays_s):
        """Fraction of the step left at each time, one row per gain and delay."""
        gains = np.asarray(gains, dtype=float)[:, None]
        delays = np.asarray(delays_s, dtype=float)[:, None]
        gain = gains * self.open_loop[None, :] * np.exp(-self.s[None, :] * delays)
        followed = np.fft.irfft(gain / (1.0 + gain) / self.s[None, :], n=self.count, axis=1)
        followed *= self.growth[None, :] / SAMPLE_S
        before = followed[:, self.index]
        after = followed[:, self.index + 1]
        return 1.0 - (before + self.fraction[None, :] * (after - before))


def stable(loop, gains, delays_s):
    """Nyquist test of the closed loop for each gain and delay.

    The path runs up the imaginary axis around the double pole at s = 0 on
    the right, where 1 + G turns by -2 pi. The open loop has no pole in the
    right half plane, so the closed loop has 1 - A / pi there, where A is
    the turn of 1 + G from the lowest to the highest frequency.
    """
    frequencies = np.logspace(np.log10(linear.GRID_LOW_HZ), np.log10(linear.GRID_HIGH_HZ), STABILITY_POINTS)
    s = 2j * np.pi * frequencies
    gains = np.asarray(gains, dtype=float)[:, None]
    delays = np.asarray(delays_s, dtype=float)[:, None]
    difference = 1.0 + gains * scaled(loop, 1.0, None).loop_gain(s)[None, :] * np.exp(-s[None, :] * delays)
    phase = np.unwrap(np.angle(difference), axis=1)
    unstable_poles = 1.0 - (phase[:, -1] - phase[:, 0]) / np.pi
    return np.abs(unstable_poles) < 0.5


# ---- fit ---------------------------------------------------------------------
def _rms(response, trajectory, step_s, gains, delays_s):
    modelled = step_s * response.left(gains, delays_s)
    modelled -= np.mean(modelled[:, trajectory.settled], axis=1)[:, None]
    return np.sqrt(np.mean((modelled - trajectory.offsets[None, :]) ** 2, axis=1))


def fit(loop, trajectory, step_s):
    """Gain and delay of the linear loop that best follow the trajectory."""
    response = StepResponse(loop, trajectory.times)

    # grid
    table = []
    for gain in GAINS:
        gains = np.full(len(DELAYS_S), gain)
        rms = _rms(response, trajectory, step_s, gains, DELAYS_S)
        rms[~stable(loop, gains, DELAYS_S)] = np.inf
        table.extend(zip(gains, DELAYS_S, rms))
    table = np.array(table)
    if not np.any(np.isfinite(table[:, 2])):
        raise FitError("no gain and delay on the grid gives a stable loop")
    best = table[int(np.argmin(table[:, 2]))]

    # refinement within the grid's bounds, in ps and ns
    def objective(point):
        gain, delay = point[0], point[1] * 1e-9
        if not stable(loop, [gain], [delay])[0]:
            return 1e6
        return float(_rms(response, trajectory, step_s, [gain], [delay])[0]) * 1e12

    start = np.array([best[0], best[1] * 1e9])
    simplex = [start, start + [0.01 if start[0] < GAINS[-1] else -0.01, 0.0],
               start + [0.0, 0.5 if start[1] < DELAYS_S[-1] * 1e9 else -0.5]]
    bounds = [(GAINS[0], GAINS[-1]), (DELAYS_S[0] * 1e9, DELAYS_S[-1] * 1e9)]
    refined = minimize(objective, start, method="Nelder-Mead", bounds=bounds,
                       options={"initial_simplex": simplex, "xatol": 1e-4, "fatol": 1e-6, "maxiter": 400})
    gain, delay_ns = refined.x
    rms_ps = objective(refined.x)
    if rms_ps > best[2] * 1e12:
        gain, delay_ns, rms_ps = best[0], best[1] * 1e9, best[2] * 1e12
    delay = max(delay_ns, 0.0) * 1e-9
    figures = linear.figures(scaled(loop, gain, delay))

    # peaking over every grid fit near the best
    near = table[table[:, 2] * 1e12 <= SPREAD_RMS * rms_ps]
    peaking = [figures.peaking_db] + [linear.figures(scaled(loop, row[0], row[1])).peaking_db for row in near]

    # The zero delay is a real bound. The others only end the search.
    edge = (abs(gain - GAINS[0]) < 1e-3 or abs(gain - GAINS[-1]) < 1e-3
            or abs(delay_ns - DELAYS_S[-1] * 1e9) < 1e-3)
    return SimpleNamespace(gain=float(gain), delay_s=delay, rms_s=rms_ps * 1e-12, figures=figures,
                           peaking_low_db=min(peaking), peaking_high_db=max(peaking), near=len(near),
                           at_edge=edge)
