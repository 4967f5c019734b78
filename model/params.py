# ------------------------------------------------------------------------------
# params.py              model parameter file, read and checked
# ------------------------------------------------------------------------------

import json
import math
from types import SimpleNamespace


class ParameterError(Exception):
    pass


# ---- keys --------------------------------------------------------------------
# The response command needs only the loop's small-signal values, so its set of
# required keys is the shorter one.
RESPONSE_KEYS = ["reference_hz", "divide", "kvco_hz_per_v", "cvctrl_f", "icp_a"]
FILTER_KEYS   = ["r_ohm", "c1_f", "c2_f", "r3_ohm"]
FULL_KEYS     = RESPONSE_KEYS + [
    "vdd_v", "temp_c", "lock_band", "lock_vctrl_v", "up_dn_mismatch",
    "pfd_min_pulse_s", "pfdc_release_s",
]
TUNING_KEYS   = ["kvco_fast_fraction", "kvco_slow_tau_s"]
SUPPLY_KEYS   = ["supply_pushing_hz_per_v", "supply_pushing_fast_hz_per_v"]
PUMP_LAG_KEYS = ["fast_fraction", "tau_s"]
BANDS         = 8
LEVELS        = 8
CODES         = 32
GAIN_LIMIT    = 2.0


def _fail(path, message):
    raise ParameterError(f"{path}: {message}")


def number(path, data, key, where=""):
    label = f"{where}{key}"
    if key not in data:
        _fail(path, f"key '{label}' is missing")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        _fail(path, f"key '{label}' holds {value!r}, not a number")
    if not math.isfinite(value):
        _fail(path, f"key '{label}' holds {value!r}, not a finite number")
    return float(value)


def number_list(path, data, key, length=None, minimum_length=1, where=""):
    label = f"{where}{key}"
    if key not in data:
        _fail(path, f"key '{label}' is missing")
    values = data[key]
    if not isinstance(values, list):
        _fail(path, f"key '{label}' holds {values!r}, not a list of numbers")
    if length is not None and len(values) != length:
        _fail(path, f"key '{label}' holds {len(values)} values, not {length}")
    if len(values) < minimum_length:
        _fail(path, f"key '{label}' holds {len(values)} values, fewer than {minimum_length}")
    return [number(path, {f"{key}[{index}]": value}, f"{key}[{index}]", where)
            for index, value in enumerate(values)]


def _positive(path, name, value):
    if value <= 0:
        _fail(path, f"key '{name}' must be positive, not {value}")
    return value


def _ascending(path, name, values):
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        _fail(path, f"key '{name}' must be strictly ascending")
    return values


# ---- pump gain ---------------------------------------------------------------
def pump_gain(path, data):
    """Pump gain at each code measured, as a dict of code to gain.

    The gain is the pumps' charge per second of phase error over their DC
    current at the same icp_scale and vctrl, from the block run.
    """
    if "pump_gain" not in data:
        _fail(path, "key 'pump_gain' is missing")
    block = data["pump_gain"]
    if not isinstance(block, dict):
        _fail(path, "key 'pump_gain' must be an object with lists 'code' and 'gain'")
    gains = number_list(path, block, "gain", where="pump_gain.")
    codes = number_list(path, block, "code", length=len(gains), where="pump_gain.")
    result = {}
    for index, (code, gain) in enumerate(zip(codes, gains)):
        if code != int(code) or not 0 <= code < CODES:
            _fail(path, f"key 'pump_gain.code[{index}]' must be a code from 0 to {CODES - 1}, not {code}")
        if int(code) in result:
            _fail(path, f"key 'pump_gain.code' holds code {int(code)} twice")
        if not 0.0 < gain < GAIN_LIMIT:
            _fail(path, f"key 'pump_gain.gain[{index}]' of {gain} is not a gain between 0 and {GAIN_LIMIT}")
        result[int(code)] = gain
    return result


