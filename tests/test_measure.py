import numpy as np
import pytest

from dipless.measure import MeasureError, cut_pct, read_waves, step_figures
from dipless.post import compare, main

# BENCH RAIL, LINEAR
# Package 7.0 nH and 0.66 ohm, 250 pF of decap, a 20 mA lane ramp of 1 ns. The linear tank gives a
# 93 mV dip, a 77 mV ring-back and 49 ns to settle within 10 mV.
INDUCTANCE, RESISTANCE, CAPACITANCE = 7.0e-9, 0.66, 250e-12
STEP_AT, RAMP, LANE = 30e-9, 1e-9, 20e-3


def lane_current(time):
    return LANE * np.clip((time - STEP_AT) / RAMP, 0.0, 1.0)


def rlc_rail(board=1.8, end=230e-9, dt=5e-12):
    time = np.arange(0.0, end, dt)
    current = 0.0
    rail = board
    trace = np.empty_like(time)
    for index, now in enumerate(time):
        trace[index] = rail
        # semi-implicit Euler keeps the lossless part of the tank from gaining energy
        current += dt * (board - RESISTANCE * current - rail) / INDUCTANCE
        rail += dt * (current - lane_current(now)) / CAPACITANCE
    return time, trace


@pytest.fixture(scope="module")
def rlc():
    return rlc_rail()


def test_rlc_step_known_answer(rlc):
    time, rail = rlc
    figures = step_figures(time, rail, STEP_AT)
    assert figures.settled == pytest.approx(1.8 - RESISTANCE * LANE, abs=0.2e-3)
    assert figures.negative == pytest.approx(0.093, rel=0.03)
    assert figures.positive == pytest.approx(0.077, rel=0.03)
    assert figures.ring_time == pytest.approx(49e-9, rel=0.05)


def test_peaks_keep_their_signs():
    time = np.linspace(0, 200e-9, 4001)
    bump = 0.05 * np.exp(-((time - 60e-9) / 5e-9) ** 2)
    up = step_figures(time, 1.0 + bump, 30e-9)
    down = step_figures(time, 1.0 - 2 * bump, 30e-9)
    assert up.positive == pytest.approx(0.05, rel=1e-3) and up.negative == pytest.approx(0, abs=1e-9)
    assert down.negative == pytest.approx(0.10, rel=1e-3) and down.positive == pytest.approx(0, abs=1e-9)


def test_ring_time_of_a_decay():
    time = np.linspace(0, 300e-9, 30001)
    tau, amplitude = 20e-9, 0.08
    rail = 1.0 + np.where(time >= 30e-9, amplitude * np.exp(-(time - 30e-9) / tau), 0.0)
    figures = step_figures(time, rail, 30e-9)
    assert figures.ring_time == pytest.approx(tau * np.log(amplitude / 0.010), rel=1e-3)


def test_cut_in_both_orders():
    assert cut_pct(50.0, 100.0) == pytest.approx(50.0)
    assert cut_pct(100.0, 50.0) == pytest.approx(-100.0)
    with pytest.raises(MeasureError):
        cut_pct(1.0, 0.0)


def test_unsettled_record_fails():
    time = np.linspace(0, 100e-9, 1001)
    rail = 1.0 + 0.05 * np.sin(2 * np.pi * 120e6 * time) * (time > 30e-9)
    with pytest.raises(MeasureError):
        step_figures(time, rail, 30e-9)


def test_record_must_cover_the_step(rlc):
    time, rail = rlc
    with pytest.raises(MeasureError):
        step_figures(time, rail, time[-1] - 10e-9)


