# ------------------------------------------------------------------------------
# reversed_step.py       lock runs stepped both ways, compared
# ------------------------------------------------------------------------------
#
# usage: python3 scripts/reversed_step.py PLUS_FOLDER MINUS_FOLDER

import csv
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import printed  # noqa: E402

LSB_PS         = 125.0
AFTER_NS       = 40.0
PAIR_TOLERANCE = 0.5
NEEDED         = ["step_lsb", "agreement_pct", "position_offset_lsb", "hold_wander_ps", "icp_scale",
                  "lock_band", "step_hold_from_ns", "step_hold_to_ns"]


class RunError(Exception):
    pass


# ---- run folders -------------------------------------------------------------
def trajectory(path):
    """(time_ns, offset_ps) rows from the step's edge on, in time order."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise RunError(f"{path}: cannot read ({error.strerror})") from None
    if not rows or rows[0] != ["time_ns", "offset_error_ps"]:
        raise RunError(f"{path}: does not start with time_ns,offset_error_ps")
    points = []
    for number, row in enumerate(rows[1:], 2):
        try:
            time, offset = (float(value) for value in row)
        except ValueError:
            raise RunError(f"{path}:{number}: not two numbers") from None
        if not (math.isfinite(time) and math.isfinite(offset)):
            raise RunError(f"{path}:{number}: not two numbers")
        if time >= 0.0:
            points.append((time, offset))
    if len(points) < 2 or any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
        raise RunError(f"{path}: needs two or more rising times from the step on")
    return points


def run(folder):
    try:
        values = {name: value for _, name, value in printed.figures(os.path.join(folder, "figures.txt"))}
    except OSError as error:
        raise RunError(f"{folder}: no figures.txt ({error.strerror})") from None
    except ValueError as error:
        raise RunError(str(error)) from None
    missing = [name for name in NEEDED if name not in values]
    if missing:
        raise RunError(f"{folder}: figures.txt has no {', '.join(missing)}")
    return {"figures": values,
            "deck": trajectory(os.path.join(folder, "step_offsets.csv")),
            "model": trajectory(os.path.join(folder, "model_offsets.csv"))}


# ---- trajectories ------------------------------------------------------------
def settled(points, start, stop):
    inside = [offset for time, offset in points if start <= time <= stop]
    if not inside:
        raise RunError(f"no point between {start} and {stop} ns")
    return sum(inside) / len(inside)


def interpolate(points, time):
    for (first_time, first), (second_time, second) in zip(points, points[1:]):
        if first_time <= time <= second_time:
            return first + (second - first) * (time - first_time) / (second_time - first_time)
    return None


def halves(plus, minus):
    """Half difference and half sum of two runs, edge by edge from the step."""
    difference, total = [], []
    for (plus_time, plus_offset), (minus_time, minus_offset) in zip(plus, minus):
        if abs(plus_time - minus_time) > PAIR_TOLERANCE:
            raise RunError(f"edges at {plus_time} and {minus_time} ns do not pair")
        time = 0.5 * (plus_time + minus_time)
        difference.append((time, 0.5 * (plus_offset - minus_offset)))
        total.append((time, 0.5 * (plus_offset + minus_offset)))
    return difference, total


def undershoot(points, sign, level):
    """Depth past the settled level against the step's direction, zero if none."""
    return max(0.0, -min(sign * (offset - level) for _, offset in points))


def largest_difference(measured, modelled, window):
    """Largest gap of two trajectories, each about its own settled value, in percent of an LSB."""
    level_measured = settled(measured, *window)
    level_modelled = settled(modelled, *window)
    gaps = []
    for time, offset in measured:
        other = interpolate(modelled, time)
        if other is not None:
            gaps.append(abs((offset - level_measured) - (other - level_modelled)))
    if len(gaps) < 2:
        raise RunError("the half differences share fewer than two times")
    return 100.0 * max(gaps) / LSB_PS


def worse(plus, minus):
    """Direction (+1 or -1) with the larger figure, and that figure; +1 on a tie."""
    return (1, plus) if plus >= minus else (-1, minus)