def pump_lag(path, data, required):
    """Two-part pump transfer at each code of the pump gain, as a dict of code
    to (fast fraction, time constant).

    The pumps' charge per unit of error settles as gain (f + (1 - f) / (1 +
    s tau)). Without the keys, where they may be left out, every code's pump
    is all fast.
    """
    block = data["pump_gain"]
    codes = [int(code) for code in block["code"]]
    present = [key for key in PUMP_LAG_KEYS if key in block]
    if len(present) == 1:
        _fail(path, f"key 'pump_gain.{present[0]}' needs "
                    f"'pump_gain.{(set(PUMP_LAG_KEYS) - set(present)).pop()}' beside it")
    if not present:
        if required:
            _fail(path, f"key 'pump_gain.{PUMP_LAG_KEYS[0]}' is missing")
        return {code: (1.0, 0.0) for code in codes}
    fractions = number_list(path, block, "fast_fraction", length=len(codes), where="pump_gain.")
    taus = number_list(path, block, "tau_s", length=len(codes), where="pump_gain.")
    result = {}
    for index, (code, fraction, tau) in enumerate(zip(codes, fractions, taus)):
        if not 0.0 < fraction < GAIN_LIMIT:
            _fail(path, f"key 'pump_gain.fast_fraction[{index}]' of {fraction} is not between 0 and {GAIN_LIMIT}")
        _positive(path, f"pump_gain.tau_s[{index}]", tau)
        result[code] = (fraction, tau)
    return result


def pump_step(path, data, codes):
    """The pump half's step records, as a dict of code to (pulse_s, gains).

    Each record is the charge into the filter of every cycle after a step of
    the reference, over Icp and the step, and pulse_s the reference edge's
    place in its cycle. Optional: without the key the dict is empty.
    """
    if "pump_step" not in data:
        return {}
    block = data["pump_step"]
    if not isinstance(block, dict):
        _fail(path, "key 'pump_step' must be an object with lists 'code', 'pulse_s' and 'gains'")
    step_codes = number_list(path, block, "code", where="pump_step.")
    pulses = number_list(path, block, "pulse_s", length=len(step_codes), where="pump_step.")
    if "gains" not in block or not isinstance(block["gains"], list) or len(block["gains"]) != len(step_codes):
        _fail(path, f"key 'pump_step.gains' must hold one list of gains for each of {len(step_codes)} codes")
    result = {}
    for index, (code, pulse) in enumerate(zip(step_codes, pulses)):
        if code != int(code) or not 0 <= code < CODES or int(code) in result:
            _fail(path, f"key 'pump_step.code[{index}]' of {code} is not a code, or is there twice")
        if not 0.0 <= pulse < 1.0 / number(path, data, "reference_hz"):
            _fail(path, f"key 'pump_step.pulse_s[{index}]' of {pulse} s is not inside a reference cycle")
        gains = number_list(path, {f"gains[{index}]": block["gains"][index]}, f"gains[{index}]",
                            minimum_length=8, where="pump_step.")
        for cycle, gain in enumerate(gains):
            if not 0.0 < gain < GAIN_LIMIT:
                _fail(path, f"key 'pump_step.gains[{index}][{cycle}]' of {gain} is not a gain between 0 and {GAIN_LIMIT}")
        result[int(code)] = (pulse, tuple(gains))
    if codes and sorted(result) != sorted(codes):
        _fail(path, f"key 'pump_step.code' holds codes {sorted(result)}, not the pump gain's {sorted(codes)}")
    return result


def dump(path, data, codes):
    """Dump node of each code, as a dict of code to (charge per volt, delay).

    The pumps' charge per cycle per volt of the dump node above cp, at each
    code of the pump gain, and the mean delay with which the dump node follows
    cp, from block runs. Without the key every code has none.
    """
    if "dump" not in data:
        return {code: (0.0, 0.0) for code in codes}
    block = data["dump"]
    if not isinstance(block, dict):
        _fail(path, "key 'dump' must be an object with lists 'code' and 'charge_f' and a number 'delay_s'")
    charges = number_list(path, block, "charge_f", where="dump.")
    dump_codes = number_list(path, block, "code", length=len(charges), where="dump.")
    delay = _positive(path, "dump.delay_s", number(path, block, "delay_s", "dump."))
    result = {}
    for index, (code, charge) in enumerate(zip(dump_codes, charges)):
        if code != int(code) or int(code) in result:
            _fail(path, f"key 'dump.code[{index}]' of {code} is not a code, or is there twice")
        _positive(path, f"dump.charge_f[{index}]", charge)
        result[int(code)] = (charge, delay)
    if sorted(result) != sorted(codes):
        _fail(path, f"key 'dump.code' holds codes {sorted(result)}, not the pump gain's {sorted(codes)}")
    return result


