# ------------------------------------------------------------------------------
# filter.py              exact loop-filter state between events
# ------------------------------------------------------------------------------

import math

import numpy as np


def _first(x):
    """(e^x - 1) / x."""
    if abs(x) < 1e-8:
        return 1.0 + 0.5 * x
    return math.expm1(x) / x


def _second(x):
    """(e^x - 1 - x) / x^2."""
    if abs(x) < 1e-4:
        return 0.5 + x / 6.0 + x * x / 24.0
    return (math.expm1(x) - x) / (x * x)


class ExactFilter:
    """R in series with C1, C2 across them, then R3 to the vctrl node C3.

    The state is held in the network's modes, so a constant pump current over
    any interval is solved exactly. The network has no DC path to ground, so one
    mode has a zero eigenvalue and integrates the charge.
    """

    def __init__(self, r_ohm, c1_f, c2_f, r3_ohm, c3_f):
        matrix = np.array([
            [-1.0 / (r_ohm * c1_f), 1.0 / (r_ohm * c1_f), 0.0],
            [1.0 / (r_ohm * c2_f), -(1.0 / r_ohm + 1.0 / r3_ohm) / c2_f, 1.0 / (r3_ohm * c2_f)],
            [0.0, 1.0 / (r3_ohm * c3_f), -1.0 / (r3_ohm * c3_f)],
        ])
        eigenvalues, vectors = np.linalg.eig(matrix)
        if np.max(np.abs(eigenvalues.imag)) > 1e-6 * np.max(np.abs(eigenvalues.real)):
            raise ValueError("the filter's modes are not real")
        eigenvalues = eigenvalues.real
        vectors = vectors.real
        scale = np.max(np.abs(eigenvalues))
        eigenvalues[np.abs(eigenvalues) < 1e-9 * scale] = 0.0
        inverse = np.linalg.inv(vectors)
        self.vectors = vectors
        self.inverse = inverse
        self.eigenvalues = [float(value) for value in eigenvalues]
        self.input = [float(value) for value in inverse @ np.array([0.0, 1.0 / c2_f, 0.0])]
        self.output = [float(value) for value in vectors[2]]
        self.modes = list(zip(self.eigenvalues, self.input, self.output))

    # ---- conversions ---------------------------------------------------------
    def modal(self, capacitor_voltages):
        """Modes from the voltages on C1, C2 and C3."""
        return [float(value) for value in self.inverse @ np.asarray(capacitor_voltages, dtype=float)]

    def voltages(self, modes):
        """Voltages on C1, C2 and C3 from the modes."""
        return [float(value) for value in self.vectors @ np.asarray(modes, dtype=float)]

    # ---- exact solution over an interval -------------------------------------
    def advance(self, modes, current, step):
        """Modes after a step with a constant current into the C2 node."""
        result = []
        for (eigenvalue, gain, _), value in zip(self.modes, modes):
            x = eigenvalue * step
            result.append(value * math.exp(x) + gain * current * step * _first(x))
        return result

    def vctrl(self, modes):
        return sum(output * value for (_, _, output), value in zip(self.modes, modes))

    def vctrl_after(self, modes, current, step):
        total = 0.0
        for (eigenvalue, gain, output), value in zip(self.modes, modes):
            x = eigenvalue * step
            total += output * (value * math.exp(x) + gain * current * step * _first(x))
        return total

    def vctrl_integral(self, modes, current, step):
        """Integral of vctrl over the step (V s)."""
        total = 0.0
        for (eigenvalue, gain, output), value in zip(self.modes, modes):
            x = eigenvalue * step
            total += output * (value * step * _first(x) + gain * current * step * step * _second(x))
        return total
