import copy
import json
import math

import numpy as np
import pytest

from model import fit, rail

# BENCH RAIL
# 7.0 nH and 0.66 ohm to the board, 250 pF of decap. A lane step of 1 ps stands for an ideal step,
# so the closed forms below need no ramp.
INDUCTANCE, RESISTANCE, CAPACITANCE, BOARD = 7.0e-9, 0.66, 250e-12, 1.8
LANE, STEP_AT, RISE = 20e-3, 10e-9, 1e-12


def bench_params(conductance=0.0):
    return {"rail": {"inductance": INDUCTANCE, "resistance": RESISTANCE,
                     "capacitance": CAPACITANCE, "board": BOARD},
            "rest": {"idle": 0.0, "conductance": conductance, "capacitance": 0.0},
            "od": {"enabled": False}, "ud": {"enabled": False}}


def closed_form(time, conductance=0.0):
    """Rail of the RLC with a conductance G across C after an ideal lane step.

    With e = v - v_final: e'' + (R/L + G/C) e' + (1 + R G)/(L C) e = 0, e(0) = R I / (1 + R G)
    and e'(0) = -I / C.
    """
    sigma = (RESISTANCE / INDUCTANCE + conductance / CAPACITANCE) / 2
    omega = math.sqrt((1 + RESISTANCE * conductance) / (INDUCTANCE * CAPACITANCE) - sigma ** 2)
    start = RESISTANCE * LANE / (1 + RESISTANCE * conductance)
    slope = -LANE / CAPACITANCE
    after = np.clip(time - STEP_AT, 0.0, None)
    excursion = np.exp(-sigma * after) * (start * np.cos(omega * after)
                                          + (slope + sigma * start) / omega * np.sin(omega * after))
    return BOARD - start + excursion, sigma, omega


def extremes(time, rail_wave):
    """Times and values of the rail's turning points after the step."""
    inner = np.flatnonzero((np.diff(np.sign(np.diff(rail_wave))) != 0)) + 1
    inner = inner[time[inner] > STEP_AT + 0.1e-9]
    return time[inner], rail_wave[inner]


@pytest.fixture(scope="module")
def rlc():
    time, states = rail.simulate(bench_params(), LANE, step_at=STEP_AT, stop=150e-9,
                                 sample=5e-12, rise=RISE)
    return time, states["rail"]


def test_rlc_step_against_closed_form(rlc):
    time, model = rlc
    exact, sigma, omega = closed_form(time)
    assert np.max(np.abs(model - exact)) < 0.5e-3

    # first dip: depth and time, then the decay of the ring from one dip to the next
    times, values = extremes(time, model)
    exact_times, exact_values = extremes(time, exact)
    assert values[0] == pytest.approx(exact_values[0], abs=0.3e-3)
    assert BOARD - values[0] > 0.09
    assert times[0] == pytest.approx(exact_times[0], abs=20e-12)
    settled = BOARD - RESISTANCE * LANE
    ratio = (values[2] - settled) / (values[0] - settled)
    assert ratio == pytest.approx(math.exp(-sigma * 2 * math.pi / omega), rel=0.01)
    assert times[2] - times[0] == pytest.approx(2 * math.pi / omega, rel=0.005)


def test_rlc_settles_at_the_ir_drop(rlc):
    time, model = rlc
    assert model[-1] == pytest.approx(BOARD - RESISTANCE * LANE, abs=0.2e-3)
    assert model[time < STEP_AT].max() == pytest.approx(BOARD, abs=1e-9)


def test_linear_damper_against_closed_form():
    conductance = 0.1
    time, states = rail.simulate(bench_params(conductance), LANE, step_at=STEP_AT, stop=80e-9,
                                 sample=5e-12, rise=RISE)
    exact, sigma, omega = closed_form(time, conductance)
    assert np.max(np.abs(states["rail"] - exact)) < 0.5e-3

    # the damper shortens the decay well beyond the tank's own
    undamped = closed_form(time)[1]
    assert sigma > 2 * undamped
    times, values = extremes(time, states["rail"])
    exact_times, exact_values = extremes(time, exact)
    assert values[0] == pytest.approx(exact_values[0], abs=0.3e-3)
    assert values[1] == pytest.approx(exact_values[1], abs=0.3e-3)


# PARAMETER RECORD
def fitted_record():
    """A record as the fit writes it, with typical values."""
    params = bench_params()
    params["rest"] = {"idle": 46e-6, "conductance": 90e-6, "capacitance": 0.7e-12}
    params["od"] = dict(fit.OD_FIRST, enabled=True, zero_tau=150e-9, zero_coupling=0.1,
                        shunt_threshold=0.61, sense_idle=400e-6, node_idle=0.65)
    params["ud"] = dict(fit.UD_FIRST, enabled=True, bleed_tau=2e-9, bleed_coupling=0.1,
                        source_idle=125e-6, other=190e-6)
    return params


def test_record_round_trip(tmp_path):
    path = tmp_path / "params.json"
    rail.save(fitted_record(), path)
    assert rail.load(path) == rail.validate(fitted_record())


def test_idle_state_is_settled():
    params = rail.validate(fitted_record())
    state, idle = rail.idle_state(params)
    slopes = rail.derivatives(0.0, state, params, idle, rail.lane_ramp(0.0, 1.0))
    scale = np.array([1e-3] + [1.0] * (len(rail.STATES) - 1))
    assert np.all(np.abs(slopes * 1e-9 / scale) < 1e-6)


def test_missing_file_fails(tmp_path):
    with pytest.raises(rail.ParameterError):
        rail.load(tmp_path / "absent.json")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(fitted_record())[:-20])
    with pytest.raises(rail.ParameterError):
        rail.load(path)


@pytest.mark.parametrize("block, name, value", [
    ("od", "mirror_ratio", None),
    ("ud", "gate_capacitance", None),
    ("rail", "inductance", None),
    ("od", "node_capacitance", "0.3p"),
    ("od", "floor_trip", float("nan")),
    ("ud", "source_idle", -1e-3),
    ("rest", "capacitance", True),
    ("od", "enabled", "yes"),
])
def test_garbled_record_fails(block, name, value):
    params = copy.deepcopy(fitted_record())
    if value is None:
        del params[block][name]
    else:
        params[block][name] = value
    with pytest.raises(rail.ParameterError):
        rail.validate(params)


def test_unknown_field_and_missing_block_fail():
    params = copy.deepcopy(fitted_record())
    params["od"]["shunt_gain"] = 1.0
    with pytest.raises(rail.ParameterError):
        rail.validate(params)
    params = copy.deepcopy(fitted_record())
    del params["ud"]
    with pytest.raises(rail.ParameterError):
        rail.validate(params)
