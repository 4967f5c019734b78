# ------------------------------------------------------------------------------
# __main__.py            command line of the phase-domain model
# ------------------------------------------------------------------------------

import argparse
import math
import os
import sys
import time
from types import SimpleNamespace

import numpy as np

from model import events, params, pumpstep

SEED              = 20261220
ICP_NOMINAL_A     = 1.2e-3
KVCO_NOMINAL      = 120e6
START_VCTRL_V     = 0.85


class ModelFailure(Exception):
    pass


def say(name, value, form="{:.4f}"):
    print(f"{name} = {form.format(value)}", flush=True)


# ---- rows --------------------------------------------------------------------
def worst_cases(cases):
    """The case that is worse for each row: the lower bandwidth (and the upper
    one beside it), the higher peaking, the smaller margin and the higher
    jitter. The first of equal ones is taken."""
    cases = list(cases)
    if not cases:
        raise ModelFailure("no pump gain to build the loop from")

    def pick(key, larger):
        best = cases[0]
        for case in cases[1:]:
            if (key(case) > key(best)) if larger else (key(case) < key(best)):
                best = case
        return best

    return (pick(lambda case: case.figures.bandwidth_hz, False),
            pick(lambda case: case.figures.bandwidth_hz, True),
            pick(lambda case: case.figures.peaking_db, True),
            pick(lambda case: case.figures.phase_margin_deg, False),
            pick(lambda case: case.jitter.total_s, True))


