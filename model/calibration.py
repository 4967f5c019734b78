# ------------------------------------------------------------------------------
# calibration.py         the logic's calibration on a deck's frequencies
# ------------------------------------------------------------------------------

import math
from types import SimpleNamespace

from model import logic

BOUNDARY_SPAN = 1024


class CalibrationError(Exception):
    pass


class RecordedGenerator:
    """A generator that keeps every start phase it hands out."""

    def __init__(self, generator):
        self.generator = generator
        self.values = []

    def random(self):
        value = self.generator.random()
        self.values.append(value)
        return value


def frequency(value, name):
    if value is None:
        raise CalibrationError(f"no frequency for {name}")
    if not math.isfinite(value) or value <= 0:
        raise CalibrationError(f"the frequency for {name} is {value!r}, not a positive number")
    return value


def exact_count(counter, frequency_hz, cycles, phase):
    """The counter's count before its floor, at the start phase given."""
    window_s = cycles * logic.LOGIC_DIVIDE / counter.reference_hz
    return frequency_hz / (counter.divide * logic.LOGIC_DIVIDE) * window_s + phase


def margin(value, decision, current, span=BOUNDARY_SPAN):
    """Distance from an exact count to the nearest count whose floor changes the decision.

    decision(count) maps a whole count to what the logic does with it. The
    search runs span counts either way; a side with no change gives no bound.
    Returns the margin and the decision across the nearer boundary.
    """
    count = math.floor(value)
    nearest = (math.inf, None)
    for step in range(1, span + 1):
        if decision(count - step) != current:
            nearest = min(nearest, (value - (count - step + 1), decision(count - step)), key=lambda pair: pair[0])
            break
    for step in range(1, span + 1):
        if decision(count + step) != current:
            nearest = min(nearest, (count + step - value, decision(count + step)), key=lambda pair: pair[0])
            break
    return nearest


# ---- band-search window ------------------------------------------------------
def search(band, search_hz, counter):
    """The logic's band search replayed to the deck's band at the search preset.

    Only the deck's band has a simulated frequency. Every trial still takes
    its counter window in the logic's order, so the deck's count gets the
    start phase that the model's cold start would give it, and the other
    bands read as lying below or above the target.
    """
    frequency(search_hz, f"band {band} at preset {logic.SEARCH_PRESET}")
    if not 0 <= band < 1 << logic.BAND_BITS:
        raise CalibrationError(f"band {band} is not 0 to {(1 << logic.BAND_BITS) - 1}")
    target = counter.expected(logic.BAND_WINDOW_CYCLES)
    phases = {}

    def measure(trial):
        count = counter.count(search_hz, logic.BAND_WINDOW_CYCLES)
        if trial == band:
            phases[trial] = counter.generator.values[-1]
            return count
        return 0 if trial < band else 2 * target

    result = logic.band_search(measure, target)
    if result.band != band:
        raise CalibrationError(f"the search ends on band {result.band}, not on the deck's band {band}")

    exact = exact_count(counter, search_hz, logic.BAND_WINDOW_CYCLES, phases[band])
    vctrl = logic.predicted_vctrl(result.count, counter)
    presets = logic.calibration_presets(vctrl)

    def pair_of(count):
        return logic.calibration_presets(logic.predicted_vctrl(count, counter))

    pair_margin, pair_across = margin(exact, pair_of, presets)
    return SimpleNamespace(count=result.count, exact=exact, windows=result.windows, failed=result.failed,
                           predicted_vctrl=vctrl, presets=presets, margin=pair_margin, across=pair_across)


# ---- preset pair and icp_scale -----------------------------------------------
def calibrate(band, search_hz, preset_hz, counter):
    """Search window, then the logic's calibration on the pair's frequencies.

    preset_hz maps preset_sel to the deck's frequency there. Both presets of
    the pair that the search count picks must be present.
    """
    found = search(band, search_hz, counter)
    low_sel, high_sel = found.presets
    for preset in (low_sel, high_sel):
        frequency(preset_hz.get(preset), f"preset {preset}")

    phases = {}

    def measure_preset(preset):
        count = counter.count(preset_hz[preset], logic.CAL_WINDOW_CYCLES)
        phases[preset] = counter.generator.values[-1]
        return count

    result = logic.calibrate(measure_preset, counter, found.count)
    low_count, high_count = result.counts
    exact_high = exact_count(counter, preset_hz[high_sel], logic.CAL_WINDOW_CYCLES, phases[high_sel])

    def outcome(count):
        held = {low_sel: low_count, high_sel: count}
        trial = logic.calibrate(lambda preset: held[preset], counter, found.count)
        return trial.icp_scale, trial.failed

    scale_margin, across = margin(exact_high, outcome, (result.icp_scale, result.failed))
    return SimpleNamespace(search=found, calibration=result, margin=scale_margin,
                           neighbour=None if across is None else across[0])
