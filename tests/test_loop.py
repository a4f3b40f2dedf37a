import numpy as np
import pytest

from dipless.loop import impedance_ratio, loop_gain, main, phase_margin, read_ac
from dipless.measure import MeasureError

FREQUENCY = np.logspace(3, 10, 701)


def two_pole(a0, f1, f2):
    s = 2j * np.pi * FREQUENCY
    return a0 / ((1 + s / (2 * np.pi * f1)) * (1 + s / (2 * np.pi * f2)))


def two_pole_margin(a0, f1, f2):
    """Crossing and margin of a0 / ((1 + s/p1)(1 + s/p2)) from the closed form."""
    # |T|^2 = 1 gives a quadratic in x = (f / f1)^2 (f / f2)^2 terms; solve numerically on a fine grid
    grid = np.logspace(3, 10, 200001)
    magnitude = a0 / np.sqrt((1 + (grid / f1) ** 2) * (1 + (grid / f2) ** 2))
    crossing = grid[np.argmin(np.abs(magnitude - 1))]
    phase = np.degrees(np.arctan(crossing / f1) + np.arctan(crossing / f2))
    return 180.0 - phase, crossing


def injection_runs(gain, z_source, z_load):
    """Voltage and current runs of a break whose return side is -gain v_f behind z_source."""
    v_forward = 1 / (1 + gain + z_source / z_load)
    voltage_run = (v_forward - 1, v_forward, -v_forward / z_load)
    v_node = 1 / (1 / z_load + (1 + gain) / z_source)
    current_run = (v_node, v_node, -v_node / z_load)
    return voltage_run, current_run


def test_double_injection_recovers_the_return_ratio():
    gain = two_pole(1000, 1e3, 1e6)
    z_source = 50 + 0 * FREQUENCY
    z_load = 1 / (1e-3 + 2j * np.pi * FREQUENCY * 1e-12)
    voltage_run, current_run = injection_runs(gain, z_source, z_load)
    expected = gain / (1 + z_source / z_load)
    assert np.allclose(loop_gain(voltage_run, current_run), expected, rtol=1e-9)


def test_voltage_injection_at_an_interface_is_the_impedance_ratio():
    z_rail = 42.0 + 0 * FREQUENCY
    conductance = 0.2
    v_forward = 1 / (1 + z_rail * conductance)
    voltage_run = (v_forward - 1, v_forward, -v_forward * conductance)
    assert np.allclose(impedance_ratio(voltage_run), 8.4)


def test_two_pole_margin_known_answer():
    margin, crossing = phase_margin(FREQUENCY, two_pole(1000, 1e3, 1e6))
    expected_margin, expected_crossing = two_pole_margin(1000, 1e3, 1e6)
    assert margin == pytest.approx(expected_margin, abs=0.5)
    assert crossing == pytest.approx(expected_crossing, rel=0.02)
    # a factor of 2 on the second pole moves the margin by far more than the tolerance
    assert abs(phase_margin(FREQUENCY, two_pole(1000, 1e3, 0.5e6))[0] - expected_margin) > 5


def test_positive_feedback_has_no_margin():
    margin, crossing = phase_margin(FREQUENCY, -two_pole(1000, 1e3, 1e6))
    assert margin == 0.0 and crossing == FREQUENCY[0]


def test_loop_under_unity_prints_180():
    margin, crossing = phase_margin(FREQUENCY, two_pole(0.5, 1e3, 1e6))
    assert margin == 180.0 and crossing is None


def test_gain_above_unity_at_the_end_fails():
    with pytest.raises(MeasureError):
        phase_margin(FREQUENCY, 2 + 0 * FREQUENCY)


def test_worst_of_two_crossings_in_either_order():
    # a resonant bump that crosses unity twice, with a different phase at each crossing
    s = 2j * np.pi * FREQUENCY
    w0 = 2 * np.pi * 1e8
    bump = 4 * (s * w0 / 8) / (s ** 2 + s * w0 / 8 + w0 ** 2)
    for gain in (bump * np.exp(-1j * 0.3), np.conj(bump) * np.exp(1j * 0.3)):
        margin, crossing = phase_margin(FREQUENCY, gain)
        phases = [abs(np.degrees(np.angle(gain[i]))) for i in np.flatnonzero(np.diff(np.abs(gain) >= 1))]
        assert margin == pytest.approx(180 - max(phases), abs=2)


