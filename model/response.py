# ------------------------------------------------------------------------------
# response.py            phase step from a loop already in lock
# ------------------------------------------------------------------------------

from model import events

QUIET_S           = 1.0e-9
SETTLE_S          = 2.0e-6
SETTLE_EXTRA_S    = 2.0e-6
SETTLE_TRIES      = 4
SETTLE_TOLERANCE  = 0.01e-12


def _opening(settings, code):
    """Divider phase, in clk_out cycles, of the edge that opens the pumps' busy half.

    Phi0 edge k + 1 pairs with reference edge k. The busy half opens at the
    Phi0 edge (coarse 0) or Phi180 edge (coarse 1) that comes before the
    reference by the code's place within its half.
    """
    _, _, coarse = events.weights(code)
    return settings.divide + coarse * settings.divide / 2, (code % events.CELLS) * settings.lsb


def in_lock(settings, code, vctrl, monitor=True):
    """Loop settled at the code with armed PFDs, stopped in the pumps' quiet half.

    The loop starts armed with the filter at rest, which leaves out the ripple
    that the pulses keep on C2 and C3, so it is run until its offset no longer
    moves. Returns the loop and its settled offset.
    """
    if not 0 <= code < events.CODES:
        raise events.LoopError(f"code {code} is not 0 to {events.CODES - 1}")
    frequency = settings.target_hz
    opening, within_half = _opening(settings, code)
    start_phase = opening - QUIET_S * frequency
    loop = events.Loop(settings, code, vctrl, frequency, start_phase, QUIET_S + within_half, monitor)
    loop.last_phi0 = (settings.divide * (start_phase // settings.divide) - start_phase) / frequency
    loop.armed = True
    loop.release_time = events.INFINITE

    def run_to(span):
        return quiet_before(loop, loop.reference_index + round(span / settings.period))

    offset = events.run_until_settled(loop, run_to, SETTLE_S, SETTLE_EXTRA_S, SETTLE_TRIES, SETTLE_TOLERANCE)
    return loop, offset


def quiet_before(loop, index):
    """Middle of the pumps' quiet half before reference edge index, with the loop in lock."""
    _, within_half = _opening(loop.settings, loop.code)
    return loop.reference_time(index) - within_half - QUIET_S


def phase_step(settings, code, vctrl, frequency_error_hz, offset_s, step_s, step_edge, span_s):
    """Settled loop moved to the given offset and frequency, then a reference step.

    The next reference edge is moved to offset_s from the code's place, and the
    filter's nodes by the voltage that gives the frequency error, so the loop
    keeps its own ripple. The reference then shifts by step_s from step_edge
    edges later. Returns (time from the first shifted edge, offset) pairs,
    every reference edge from the moved one until span_s after it.
    """
    if step_edge < 1:
        raise events.LoopError(f"the step must come at reference edge 1 or later, not {step_edge}")
    if abs(offset_s) >= 0.25 * settings.period:
        raise events.LoopError(f"an offset of {offset_s * 1e9:.3f} ns is not a start in lock")
    loop, settled = in_lock(settings, code, vctrl)

    first = loop.reference_index
    loop.reference_start += offset_s - settled
    shift = frequency_error_hz / settings.kvco
    network = settings.filter
    loop.modes = network.shifted(loop.modes, shift)

    start = loop.reference_time(first)
    loop.run(loop.reference_time(first + step_edge) - 0.5 * settings.period)
    if loop.reference_index != first + step_edge:
        raise events.LoopError(f"reference edge {loop.reference_index - first} is next, not {step_edge}")
    loop.shift_reference(step_s)
    step_time = loop.reference_time(first + step_edge)
    if start + span_s <= step_time:
        raise events.LoopError(f"a span of {span_s * 1e9:.1f} ns ends before reference edge {step_edge}")
    loop.run(start + span_s)

    rows = [(time - step_time, offset) for time, offset, _ in loop.records if offset is not None]
    if len(rows) <= step_edge + 1:
        raise events.LoopError(f"only {len(rows)} reference edges in {span_s * 1e9:.1f} ns")
    return rows