def command_rows(arguments):
    from model import linear, logic, noise, oscillator, runs

    started = time.process_time()
    parameters = params.load(arguments.params)
    curves = oscillator.Oscillator(parameters)
    failures = []

    # band search and loop-gain calibration
    generator = np.random.default_rng(SEED)
    start = logic.cold_start(curves, parameters, generator)
    search, calibration = start.search, start.calibration
    band = search.band
    lock_v = curves.lock_vctrl(band)
    say("lock_band_curve_mismatch_mhz", curves.table_mismatch() * 1e-6, "{:.3f}")
    say("cold_start_band", band, "{:d}")
    say("cold_start_count_error", search.count - logic.BAND_WINDOW_CYCLES, "{:d}")
    if calibration is not None:
        say("cal_preset_low", calibration.presets[0], "{:d}")
        say("cal_preset_high", calibration.presets[1], "{:d}")
        say("cal_slope_mhz_per_v", calibration.slope_hz_per_v * 1e-6, "{:.3f}")
    say("cal_fail", int(start.cal_fail), "{:d}")
    if start.cal_fail:
        raise ModelFailure("calibration failed (cal_fail), so the loop stays open")
    if lock_v is None:
        raise ModelFailure(f"band search ended on band {band}, which does not reach "
                           f"{curves.target * 1e-9:.3f} GHz inside the window")
    icp_scale = calibration.icp_scale
    icp = parameters.icp_scale_a[icp_scale]
    kvco = curves.slope(band, lock_v)
    say("cold_start_lock_vctrl_v", lock_v)
    say("icp_scale", icp_scale, "{:d}")
    say("icp_ma", icp * 1e3)
    say("kvco_mhz_per_v", kvco * 1e-6, "{:.3f}")
    say("loop_gain_ratio", icp * kvco / (ICP_NOMINAL_A * KVCO_NOMINAL))

    # linear loop at each code's pumps: from the step record where there is
    # one, otherwise the pump gain with the pumps' dump node
    cases = {}
    for code in sorted(parameters.pump_gain):
        carried = pumpstep.carried(parameters, code)
        gain = carried.gain
        loop = linear.Loop.from_carried(parameters, icp, kvco, carried)
        cases[code] = SimpleNamespace(code=code, gain=gain, carried=carried, loop=loop,
                                      figures=linear.figures(loop), jitter=noise.jitter(loop, parameters))
        say(f"pump_gain_c{code:02d}", gain)
        say(f"pump_fast_fraction_c{code:02d}", loop.pump_fast_fraction)
        for index, (fraction, tau) in enumerate(carried.parts, start=1):
            say(f"pump_part{index}_c{code:02d}", fraction)
            say(f"pump_part{index}_tau_c{code:02d}_ns", tau * 1e9, "{:.2f}")
        if carried.fit is not None:
            deviation_db, deviation_deg = pumpstep.band_deviation(carried.fit)
            say(f"pump_gain_run_c{code:02d}", parameters.pump_gain[code])
            say(f"pump_step_fit_rms_c{code:02d}", carried.fit.rms, "{:.5f}")
            say(f"pump_step_fit_band_db_c{code:02d}", deviation_db, "{:.3f}")
            say(f"pump_step_fit_band_deg_c{code:02d}", deviation_deg, "{:.2f}")
        say(f"bandwidth_c{code:02d}_mhz", cases[code].figures.bandwidth_hz * 1e-6)
        say(f"peaking_c{code:02d}_db", cases[code].figures.peaking_db)
        say(f"phase_margin_c{code:02d}_deg", cases[code].figures.phase_margin_deg, "{:.2f}")
        say(f"unity_gain_c{code:02d}_mhz", cases[code].figures.unity_gain_hz * 1e-6)
        say(f"jitter_c{code:02d}_ps", cases[code].jitter.total_s * 1e12)

    low, high, peak, margin, noisy = worst_cases(cases.values())
    print(f"note: the loop takes Icp times the pump gain, fast part and slow part; bandwidth from code {low.code}, peaking from "
          f"code {peak.code}, phase margin from code {margin.code}, jitter from code {noisy.code}")
    say("pump_gain_low", low.gain)
    say("bandwidth_mhz", low.figures.bandwidth_hz * 1e-6)
    say("bandwidth_upper_mhz", high.figures.bandwidth_hz * 1e-6)
    say("peaking_db", peak.figures.peaking_db)
    say("phase_margin_deg", margin.figures.phase_margin_deg, "{:.2f}")
    say("unity_gain_mhz", low.figures.unity_gain_hz * 1e-6)

    # with a step record, the loops of the runs with the pulses off beside the rows
    if any(case.carried.fit is not None for case in cases.values()):
        print("note: the rows carry the pumps' step record with the pulses on (the charge into the filter of "
              "each cycle after a step of the reference), fitted as a fast part and three lags over the bare "
              "filter; the figures pulses_off take the pump gain, dump node and loads on cp of the runs with "
              "the pulses off instead")
        off = [SimpleNamespace(code=case.code, figures=linear.figures(linear.Loop.from_parameters(
            parameters, icp * parameters.pump_gain[case.code], kvco, parameters.pump_lag[case.code],
            parameters.dump[case.code]))) for case in cases.values()]
        say("bandwidth_pulses_off_mhz", min(case.figures.bandwidth_hz for case in off) * 1e-6)
        say("peaking_pulses_off_db", max(case.figures.peaking_db for case in off))
        say("phase_margin_pulses_off_deg", min(case.figures.phase_margin_deg for case in off), "{:.2f}")

    # the same loops without the pumps' dump node, as figures beside the rows
    elif any(case.carried.dump[0] > 0.0 for case in cases.values()):
        print("note: the rows carry the pumps' dump node at cp, admittance (S / T) s d / (1 + s d) from the "
              "block runs' charge per volt S and delay d; the figures without_dump leave it out")
        bare = [SimpleNamespace(code=case.code, figures=linear.figures(
            linear.Loop.from_parameters(parameters, icp * case.gain, kvco, pump_parts=case.carried.parts)))
            for case in cases.values()]
        say("bandwidth_without_dump_mhz", min(case.figures.bandwidth_hz for case in bare) * 1e-6)
        say("peaking_without_dump_db", max(case.figures.peaking_db for case in bare))
        say("phase_margin_without_dump_deg", min(case.figures.phase_margin_deg for case in bare), "{:.2f}")

    # the same loops without the loads on cp, as figures beside the rows
    node_f, loads = parameters.cp_load
    if not parameters.pump_step and (node_f > 0.0 or loads):
        print("note: the rows carry the cp node's own capacitance beside C2 and the bias cell's loads on cp, "
              "each s C / (1 + s tau), from a block run's step of cp; the figures without_cp_load leave them out")
        unloaded = SimpleNamespace(**{**vars(parameters), "cp_load": (0.0, ())})
        bare = [SimpleNamespace(code=case.code, figures=linear.figures(
            linear.Loop.from_parameters(unloaded, icp * case.gain, kvco, dump=case.carried.dump,
                                        pump_parts=case.carried.parts)))
            for case in cases.values()]
        say("bandwidth_without_cp_load_mhz", min(case.figures.bandwidth_hz for case in bare) * 1e-6)
        say("peaking_without_cp_load_db", max(case.figures.peaking_db for case in bare))
        say("phase_margin_without_cp_load_deg", min(case.figures.phase_margin_deg for case in bare), "{:.2f}")

    # jitter by source, an estimate from simulated device noise
    jitter = noisy.jitter
    print("note: jitter_ps is an estimate from simulated device noise (oscillator .noise weighted by its "
          "impulse sensitivity, pump .noise, filter resistors, edge jitter), 10 kHz to 100 MHz at clk_out")
    say("jitter_ps", jitter.total_s * 1e12)
    for name in noise.SOURCES:
        say(f"jitter_{name}_ps", jitter.by_source[name] * 1e12)
    if arguments.plot:
        noise.plot(noisy.loop, parameters, arguments.plot,
                   f"Phase noise by source, model at corner {parameters.corner}, icp_scale {icp_scale}, "
                   f"pump gain {noisy.gain:.3f} (code {noisy.code})\n"
                   f"estimate from simulated device noise, parameters {os.path.basename(arguments.params)}")

    # supply tone through the oscillator's pushing
    print("note: supply_tone_jitter_fs is the rms time deviation at clk_out for a "
          f"{noise.SUPPLY_TONE_V * 1e3:g} mV supply tone through the oscillator's pushing (static, and fast above "
          "the tuning's slow corner) and the loop's error transfer; only the oscillator's path is carried, "
          "not the pumps', the bias cell's or the presets'")
    if parameters.supply_pushing_hz_per_v is None:
        failures.append("the parameter file holds no supply_pushing_hz_per_v, so the supply tone jitter is not known")
    else:
        for tone in noise.SUPPLY_TONES_HZ:
            pushing = noise.supply_pushing(parameters.supply_pushing_hz_per_v,
                                           parameters.supply_pushing_fast_hz_per_v,
                                           parameters.kvco_slow_tau_s, tone)
            value = max(noise.supply_tone(case.loop, pushing, noise.SUPPLY_TONE_V, tone,
                                          parameters.reference_hz * parameters.divide) for case in cases.values())
            say(f"supply_tone_jitter_fs_{tone * 1e-6:g}mhz", value * 1e15, "{:.1f}")

    # every code settled, then the one-LSB steps, at each pump gain
    trials = []
    for case in cases.values():
        settings = events.Settings.from_carried(parameters, icp, kvco, case.carried)
        settled = runs.settle_all(settings, lock_v)
        trials.append((case, settings, settled, runs.all_steps(settled)))
    case, settings, settled, steps = max(trials, key=lambda trial: runs.worst_residual(trial[3]).residual_s)
    offsets = [offset for _, offset in settled]
    say("settled_offset_min_ps", min(offsets) * 1e12, "{:.3f}")
    say("settled_offset_max_ps", max(offsets) * 1e12, "{:.3f}")

    say("step_gain_code", case.code, "{:d}")
    plain = [result for result in steps if result.shift_s == 0.0]
    shifted = [result for result in steps if result.shift_s != 0.0]
    worst = runs.worst_residual(steps)
    say("step_residual_ps", worst.residual_s * 1e12, "{:.3f}")
    say("step_slips", sum(result.slips for trial in trials for result in trial[3]), "{:d}")
    say("step_residual_plain_ps", runs.worst_residual(plain).residual_s * 1e12, "{:.3f}")
    say("step_residual_shifted_ps", runs.worst_residual(shifted).residual_s * 1e12, "{:.3f}")
    say("step_worst_from", worst.old, "{:d}")
    say("step_worst_to", worst.new, "{:d}")
    say("step_worst_reference_shift_ps", worst.shift_s * 1e12, "{:.0f}")
    say("step_pair_errors", sum(int(result.pair_error) for result in steps), "{:d}")
    say("step_count", len(steps), "{:d}")

    # one missing reference pulse, at every pump gain, printed for the step's
    for trial, trial_settings, trial_settled, _ in trials:
        shown = trial is case
        for code in runs.MISSING_CODES:
            caught = runs.missing_pulse(trial_settled, code)
            unwatched = runs.missing_pulse(trial_settled, code, monitor=False)
            prefix = f"missing_pulse_code{code}"
            if shown:
                say(f"{prefix}_pair_error", int(caught.pair_error), "{:d}")
                say(f"{prefix}_rearms", caught.rearms, "{:d}")
                say(f"{prefix}_relocked", int(caught.relocked), "{:d}")
                if caught.relock_s is not None:
                    say(f"{prefix}_relock_us", caught.relock_s * 1e6)
                say(f"{prefix}_final_error_ps", caught.final_error_s * 1e12, "{:.3f}")
                say(f"{prefix}_unmonitored_error_lsb", unwatched.final_error_s / trial_settings.lsb, "{:.2f}")
            if not caught.pair_error:
                failures.append(f"the missing pulse at code {code} was not caught by the pairing monitor "
                                f"(pump gain of code {trial.code})")
            if not caught.relocked:
                failures.append(f"the loop did not relock at code {code} after a missing pulse "
                                f"(pump gain of code {trial.code})")

    # acquisition at code 0 from the search preset, at every pump gain
    preset_v = parameters.preset_v[logic.SEARCH_PRESET]
    error = generator.uniform(-0.5, 0.5) * settings.period
    say("cold_start_reference_error_ns", error * 1e9, "{:.3f}")
    for trial, trial_settings, trial_settled, _ in trials:
        acquisition = runs.acquire(trial_settings, preset_v, curves.frequency(band, preset_v), lock_v, error,
                                   trial_settled[0][1])
        if acquisition.lock_s is None or abs(acquisition.final_error_s) > 1e-12:
            failures.append(f"no lock within {runs.ACQUIRE_SPAN_S * 1e6:.0f} us after calibration "
                            f"(pump gain of code {trial.code})")
        elif trial is case:
            say("cold_start_acquire_us", acquisition.lock_s * 1e6, "{:.3f}")
        if trial is case:
            say("cold_start_flips", acquisition.flips, "{:d}")

    say("cpu_seconds", time.process_time() - started, "{:.1f}")
    if failures:
        raise ModelFailure("; ".join(failures))
    return 0


