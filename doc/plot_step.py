"""Plot the step bench's rail, enabled against disabled, with node A beneath, from its waves."""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from dipless.measure import MeasureError, read_waves, step_figures  # noqa: E402
from dipless.post import step_start  # noqa: E402


def panel(axes_rail, axes_node, waves, title):
    time = waves["time"]
    start = step_start(time, waves["lane"])
    ns = (time - start) * 1e9
    for name, label, style in (("rail_off", "disabled", "0.55"), ("rail_on", "enabled", "C0")):
        settled = step_figures(time, waves[name], start).settled
        axes_rail.plot(ns, (waves[name] - settled) * 1e3, color=style, lw=1.0, label=label)
    axes_rail.axhline(0, color="0.8", lw=0.6)
    axes_rail.set_title(title, fontsize=9)
    axes_rail.set_ylabel("rail - settled (mV)", fontsize=8)
    if "asense" in waves:
        axes_node.plot(ns, waves["asense"], color="C3", lw=1.0)
    axes_node.set_ylabel("node A (V)", fontsize=8)
    axes_node.set_xlabel("time after the step (ns)", fontsize=8)
    for axes in (axes_rail, axes_node):
        axes.set_xlim(-5, 60)
        axes.tick_params(labelsize=7)
        axes.grid(True, lw=0.3)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waves", nargs="+", help="LABEL=step_waves.txt, one for each column")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)

    runs = []
    for item in args.waves:
        label, _, path = item.rpartition("=")
        runs.append((label or os.path.basename(os.path.dirname(path)), path))

    figure, axes = plt.subplots(2, len(runs), figsize=(2.6 * len(runs) + 0.8, 4.2),
                                sharex=True, squeeze=False,
                                gridspec_kw={"height_ratios": [2, 1]})
    try:
        for column, (label, path) in enumerate(runs):
            panel(axes[0][column], axes[1][column], read_waves(path), label)
    except MeasureError as error:
        print(f"plot_step: {error}", file=sys.stderr)
        return 1
    axes[0][0].legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(args.output, dpi=90)
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
