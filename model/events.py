# ------------------------------------------------------------------------------
# events.py              event-driven loop, edge by edge
# ------------------------------------------------------------------------------

import copy
import math

from model.filter import ExactFilter

CODES    = 32
CELLS    = 16
INFINITE = math.inf

# event order when two fall on the same instant
REFERENCE, DIVIDER, RESET, STROBE, RELEASE, STOP = range(6)


class LoopError(Exception):
    pass


def weights(code):
    """Cells of pump P and pump Q, and the coarse bit, for a code."""
    quadrature = code if code <= CELLS else CODES - code
    return CELLS - quadrature, quadrature, code >> 4


class Settings:
    """Loop values that the event model uses."""

    def __init__(self, reference_hz, divide, icp_a, kvco_hz_per_v, loop_filter, cvctrl_f,
                 up_dn_mismatch, pfd_min_pulse_s, pfdc_release_s, fast_fraction=1.0, slow_tau_s=0.0,
                 pump_fast_fraction=1.0, pump_tau_s=0.0, dump=(0.0, 0.0), cp_load=(0.0, ()), pump_parts=None):
        self.reference_hz = reference_hz
        self.period = 1.0 / reference_hz
        self.divide = divide
        self.target_hz = reference_hz * divide
        self.lsb = self.period / CODES
        self.lsb_cycles = divide / CODES
        self.icp_a = icp_a
        self.kvco = kvco_hz_per_v
        self.fast_fraction = fast_fraction
        self.slow_tau_s = slow_tau_s
        self.pump_fast_fraction = pump_fast_fraction
        self.pump_tau_s = pump_tau_s
        self.up_dn_mismatch = up_dn_mismatch
        self.reset_s = pfd_min_pulse_s
        self.release_s = pfdc_release_s
        # The cp node's own capacitance sits beside C2, its loads behind
        # their resistances are states of the filter.
        node_f, loads = cp_load
        self.filter = ExactFilter(loop_filter["r_ohm"], loop_filter["c1_f"], loop_filter["c2_f"] + node_f,
                                  loop_filter["r3_ohm"], cvctrl_f + loop_filter["c3_f"],
                                  fast_fraction, slow_tau_s, pump_fast_fraction, pump_tau_s,
                                  dump[0] / self.period, dump[1], loads, pump_parts)

    @classmethod
    def from_parameters(cls, parameters, icp_a, kvco_hz_per_v, pump_lag=(1.0, 0.0), dump=(0.0, 0.0),
                        pump_parts=None, cp_load=None):
        return cls(parameters.reference_hz, parameters.divide, icp_a, kvco_hz_per_v, parameters.filter,
                   parameters.cvctrl_f, parameters.up_dn_mismatch, parameters.pfd_min_pulse_s,
                   parameters.pfdc_release_s, parameters.kvco_fast_fraction, parameters.kvco_slow_tau_s,
                   *pump_lag, dump=dump, cp_load=parameters.cp_load if cp_load is None else cp_load,
                   pump_parts=pump_parts)

    @classmethod
    def from_carried(cls, parameters, icp_a, kvco_hz_per_v, carried):
        """Settings with the pumps as pumpstep.carried gives them."""
        return cls.from_parameters(parameters, icp_a * carried.gain, kvco_hz_per_v, dump=carried.dump,
                                   pump_parts=carried.parts, cp_load=carried.cp_load)


class Detector:
    """One tristate PFD. The reference edge raises up, the divider edge dn."""

    __slots__ = ("up", "dn", "up_time", "dn_time", "reset_end", "mirror")

    def __init__(self):
        self.clear()
        self.mirror = False

    def clear(self):
        self.up = False
        self.dn = False
        self.up_time = 0.0
        self.dn_time = 0.0
        self.reset_end = INFINITE