def write_run(path, columns):
    with open(path, "w") as handle:
        handle.write(" frequency " + " ".join(f"v{k} v{k}" for k in range(len(columns))) + "\n")
        for row in range(FREQUENCY.size):
            values = [FREQUENCY[row]]
            for column in columns:
                values += [column[row].real, column[row].imag]
            handle.write(" ".join(f"{value:.10e}" for value in values) + "\n")


def test_read_ac_round_trip(tmp_path):
    columns = [FREQUENCY * (1 + 1j), 2 - 1j * FREQUENCY]
    write_run(tmp_path / "run.txt", columns)
    frequency, read = read_ac(tmp_path / "run.txt")
    assert np.allclose(frequency, FREQUENCY)
    assert np.allclose(read[0], columns[0]) and np.allclose(read[1], columns[1])


@pytest.mark.parametrize("text", ["", "frequency a a\n", "frequency a a\n1 2\n2 3\n", "frequency a a\n1 x 2\n2 3 4\n"])
def test_garbled_ac_file_fails(tmp_path, text):
    (tmp_path / "run.txt").write_text(text)
    with pytest.raises(MeasureError):
        read_ac(tmp_path / "run.txt")


def test_missing_run_fails(tmp_path):
    assert main(["--dir", str(tmp_path)]) == 1


def write_stab_runs(folder, gains):
    """Every run that the stab bench writes, each damper point with its own loop gain."""
    z_load = 1 / (1e-3 + 0 * FREQUENCY)
    for name in ("od", "peak", "ud", "ud_peak"):
        voltage_run, _ = injection_runs(gains.get(name, two_pole(1000, 1e3, 1e6)), 50 + 0 * FREQUENCY, z_load)
        write_run(folder / f"stab_{name}_v.txt", voltage_run)
    voltage_run, current_run = injection_runs(two_pole(1000, 1e3, 1e6), 50 + 0 * FREQUENCY, z_load)
    write_run(folder / "stab_bias_v.txt", voltage_run)
    write_run(folder / "stab_bias_i.txt", current_run)


def printed_figures(text):
    return dict((name, float(value)) for name, value in (line.split(" = ") for line in text.splitlines() if " = " in line))


def test_main_prints_each_figure(tmp_path, capsys):
    write_stab_runs(tmp_path, {})
    assert main(["--dir", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    for figure in ("od_pm_deg", "ud_pm_deg", "bias_pm_deg", "ud_peak_pm_point_deg"):
        assert f"{figure} = " in printed


def test_missing_peak_point_fails(tmp_path):
    write_stab_runs(tmp_path, {})
    (tmp_path / "stab_ud_peak_v.txt").unlink()
    assert main(["--dir", str(tmp_path)]) == 1


@pytest.mark.parametrize("idle, peak, figure", [("od", "peak", "od_pm_deg"), ("ud", "ud_peak", "ud_pm_deg")])
@pytest.mark.parametrize("worse", ["idle", "peak"])
def test_damper_takes_the_worse_of_its_two_points(tmp_path, capsys, idle, peak, figure, worse):
    # a second pole at 0.5 MHz leaves about 41 degrees, at 20 MHz about 90
    poor, good = two_pole(1000, 1e3, 0.5e6), two_pole(1000, 1e3, 20e6)
    gains = {idle: poor, peak: good} if worse == "idle" else {idle: good, peak: poor}
    write_stab_runs(tmp_path, gains)
    assert main(["--dir", str(tmp_path)]) == 0
    figures = printed_figures(capsys.readouterr().out)
    idle_margin, peak_margin = figures[f"{idle}_pm_point_deg"], figures[f"{peak}_pm_point_deg"]
    assert abs(idle_margin - peak_margin) > 30
    assert (idle_margin < peak_margin) == (worse == "idle")
    assert figures[figure] == min(idle_margin, peak_margin)
