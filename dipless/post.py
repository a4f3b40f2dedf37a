"""Figures of the step and wake benches, from the waves that their decks write."""

import argparse
import os
import sys

import numpy as np

from dipless.measure import MeasureError, cut_pct, read_waves, step_figures


def step_start(time, lane):
    """Time at which the lane current first passes 1% of its largest value."""
    peak = np.max(lane)
    if not peak > 0:
        raise MeasureError("the lane current never rises")
    return time[np.argmax(lane >= 0.01 * peak)]


def compare(waves):
    for name in ("time", "rail_on", "rail_off", "lane"):
        if name not in waves:
            raise MeasureError(f"the waves have no column {name}")
    time = waves["time"]
    start = step_start(time, waves["lane"])
    enabled = step_figures(time, waves["rail_on"], start)
    disabled = step_figures(time, waves["rail_off"], start)
    return start, enabled, disabled


def sweep(waves):
    """The enabled copies rail_dN, each against the one disabled copy: the worse of the two peaks."""
    for name in ("time", "rail_off", "lane"):
        if name not in waves:
            raise MeasureError(f"the waves have no column {name}")
    delays = sorted(int(name[len("rail_d"):]) for name in waves
                    if name.startswith("rail_d") and name[len("rail_d"):].isdigit())
    if not delays:
        raise MeasureError("the waves have no enabled copy rail_dN")
    time = waves["time"]
    start = step_start(time, waves["lane"])
    disabled = step_figures(time, waves["rail_off"], start)
    figures = {}
    for delay in delays:
        enabled = step_figures(time, waves[f"rail_d{delay}"], start)
        better = min(disabled.positive - enabled.positive, disabled.negative - enabled.negative)
        figures[f"better_d{delay}_mv"] = better * 1e3
        figures[f"pos_cut_d{delay}_pct"] = cut_pct(enabled.positive, disabled.positive)
    worst = min(delays, key=lambda delay: figures[f"better_d{delay}_mv"])
    figures["better_mv"] = figures[f"better_d{worst}_mv"]
    figures["worst_delay_ns"] = float(worst)
    return start, figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["step", "wake", "wake_sweep"])
    parser.add_argument("--waves", default=None, help="wrdata file (default: the run folder's)")
    args = parser.parse_args(argv)
    path = args.waves or os.path.join(os.environ.get("SIGNOFF_DIR", "."), f"{args.bench}_waves.txt")

    if args.bench == "wake_sweep":
        try:
            start, figures = sweep(read_waves(path))
        except MeasureError as error:
            print(f"{args.bench}: {error}", file=sys.stderr)
            return 1
        for name, value in figures.items():
            print(f"{name} = {value:.3f}")
        print(f"step_at_ns = {start * 1e9:.3f}")
        return 0

    try:
        start, enabled, disabled = compare(read_waves(path))
        figures = {
            "pos_cut_pct": cut_pct(enabled.positive, disabled.positive),
            "ring_cut_pct": cut_pct(enabled.ring_time, disabled.ring_time),
            "neg_cut_pct": cut_pct(enabled.negative, disabled.negative),
        }
    except MeasureError as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1

    if args.bench == "wake":
        # how far the enabled rail stays inside the disabled one, on the worse of its two peaks
        better = min(disabled.positive - enabled.positive, disabled.negative - enabled.negative)
        figures = {"pos_cut_pct": figures["pos_cut_pct"], "better_mv": better * 1e3}
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    print(f"step_at_ns = {start * 1e9:.3f}")
    for label, result in (("on", enabled), ("off", disabled)):
        print(f"settled_{label}_v = {result.settled:.5f}")
        print(f"pos_{label}_mv = {result.positive * 1e3:.3f}")
        print(f"neg_{label}_mv = {result.negative * 1e3:.3f}")
        print(f"ring_{label}_ns = {result.ring_time * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