class Loop:
    """Two PFDs, the PFDC, the weighted pumps, the filter and the oscillator.

    The oscillator phase is counted in clk_out cycles, with Phi0 at multiples
    of the divide ratio and Phi180 half-way between. Reference edge k is the
    one that sits at code c when Phi0 edge k + 1 is in lock. Every reference
    edge is recorded as its time, its offset from the last Phi0 edge less the
    code's place (as the lock bench measures it), and the loop's unwrapped
    phase error in seconds.
    """

    def __init__(self, settings, code, vctrl, frequency_hz, phase, reference_start, monitor=True):
        self.settings = settings
        self.time = 0.0
        self.modes = settings.filter.modal([vctrl, vctrl, vctrl])
        # f = offset + kvco * tuning, a line through the starting point, with
        # the slow state at rest so that the tuning voltage equals vctrl
        self.frequency_offset = frequency_hz - settings.kvco * vctrl
        self.phase = phase
        self.edge_index = math.floor(phase / (settings.divide / 2)) + 1
        self.current = 0.0

        self.reference_start = reference_start
        self.reference_index = 0
        self.missing = set()
        self.shift_from = None
        self.shift_s = 0.0

        self.detectors = (Detector(), Detector())
        self.code = code
        self.unwrapped_code = code
        self.quadrature_cells = 0
        self.phase_cells = 0
        self.coarse = 0
        self._set_code(code)
        self.pending_code = None
        self.pending_shift = None
        self.code_changed_at = None

        self.armed = False
        self.arming_edges = 0
        self.release_time = INFINITE
        self.strobe_time = INFINITE
        self.monitor = monitor
        self.hits = 0
        self.pair_error = False
        self.rearms = 0
        self.flips = 0
        self.last_phi0 = None

        self.records = []
        self.hold()

    def copy(self):
        return copy.deepcopy(self)

    # ---- code and weights ----------------------------------------------------
    def _set_code(self, code):
        self.phase_cells, self.quadrature_cells, self.coarse = weights(code)
        self.code = code

    def request_code(self, code, reference_shift_s=None):
        """The code loads on the next strobe, in the pumps' quiet half.

        A reference shift given here moves every reference edge from the code
        change on, so the reference sits off its place across the change.
        """
        self.pending_code = code
        self.pending_shift = reference_shift_s

    def _target(self, which):
        # Reference minus paired divider edge at lock, for PFD P (Phi0) or Q (Phi180).
        settings = self.settings
        position = self.code * settings.lsb
        if which == 0:
            return position if self.coarse == 0 else position - settings.period
        return position - 0.5 * settings.period

    # ---- reference -----------------------------------------------------------
    def reference_time(self, index):
        time = self.reference_start + index * self.settings.period
        if self.shift_from is not None and index >= self.shift_from:
            time += self.shift_s
        return time

    def shift_reference(self, seconds):
        """Moves every later reference edge, from the next one on."""
        self.shift_from = self.reference_index
        self.shift_s = seconds

    def drop_reference(self, count_from_now=1):
        self.missing.add(self.reference_index + count_from_now)

    # ---- PFD controller ------------------------------------------------------
    def hold(self):
        self.armed = False
        self.arming_edges = 0
        self.release_time = INFINITE
        self.hits = 0
        for detector in self.detectors:
            detector.clear()
        self._update_current()

    def _arming_edge(self, time):
        settings = self.settings
        self.strobe_time = time + settings.release_s
        if not self.armed and self.release_time == INFINITE:
            self.arming_edges += 1
            if self.arming_edges == 2:
                self.release_time = time + settings.release_s

    def _strobe(self):
        self.strobe_time = INFINITE
        if self.armed and self.monitor:
            hit = any(detector.up or detector.dn for detector in self.detectors)
            self.hits = self.hits + 1 if hit else 0
            if self.hits >= 2:
                self.pair_error = True
                self.rearms += 1
                self.hold()
        if self.pending_code is not None:
            new_code = self.pending_code
            self.pending_code = None
            step = (new_code - self.code + CELLS) % CODES - CELLS
            self.unwrapped_code += step
            old_coarse = self.coarse
            self._set_code(new_code)
            self.code_changed_at = self.time
            if self.pending_shift is not None:
                self.shift_reference(self.pending_shift)
                self.pending_shift = None
            if self.coarse != old_coarse:
                self.hold()
            self._update_current()

    # ---- PFDs and pumps ------------------------------------------------------
    def _update_current(self):
        settings = self.settings
        up_gain = 1.0 + 0.5 * settings.up_dn_mismatch
        dn_gain = 1.0 - 0.5 * settings.up_dn_mismatch
        total = 0.0
        for detector, cells in zip(self.detectors, (self.phase_cells, self.quadrature_cells)):
            if cells:
                total += cells * (up_gain * detector.up - dn_gain * detector.dn)
        self.current = settings.icp_a * total / CELLS

    def _detector_edge(self, which, reference, time):
        if not self.armed:
            return
        detector = self.detectors[which]
        if detector.reset_end != INFINITE:
            return
        if reference and not detector.up:
            detector.up = True
            detector.up_time = time
        elif not reference and not detector.dn:
            detector.dn = True
            detector.dn_time = time
        if detector.up and detector.dn:
            detector.reset_end = time + self.settings.reset_s

    def _reset(self, which):
        detector = self.detectors[which]
        error = detector.up_time - detector.dn_time - self._target(which)
        mirror = abs(error) > 0.5 * self.settings.period
        if mirror and not detector.mirror:
            self.flips += 1
        detector.mirror = mirror
        detector.clear()

    # ---- oscillator and filter -----------------------------------------------
    def _frequency(self, tuning):
        return self.frequency_offset + self.settings.kvco * tuning

    def frequency(self):
        return self._frequency(self.settings.filter.tuning(self.modes))

    def _phase_after(self, step):
        settings = self.settings
        return (self.phase + self.frequency_offset * step
                + settings.kvco * settings.filter.tuning_integral(self.modes, self.current, step))

    def _advance(self, step):
        if step <= 0.0:
            return
        self.phase = self._phase_after(step)
        self.modes = self.settings.filter.advance(self.modes, self.current, step)
        self.time += step

    def _time_to_phase(self, target, limit):
        """Step to the phase target, or None when it is not reached within limit."""
        if self._phase_after(limit) < target:
            return None
        filter_ = self.settings.filter
        frequency = self._frequency(filter_.tuning(self.modes))
        if frequency <= 0.0:
            raise LoopError(f"oscillator stopped at vctrl {filter_.vctrl(self.modes):.3f} V")
        step = min(max((target - self.phase) / frequency, 0.0), limit)
        for _ in range(30):
            error = self._phase_after(step) - target
            slope = self._frequency(filter_.tuning_after(self.modes, self.current, step))
            if slope <= 0.0:
                raise LoopError("oscillator stopped during an interval")
            change = error / slope
            step = min(max(step - change, 0.0), limit)
            if abs(change) < 1e-18:
                return step
        raise LoopError(f"no convergence on a divider edge at {self.time * 1e9:.3f} ns")

    def vctrl(self):
        return self.settings.filter.vctrl(self.modes)

    # ---- events --------------------------------------------------------------
    def _reference_edge(self):
        index = self.reference_index
        self.reference_index += 1
        if index in self.missing:
            return
        settings = self.settings
        time = self.time
        offset = None
        if self.last_phi0 is not None:
            offset = time - self.last_phi0 - self.code * settings.lsb
            offset -= settings.period * math.floor(offset / settings.period + 0.5)
        unwrapped = (self.phase - settings.divide * (index + 1) - settings.lsb_cycles * self.unwrapped_code)
        self.records.append((time, offset, unwrapped / settings.target_hz))
        for which in (0, 1):
            self._detector_edge(which, True, time)
        self._update_current()

    def _divider_edge(self):
        index = self.edge_index
        self.edge_index += 1
        time = self.time
        if index % 2 == 0:
            self.last_phi0 = time
            self._detector_edge(0, False, time)
            if self.coarse == 1:
                self._arming_edge(time)
        else:
            self._detector_edge(1, False, time)
            if self.coarse == 0:
                self._arming_edge(time)
        self._update_current()

    def run(self, stop):
        """Runs the loop to the stop time."""
        settings = self.settings
        half = settings.divide / 2
        while True:
            reference = self.reference_time(self.reference_index)
            reset_p = self.detectors[0].reset_end
            reset_q = self.detectors[1].reset_end
            candidates = [(reference, REFERENCE), (reset_p, RESET), (reset_q, RESET + 0.5),
                          (self.strobe_time, STROBE), (self.release_time, RELEASE), (stop, STOP)]
            when, kind = min(candidates)
            step = self._time_to_phase(half * self.edge_index, max(when - self.time, 0.0))
            if step is not None and self.time + step <= when:
                self._advance(step)
                self._divider_edge()
                continue
            self._advance(when - self.time)
            self.time = when
            if kind == STOP:
                return
            if kind == REFERENCE:
                self._reference_edge()
            elif kind == RESET:
                self._reset(0)
                self._update_current()
            elif kind == RESET + 0.5:
                self._reset(1)
                self._update_current()
            elif kind == STROBE:
                self._strobe()
            elif kind == RELEASE:
                self.release_time = INFINITE
                self.armed = True
                self.hits = 0


