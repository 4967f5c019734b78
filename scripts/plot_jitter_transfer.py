# ------------------------------------------------------------------------------
# plot_jitter_transfer.py  jitter transfer of several corners, one plot
# ------------------------------------------------------------------------------
#
# usage: python3 scripts/plot_jitter_transfer.py OUT.png CORNER=FOLDER...
#        (each FOLDER holds the corner's run1, run2 and run3)

import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import jitter_transfer  # noqa: E402

COLOURS = {"tt": "tab:blue", "slow": "tab:red", "fast": "tab:green"}


def main(argv):
    if len(argv) < 2 or any("=" not in item for item in argv[1:]):
        print("usage: plot_jitter_transfer.py OUT.png CORNER=FOLDER...", file=sys.stderr)
        return 2
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    from model import linear, params, pumpstep

    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    for item in argv[1:]:
        corner, folder = item.split("=", 1)
        runs = sorted(os.path.join(folder, name) for name in os.listdir(folder) if name.startswith("run")
                      and os.path.isdir(os.path.join(folder, name)))
        try:
            _, rows = jitter_transfer.gather(runs)
            parameters = params.load(os.path.join(runs[0], "response_parameters.json"), full=False)
        except (jitter_transfer.RunError, params.ParameterError, IndexError) as error:
            print(f"plot_jitter_transfer.py: {corner}: {error or 'no run folder'}", file=sys.stderr)
            return 1
        code = sorted(parameters.pump_gain)[0]
        loop = linear.Loop.from_carried(parameters, parameters.icp_a, parameters.kvco_hz_per_v,
                                        pumpstep.carried(parameters, code))
        colour = COLOURS.get(corner, "black")
        axis.semilogx(jitter_transfer.GRID_HZ * 1e-6, 20 * np.log10(np.abs(loop.closed_loop(jitter_transfer.GRID_HZ))),
                      color=colour, label=f"{corner}, model")
        axis.semilogx(list(rows), [row["deck_db"] for row in rows.values()], "o", color=colour,
                      label=f"{corner}, transistors")
    axis.axhline(1.5, color="grey", linestyle=":", linewidth=0.8)
    axis.set_xlabel("tone (MHz)")
    axis.set_ylabel("|Phi0 / reference| (dB)")
    axis.set_ylim(-12, 3)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, ncol=3, loc="lower left")
    axis.set_title("Jitter transfer, closed runs (schematic, pump extracted) and the linear model", fontsize=9)
    figure.tight_layout()
    figure.savefig(argv[0], dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
