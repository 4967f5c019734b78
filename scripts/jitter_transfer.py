# ------------------------------------------------------------------------------
# jitter_transfer.py     modulated lock runs of one corner, tabled and plotted
# ------------------------------------------------------------------------------
#
# usage: python3 scripts/jitter_transfer.py CORNER RUN_FOLDER... [--table FILE] [--plot FILE] [--refit]

import argparse
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import printed  # noqa: E402

TONE     = re.compile(r"^t(\d+(?:p\d+)?)mhz_deck_db$")
COLUMNS  = ["deck", "deck_late", "model", "open_ratio", "pump_ratio", "vco_ratio"]
REFIT_KEYS = ["code", "enable_ns", "window_early_ns", "window_late_ns"]
RUN_KEYS = ["icp_scale", "icp_scale_rule", "lock_band", "tone_seed", "windows_agree", "window_spread_max_db",
            "model_peaking_db", "model_bandwidth_mhz", "drift_settled_ns", "window0_from_ns", "closed_cpu_minutes"]
GRID_HZ  = np.geomspace(1e6, 20e6, 400)


class RunError(Exception):
    pass


# ---- runs --------------------------------------------------------------------
def run(folder):
    """Printed figures of one modulated run, and its tones in MHz."""
    path = os.path.join(folder, "figures.txt")
    try:
        values = {name: value for _, name, value in printed.figures(path)}
    except OSError as error:
        raise RunError(f"{folder}: no figures.txt ({error.strerror})") from None
    except ValueError as error:
        raise RunError(str(error)) from None
    missing = [name for name in RUN_KEYS if name not in values]
    if missing:
        raise RunError(f"{path}: no {', '.join(missing)}")
    tones = []
    for name in values:
        match = TONE.match(name)
        if match:
            tones.append(match.group(1))
    if not tones:
        raise RunError(f"{path}: holds no tone")
    rows = {}
    for tag in tones:
        row = {}
        for column in COLUMNS:
            for unit in ("db", "deg"):
                key = f"t{tag}mhz_{column}_{unit}"
                if key not in values:
                    raise RunError(f"{path}: no {key}")
                row[f"{column}_{unit}"] = values[key]
        rows[float(tag.replace("p", "."))] = row
    return values, rows


def gather(folders):
    """Every tone of every run, in frequency order; a tone in two runs fails."""
    runs = []
    rows = {}
    for folder in folders:
        values, tones = run(folder)
        for frequency, row in tones.items():
            if frequency in rows:
                raise RunError(f"the {frequency:g} MHz tone is in two runs")
            rows[frequency] = dict(row, folder=folder)
        runs.append(values)
    return runs, dict(sorted(rows.items()))


def worst(rows, key):
    """Tone (MHz) with the largest absolute value of a column."""
    if not rows:
        raise RunError("no tone to pick from")
    frequency = max(rows, key=lambda tone: abs(rows[tone][key]))
    return frequency, rows[frequency][key]


def refit(folder):
    """The tone fit of a finished run again, from the records and the
    run_figures.txt that the lock bench left, into figures.txt."""
    path = os.path.join(folder, "run_figures.txt")
    try:
        lines = [(name, value) for _, name, value in printed.figures(path)]
    except OSError as error:
        raise RunError(f"{folder}: no run_figures.txt ({error.strerror})") from None
    except ValueError as error:
        raise RunError(str(error)) from None
    values = dict(lines)
    missing = [name for name in REFIT_KEYS if name not in values]
    tones = [values[f"tone{index}_hz"] for index in range(1, 10) if f"tone{index}_hz" in values]
    if missing or not tones:
        raise RunError(f"{path}: no {', '.join(missing) or 'tone'}")
    command = [sys.executable, "-m", "model", "transfer", os.path.join(folder, "response_parameters.json"),
               "--code", str(int(values["code"])), "--reference", os.path.join(folder, "ref_p_edges.csv"),
               "--output", os.path.join(folder, "phi0_edges.csv"), "--vctrl", os.path.join(folder, "closed_vctrl.csv"),
               f"--enable-s={values['enable_ns'] * 1e-9:.6e}", "--windows-s",
               f"{values['window_early_ns'] * 1e-9:.6e}", f"{values['window_late_ns'] * 1e-9:.6e}",
               "--tones-hz", *[f"{tone:.6e}" for tone in tones]]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode:
        raise RunError(f"{folder}: the tone fit failed: {result.stdout}{result.stderr}".strip())
    with open(path) as handle:
        text = handle.read().rstrip("\n") + "\n"
    fitted = [line for line in result.stdout.splitlines() if printed.LINE.match(line)]
    with open(os.path.join(folder, "figures.txt"), "w") as handle:
        handle.write(text + "\n".join(fitted) + "\n")