# ---- comparison --------------------------------------------------------------
def compare(plus_folder, minus_folder):
    plus, minus = run(plus_folder), run(minus_folder)
    for data, folder, sign in ((plus, plus_folder, 1), (minus, minus_folder, -1)):
        if data["figures"]["step_lsb"] != sign:
            raise RunError(f"{folder}: stepped {data['figures']['step_lsb']:+.0f} LSB, not {sign:+d}")
    for name in ("icp_scale", "lock_band"):
        if plus["figures"][name] != minus["figures"][name]:
            raise RunError(f"the runs differ in {name} ({plus['figures'][name]:.0f} and "
                           f"{minus['figures'][name]:.0f})")
    window = (plus["figures"]["step_hold_from_ns"], plus["figures"]["step_hold_to_ns"])

    levels = {}
    for label, data, sign in (("plus", plus, 1), ("minus", minus, -1)):
        for kind in ("deck", "model"):
            points = data[kind]
            level = settled(points, *window)
            start = sign * (points[0][1] - level)
            if not 0.5 * LSB_PS <= start <= 1.5 * LSB_PS:
                raise RunError(f"the {kind} of the {label} run starts {sign * start:+.1f} ps from its "
                               f"settled value, not one LSB in its direction")
            levels[label, kind] = level

    difference, total = halves(plus["deck"], minus["deck"])
    model_difference, _ = halves(plus["model"], minus["model"])
    difference_level = settled(difference, *window)
    model_level = settled(model_difference, *window)

    figures = {}
    figures["icp_scale"] = plus["figures"]["icp_scale"]
    figures["agreement_plus_pct"] = plus["figures"]["agreement_pct"]
    figures["agreement_minus_pct"] = minus["figures"]["agreement_pct"]
    direction, value = worse(figures["agreement_plus_pct"], figures["agreement_minus_pct"])
    figures["agreement_worse_pct"] = value
    figures["agreement_worse_step_lsb"] = direction
    figures["half_difference_agreement_pct"] = largest_difference(difference, model_difference, window)
    figures["half_difference_40ns_ps"] = interpolate(difference, AFTER_NS) - difference_level
    figures["half_difference_40ns_model_ps"] = interpolate(model_difference, AFTER_NS) - model_level
    figures["undershoot_plus_ps"] = undershoot(plus["deck"], 1, levels["plus", "deck"])
    figures["undershoot_minus_ps"] = undershoot(minus["deck"], -1, levels["minus", "deck"])
    figures["undershoot_model_plus_ps"] = undershoot(plus["model"], 1, levels["plus", "model"])
    figures["undershoot_model_minus_ps"] = undershoot(minus["model"], -1, levels["minus", "model"])
    figures["undershoot_half_difference_ps"] = undershoot(difference, 1, difference_level)
    figures["undershoot_half_difference_model_ps"] = undershoot(model_difference, 1, model_level)
    figures["half_sum_at_step_ps"] = total[0][1]
    figures["half_sum_40ns_ps"] = interpolate(total, AFTER_NS)
    figures["half_sum_hold_ps"] = settled(total, *window)
    figures["position_plus_lsb"] = plus["figures"]["position_offset_lsb"]
    figures["position_minus_lsb"] = minus["figures"]["position_offset_lsb"]
    _, figures["position_larger_lsb"] = worse(abs(figures["position_plus_lsb"]), abs(figures["position_minus_lsb"]))
    figures["wander_plus_ps"] = plus["figures"]["hold_wander_ps"]
    figures["wander_minus_ps"] = minus["figures"]["hold_wander_ps"]
    _, figures["wander_larger_ps"] = worse(figures["wander_plus_ps"], figures["wander_minus_ps"])
    for name in ("half_difference_40ns_ps", "half_difference_40ns_model_ps", "half_sum_40ns_ps"):
        if figures[name] is None:
            raise RunError(f"no edge pair on either side of {AFTER_NS} ns for {name}")
    return figures


def main(argv):
    if len(argv) != 3:
        print("usage: python3 scripts/reversed_step.py PLUS_FOLDER MINUS_FOLDER", file=sys.stderr)
        return 2
    try:
        figures = compare(argv[1], argv[2])
    except RunError as error:
        print(f"reversed_step.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        form = "{:d}" if name in ("icp_scale", "agreement_worse_step_lsb") else "{:.3f}"
        print(f"{name} = {form.format(int(value) if form == '{:d}' else value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
