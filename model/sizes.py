"""The model's peaks and ring time against the transistor step bench's, at the step sizes run."""

import argparse
import sys
from pathlib import Path

from dipless.measure import MeasureError, read_waves, step_figures
from dipless.post import step_start
from model.plot_table import read_table


def transistor_figures(waves_path):
    waves = read_waves(waves_path)
    start = step_start(waves["time"], waves["lane"])
    return step_figures(waves["time"], waves["rail_on"], start)


def model_row(table, step_ma):
    for index, step in enumerate(table["step_ma"]):
        if abs(step - step_ma) < 1e-6:
            return {column: values[index] for column, values in table.items()}
    raise ValueError(f"the model's table has no {step_ma} mA row")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="build/sizes, as make sizes leaves it")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_cold", "ss_hot", "ff_hot"])
    parser.add_argument("--sizes", nargs="+", type=float, default=[5.0, 10.0])
    args = parser.parse_args(argv)

    print("| Corner | Step | Positive peak, model / transistors | Negative peak | Ring time |")
    print("|---|---|---|---|---|")
    try:
        for corner in args.corners:
            table = read_table(args.folder / "model" / corner / "spec" / "model" / corner
                               / f"model_table_{corner}.csv")
            for size in args.sizes:
                label = f"{size:g}m"
                run = args.folder / f"step_{label}" / corner / "spec" / "step"
                waves = next(run.glob(f"{corner}*/step_waves.txt"), None)
                if waves is None:
                    raise ValueError(f"no step run of {label} at {corner} under {run}")
                tran = transistor_figures(waves)
                model = model_row(table, size)
                print(f"| {corner} | {size:g} mA | {model['pos_mv']:.1f} / {tran.positive * 1e3:.1f} mV"
                      f" | {model['neg_mv']:.1f} / {tran.negative * 1e3:.1f} mV"
                      f" | {model['ring_ns']:.1f} / {tran.ring_time * 1e9:.1f} ns |")
    except (MeasureError, ValueError) as error:
        print(f"sizes: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
