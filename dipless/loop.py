"""Loop gain and phase margin from the stab bench's voltage and current injections."""

import argparse
import os
import sys

import numpy as np

from dipless.measure import MeasureError

# Each loop break of the stab bench, the figure that its margin feeds, and whether the break is a
# supply pin. A damper meets the rail at a one-port, where the return ratio of a double injection
# is zero by construction, so there the loop gain is Middlebrook's impedance ratio Z_rail Y_damper
# from the voltage injection alone. The servo's break at M3's gate is unilateral and takes both.
# Each damper's loop is judged at the worse of its idle and peak-current points.
BREAKS = {
    "od": ("od_pm_deg", True),
    "peak": ("od_pm_deg", True),
    "ud": ("ud_pm_deg", True),
    "ud_peak": ("ud_pm_deg", True),
    "bias": ("bias_pm_deg", False),
}


def read_ac(path):
    """Frequency and complex columns of an ngspice wrdata file of an AC run.

    With wr_singlescale, wrdata writes the frequency once and then the real and imaginary parts
    of each complex vector, so a file of n vectors has 1 + 2 n columns.
    """
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(rows) < 2:
        raise MeasureError(f"{path}: no data")
    if not _is_number(rows[0][0]):
        rows = rows[1:]
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line: {error}") from error
    if data.ndim != 2 or data.shape[1] < 3 or data.shape[1] % 2 != 1 or data.shape[0] < 2:
        raise MeasureError(f"{path}: rows are not a frequency and real and imaginary pairs")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequency does not increase")
    columns = [data[:, 2 * k + 1] + 1j * data[:, 2 * k + 2] for k in range(data.shape[1] // 2)]
    return frequency, columns


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def impedance_ratio(voltage_run):
    """Middlebrook's voltage injection at an interface: Tv = -v(return) / v(forward)."""
    v_return, v_forward, _ = voltage_run
    if np.any(v_forward == 0):
        raise MeasureError("the voltage run has a zero where the ratio divides")
    return -v_return / v_forward


def loop_gain(voltage_run, current_run):
    """Return ratio of a break from its two injections.

    Each run holds v(return), v(forward) and i(Vinj), where Vinj runs from the forward node to the
    return node and the current source feeds the return node. With the voltage source driven,
    Tv = -v(return) / v(forward); with the current source driven, the current into the forward
    side is -i(Vinj) and the rest of the unit current goes back into the return side, so
    Ti = (1 + i(Vinj)) / -i(Vinj). Then T = (Tv Ti - 1) / (Tv + Ti + 2).
    """
    v_return, v_forward, _ = voltage_run
    _, _, i_source = current_run
    if np.any(v_forward == 0) or np.any(i_source == 0):
        raise MeasureError("an injection run has a zero where a ratio divides")
    tv = -v_return / v_forward
    ti = (1 + i_source) / -i_source
    denominator = tv + ti + 2
    if np.any(denominator == 0):
        raise MeasureError("the two injections combine to a zero denominator")
    return (tv * ti - 1) / denominator


def phase_margin(frequency, gain):
    """Worst phase margin over every unity crossing of |T|, in degrees.

    A loop whose gain stays under 1 at every frequency has no crossing and gets 180. A loop whose
    gain is still over 1 at the highest frequency cannot be judged from the record. A loop whose
    gain starts above 1 with the wrong sign (positive feedback) gets 0 at the first frequency.
    """
    magnitude = np.abs(gain)
    if magnitude[-1] >= 1:
        raise MeasureError("the loop gain is still above 1 at the end of the sweep")
    if magnitude[0] >= 1 and abs(np.angle(gain[0])) > np.pi / 2:
        return 0.0, frequency[0]
    above = magnitude >= 1
    crossings = np.flatnonzero(above[:-1] != above[1:])
    if crossings.size == 0:
        return 180.0, None
    margins = []
    for index in crossings:
        # interpolate on log magnitude against log frequency, and the complex gain likewise
        m0, m1 = np.log(magnitude[index]), np.log(magnitude[index + 1])
        share = m0 / (m0 - m1)
        f_cross = np.exp(np.log(frequency[index]) + share * np.log(frequency[index + 1] / frequency[index]))
        angle_0, angle_1 = np.angle(gain[index]), np.angle(gain[index + 1])
        step = np.angle(np.exp(1j * (angle_1 - angle_0)))
        angle = np.degrees(angle_0 + share * step)
        angle = (angle + 180.0) % 360.0 - 180.0
        margins.append((180.0 - abs(angle), f_cross))
    return min(margins)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)

    worst = {}
    try:
        for name, (figure, interface) in BREAKS.items():
            frequency, voltage_run = read_ac(os.path.join(args.dir, f"stab_{name}_v.txt"))
            if len(voltage_run) != 3:
                raise MeasureError(f"stab_{name}: expected three vectors in the voltage run")
            if interface:
                gain = impedance_ratio(voltage_run)
            else:
                frequency_i, current_run = read_ac(os.path.join(args.dir, f"stab_{name}_i.txt"))
                if len(current_run) != 3:
                    raise MeasureError(f"stab_{name}: expected three vectors in the current run")
                if frequency.shape != frequency_i.shape or np.any(frequency != frequency_i):
                    raise MeasureError(f"stab_{name}: the two runs differ in frequency")
                gain = loop_gain(voltage_run, current_run)
            margin, crossing = phase_margin(frequency, gain)
            print(f"{name}_pm_point_deg = {margin:.2f}")
            if crossing is None:
                print(f"{name}_crossing: none, the loop gain stays under 1")
            else:
                print(f"{name}_crossing_mhz = {crossing / 1e6:.3f}")
            print(f"{name}_gain_low_db = {20 * np.log10(np.abs(gain[0])):.2f}")
            worst[figure] = min(worst.get(figure, 180.0), margin)
    except MeasureError as error:
        print(f"stab: {error}", file=sys.stderr)
        return 1

    for figure, margin in worst.items():
        print(f"{figure} = {margin:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
