# ------------------------------------------------------------------------------
# pump_half.py           pump half's tone fit against the linear model
# ------------------------------------------------------------------------------

import argparse
import json
import math
import os
import sys
from types import SimpleNamespace

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import linear, params, pumpstep, transfer  # noqa: E402

VARIANTS = ("asbuilt", "vrep_cp", "vrep_average", "vrep_input", "ibn_held", "no_cp_loads")
SCALES   = 8


class PumpHalfError(ValueError):
    pass


def say(name, value, form="{:.4f}"):
    print(f"{name} = {form.format(value)}", flush=True)


def tone_name(frequency_hz):
    return "t" + f"{frequency_hz * 1e-6:g}".replace(".", "p") + "mhz"


# ---- operating point ---------------------------------------------------------
def operating_point(path, code):
    """Code, icp_scale, lock vctrl and vctrl node capacitance of a lock run's
    response parameters, checked."""
    try:
        parameters = params.load(path, full=False)
    except params.ParameterError as error:
        raise PumpHalfError(str(error)) from None
    if code not in parameters.pump_gain:
        raise PumpHalfError(f"{path}: no pump gain at code {code}")
    with open(path) as handle:
        block = json.load(handle)["pump_gain"]
    for key in ("icp_scale", "vctrl_v"):
        value = block.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise PumpHalfError(f"{path}: key 'pump_gain.{key}' holds {value!r}, not a number")
    scale = block["icp_scale"]
    if scale != int(scale) or not 0 <= scale < SCALES:
        raise PumpHalfError(f"{path}: key 'pump_gain.icp_scale' of {scale} is not 0 to {SCALES - 1}")
    if not 0.0 < block["vctrl_v"] < 2.0:
        raise PumpHalfError(f"{path}: key 'pump_gain.vctrl_v' of {block['vctrl_v']} V is not a lock voltage")
    return SimpleNamespace(code=code, icp_scale=int(scale), vctrl_v=float(block["vctrl_v"]),
                           cvctrl_f=parameters.cvctrl_f, parameters=parameters)


# ---- model -------------------------------------------------------------------
def model_loop(parameters, code, variant):
    """The linear loop of a parameter file with the element that the deck's
    variant takes out taken out of the model too. An ideal follower of cp on
    the dump node leaves no dump admittance. A follower of one of the bias
    cell's two averages of cp leaves the dump node behind that average's time
    constant (the replica's average is the longer load, the dump buffer's
    input the shorter). Without the bias cell on cp its loads go. The cell
    as built takes the pumps' step record where the file holds one; the
    variants take the pulses-off structure, from which an element can be
    taken out."""
    if variant not in VARIANTS:
        raise PumpHalfError(f"variant '{variant}' is not one of {', '.join(VARIANTS)}")
    if code not in parameters.pump_gain:
        raise PumpHalfError(f"no pump gain at code {code}")
    if variant == "asbuilt":
        return linear.Loop.from_carried(parameters, parameters.icp_a, parameters.kvco_hz_per_v,
                                        pumpstep.carried(parameters, code))
    gain = parameters.pump_gain[code]
    lag = parameters.pump_lag.get(code, (1.0, 0.0))
    dump = parameters.dump.get(code, (0.0, 0.0))
    node, loads = parameters.cp_load

    if variant in ("vrep_average", "vrep_input"):
        if len(loads) != 2:
            raise PumpHalfError(f"variant {variant} needs the two loads on cp, the file gives {len(loads)}")
        if dump[0] <= 0.0:
            raise PumpHalfError(f"variant {variant} needs the dump node's charge per volt")
        taus = sorted(tau for _, tau in loads)
        dump = (dump[0], taus[1] if variant == "vrep_average" else taus[0])
    elif variant == "vrep_cp":
        dump = (0.0, 0.0)
    elif variant == "no_cp_loads":
        loads = ()

    changed = SimpleNamespace(**vars(parameters))
    changed.cp_load = (node, tuple(loads))
    return linear.Loop.from_parameters(changed, parameters.icp_a * gain, parameters.kvco_hz_per_v, lag, dump)


def model_pump_half(loop, tones_hz, period):
    """vctrl over the phase error (V/s): -Icp G P(s) Z(s) / T."""
    s = 1j * transfer.TWO_PI * np.asarray(tones_hz, dtype=float)
    return -loop.icp_a * loop.pump_transfer(s) * loop.impedance(s) / period