# ---- calibration -------------------------------------------------------------
def command_scale(arguments):
    from model import logic, oscillator

    parameters = params.load(arguments.params, gain=False)
    start = logic.cold_start(oscillator.Oscillator(parameters), parameters, np.random.default_rng(SEED))
    if start.cal_fail:
        raise ModelFailure("calibration failed (cal_fail), so it picks no icp_scale")
    say("icp_scale", start.calibration.icp_scale, "{:d}")
    return 0


# ---- response ----------------------------------------------------------------
def command_response(arguments):
    from model import response

    parameters = params.load(arguments.params, full=False)
    if arguments.span_s <= 0:
        raise ModelFailure("--span-s must be positive")
    if not 0 <= arguments.code < events.CODES:
        raise ModelFailure(f"--code must be 0 to {events.CODES - 1}")
    # A response file without the pump gain models the DC current, and says so.
    if parameters.pump_gain:
        if arguments.code not in parameters.pump_gain:
            raise ModelFailure(f"{arguments.params} gives the pump gain at codes "
                               f"{sorted(parameters.pump_gain)}, not at code {arguments.code}")
        settings = events.Settings.from_carried(parameters, parameters.icp_a, parameters.kvco_hz_per_v,
                                                pumpstep.carried(parameters, arguments.code))
    else:
        print(f"model: {arguments.params} holds no pump_gain, so the loop takes the DC pump current",
              file=sys.stderr)
        settings = events.Settings.from_parameters(parameters, parameters.icp_a, parameters.kvco_hz_per_v)
    rows = response.phase_step(settings, arguments.code, arguments.vctrl_v, arguments.frequency_error_hz,
                               arguments.phase_error_s, arguments.step_s, arguments.step_edge, arguments.span_s)

    with open(arguments.out, "w") as handle:
        handle.write("time_ns,offset_error_ps\n")
        for time_s, offset in rows:
            handle.write(f"{time_s * 1e9:.4f},{offset * 1e12:.3f}\n")
    return 0


