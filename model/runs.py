# ------------------------------------------------------------------------------
# runs.py                code steps, missing pulses and cold start
# ------------------------------------------------------------------------------

from types import SimpleNamespace

from model import events

SETTLE_S          = 2.5e-6
SETTLE_EXTRA_S    = 2.0e-6
SETTLE_TRIES      = 4
SETTLE_TOLERANCE  = 0.02e-12
STEP_DWELL_S      = 1.024e-6
RESIDUAL_AFTER_S  = 0.5e-6
COARSE_STEPS      = [(0, 31), (15, 16), (16, 15), (31, 0)]
REFERENCE_SHIFT_S = 100e-12
MISSING_CODES     = [5, 21]
MISSING_SPAN_S    = 8.0e-6
ACQUIRE_SPAN_S    = 20.0e-6
RELOCK_BOUND_S    = 12e-12


# ---- settled loop at every code ----------------------------------------------
def settle(settings, code, vctrl):
    loop = events.from_enable(settings, code, vctrl, settings.target_hz, 0.0)
    offset = events.run_until_settled(loop, lambda span: span, SETTLE_S, SETTLE_EXTRA_S, SETTLE_TRIES,
                                      SETTLE_TOLERANCE)
    return loop, offset


def settle_all(settings, vctrl):
    return [settle(settings, code, vctrl) for code in range(events.CODES)]


# ---- one-LSB steps -----------------------------------------------------------
def step(settled, old, new, reference_shift_s=None):
    loop = settled[old][0].copy()
    flips = loop.flips
    loop.request_code(new, reference_shift_s)
    start = loop.time
    loop.run(start + loop.settings.period * 2)
    if loop.code != new or loop.code_changed_at is None:
        raise events.LoopError(f"step {old} to {new}: the code never loaded")
    changed = loop.code_changed_at
    loop.run(changed + STEP_DWELL_S)
    records = [record for record in loop.records if record[0] >= start]
    settled_offset = settled[new][1]
    worst = events.residual(records, settled_offset, changed + RESIDUAL_AFTER_S, changed + STEP_DWELL_S)

    # A slip is a PFD pairing flipped to the mirror edge, or a whole reference
    # period passed by the loop's unwrapped phase error.
    slips = (loop.flips - flips) + events.phase_slips(records, loop.settings.period)
    return SimpleNamespace(old=old, new=new, shift_s=reference_shift_s or 0.0, residual_s=worst,
                           slips=slips, pair_error=loop.pair_error)


def all_steps(settled):
    results = []
    for code in range(events.CODES):
        results.append(step(settled, code, (code + 1) % events.CODES))
        results.append(step(settled, code, (code - 1) % events.CODES))
    for old, new in COARSE_STEPS:
        for shift in (-REFERENCE_SHIFT_S, REFERENCE_SHIFT_S):
            results.append(step(settled, old, new, shift))
    return results


def worst_residual(results):
    """The step with the largest residual; the first of equal ones."""
    worst = None
    for result in results:
        if worst is None or result.residual_s > worst.residual_s:
            worst = result
    if worst is None:
        raise events.LoopError("no step results")
    return worst


# ---- missing reference pulse -------------------------------------------------
def missing_pulse(settled, code, monitor=True):
    loop = settled[code][0].copy()
    loop.monitor = monitor
    start = loop.time
    loop.drop_reference(2)
    loop.run(start + MISSING_SPAN_S)
    settled_offset = settled[code][1]
    records = [record for record in loop.records if record[0] >= start]
    final = records[-1][1] - settled_offset
    relock = None
    for time, offset, _ in reversed(records):
        if offset is None or abs(offset - settled_offset) > RELOCK_BOUND_S:
            break
        relock = time
    relocked = relock is not None and abs(final) < 1e-12
    return SimpleNamespace(code=code, pair_error=loop.pair_error, rearms=loop.rearms, final_error_s=final,
                           relocked=relocked, relock_s=(relock - start) if relock is not None else None)


# ---- acquisition after calibration -------------------------------------------
def acquire(settings, preset_v, preset_hz, lock_v, error_s, settled_offset):
    """Closed loop at code 0 from the preset, on the chord to the lock point."""
    loop = events.from_enable(settings, 0, preset_v, preset_hz, error_s)
    if abs(lock_v - preset_v) > 0.01:
        loop.settings = _with_gain(settings, (settings.target_hz - preset_hz) / (lock_v - preset_v))
        loop.frequency_offset = preset_hz - loop.settings.kvco * preset_v
    loop.run(ACQUIRE_SPAN_S)
    records = loop.records
    final = records[-1][1] - settled_offset
    lock = None
    for time, offset, _ in reversed(records):
        if offset is None or abs(offset - settled_offset) > RELOCK_BOUND_S:
            break
        lock = time
    return SimpleNamespace(final_error_s=final, lock_s=lock, flips=loop.flips, pair_error=loop.pair_error)


def _with_gain(settings, kvco):
    changed = settings.__class__.__new__(settings.__class__)
    changed.__dict__.update(settings.__dict__)
    changed.kvco = kvco
    return changed