# ---- deck --------------------------------------------------------------------
def deck_pump_half(reference, output, cycle_times, cycle_vctrl, tones_hz, period, start, stop, origin, periods):
    """vctrl's tone phasors, corrected for the cycle average, over the phase
    error's, the reference edges' deviations less the output edges'."""
    fits = [transfer.fit_tones(times, transfer.deviations(times, period), tones_hz, start, stop, origin, periods)
            for times in (reference, output)]
    vctrl = transfer.fit_tones(cycle_times, cycle_vctrl, tones_hz, start, stop, origin, periods)
    error = fits[0].phasors - fits[1].phasors
    if np.any(np.abs(error) == 0.0):
        raise PumpHalfError("a tone is absent from the phase error")
    drift = vctrl.drift([start, stop])
    return SimpleNamespace(transfer=vctrl.phasors / transfer.boxcar(tones_hz, period) / error, error=error,
                           reference_rms=fits[0].rms, output_rms=fits[1].rms, vctrl_rms=vctrl.rms,
                           vctrl_level=float(drift[0]), vctrl_drift=float((drift[1] - drift[0]) / (stop - start)))


# ---- commands ----------------------------------------------------------------
def command_operating(arguments):
    point = operating_point(arguments.params, arguments.code)
    say("code", point.code, "{:d}")
    say("icp_scale", point.icp_scale, "{:d}")
    say("vctrl_v", point.vctrl_v, "{:.6f}")
    say("cvctrl_f", point.cvctrl_f, "{:.6e}")
    say("period_s", 1.0 / point.parameters.reference_hz, "{:.6e}")
    say("sensitivity_v_per_s2", static_sensitivity(point.parameters, point.code), "{:.6e}")
    return 0


def static_sensitivity(parameters, code):
    """Change of vctrl's slope (V/s) a second of static phase error: the
    pumps' mean current over every capacitance that a ramp of cp charges,
    the dump node's S d / T among them."""
    loop = model_loop(parameters, code, "asbuilt")
    capacitance = (loop.c1 + loop.c2 + loop.c3 + sum(load for load, _ in loop.loads)
                   + loop.dump_charge * loop.dump_delay / loop.period)
    return float(-loop.icp_a * loop.pump_transfer(0.0) / (loop.period * capacitance))


def command_fit(arguments):
    point = operating_point(arguments.params, arguments.code)
    parameters = point.parameters
    period = 1.0 / parameters.reference_hz
    tones = np.array(arguments.tones_hz, dtype=float)
    if len(arguments.windows_s) != 2 or not 0.0 < arguments.windows_s[0] < arguments.windows_s[1]:
        raise PumpHalfError("--windows-s must be two rising times after the modulation's start")
    try:
        reference = transfer.read_edges(arguments.reference)
        output = transfer.read_edges(arguments.output)
        cycle_times, cycle_vctrl = transfer.read_cycles(arguments.vctrl)
    except transfer.TransferError as error:
        raise PumpHalfError(str(error)) from None
    stop = min(reference[-1], output[-1], cycle_times[-1])

    results = []
    for window, periods in zip(arguments.windows_s, (transfer.MINIMUM_PERIODS, transfer.CHECK_PERIODS)):
        start = arguments.start_s + window
        try:
            results.append(deck_pump_half(reference, output, cycle_times, cycle_vctrl, tones, period, start, stop,
                                          arguments.start_s, periods))
        except transfer.TransferError as error:
            raise PumpHalfError(str(error)) from None
    built = model_pump_half(model_loop(parameters, point.code, "asbuilt"), tones, period)
    model = model_pump_half(model_loop(parameters, point.code, arguments.variant), tones, period)

    for index, window in enumerate(arguments.windows_s):
        say(f"window{index}_from_ns", window * 1e9, "{:.1f}")
    say("window_to_ns", (stop - arguments.start_s) * 1e9, "{:.1f}")
    say("fit_rms_reference_ps", results[0].reference_rms * 1e12, "{:.4f}")
    say("fit_rms_phi0_ps", results[0].output_rms * 1e12, "{:.4f}")
    say("fit_rms_vctrl_mv", results[0].vctrl_rms * 1e3, "{:.4f}")
    say("vctrl_level_v", results[0].vctrl_level, "{:.5f}")
    say("vctrl_drift_mv_per_us", results[0].vctrl_drift * 1e-3, "{:.4f}")
    for index, frequency in enumerate(tones):
        name = tone_name(frequency)
        early, late = (result.transfer[index] for result in results)
        say(f"{name}_error_ps", float(abs(results[0].error[index])) * 1e12, "{:.3f}")
        for label, value in (("deck", early), ("model", model[index]), ("ratio", early / model[index]),
                             ("ratio_late", late / model[index]), ("ratio_built", early / built[index])):
            say(f"{name}_{label}_db", float(transfer.decibels(value)), "{:.3f}")
            say(f"{name}_{label}_deg", float(transfer.degrees(value)), "{:.2f}")
    return 0


