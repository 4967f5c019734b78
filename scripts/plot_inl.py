# ------------------------------------------------------------------------------
# plot_inl.py            rotation INL against code from pump bench lines
# ------------------------------------------------------------------------------
#
# usage: python3 scripts/plot_inl.py OUTPUT.png TITLE AFTER.txt [BEFORE.txt]

import re
import sys

import printed

CODES = 32
OFFSET = re.compile(r"^offset_(cp\d{3})_c(\d{2})_lsb$")


def read_offsets(path):
    """Offsets by window end and code from the printed lines of one run."""
    ends = {}
    for number, name, offset in printed.figures(path):
        found = OFFSET.match(name)
        if found:
            ends.setdefault(found.group(1), {})[int(found.group(2))] = offset
    if not ends:
        raise ValueError(f"{path}: no offsets")
    for end, offsets in ends.items():
        missing = sorted(set(range(CODES)) - set(offsets))
        if missing:
            raise ValueError(f"{path}: {end} has no offset for codes {missing}")
    return {end: [offsets[code] for code in range(CODES)] for end, offsets in ends.items()}


def endpoint_inl(offsets):
    """Offsets less the line through the first and last code."""
    gain = (offsets[-1] - offsets[0]) / (len(offsets) - 1)
    return [value - offsets[0] - gain * code for code, value in enumerate(offsets)]


def main():
    if len(sys.argv) not in (4, 5):
        raise SystemExit("usage: python3 scripts/plot_inl.py OUTPUT.png TITLE AFTER.txt [BEFORE.txt]")
    output, title = sys.argv[1:3]
    runs = [("", sys.argv[3])]
    if len(sys.argv) == 5:
        runs.append(("before, ", sys.argv[4]))

    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    colours = {"cp065": "tab:blue", "cp105": "tab:red"}
    for label, path in runs:
        for end, offsets in sorted(read_offsets(path).items()):
            style = "--" if label else "-"
            volts = int(end[2:]) / 100
            axes.plot(range(CODES), endpoint_inl(offsets), style, marker=".", markersize=4,
                      color=colours.get(end), label=f"{label}cp {volts:.2f} V")
    for limit in (0.6, -0.6):
        axes.axhline(limit, color="grey", linewidth=0.8)
    axes.set_xlabel("code")
    axes.set_ylabel("INL (LSB)")
    axes.set_xlim(0, CODES - 1)
    axes.set_title(title)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, loc="lower center", ncol=2)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main()