# ---- starting a loop ---------------------------------------------------------
def from_enable(settings, code, vctrl, frequency_hz, error_s, monitor=True):
    """Loop at enable, the reference error_s late against the code's lock position.

    Enable comes one clk_out cycle after a Phi0 edge, and the PFDC arms from
    it. The first reference edge is error_s from its place against the first
    Phi0 edge after enable, which the oscillator reaches at its starting
    frequency because the pumps stay off until the PFDs are released.
    """
    start_phase = 1.0
    first_phi0 = (settings.divide - start_phase) / frequency_hz
    reference_start = first_phi0 + code * settings.lsb + error_s
    return Loop(settings, code, vctrl, frequency_hz, start_phase, reference_start, monitor)


# ---- measurements ------------------------------------------------------------
def settled_offset(records, edges=64, tolerance_s=0.01e-12):
    """Offset of a settled run, from its last edges, or an error when it still moves."""
    offsets = [offset for _, offset, _ in records[-edges:] if offset is not None]
    if len(offsets) < edges:
        raise LoopError(f"only {len(offsets)} measured reference edges to judge settling")
    if max(offsets) - min(offsets) > tolerance_s:
        raise LoopError(f"offset still moves by {(max(offsets) - min(offsets)) * 1e12:.3f} ps")
    return offsets[-1]