# ---- fit ---------------------------------------------------------------------
def command_fit(arguments):
    from model import fit, linear

    started = time.process_time()
    parameters = params.load(arguments.params, full=False)
    step = arguments.step_s
    if not math.isfinite(step) or step == 0.0:
        raise ModelFailure(f"--step-s must be a non-zero number, not {step}")
    window = (arguments.settled_from_s, arguments.settled_to_s)
    if not all(math.isfinite(value) for value in window) or not 0.0 < window[0] < window[1]:
        raise ModelFailure("the settled window must lie after the step and run forward")

    # both files are checked before the fit
    deck = fit.after_step(arguments.deck, step, window)
    modelled = fit.after_step(arguments.model, step, window) if arguments.model else None

    loop = linear.Loop.from_parameters(parameters, parameters.icp_a, parameters.kvco_hz_per_v)
    result = fit.fit(loop, deck, step)
    print("note: the fit_ figures come from the linear loop with a free gain and delay fitted to the "
          "deck's own step, and judge no row")
    say("fit_gain", result.gain, "{:.3f}")
    say("fit_delay_ns", result.delay_s * 1e9, "{:.2f}")
    say("fit_rms_ps", result.rms_s * 1e12, "{:.3f}")
    say("fit_peaking_db", result.figures.peaking_db, "{:.3f}")
    say("fit_bandwidth_mhz", result.figures.bandwidth_hz * 1e-6, "{:.3f}")
    say("fit_peaking_spread_low_db", result.peaking_low_db, "{:.3f}")
    say("fit_peaking_spread_high_db", result.peaking_high_db, "{:.3f}")
    say("fit_at_grid_edge", int(result.at_edge), "{:d}")
    say("undershoot_deck_ps", fit.undershoot(deck, step) * 1e12, "{:.3f}")
    if modelled is not None:
        say("undershoot_model_ps", fit.undershoot(modelled, step) * 1e12, "{:.3f}")
    say("fit_cpu_seconds", time.process_time() - started, "{:.1f}")
    return 0


