# ------------------------------------------------------------------------------
# plot_lock.py           lock transient plot from the lock bench
# ------------------------------------------------------------------------------
#
# usage: python3 scripts/plot_lock.py RUN_FOLDER OUTPUT.png CORNER CODE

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
    return [[float(value) for value in row] for row in rows[1:]]


def main():
    if len(sys.argv) != 6:
        raise SystemExit("usage: python3 scripts/plot_lock.py RUN_FOLDER OUTPUT.png CORNER CODE ENABLE_NS")
    folder, output, corner, code, enable_ns = sys.argv[1:]
    offsets = read(f"{folder}/closed_offsets.csv")
    vctrl = read(f"{folder}/closed_vctrl.csv")

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    upper.plot([row[0] for row in vctrl], [row[1] for row in vctrl], color="tab:blue")
    upper.set_ylabel("vctrl (V)")
    upper.set_title(f"Closed loop from code {code}, corner {corner}")
    upper.grid(True, alpha=0.3)
    lower.plot([row[0] for row in offsets], [row[1] for row in offsets], ".-", color="tab:red", markersize=3,
               label="transistors")
    # The model's response runs about zero and counts its time from enable, so
    # it is drawn about the settled offset of the transistor run from enable.
    if os.path.exists(f"{folder}/model_offsets.csv"):
        model = read(f"{folder}/model_offsets.csv")
        hold = [row[1] for row in offsets if row[0] >= offsets[-1][0] - HOLD_NS]
        settled = sum(hold) / len(hold) - sum(row[1] for row in model if row[0] >= model[-1][0] - HOLD_NS) / \
            len([row for row in model if row[0] >= model[-1][0] - HOLD_NS])
        shift = float(enable_ns)
        lower.plot([row[0] + shift for row in model], [row[1] + settled for row in model], "-",
                   color="tab:gray", label="model, same step")
        lower.legend(loc="upper right")
    lower.set_ylabel("reference to Phi0,\nerror (ps)")
    lower.set_xlabel("time (ns)")
    lower.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main()