def cp_load(path, data):
    """The cp node's own capacitance and its loads, as (capacitance, ((C, tau), ...)).

    From a block run of the bias cell and pumps with cp stepped by a source
    and the pulses off: the charge that the step draws is the node's own
    capacitance at once and each load's C through its time constant tau.
    Without the key the node has none.
    """
    if "cp_load" not in data:
        return (0.0, ())
    block = data["cp_load"]
    if not isinstance(block, dict):
        _fail(path, "key 'cp_load' must be an object with a number 'capacitance_f' and lists 'load_f' and 'tau_s'")
    node = number(path, block, "capacitance_f", "cp_load.")
    if node < 0.0:
        _fail(path, f"key 'cp_load.capacitance_f' of {node} is negative")
    loads = number_list(path, block, "load_f", where="cp_load.")
    taus = number_list(path, block, "tau_s", length=len(loads), where="cp_load.")
    for index, (load, tau) in enumerate(zip(loads, taus)):
        _positive(path, f"cp_load.load_f[{index}]", load)
        _positive(path, f"cp_load.tau_s[{index}]", tau)
    return (node, tuple(zip(loads, taus)))


# ---- reader ------------------------------------------------------------------
def load(path, full=True, gain=True):
    """Reads a parameter file and checks every key that the command uses.

    The pump gain is required in a full file unless gain is false, which only
    the calibration command asks for, and optional in a response file. Its
    two-part transfer is optional in both.
    """
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ParameterError(f"{path}: cannot read ({error.strerror})") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict):
        _fail(path, "the file must hold one JSON object")

    values = {}
    keys = FULL_KEYS if full else RESPONSE_KEYS
    for key in keys:
        values[key] = number(path, data, key)
    for key in ("reference_hz", "kvco_hz_per_v", "cvctrl_f", "icp_a"):
        _positive(path, key, values[key])
    divide = values["divide"]
    if divide != int(divide) or divide < 2 or divide % 2:
        _fail(path, f"key 'divide' must be an even whole number, not {divide}")
    values["divide"] = int(divide)

    if "filter" not in data or not isinstance(data["filter"], dict):
        _fail(path, "key 'filter' is missing or not an object")
    loop_filter = {}
    for key in FILTER_KEYS:
        loop_filter[key] = _positive(path, f"filter.{key}", number(path, data["filter"], key, "filter."))
    # An added capacitor on the vctrl node is optional. The varactors are the
    # third pole's capacitor here, so it is normally absent.
    loop_filter["c3_f"] = 0.0
    if "c3_f" in data["filter"]:
        loop_filter["c3_f"] = number(path, data["filter"], "c3_f", "filter.")
        if loop_filter["c3_f"] < 0:
            _fail(path, "key 'filter.c3_f' must not be negative")
    values["filter"] = loop_filter

    # Two-part tuning, both keys or neither. Without them the oscillator's
    # gain is the single DC part.
    present = [key for key in TUNING_KEYS if key in data]
    if len(present) == 1:
        _fail(path, f"key '{present[0]}' needs '{(set(TUNING_KEYS) - set(present)).pop()}' beside it")
    if present:
        fraction = number(path, data, "kvco_fast_fraction")
        if not 0.0 < fraction <= 1.0:
            _fail(path, f"key 'kvco_fast_fraction' must lie in (0, 1], not {fraction}")
        values["kvco_fast_fraction"] = fraction
        values["kvco_slow_tau_s"] = _positive(path, "kvco_slow_tau_s", number(path, data, "kvco_slow_tau_s"))
    else:
        values["kvco_fast_fraction"] = 1.0
        values["kvco_slow_tau_s"] = 0.0

    # Static and fast pushing, both keys or neither. The rows command fails
    # without them, since the supply tone figures rest on them, but the other
    # commands do not need them.
    present = [key for key in SUPPLY_KEYS if key in data]
    if len(present) == 1:
        _fail(path, f"key '{present[0]}' needs '{(set(SUPPLY_KEYS) - set(present)).pop()}' beside it")
    for key in SUPPLY_KEYS:
        values[key] = number(path, data, key) if present else None

    values["pump_gain"] = {}
    values["pump_lag"] = {}
    if (full and gain) or "pump_gain" in data:
        values["pump_gain"] = pump_gain(path, data)
        values["pump_lag"] = pump_lag(path, data, False)
    values["dump"] = dump(path, data, sorted(values["pump_gain"]))
    values["pump_step"] = pump_step(path, data, sorted(values["pump_gain"]))
    values["cp_load"] = cp_load(path, data)

    # Optional in a response file, where the plan's values stand in.
    if not full:
        for key, default in (("up_dn_mismatch", 0.0), ("pfd_min_pulse_s", 0.0), ("pfdc_release_s", 1.0e-9)):
            values[key] = number(path, data, key) if key in data else default

    if full:
        _positive(path, "pfdc_release_s", values["pfdc_release_s"])
        if values["pfd_min_pulse_s"] < 0:
            _fail(path, "key 'pfd_min_pulse_s' must not be negative")
        if abs(values["up_dn_mismatch"]) >= 0.5:
            _fail(path, f"key 'up_dn_mismatch' of {values['up_dn_mismatch']} is not a fraction of the pump current")

        points = _ascending(path, "band_vctrl_v", number_list(path, data, "band_vctrl_v", minimum_length=3))
        values["band_vctrl_v"] = points
        if "band_frequency_hz" not in data or not isinstance(data["band_frequency_hz"], list):
            _fail(path, "key 'band_frequency_hz' is missing or not a list")
        rows = data["band_frequency_hz"]
        if len(rows) != BANDS:
            _fail(path, f"key 'band_frequency_hz' holds {len(rows)} bands, not {BANDS}")
        table = []
        for band, row in enumerate(rows):
            frequencies = number_list(path, {f"band_frequency_hz[{band}]": row}, f"band_frequency_hz[{band}]",
                                      length=len(points))
            _ascending(path, f"band_frequency_hz[{band}]", frequencies)
            table.append(frequencies)
        values["band_frequency_hz"] = table

        band = values["lock_band"]
        if band != int(band) or not 0 <= band < BANDS:
            _fail(path, f"key 'lock_band' must be a band from 0 to {BANDS - 1}, not {band}")
        values["lock_band"] = int(band)
        if not points[0] <= values["lock_vctrl_v"] <= points[-1]:
            _fail(path, f"key 'lock_vctrl_v' of {values['lock_vctrl_v']} V lies outside the band table")

        window = number_list(path, data, "kvco_window_hz_per_v", length=2)
        for index, slope in enumerate(window):
            _positive(path, f"kvco_window_hz_per_v[{index}]", slope)
        values["kvco_window_hz_per_v"] = window
        values["icp_scale_a"] = [_positive(path, f"icp_scale_a[{index}]", value) for index, value in
                                 enumerate(number_list(path, data, "icp_scale_a", length=LEVELS))]
        _ascending(path, "icp_scale_a", values["icp_scale_a"])
        values["preset_v"] = _ascending(path, "preset_v", number_list(path, data, "preset_v", length=LEVELS))

        if "noise" not in data or not isinstance(data["noise"], dict):
            _fail(path, "key 'noise' is missing or not an object")
        noise = data["noise"]
        parsed = {"edge_jitter_s": number(path, noise, "edge_jitter_s", "noise.")}
        if parsed["edge_jitter_s"] < 0:
            _fail(path, "key 'noise.edge_jitter_s' must not be negative")
        for offsets, densities in (("vco_offset_hz", "vco_dbc_hz"), ("pump_offset_hz", "pump_a2_hz")):
            parsed[offsets] = _ascending(path, f"noise.{offsets}",
                                         number_list(path, noise, offsets, minimum_length=2, where="noise."))
            for index, offset in enumerate(parsed[offsets]):
                _positive(path, f"noise.{offsets}[{index}]", offset)
            parsed[densities] = number_list(path, noise, densities, length=len(parsed[offsets]), where="noise.")
        for index, density in enumerate(parsed["pump_a2_hz"]):
            _positive(path, f"noise.pump_a2_hz[{index}]", density)
        values["noise"] = parsed

    values["path"] = path
    values["corner"] = str(data.get("corner", "unknown"))
    values["generated_by"] = str(data.get("generated_by", "unknown"))
    return SimpleNamespace(**values)