# ---- jitter transfer ---------------------------------------------------------
def tone_name(frequency_hz):
    return "t" + f"{frequency_hz * 1e-6:g}".replace(".", "p") + "mhz"


def command_transfer(arguments):
    from model import linear, transfer

    started = time.process_time()
    parameters = params.load(arguments.params, full=False)
    if arguments.code not in parameters.pump_gain:
        raise ModelFailure(f"{arguments.params} gives no pump gain at code {arguments.code}")
    loop = linear.Loop.from_carried(parameters, parameters.icp_a, parameters.kvco_hz_per_v,
                                    pumpstep.carried(parameters, arguments.code))
    period = 1.0 / parameters.reference_hz
    tones = np.array(arguments.tones_hz, dtype=float)
    enable = arguments.enable_s
    if sorted(arguments.windows_s) != list(arguments.windows_s) or arguments.windows_s[0] <= 0.0:
        raise ModelFailure("--windows-s must be two rising times after enable")

    reference = transfer.read_edges(arguments.reference)
    output = transfer.read_edges(arguments.output)
    cycle_times, cycle_vctrl = transfer.read_cycles(arguments.vctrl)
    stop = min(reference[-1], output[-1], cycle_times[-1])

    # the windows open once Phi0's own drift has settled
    settled = transfer.drift_settled(output, transfer.deviations(output, period), tones,
                                     enable + transfer.DRIFT_FROM_S, stop, enable)
    starts = [max(enable + window, settled) for window in arguments.windows_s]
    say("drift_settled_ns", (settled - enable) * 1e9, "{:.1f}")
    for index, start in enumerate(starts):
        say(f"window{index}_from_ns", (start - enable) * 1e9, "{:.1f}")
    say("window_to_ns", (stop - enable) * 1e9, "{:.1f}")

    # The later window checks the drift and needs fewer periods of the lowest tone.
    results = []
    for start, periods in zip(starts, (transfer.MINIMUM_PERIODS, transfer.CHECK_PERIODS)):
        edges = transfer.edge_transfer(reference, output, period, tones, start, stop, enable, periods)
        vctrl = transfer.fit_tones(cycle_times, cycle_vctrl, tones, start, stop, enable, periods)
        results.append(SimpleNamespace(edges=edges, vctrl=vctrl.phasors / transfer.boxcar(tones, period),
                                       vctrl_rms=vctrl.rms))
    first = results[0]
    say("fit_rms_reference_ps", first.edges.reference.rms * 1e12, "{:.3f}")
    say("fit_rms_phi0_ps", first.edges.output.rms * 1e12, "{:.3f}")
    say("fit_rms_vctrl_mv", first.vctrl_rms * 1e3, "{:.3f}")

    # model's halves and loop at the tones
    s = 1j * transfer.TWO_PI * tones
    model_closed = loop.closed_loop(tones)
    model_open = loop.open_loop(tones)
    model_pump = -loop.icp_a * loop.pump_transfer(s) * loop.impedance(s) / period
    model_vco = -loop.tuning_gain(s) / (loop.divide * parameters.reference_hz * s)

    print("note: t*_deck figures are Phi0's phase over the reference's from the closed transistor run, each tone "
          "fitted edge by edge; t*_model is the linear loop from the same run's block parameters; the ratios "
          "divide the deck's open loop, its pump half (vctrl over phase error) and its oscillator half "
          "(Phi0 over vctrl) by the model's")
    spread = 0.0
    gap = 0.0
    for index, frequency in enumerate(tones):
        name = tone_name(frequency)
        closed = first.edges.transfer[index]
        later = results[1].edges.transfer[index]
        error = first.edges.reference.phasors[index] - first.edges.output.phasors[index]
        pump = first.vctrl[index] / error
        vco = first.edges.output.phasors[index] / first.vctrl[index]
        open_loop = closed / (1.0 - closed)
        for label, value in (("deck", closed), ("deck_late", later), ("model", model_closed[index]),
                             ("open_ratio", open_loop / model_open[index]),
                             ("pump_ratio", pump / model_pump[index]), ("vco_ratio", vco / model_vco[index])):
            say(f"{name}_{label}_db", float(transfer.decibels(value)), "{:.3f}")
            say(f"{name}_{label}_deg", float(transfer.degrees(value)), "{:.2f}")
        spread = max(spread, abs(float(transfer.decibels(closed) - transfer.decibels(later))))
        gap = max(gap, abs(float(transfer.decibels(closed) - transfer.decibels(model_closed[index]))))

    figures = linear.figures(loop)
    say("deck_tone_peak_db", float(max(transfer.decibels(first.edges.transfer))), "{:.3f}")
    say("model_peaking_db", figures.peaking_db, "{:.3f}")
    say("model_bandwidth_mhz", figures.bandwidth_hz * 1e-6, "{:.3f}")
    say("model_gap_max_db", gap, "{:.3f}")
    say("window_spread_max_db", spread, "{:.3f}")
    say("windows_agree", int(spread <= arguments.agree_db), "{:d}")
    say("transfer_cpu_seconds", time.process_time() - started, "{:.1f}")
    return 0


