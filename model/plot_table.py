"""Peaks and ring time against step size, from the model bench's tables (one CSV a corner)."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

COLUMNS = ("step_ma", "pos_mv", "neg_mv", "ring_ns")


def read_table(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    if not rows or any(column not in rows[0] for column in COLUMNS):
        raise ValueError(f"{path}: no rows, or not the columns {', '.join(COLUMNS)}")
    try:
        return {column: [float(row[column]) for row in rows] for column in COLUMNS}
    except (TypeError, ValueError) as error:
        raise ValueError(f"{path}: unparsed value: {error}") from error


def corner_name(path):
    stem = Path(path).stem
    return stem[len("model_table_"):] if stem.startswith("model_table_") else stem


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("tables", nargs="+", help="model_table_CORNER.csv files")
    parser.add_argument("--out", required=True, help="PNG file to write")
    args = parser.parse_args(argv)
    try:
        tables = {corner_name(path): read_table(path) for path in args.tables}
    except ValueError as error:
        print(error, file=sys.stderr)
        return 1

    figure, (peaks, ring) = plt.subplots(1, 2, figsize=(8, 3.2))
    for corner, table in tables.items():
        line, = peaks.plot(table["step_ma"], table["pos_mv"], marker="o", markersize=3,
                           label=f"{corner} positive")
        peaks.plot(table["step_ma"], table["neg_mv"], marker="v", markersize=3, linestyle="--",
                   color=line.get_color(), label=f"{corner} negative")
        ring.plot(table["step_ma"], table["ring_ns"], marker="o", markersize=3, label=corner)
    peaks.set_xlabel("Step (mA)")
    peaks.set_ylabel("Peak from settled rail (mV)")
    ring.set_xlabel("Step (mA)")
    ring.set_ylabel("Ring time to ±10 mV (ns)")
    for axes in (peaks, ring):
        axes.grid(True, alpha=0.3)
    peaks.legend(fontsize=6)
    ring.legend(fontsize=6)
    figure.suptitle("Enabled damper on the bench rail (model)", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out, dpi=120)
    return 0


if __name__ == "__main__":
    sys.exit(main())