def write_waves(path, rows, header="time rail_on rail_off lane"):
    path.write_text(header + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")


def test_post_on_rlc_waves(tmp_path, rlc, capsys):
    time, rail = rlc
    damped = 1.8 - RESISTANCE * LANE + (rail - (1.8 - RESISTANCE * LANE)) * 0.5
    write_waves(tmp_path / "step_waves.txt", zip(time, damped, rail, lane_current(time)))
    assert main(["step", "--waves", str(tmp_path / "step_waves.txt")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["pos_cut_pct"]) == pytest.approx(50.0, abs=0.5)
    assert float(printed["neg_cut_pct"]) == pytest.approx(50.0, abs=0.5)
    assert 0 < float(printed["ring_cut_pct"]) < 50
    assert float(printed["step_at_ns"]) == pytest.approx(30.0, abs=0.05)


def test_missing_or_garbled_waves_fail(tmp_path):
    assert main(["step", "--waves", str(tmp_path / "absent.txt")]) == 1
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time rail_on rail_off lane\n0 1.8 1.8 0\n1e-9 1.8 nonsense 0\n")
    assert main(["step", "--waves", str(garbled)]) == 1
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(MeasureError):
        read_waves(empty)
    short = tmp_path / "short.txt"
    write_waves(short, [(0, 1.8, 1.8, 0), (1e-9, 1.8, 1.8, 0)], header="time rail_on lane")
    with pytest.raises(MeasureError):
        compare(read_waves(short))


def wake_better_mv(tmp_path, capsys, enabled, disabled, lane):
    write_waves(tmp_path / "wake_waves.txt", zip(lane[0], enabled, disabled, lane[1]))
    assert main(["wake", "--waves", str(tmp_path / "wake_waves.txt")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return float(printed["better_mv"])


def test_wake_better_takes_the_worse_peak_in_both_orders(tmp_path, rlc, capsys):
    time, rail = rlc
    settled = 1.8 - RESISTANCE * LANE
    excursion = rail - settled
    lane = (time, lane_current(time))
    # half the ring-back but the full dip: no better on the dip, 38 mV better on the peak
    positive_half = settled + np.where(excursion > 0, 0.5 * excursion, excursion)
    assert wake_better_mv(tmp_path, capsys, positive_half, rail, lane) == pytest.approx(0.0, abs=0.2)
    # a rail that rings 10% harder than disabled is worse on both peaks, so the figure is negative
    harder = settled + 1.1 * excursion
    assert wake_better_mv(tmp_path, capsys, harder, rail, lane) == pytest.approx(-9.3, abs=0.5)
    # swapping the copies turns the sign
    assert wake_better_mv(tmp_path, capsys, rail, harder, lane) == pytest.approx(7.7, abs=0.5)


def sweep_figures(tmp_path, capsys, copies, disabled, lane):
    names = " ".join(f"rail_d{delay}" for delay in copies)
    rows = zip(lane[0], disabled, *copies.values(), lane[1])
    write_waves(tmp_path / "sweep_waves.txt", rows, header=f"time rail_off {names} lane")
    assert main(["wake_sweep", "--waves", str(tmp_path / "sweep_waves.txt")]) == 0
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_wake_sweep_takes_the_worst_delay_in_both_orders(tmp_path, rlc, capsys):
    time, rail = rlc
    settled = 1.8 - RESISTANCE * LANE
    excursion = rail - settled
    lane = (time, lane_current(time))
    damped = settled + 0.5 * excursion
    harder = settled + 1.1 * excursion
    # the copy that rings harder than disabled is the worst, whichever delay it sits at
    first = sweep_figures(tmp_path, capsys, {0: harder, 10: damped}, rail, lane)
    assert first["better_mv"] == pytest.approx(-9.3, abs=0.5)
    assert first["worst_delay_ns"] == 0
    assert first["better_d10_mv"] == pytest.approx(38.5, abs=1.5)
    second = sweep_figures(tmp_path, capsys, {0: damped, 10: harder}, rail, lane)
    assert second["better_mv"] == pytest.approx(-9.3, abs=0.5)
    assert second["worst_delay_ns"] == 10
    assert second["pos_cut_d0_pct"] == pytest.approx(50.0, abs=0.5)


def test_wake_sweep_without_an_enabled_copy_fails(tmp_path, rlc):
    time, rail = rlc
    rows = zip(time, rail, lane_current(time))
    write_waves(tmp_path / "sweep_waves.txt", rows, header="time rail_off lane")
    assert main(["wake_sweep", "--waves", str(tmp_path / "sweep_waves.txt")]) == 1
    assert main(["wake_sweep", "--waves", str(tmp_path / "absent.txt")]) == 1