# ---- calibration -------------------------------------------------------------
def command_calibrate(arguments):
    from model import calibration, logic

    if not math.isfinite(arguments.reference_hz) or arguments.reference_hz <= 0:
        raise ModelFailure(f"--reference-hz {arguments.reference_hz} is not a frequency")
    if arguments.divide < 2 or arguments.divide % 2:
        raise ModelFailure(f"--divide {arguments.divide} is not an even whole number")
    preset_hz = {}
    for preset, value in arguments.preset or []:
        if not 0 <= preset < logic.PRESETS:
            raise ModelFailure(f"--preset {preset} is not 0 to {logic.PRESETS - 1}")
        if preset in preset_hz:
            raise ModelFailure(f"--preset {preset} is given twice")
        preset_hz[preset] = value

    # the model's counter start phases, as in its cold start
    generator = calibration.RecordedGenerator(np.random.default_rng(SEED))
    counter = logic.Counter(arguments.reference_hz, arguments.divide, generator)
    try:
        if preset_hz:
            result = calibration.calibrate(arguments.band, arguments.search_hz, preset_hz, counter)
            found = result.search
        else:
            result = None
            found = calibration.search(arguments.band, arguments.search_hz, counter)
    except calibration.CalibrationError as error:
        raise ModelFailure(str(error)) from None

    say("search_count", found.count, "{:d}")
    say("search_exact_count", found.exact, "{:.3f}")
    say("search_windows", found.windows, "{:d}")
    say("predicted_vctrl_v", found.predicted_vctrl)
    say("preset_low", found.presets[0], "{:d}")
    say("preset_high", found.presets[1], "{:d}")
    say("pair_margin_counts", found.margin, "{:.3f}")
    if found.failed:
        raise ModelFailure(f"the search count {found.count} misses its target by more than "
                           f"{logic.SEARCH_MISS} (cal_fail), so the loop stays open")
    if result is None:
        return 0

    rule = result.calibration
    say("cal_count_low", rule.counts[0], "{:d}")
    say("cal_count_high", rule.counts[1], "{:d}")
    say("cal_slope_mhz_per_v", rule.slope_hz_per_v * 1e-6, "{:.3f}")
    if rule.lock_vctrl_v is not None:
        say("cal_lock_vctrl_v", rule.lock_vctrl_v)
    say("icp_scale", rule.icp_scale, "{:d}")
    say("scale_margin_counts", result.margin, "{:.3f}")
    if result.neighbour is not None:
        say("icp_scale_neighbour", result.neighbour, "{:d}")
    say("cal_fail", int(rule.failed), "{:d}")
    if rule.failed:
        raise ModelFailure("calibration failed (cal_fail), so the loop stays open")
    return 0


