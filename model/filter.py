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


def pump_lags(fast_fraction, tau_s, parts=None):
    """The pumps' fast fraction and slow parts ((fraction, tau), ...), from
    the parts when given, else from one slow part of 1 - fast_fraction
    behind tau_s. The fractions sum to one and the fast one is positive."""
    if parts is None:
        if not fast_fraction > 0.0:
            raise ValueError(f"pump fast fraction {fast_fraction} is not positive")
        if fast_fraction != 1.0 and tau_s <= 0.0:
            raise ValueError("a slow pump part needs a positive time constant")
        parts = () if fast_fraction == 1.0 else ((1.0 - fast_fraction, tau_s),)
    parts = tuple((float(fraction), float(tau)) for fraction, tau in parts)
    for fraction, tau in parts:
        if not tau > 0.0:
            raise ValueError(f"a pump part of {fraction} behind a time constant of {tau} s")
    fast = 1.0 - sum(fraction for fraction, _ in parts)
    if not fast > 0.0:
        raise ValueError(f"pump fast fraction {fast} is not positive")
    return fast, parts


class ExactFilter:
    """R in series with C1, C2 across them, then R3 to the vctrl node C3.

    The state is held in the network's modes, so a constant pump current over
    any interval is solved exactly. The network has no DC path to ground, so one
    mode has a zero eigenvalue and integrates the charge.

    With a slow tuning part the oscillator's far-plate state x follows vctrl
    as dx/dt = (vctrl - x) / tau and is a fourth state of the same system. The
    tuning voltage a vctrl + (1 - a) x then sets the frequency.

    With the pumps' dump node, the pumps take G (v2 - r) from the C2 node,
    where r follows v2 as dr/dt = (v2 - r) / d, a voltage state after x.
    Each load on cp, a capacitance C behind a resistance C / G, has the same
    form with d = C / G, and adds a voltage state after the dump node's.

    With slow pump parts the pump current i reaches C2 as f0 i + sum f_j z_j,
    where each z_j follows i as dz_j/dt = (i - z_j) / tau_j, the last states.
    One slow part (pump_fast_fraction f, pump_tau_s) is f0 = f, f_1 = 1 - f.
    """

    def __init__(self, r_ohm, c1_f, c2_f, r3_ohm, c3_f, fast_fraction=1.0, slow_tau_s=0.0,
                 pump_fast_fraction=1.0, pump_tau_s=0.0, dump_conductance_s=0.0, dump_delay_s=0.0,
                 loads=(), pump_parts=None):
        if not 0.0 < fast_fraction <= 1.0:
            raise ValueError(f"fast fraction {fast_fraction} is not in (0, 1]")
        slow = fast_fraction < 1.0
        if slow and slow_tau_s <= 0.0:
            raise ValueError("a slow tuning part needs a positive time constant")
        pump_fast_fraction, pump_parts = pump_lags(pump_fast_fraction, pump_tau_s, pump_parts)
        if dump_conductance_s < 0.0 or (dump_conductance_s > 0.0 and not dump_delay_s > 0.0):
            raise ValueError("a dump node needs a positive delay")
        branches = [(dump_conductance_s, dump_delay_s)] if dump_conductance_s > 0.0 else []
        for capacitance, tau in loads:
            if not (capacitance > 0.0 and tau > 0.0):
                raise ValueError(f"a load of {capacitance} F behind a time constant of {tau} s on cp")
            branches.append((capacitance / tau, tau))
        dump = len(branches)
        voltages = 3 + slow + dump
        size = voltages + len(pump_parts)
        matrix = np.zeros((size, size))
        matrix[:3, :3] = [
            [-1.0 / (r_ohm * c1_f), 1.0 / (r_ohm * c1_f), 0.0],
            [1.0 / (r_ohm * c2_f), -(1.0 / r_ohm + 1.0 / r3_ohm) / c2_f, 1.0 / (r3_ohm * c2_f)],
            [0.0, 1.0 / (r3_ohm * c3_f), -1.0 / (r3_ohm * c3_f)],
        ]
        if slow:
            matrix[3, 2] = 1.0 / slow_tau_s
            matrix[3, 3] = -1.0 / slow_tau_s
        for index, (conductance, delay) in enumerate(branches):
            node = 3 + slow + index
            matrix[1, 1] -= conductance / c2_f
            matrix[1, node] = conductance / c2_f
            matrix[node, 1] = 1.0 / delay
            matrix[node, node] = -1.0 / delay
        drive = np.zeros(size)
        drive[1] = 1.0 / c2_f
        drive[1] = pump_fast_fraction / c2_f
        for index, (fraction, tau) in enumerate(pump_parts):
            state = voltages + index
            drive[state] = 1.0 / tau
            matrix[state, state] = -1.0 / tau
            matrix[1, state] = fraction / c2_f
        eigenvalues, vectors = np.linalg.eig(matrix)
        if np.max(np.abs(eigenvalues.imag)) > 1e-6 * np.max(np.abs(eigenvalues.real)):
            raise ValueError("the filter's modes are not real")
        # A slow pole on top of a filter pole leaves too few modes.
        if np.linalg.cond(vectors) > 1e8:
            raise ValueError("a slow tuning or pump pole coincides with a filter pole")
        eigenvalues = eigenvalues.real
        vectors = vectors.real
        scale = np.max(np.abs(eigenvalues))
        eigenvalues[np.abs(eigenvalues) < 1e-9 * scale] = 0.0
        inverse = np.linalg.inv(vectors)
        self.size = size
        self.voltage_states = voltages
        self.slow = slow
        self.dump = dump
        self.vectors = vectors
        self.inverse = inverse
        self.eigenvalues = [float(value) for value in eigenvalues]
        self.input = [float(value) for value in inverse @ drive]
        self.output = [float(value) for value in vectors[2]]
        tuning = vectors[2] if not slow else fast_fraction * vectors[2] + (1.0 - fast_fraction) * vectors[3]
        self.modes = list(zip(self.eigenvalues, self.input, self.output))
        self.tuning_modes = list(zip(self.eigenvalues, self.input, [float(value) for value in tuning]))

    # ---- conversions ---------------------------------------------------------
    def modal(self, capacitor_voltages):
        """Modes from the voltages on C1, C2 and C3, then x and the dump and
        load states when there are any. Given the three capacitors alone, x
        starts at vctrl and the others at the C2 node.

        The pumps' slow currents, when there are any, are given last or start
        at rest.
        """
        voltages = list(capacitor_voltages)
        if len(voltages) == 3:
            voltages += [voltages[2]] * self.slow + [voltages[1]] * self.dump
        if len(voltages) == self.voltage_states and self.size > self.voltage_states:
            voltages += [0.0] * (self.size - self.voltage_states)
        return [float(value) for value in self.inverse @ np.asarray(voltages, dtype=float)]

    def voltages(self, modes):
        """Voltages on C1, C2 and C3, x, the dump and load states when there are any, and the pumps' slow currents last."""
        return [float(value) for value in self.vectors @ np.asarray(modes, dtype=float)]

    def shifted(self, modes, shift_v):
        """Modes with every voltage moved by shift_v and the pumps' slow currents kept."""
        states = self.voltages(modes)
        moved = [value + shift_v for value in states[:self.voltage_states]] + states[self.voltage_states:]
        return self.modal(moved)

    # ---- exact solution over an interval -------------------------------------
    def advance(self, modes, current, step):
        """Modes after a step with a constant current into the C2 node."""
        result = []
        for (eigenvalue, gain, _), value in zip(self.modes, modes):
            x = eigenvalue * step
            result.append(value * math.exp(x) + gain * current * step * _first(x))
        return result

    @staticmethod
    def _value(table, modes):
        return sum(output * value for (_, _, output), value in zip(table, modes))

    @staticmethod
    def _value_after(table, modes, current, step):
        total = 0.0
        for (eigenvalue, gain, output), value in zip(table, modes):
            x = eigenvalue * step
            total += output * (value * math.exp(x) + gain * current * step * _first(x))
        return total

    @staticmethod
    def _integral(table, modes, current, step):
        total = 0.0
        for (eigenvalue, gain, output), value in zip(table, modes):
            x = eigenvalue * step
            total += output * (value * step * _first(x) + gain * current * step * step * _second(x))
        return total

    def vctrl(self, modes):
        return self._value(self.modes, modes)

    def vctrl_after(self, modes, current, step):
        return self._value_after(self.modes, modes, current, step)

    def vctrl_integral(self, modes, current, step):
        """Integral of vctrl over the step (V s)."""
        return self._integral(self.modes, modes, current, step)

    def tuning(self, modes):
        """Voltage that sets the frequency, a vctrl + (1 - a) x."""
        return self._value(self.tuning_modes, modes)

    def tuning_after(self, modes, current, step):
        return self._value_after(self.tuning_modes, modes, current, step)

    def tuning_integral(self, modes, current, step):
        """Integral of the tuning voltage over the step (V s)."""
        return self._integral(self.tuning_modes, modes, current, step)