def run_until_settled(loop, run_to, first_s, extra_s, tries, tolerance_s):
    """Runs the loop to run_to(span), a longer span each try, until its offset stops moving.

    Returns the settled offset with the loop's records cleared, or raises when
    the loop settles with a wrong pairing or does not settle at all.
    """
    span = first_s
    for _ in range(tries):
        loop.run(run_to(span))
        try:
            offset = settled_offset(loop.records, tolerance_s=tolerance_s)
        except LoopError:
            span += extra_s
            continue
        if loop.flips or loop.pair_error:
            raise LoopError(f"code {loop.code} settled with a wrong pairing")
        loop.records = []
        return offset
    raise LoopError(f"code {loop.code} did not settle in {span * 1e6:.1f} us")


def residual(records, settled_s, start_s, stop_s):
    """Largest |offset - settled| of the reference edges from start_s to stop_s."""
    values = [abs(offset - settled_s) for time, offset, _ in records
              if start_s <= time <= stop_s and offset is not None]
    if not values:
        raise LoopError(f"no reference edge from {start_s * 1e6:.3f} to {stop_s * 1e6:.3f} us")
    return max(values)


def phase_slips(records, period_s):
    """Whole reference periods that the loop's unwrapped phase error has passed."""
    if not records:
        raise LoopError("no reference edges recorded")
    return int(max(abs(error) for _, _, error in records) // period_s)
