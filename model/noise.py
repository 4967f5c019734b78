# ------------------------------------------------------------------------------
# noise.py               output phase noise and jitter by source
# ------------------------------------------------------------------------------

from types import SimpleNamespace

import numpy as np

BOLTZMANN   = 1.380649e-23
KELVIN      = 273.15
LOW_HZ      = 1e4
HIGH_HZ     = 1e8
GRID_POINTS = 2001

# The figures below are estimates from simulated device noise (.noise of the
# oscillator at its bias points weighted by its impulse sensitivity, and .noise
# of the pump cells). ngspice's devices are silent in transient.
SOURCES = ["vco", "pump", "resistor_r", "resistor_r3", "reference"]

SUPPLY_TONE_V   = 10e-3
SUPPLY_TONES_HZ = [1e6, 10e6, 100e6]


def _log_interpolate(offsets, values, frequency):
    """Straight lines on log-log axes, extended with the end slopes."""
    log_offsets = np.log10(offsets)
    log_frequency = np.log10(frequency)
    result = np.interp(log_frequency, log_offsets, values)
    low_slope = (values[1] - values[0]) / (log_offsets[1] - log_offsets[0])
    high_slope = (values[-1] - values[-2]) / (log_offsets[-1] - log_offsets[-2])
    result = np.where(log_frequency < log_offsets[0],
                      values[0] + low_slope * (log_frequency - log_offsets[0]), result)
    result = np.where(log_frequency > log_offsets[-1],
                      values[-1] + high_slope * (log_frequency - log_offsets[-1]), result)
    return result


def spectra(loop, parameters, frequency):
    """One-sided output phase noise (rad^2/Hz) of each source at clk_out."""
    noise = parameters.noise
    temperature = parameters.temp_c + KELVIN
    output_hz = parameters.reference_hz * parameters.divide
    s = 1j * 2.0 * np.pi * frequency
    to_output = np.abs(loop.vctrl_to_output(frequency)) ** 2

    vco_dbc = _log_interpolate(np.array(noise["vco_offset_hz"]), np.array(noise["vco_dbc_hz"]), frequency)
    vco_free = 2.0 * 10.0 ** (vco_dbc / 10.0)

    pump_log = _log_interpolate(np.array(noise["pump_offset_hz"]), np.log10(noise["pump_a2_hz"]), frequency)
    pump = 10.0 ** pump_log * np.abs(loop.impedance(s)) ** 2

    resistor_r = 4.0 * BOLTZMANN * temperature * loop.r * np.abs(loop.resistor_r_to_vctrl(s)) ** 2
    resistor_r3 = 4.0 * BOLTZMANN * temperature * loop.r3 * np.abs(loop.resistor_r3_to_vctrl(s)) ** 2

    # white timing jitter sampled once a reference cycle
    timing = 2.0 * noise["edge_jitter_s"] ** 2 / parameters.reference_hz
    reference = (2.0 * np.pi * output_hz) ** 2 * timing * np.abs(loop.closed_loop(frequency)) ** 2

    return {
        "vco":         vco_free * np.abs(loop.error(frequency)) ** 2,
        "pump":        pump * to_output,
        "resistor_r":  resistor_r * to_output,
        "resistor_r3": resistor_r3 * to_output,
        "reference":   reference,
    }


def jitter(loop, parameters, low_hz=LOW_HZ, high_hz=HIGH_HZ):
    """rms jitter at clk_out (s) of every source and in all."""
    frequency = np.logspace(np.log10(low_hz), np.log10(high_hz), GRID_POINTS)
    output_hz = parameters.reference_hz * parameters.divide
    by_source = {}
    for name, density in spectra(loop, parameters, frequency).items():
        power = np.trapezoid(density * frequency, np.log(frequency))
        by_source[name] = np.sqrt(power) / (2.0 * np.pi * output_hz)
    total = float(np.sqrt(sum(value ** 2 for value in by_source.values())))
    return SimpleNamespace(total_s=total, by_source=by_source, frequency=frequency)


def _finite(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
        raise ValueError(f"supply {name} of {value!r} is not a finite number")
    return value


def supply_pushing(static_hz_per_v, fast_hz_per_v, slow_tau_s, tone_hz):
    """Oscillator pushing (Hz/V, complex) for a supply tone.

    A supply change moves the varactors' far plates with the tank's common
    mode at once, and they settle to the ladder's share with the tuning's
    slow time constant, so the pushing goes from the fast value above that
    corner to the static value below it.
    """
    static = _finite("static pushing", static_hz_per_v)
    fast = _finite("fast pushing", fast_hz_per_v)
    tau = _finite("slow time constant", slow_tau_s)
    tone = _finite("tone", tone_hz)
    if tone <= 0:
        raise ValueError(f"supply tone of {tone} Hz is not positive")
    if fast == static:
        return complex(static)
    if tau <= 0:
        raise ValueError("a fast pushing apart from the static one needs a positive slow time constant")
    s = 1j * 2.0 * np.pi * tone
    return static + (fast - static) * s * tau / (1.0 + s * tau)


def supply_tone(loop, pushing_hz_per_v, amplitude_v, tone_hz, output_hz):
    """rms jitter at clk_out (s) of a supply tone through the oscillator's pushing.

    The tone moves the free oscillator's phase by pushing x amplitude / tone
    (rad, peak), which the closed loop shapes by its error transfer.
    """
    if pushing_hz_per_v is None:
        raise ValueError("no supply pushing is given")
    if isinstance(pushing_hz_per_v, bool) or not isinstance(pushing_hz_per_v, (int, float, complex)) \
            or not np.isfinite(pushing_hz_per_v):
        raise ValueError(f"supply pushing of {pushing_hz_per_v!r} is not a finite number")
    for name, value in (("amplitude", amplitude_v), ("tone", tone_hz), ("output", output_hz)):
        _finite(name, value)
    if amplitude_v < 0 or tone_hz <= 0 or output_hz <= 0:
        raise ValueError("supply tone amplitude must not be negative, and tone and output must be positive")
    peak = abs(pushing_hz_per_v) * amplitude_v / tone_hz * abs(complex(loop.error(tone_hz)))
    return peak / np.sqrt(2.0) / (2.0 * np.pi * output_hz)


def plot(loop, parameters, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency = np.logspace(np.log10(LOW_HZ), np.log10(HIGH_HZ), 401)
    densities = spectra(loop, parameters, frequency)
    labels = {"vco": "oscillator", "pump": "pumps", "resistor_r": "R", "resistor_r3": "R3",
              "reference": "reference, dividers, PFDs"}
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    total = np.zeros_like(frequency)
    for name in SOURCES:
        total += densities[name]
        axes.semilogx(frequency, 10.0 * np.log10(densities[name] / 2.0), label=labels[name])
    axes.semilogx(frequency, 10.0 * np.log10(total / 2.0), color="black", linewidth=2, label="total")
    axes.set_xlabel("offset from 2.0 GHz (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title(title, fontsize=9)
    axes.set_ylim(bottom=max(axes.get_ylim()[0], -200))
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