# ---- output ------------------------------------------------------------------
def table(corner, runs, rows):
    lines = [f"Jitter transfer at {corner}: Phi0's phase over the reference's, closed transistor run (deck) and "
             f"the linear model from the same run's block parameters (model)",
             "icp_scale " + ", ".join(f"{int(values['icp_scale'])}" for values in runs)
             + "; rule's icp_scale " + ", ".join(f"{int(values['icp_scale_rule'])}" for values in runs)
             + "; seeds " + ", ".join(f"{int(values['tone_seed'])}" for values in runs), ""]
    header = (f"{'tone (MHz)':>10}  {'deck (dB, deg)':>16}  {'later window':>16}  {'model (dB, deg)':>16}  "
              f"{'deck - model':>12}  {'open ratio':>16}  {'pump half':>16}  {'oscillator half':>16}")
    lines.append(header)
    for frequency, row in rows.items():
        pairs = [f"{row[f'{column}_db']:+7.2f}, {row[f'{column}_deg']:+7.1f}" for column in COLUMNS]
        gap = row["deck_db"] - row["model_db"]
        lines.append(f"{frequency:>10g}  {pairs[0]:>16}  {pairs[1]:>16}  {pairs[2]:>16}  {gap:>+12.2f}  "
                     f"{pairs[3]:>16}  {pairs[4]:>16}  {pairs[5]:>16}")
    return lines


def summary(runs, rows):
    gaps = {frequency: {"gap": row["deck_db"] - row["model_db"]} for frequency, row in rows.items()}
    gap_tone, gap = worst(gaps, "gap")
    peak_tone = max(rows, key=lambda tone: rows[tone]["deck_db"])
    return {
        "tones": len(rows),
        "deck_tone_peak_db": rows[peak_tone]["deck_db"],
        "deck_tone_peak_mhz": peak_tone,
        "model_peaking_db": max(values["model_peaking_db"] for values in runs),
        "model_bandwidth_mhz": min(values["model_bandwidth_mhz"] for values in runs),
        "model_gap_max_db": gap,
        "model_gap_max_mhz": gap_tone,
        "window_spread_max_db": max(values["window_spread_max_db"] for values in runs),
        "windows_agree": int(all(values["windows_agree"] == 1 for values in runs)),
        "closed_cpu_minutes": sum(values["closed_cpu_minutes"] for values in runs),
    }


def plot(corner, folder, rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    from model import linear, params, pumpstep

    parameters = params.load(os.path.join(folder, "response_parameters.json"), full=False)
    code = sorted(parameters.pump_gain)[0]
    loop = linear.Loop.from_carried(parameters, parameters.icp_a, parameters.kvco_hz_per_v,
                                    pumpstep.carried(parameters, code))
    closed = loop.closed_loop(GRID_HZ)
    tones = np.array(list(rows))
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.6))
    upper.semilogx(GRID_HZ * 1e-6, 20 * np.log10(np.abs(closed)), color="tab:blue", label="model, linear loop")
    upper.semilogx(tones, [rows[tone]["deck_db"] for tone in tones], "o", color="tab:red",
                   label="transistors, closed run")
    lower.semilogx(GRID_HZ * 1e-6, np.degrees(np.angle(closed)), color="tab:blue")
    lower.semilogx(tones, [rows[tone]["deck_deg"] for tone in tones], "o", color="tab:red")
    upper.axhline(1.5, color="grey", linestyle=":", linewidth=0.8)
    upper.set_ylabel("|Phi0 / reference| (dB)")
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("tone (MHz)")
    upper.legend(loc="lower left", fontsize=8)
    upper.set_title(f"Jitter transfer at {corner}: schematic loop with the extracted pump, and the model", fontsize=9)
    for axis in (upper, lower):
        axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(description="modulated lock runs of one corner")
    parser.add_argument("corner")
    parser.add_argument("runs", nargs="+")
    parser.add_argument("--table")
    parser.add_argument("--plot")
    parser.add_argument("--refit", action="store_true", help="repeat each run's tone fit first")
    arguments = parser.parse_args(argv)
    try:
        if arguments.refit:
            for folder in arguments.runs:
                refit(folder)
        runs, rows = gather(arguments.runs)
        lines = table(arguments.corner, runs, rows)
        figures = summary(runs, rows)
    except RunError as error:
        print(f"jitter_transfer.py: {error}", file=sys.stderr)
        return 1
    lines.append("")
    lines += [f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}"
              for name, value in figures.items()]
    text = "\n".join(lines) + "\n"
    print(text, end="")
    if arguments.table:
        with open(arguments.table, "w") as handle:
            handle.write(text)
    if arguments.plot:
        plot(arguments.corner, arguments.runs[0], rows, arguments.plot)
    if not figures["windows_agree"]:
        print(f"jitter_transfer.py: a tone moves by {figures['window_spread_max_db']:.3f} dB between the two "
              "windows, so the drift is not out of the fit", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
