"""Rail figures of a step response: settled level, peaks and ring time."""

from dataclasses import dataclass

import numpy as np


class MeasureError(ValueError):
    pass


@dataclass
class StepFigures:
    settled: float      # V, mean over the last settle_window of the record
    positive: float     # V above settled, largest after the step
    negative: float     # V below settled, largest after the step
    ring_time: float    # s from the step to the last exit of settled +- band


def read_waves(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(header) < 2 or not rows:
        raise MeasureError(f"{path}: no header or no data")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: {len(header)} names but rows of another width")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    return {name: data[:, column] for column, name in enumerate(header)}


def step_figures(time, rail, step_at, settle_window=20e-9, band=0.010):
    time = np.asarray(time, dtype=float)
    rail = np.asarray(rail, dtype=float)
    if time.shape != rail.shape or time.ndim != 1:
        raise MeasureError("time and rail differ in shape")
    if time.size < 10 or np.any(np.diff(time) <= 0):
        raise MeasureError("time is too short or not increasing")
    if not np.all(np.isfinite(rail)):
        raise MeasureError("rail has a value that is not finite")
    end = time[-1]
    if step_at <= time[0] or end - step_at <= 2 * settle_window:
        raise MeasureError("the record does not cover the step and its settling")

    tail = time >= end - settle_window
    span = time[tail]
    settled = np.trapezoid(rail[tail], span) / (span[-1] - span[0])

    after = time >= step_at
    excursion = rail[after] - settled
    outside = np.abs(excursion) > band
    if np.any(outside[-np.count_nonzero(tail):]):
        raise MeasureError("the rail has not settled within the band by the end of the record")
    last = np.flatnonzero(outside)
    ring_time = 0.0
    if last.size:
        index = last[-1]
        # interpolate the exit from the band between this sample and the next
        times, values = time[after], np.abs(excursion)
        t0, t1 = times[index], times[index + 1]
        v0, v1 = values[index], values[index + 1]
        exit_time = t0 + (v0 - band) / (v0 - v1) * (t1 - t0)
        ring_time = exit_time - step_at

    return StepFigures(settled=settled, positive=max(excursion.max(), 0.0),
                       negative=max(-excursion.min(), 0.0), ring_time=ring_time)


def cut_pct(enabled, disabled):
    """Reduction of a figure by the damper, in % of the disabled figure."""
    if not disabled > 0:
        raise MeasureError("the disabled figure is not positive, so no reduction can be formed")
    if enabled < 0:
        raise MeasureError("a peak or time is negative")
    return 100.0 * (1.0 - enabled / disabled)