def read_figures(path):
    """Text and number figures of a run's figures.txt."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise PumpHalfError(f"{path}: cannot read ({error.strerror})") from None
    figures = {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        name, separator, value = line.partition(" = ")
        if not separator or not name.strip() or not value.strip():
            raise PumpHalfError(f"{path}:{number}: not a 'name = value' line")
        figures[name.strip()] = value.strip()
    for key in ("corner", "variant"):
        if key not in figures:
            raise PumpHalfError(f"{path}: no {key}")
    return figures


def number(path, figures, name):
    if name not in figures:
        raise PumpHalfError(f"{path}: no {name}")
    try:
        value = float(figures[name])
    except ValueError:
        raise PumpHalfError(f"{path}: {name} is '{figures[name]}', not a number") from None
    if not math.isfinite(value):
        raise PumpHalfError(f"{path}: {name} is '{figures[name]}', not a number")
    return value


def table_rows(folders):
    """Rows of corner, variant, tone and the ratios in both windows, from the
    figures of each run folder, sorted by corner, variant and tone."""
    rows = []
    for folder in folders:
        path = os.path.join(folder, "figures.txt")
        figures = read_figures(path)
        tones = figures.get("tones_mhz", "")
        try:
            frequencies = [float(tone) for tone in tones.split(",")]
        except ValueError:
            raise PumpHalfError(f"{path}: tones_mhz is '{tones}', not a list of frequencies") from None
        for frequency in frequencies:
            name = tone_name(frequency * 1e6)
            values = [number(path, figures, f"{name}_{label}") for label in
                      ("ratio_db", "ratio_deg", "ratio_late_db", "ratio_late_deg", "deck_db", "deck_deg")]
            rows.append((figures["corner"], figures["variant"], frequency, *values))
    if not rows:
        raise PumpHalfError("no runs to tabulate")
    keys = [(row[0], row[1], row[2]) for row in rows]
    if len(set(keys)) != len(keys):
        raise PumpHalfError("a tone is given twice for one corner and variant")
    return sorted(rows, key=lambda row: (row[0], VARIANTS.index(row[1]) if row[1] in VARIANTS else len(VARIANTS),
                                         row[1], row[2]))


def command_table(arguments):
    rows = table_rows(arguments.folders)
    print("The deck's pump half (vctrl over the phase error) over the model's, from 300 ns and 600 ns "
          "after the modulation starts.")
    print()
    print(f"{'corner':<8}{'variant':<14}{'tone (MHz)':>11}{'ratio (dB)':>12}{'(deg)':>9}"
          f"{'later (dB)':>12}{'(deg)':>9}{'deck (dB)':>11}{'(deg)':>9}")
    for corner, variant, frequency, *values in rows:
        print(f"{corner:<8}{variant:<14}{frequency:>11g}{values[0]:>12.3f}{values[1]:>9.2f}"
              f"{values[2]:>12.3f}{values[3]:>9.2f}{values[4]:>11.2f}{values[5]:>9.2f}")
    return 0


# ---- command line ------------------------------------------------------------
def parser():
    top = argparse.ArgumentParser(prog="pump_half.py", description="pump half of the loop at the jitter tones")
    commands = top.add_subparsers(dest="command", required=True)

    operating = commands.add_parser("operating", help="operating point of a lock run's response parameters")
    operating.add_argument("params")
    operating.add_argument("--code", type=int, default=21)
    operating.set_defaults(run=command_operating)

    fit = commands.add_parser("fit", help="tone fit of one modulated run against the model")
    fit.add_argument("params")
    fit.add_argument("--code", type=int, default=21)
    fit.add_argument("--variant", default="asbuilt")
    fit.add_argument("--reference", required=True)
    fit.add_argument("--output", required=True)
    fit.add_argument("--vctrl", required=True)
    fit.add_argument("--start-s", type=float, required=True)
    fit.add_argument("--windows-s", type=float, nargs="+", default=[300e-9, 600e-9])
    fit.add_argument("--tones-hz", type=float, nargs="+", required=True)
    fit.set_defaults(run=command_fit)

    table = commands.add_parser("table", help="ratios of finished run folders")
    table.add_argument("folders", nargs="+")
    table.set_defaults(run=command_table)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        return arguments.run(arguments)
    except PumpHalfError as error:
        print(f"pump_half.py: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
