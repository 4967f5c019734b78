# ------------------------------------------------------------------------------
# logic.py               band search, loop-gain calibration, code stepping
# ------------------------------------------------------------------------------

import math
from types import SimpleNamespace

# ---- design constants of the logic -------------------------------------------
# The logic knows only these nominal values. Every measured figure reaches it
# through a count of clk_fb4 against clk_ref4.
BAND_BITS           = 3
BAND_WINDOW_CYCLES  = 512
CAL_WINDOW_CYCLES   = 8192
SEARCH_PRESET       = 3
PRESET_LOW_V        = 0.55
PRESET_STEP_V       = 0.10
PRESETS             = 8
CAL_SPAN            = 2
CAL_MIN_DELTA       = 16
CAL_MAX_DELTA       = 511
DEFAULT_ICP_SCALE   = 3
WINDOW_LOW_V        = 0.45
WINDOW_HIGH_V       = 1.25
KVCO_NOMINAL        = 120e6
ICP_SCALE_BASE      = 0.7
ICP_SCALE_STEP      = 0.1
ICP_SCALES          = 8
LOGIC_DIVIDE        = 4
CODES               = 32

# A search count further than this from its target puts the lock voltage
# outside the window at the nominal gain (30.7 counts a volt in 512 cycles).
SEARCH_MISS         = 12


class Counter:
    """clk_fb4 edges counted over whole clk_ref4 windows.

    The count is the whole number of clk_fb4 edges in the window, so it carries
    the quantisation of the real counter. The start phase of each window comes
    from a fixed-seed generator.
    """

    def __init__(self, reference_hz, divide, generator):
        self.reference_hz = reference_hz
        self.divide = divide
        self.generator = generator

    def expected(self, cycles):
        """Count at exactly the target frequency."""
        return cycles

    def count(self, frequency_hz, cycles):
        window_s = cycles * LOGIC_DIVIDE / self.reference_hz
        feedback_hz = frequency_hz / (self.divide * LOGIC_DIVIDE)
        return math.floor(feedback_hz * window_s + self.generator.random())

    def counts_per_volt(self, cycles):
        """Count change for one volt of vctrl at the nominal oscillator gain."""
        return KVCO_NOMINAL * cycles / (self.divide * self.reference_hz)


def nominal_preset(preset_sel):
    return PRESET_LOW_V + PRESET_STEP_V * preset_sel


def icp_scale_factor(icp_scale):
    return ICP_SCALE_BASE + ICP_SCALE_STEP * icp_scale


# ---- band search -------------------------------------------------------------
def band_search(measure, target):
    """Successive approximation over band[2:0], then the nearer of the pair.

    measure(band) gives the count at the search preset, and frequency rises
    with the band code. A trial is kept while its count does not pass the
    target. The search ends between band b and band b + 1, whose counts the
    trials have already taken, except for band 0, which is never a trial and
    gets one more window. The band with the smaller count error is kept, the
    lower one on a tie.
    """
    band = 0
    counts = {}
    for bit in reversed(range(BAND_BITS)):
        trial = band | (1 << bit)
        counts[trial] = measure(trial)
        if counts[trial] <= target:
            band = trial
    if band not in counts:
        counts[band] = measure(band)
    pair = [(band, counts[band])]
    if band + 1 in counts:
        pair.append((band + 1, counts[band + 1]))
    chosen = pair[0] if len(pair) == 1 else nearer(pair[0], pair[1], target)
    return SimpleNamespace(band=chosen[0], count=chosen[1], windows=len(counts),
                           failed=abs(chosen[1] - target) > SEARCH_MISS)


def nearer(first, second, target):
    """The (band, count) pair whose count is nearer the target; the first on a tie."""
    if abs(second[1] - target) < abs(first[1] - target):
        return second
    return first