# ---- plant -------------------------------------------------------------------
def command_plant(arguments):
    from model import plant
    parameters = params.load(arguments.params, gain=False)
    plant.write(parameters, arguments.params, arguments.output)
    return 0


# ---- command line ------------------------------------------------------------
def preset_pair(text):
    preset, separator, value = text.partition("=")
    try:
        if not separator:
            raise ValueError
        return int(preset), float(value)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not SEL=HZ") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model", description="minrot phase-domain model")
    commands = parser.add_subparsers(dest="command", required=True)

    rows = commands.add_parser("rows", help="calibration, then every row of the model")
    rows.add_argument("params")
    rows.add_argument("--plot", help="PNG of the phase noise by source")
    rows.set_defaults(run=command_rows)

    scale = commands.add_parser("scale", help="icp_scale that the cold start's calibration picks")
    scale.add_argument("params")
    scale.set_defaults(run=command_scale)

    response = commands.add_parser("response", help="phase step in lock, one line per reference edge")
    response.add_argument("params")
    response.add_argument("--code", type=int, required=True)
    response.add_argument("--phase-error-s", type=float, required=True,
                          help="first reference edge's offset from the code's place")
    response.add_argument("--frequency-error-hz", type=float, required=True)
    response.add_argument("--span-s", type=float, required=True, help="run length from the start")
    response.add_argument("--vctrl-v", type=float, default=START_VCTRL_V)
    response.add_argument("--step-s", type=float, required=True,
                          help="start in lock with armed PFDs and shift the reference by this much; "
                               "times then count from the first shifted edge")
    response.add_argument("--step-edge", type=int, default=1,
                          help="reference edge that the shift reaches first, counted from 0")
    response.add_argument("--out", required=True)
    response.set_defaults(run=command_response)

    fitting = commands.add_parser("fit", help="linear loop with a free gain and delay fitted to a phase step")
    fitting.add_argument("params", help="the lock bench's response_parameters.json")
    fitting.add_argument("--deck", required=True,
                         help="time_ns,offset_error_ps at each reference edge, time from the step's edge")
    fitting.add_argument("--model", help="the model's trajectory in the same form, for its undershoot")
    fitting.add_argument("--step-s", type=float, required=True, help="reference step, positive when later")
    fitting.add_argument("--settled-from-s", type=float, required=True, help="settled window, from the step")
    fitting.add_argument("--settled-to-s", type=float, required=True)
    fitting.set_defaults(run=command_fit)

    tones = commands.add_parser("transfer", help="jitter transfer of a modulated closed run at its tones, "
                                                 "beside the linear loop")
    tones.add_argument("params", help="the lock bench's response_parameters.json")
    tones.add_argument("--code", type=int, required=True)
    tones.add_argument("--reference", required=True, help="time_ns of each ref_p rising edge")
    tones.add_argument("--output", required=True, help="time_ns of each Phi0 rising edge")
    tones.add_argument("--vctrl", required=True, help="time_ns,vctrl_v averaged over each reference cycle")
    tones.add_argument("--enable-s", type=float, required=True, help="time at which the loop closes")
    tones.add_argument("--windows-s", type=float, nargs=2, default=[300e-9, 600e-9],
                       help="the two fit windows' starts after enable")
    tones.add_argument("--tones-hz", type=float, nargs="+", required=True)
    tones.add_argument("--agree-db", type=float, default=0.1, help="largest change of a tone between the windows")
    tones.set_defaults(run=command_transfer)

    calibrate = commands.add_parser("calibrate", help="the logic's band-search window and calibration "
                                                     "on a deck's frequencies")
    calibrate.add_argument("--band", type=int, required=True)
    calibrate.add_argument("--search-hz", type=float, required=True,
                           help="the deck's frequency in its band at the search preset")
    calibrate.add_argument("--preset", type=preset_pair, nargs="+", metavar="SEL=HZ",
                           help="the deck's frequency at each preset run; without it only the pair is chosen")
    calibrate.add_argument("--reference-hz", type=float, default=250e6)
    calibrate.add_argument("--divide", type=int, default=8)
    calibrate.set_defaults(run=command_calibrate)

    plant = commands.add_parser("plant", help="SystemVerilog include of the logic bench's plant")
    plant.add_argument("params")
    plant.add_argument("output")
    plant.set_defaults(run=command_plant)

    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments)
    except (params.ParameterError, events.LoopError, ModelFailure, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
