# ------------------------------------------------------------------------------
# plot_lock.py           lock transient plot from the lock bench
# ------------------------------------------------------------------------------
#
# usage: python3 scripts/plot_lock.py RUN_FOLDER OUTPUT.png CORNER CODE STEP_NS

import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

HOLD_NS = 100


def read(path):
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if len(rows) < 3:
        raise SystemExit(f"plot_lock.py: {path} holds no data")
    try:
        return [[float(value) for value in row] for row in rows[1:]]
    except ValueError:
        raise SystemExit(f"plot_lock.py: {path} holds a line that is not numbers") from None


def hold_mean(rows):
    hold = [row[1] for row in rows if row[0] >= rows[-1][0] - HOLD_NS]
    return sum(hold) / len(hold)


def main():
    if len(sys.argv) != 6:
        raise SystemExit("usage: python3 scripts/plot_lock.py RUN_FOLDER OUTPUT.png CORNER CODE STEP_NS")
    folder, output, corner, code, step_ns = sys.argv[1:]
    step_ns = float(step_ns)
    offsets = read(f"{folder}/closed_offsets.csv")
    vctrl = read(f"{folder}/closed_vctrl.csv")

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    upper.plot([row[0] for row in vctrl], [row[1] for row in vctrl], color="tab:blue")
    upper.set_ylabel("vctrl (V)")
    upper.set_title(f"Closed loop at code {code}, reference step of one LSB, corner {corner}")
    upper.grid(True, alpha=0.3)
    lower.plot([row[0] for row in offsets], [row[1] for row in offsets], ".-", color="tab:red", markersize=3,
               label="transistors")
    # The model's times count from the step and its offsets run about its own
    # settled value, so it is drawn about the transistor run's.
    if os.path.exists(f"{folder}/model_offsets.csv"):
        model = read(f"{folder}/model_offsets.csv")
        shift = hold_mean(offsets) - hold_mean(model)
        lower.plot([row[0] + step_ns for row in model], [row[1] + shift for row in model], "-",
                   color="tab:gray", label="model, same step")
    for axis in (upper, lower):
        axis.axvline(step_ns, color="black", linestyle=":", linewidth=1)
    lower.annotate("step", (step_ns, 1.0), xycoords=("data", "axes fraction"), xytext=(3, -12),
                   textcoords="offset points", fontsize=8)
    lower.legend(loc="upper right")
    lower.set_ylabel("reference to Phi0,\nerror (ps)")
    lower.set_xlabel("time (ns)")
    lower.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main()