# ---- loop-gain calibration ---------------------------------------------------
def predicted_vctrl(count, counter):
    """Lock voltage that a search window's count predicts."""
    target = counter.expected(BAND_WINDOW_CYCLES)
    return nominal_preset(SEARCH_PRESET) + (target - count) / counter.counts_per_volt(BAND_WINDOW_CYCLES)


def calibration_presets(vctrl):
    """Two presets 0.2 V apart with the predicted lock voltage between them."""
    centre = round((vctrl - PRESET_LOW_V) / PRESET_STEP_V)
    centre = min(max(centre, CAL_SPAN // 2), PRESETS - 1 - CAL_SPAN // 2)
    return centre - CAL_SPAN // 2, centre + CAL_SPAN // 2


def choose_icp_scale(slope_hz_per_v):
    """icp_scale whose nominal current times the measured slope is nearest nominal."""
    best = 0
    for icp_scale in range(1, ICP_SCALES):
        if (abs(icp_scale_factor(icp_scale) * slope_hz_per_v - KVCO_NOMINAL)
                < abs(icp_scale_factor(best) * slope_hz_per_v - KVCO_NOMINAL)):
            best = icp_scale
    return best


def calibrate(measure_preset, counter, search_count):
    """Counts at two presets around the predicted lock voltage and sets icp_scale.

    measure_preset(preset_sel) gives the count over the calibration window.
    Calibration fails when the count step is outside its range or the lock
    voltage that the two counts give lies outside the window.
    """
    vctrl = predicted_vctrl(search_count, counter)
    low_sel, high_sel = calibration_presets(vctrl)
    low_count = measure_preset(low_sel)
    high_count = measure_preset(high_sel)
    delta = high_count - low_count
    span_v = nominal_preset(high_sel) - nominal_preset(low_sel)
    window_s = CAL_WINDOW_CYCLES * LOGIC_DIVIDE / counter.reference_hz
    slope = delta * counter.divide * LOGIC_DIVIDE / window_s / span_v
    delta_ok = CAL_MIN_DELTA <= delta <= CAL_MAX_DELTA
    lock_v = None
    if delta_ok:
        lock_v = nominal_preset(low_sel) + span_v * (counter.expected(CAL_WINDOW_CYCLES) - low_count) / delta
    failed = not delta_ok or not WINDOW_LOW_V <= lock_v <= WINDOW_HIGH_V
    return SimpleNamespace(predicted_vctrl=vctrl, presets=(low_sel, high_sel), counts=(low_count, high_count),
                           slope_hz_per_v=slope, lock_vctrl_v=lock_v,
                           icp_scale=choose_icp_scale(slope) if delta_ok else DEFAULT_ICP_SCALE,
                           failed=failed)


def cold_start(oscillator, parameters, generator):
    """Band search and calibration on the oscillator's curves at the real presets."""
    # The static curves hold the DC gain, which is right here because every
    # count starts 64 clk_ref4 cycles (1.02 us) after its band or preset
    # changes, four or more time constants of the tuning's slow part.
    counter = Counter(parameters.reference_hz, parameters.divide, generator)
    preset = parameters.preset_v

    def measure_band(band):
        return counter.count(oscillator.frequency(band, preset[SEARCH_PRESET]), BAND_WINDOW_CYCLES)

    search = band_search(measure_band, counter.expected(BAND_WINDOW_CYCLES))
    if search.failed:
        return SimpleNamespace(search=search, calibration=None, cal_fail=True)

    def measure_preset(preset_sel):
        return counter.count(oscillator.frequency(search.band, preset[preset_sel]), CAL_WINDOW_CYCLES)

    calibration = calibrate(measure_preset, counter, search.count)
    return SimpleNamespace(search=search, calibration=calibration, cal_fail=search.failed or calibration.failed)


# ---- code stepping -----------------------------------------------------------
def next_code(code, target):
    """One LSB toward the target, the shorter way round; up when both are equal."""
    distance = (target - code) % CODES
    if distance == 0:
        return code
    return (code + 1) % CODES if distance <= CODES // 2 else (code - 1) % CODES
