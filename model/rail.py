"""The bench rail with the damper as a nonlinear conductance with memory, and its parameter record."""

import bisect
import json
import math
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

STATES = ("inductor", "rail", "od_zero", "node_a", "floor", "ud_zero", "ud_bleed", "ud_gate")

# PARAMETER RECORD
# Every number of a block is required, finite, and within its range; "enabled" switches a damper
# off, and a switched-off damper needs no other numbers.
RECORD = {
    "rail": {
        "inductance": (1e-12, 1e-6),        # H, board to die
        "resistance": (0.0, 100.0),         # ohm, in series with the package
        "capacitance": (1e-13, 1e-6),       # F, on-die decap
        "board": (0.5, 5.0),                # V
    },
    "rest": {
        "idle": (-1.0, 1.0),                # A, at the rail's starting level
        "conductance": (0.0, 100.0),        # S
        "capacitance": (0.0, 1e-6),         # F, added to the decap
    },
    "od": {
        "zero_tau": (1e-10, 1e-3),          # s, VBP filter
        "zero_coupling": (-0.5, 1.0),       # share of a rail edge coupled onto the zero
        "sense_idle": (1e-7, 0.1),          # A, M4 at idle
        "sense_overdrive": (-1.0, 2.0),     # V, M4's EKV argument at idle, times its slope
        "sense_slope": (1e-3, 1.0),         # V, 2 n UT of M4
        "sense_knee": (1e-3, 1.0),          # V, M4's drain-source voltage at its triode knee
        "sink_knee": (1e-3, 1.0),           # V, the same for M3
        "shunt_beta": (1e-6, 100.0),        # A, M1's EKV current scale
        "shunt_threshold": (-1.0, 2.0),     # V
        "shunt_slope": (1e-3, 1.0),         # V
        "shunt_theta": (0.0, 100.0),        # M1's mobility fall with overdrive, per slope
        "mirror_ratio": (1.0, 1e5),         # M1 over M2
        "node_capacitance": (1e-16, 1e-9),  # F, at node A
        "node_conductance": (0.0, 1.0),     # S, M3 and M4 output conductance at node A
        "node_idle": (0.0, 2.0),            # V
        "floor_trip": (-1.0, 2.0),          # V, node A where XMFC's pull-down equals the pull-up
        "floor_slope": (1e-3, 1.0),         # V, XMFC's EKV slope
        "floor_release": (1e3, 1e12),       # V/s, FG's pull-up rate
        "floor_on": (0.0, 2.0),             # V, FG's drop at which XMFS conducts
        "floor_beta": (0.0, 100.0),         # A, XMFS's EKV current scale
        "floor_conduct": (1e-3, 1.0),       # V, XMFS's EKV slope
        "floor_coupling": (-1.0, 1.0),      # share of node A's swing coupled onto FG
        "other": (-1.0, 1.0),               # A, rest of the OD's supply pin current
    },
    "ud": {
        "zero_tau": (1e-10, 1e-3),          # s, sense gate filter
        "zero_coupling": (-0.5, 1.0),
        "sense_idle": (0.0, 10.0),          # A, sense current in source-device units
        "sense_overdrive": (-1.0, 2.0),     # V
        "sense_slope": (1e-3, 1.0),         # V
        "bleed_coupling": (-1.0, 1.0),      # share of a rail edge coupled onto VBNU
        "bleed_tau": (1e-12, 1e-6),         # s, VBNU's return to its idle
        "bleed_slope": (1e-3, 1.0),         # V, the bleed's gate voltage for e times its current
        "source_idle": (1e-9, 1.0),         # A, source device at idle
        "source_beta": (1e-6, 100.0),       # A, source device's EKV current scale
        "source_slope": (1e-3, 1.0),        # V
        "gate_capacitance": (1e-15, 1e-6),  # F, mirror gate in source-device units
        "mirror_ratio": (1.0, 1e4),         # source device over the mirror diode
        "other": (-1.0, 1.0),               # A, rest of the UD's VDD pin current
    },
}

# Pull-up and headroom knees of FG, a fraction of a volt; not fitted.
FLOOR_KNEE = 0.05


class ParameterError(ValueError):
    pass


# Scalars take math's functions, because the integrator calls the state equations one time
# point at a time and numpy's scalar overhead was most of the run time.
def softplus(u):
    if isinstance(u, float):
        return max(u, 0.0) + math.log1p(math.exp(-abs(u)))
    return np.logaddexp(0.0, u)


def positive(u):
    return max(u, 0.0) if isinstance(u, float) else np.maximum(u, 0.0)


def ekv(u):
    """Normalised MOS current from weak to strong inversion."""
    return softplus(u) ** 2


EKV_ZERO = math.log(2.0) ** 2


def inverse_ekv(current):
    return math.log(math.expm1(math.sqrt(current)))


def validate(params):
    if not isinstance(params, dict):
        raise ParameterError("the parameter record is not a mapping")
    checked = {}
    for block, fields in RECORD.items():
        values = params.get(block)
        if not isinstance(values, dict):
            raise ParameterError(f"the record has no block '{block}'")
        enabled = values.get("enabled", True)
        if not isinstance(enabled, bool):
            raise ParameterError(f"{block}.enabled is not true or false")
        entry = {"enabled": enabled} if block in ("od", "ud") else {}
        unknown = set(values) - set(fields) - {"enabled"}
        if unknown:
            raise ParameterError(f"{block} has unknown fields: {', '.join(sorted(unknown))}")
        for name, (low, high) in fields.items():
            if name not in values:
                if block in ("od", "ud") and not enabled:
                    continue
                raise ParameterError(f"{block}.{name} is missing")
            value = values[name]
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ParameterError(f"{block}.{name} is not a number: {value!r}")
            if not math.isfinite(value) or not low <= value <= high:
                raise ParameterError(f"{block}.{name} = {value} is outside {low} to {high}")
            entry[name] = float(value)
        checked[block] = entry
    return checked


def load(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error}") from error
    try:
        params = json.loads(text)
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path} is not JSON: {error}") from error
    return validate(params)


def save(params, path):
    Path(path).write_text(json.dumps(validate(params), indent=2, sort_keys=True) + "\n")


# DAMPER CURRENTS
def knee(u, scale):
    """1 - exp(-u / scale) for u >= 0, and 0 below: a drain current's fall into the triode."""
    u = positive(u)
    return -math.expm1(-u / scale) if isinstance(u, float) else -np.expm1(-u / scale)


def od_sense(p, excursion, headroom):
    """M4's current at an excursion above the zero, with headroom from node A to the rail."""
    return (p["sense_idle"] * ekv((excursion + p["sense_overdrive"]) / p["sense_slope"])
            / ekv(p["sense_overdrive"] / p["sense_slope"]) * knee(headroom, p["sense_knee"]))


def od_sink(p, sink_idle, node_a):
    """M3's current, held by the servo at its idle unless node A falls to its knee."""
    return sink_idle * knee(node_a, p["sink_knee"]) / knee(p["node_idle"], p["sink_knee"])


def od_shunt(p, node_a):
    """M1's current, the mirror of M2's."""
    overdrive = softplus((node_a - p["shunt_threshold"]) / p["shunt_slope"])
    return p["shunt_beta"] * overdrive ** 2 / (1.0 + p["shunt_theta"] * overdrive)


def od_floor(p, floor):
    """XMFS's current into node A with FG a drop floor below the rail."""
    return p["floor_beta"] * ekv((floor - p["floor_on"]) / p["floor_conduct"])


def floor_rate(p, rail, node_a, floor):
    """FG's drop: XMFC pulls FG down toward node A, XMFL pulls it back up to the rail."""
    pull_down = ekv((p["floor_trip"] - node_a) / p["floor_slope"]) / EKV_ZERO
    return p["floor_release"] * (pull_down * knee(rail - floor - node_a, FLOOR_KNEE)
                                 - knee(floor, FLOOR_KNEE))


def ud_sense(p, depth):
    """The sense devices' current, in source-device units, at a depth below the UD's zero."""
    return p["sense_idle"] * ekv((p["sense_overdrive"] - depth) / p["sense_slope"]) / ekv(
        p["sense_overdrive"] / p["sense_slope"])


def ud_fold(p, depth, bleed):
    """Bleed less sense current, in source-device units, at a depth below the UD's zero and with
    VBNU a bleed above its idle.

    The cascode passes current one way only: above the zero the sense devices leave saturation
    and the mirror diode gets nothing.
    """
    bleed_current = (p["sense_idle"] + p["source_idle"]) * math.exp(bleed / p["bleed_slope"])
    return positive(bleed_current - ud_sense(p, depth))


def ud_source(p, gate):
    return p["source_beta"] * ekv(gate / p["source_slope"])


def od_current(p, rail, zero, node_a, floor):
    """The OD's supply pin current: shunt, M4, the floor's XMFS and the rest."""
    return (od_shunt(p, node_a) + od_sense(p, rail - zero, rail - node_a) + od_floor(p, floor)
            + p["other"])


def ud_current(p, depth, gate):
    """The UD's VDD pin current: its sense devices, and the source device feeding the rail."""
    return p["other"] + ud_sense(p, depth) / p["mirror_ratio"] - ud_source(p, gate)


# STATE EQUATIONS
def derivatives(time, state, params, idle, lane, drive=None):
    """d/dt of STATES. With drive(time) giving the rail and its slope, the rail is a stiff source."""
    inductor, rail, od_zero, node_a, floor, ud_zero, ud_bleed, ud_gate = state
    line, rest, od, ud = params["rail"], params["rest"], params["od"], params["ud"]

    # L di/dt = board - R i - v;  (C + C_rest) dv/dt = i - lane - damper
    if drive is None:
        i_od = od_current(od, rail, od_zero, node_a, floor) if od["enabled"] else 0.0
        i_ud = ud_current(ud, ud_zero - rail, ud_gate) if ud["enabled"] else 0.0
        i_rest = rest["idle"] + rest["conductance"] * (rail - idle["rail"])
        d_inductor = (line["board"] - line["resistance"] * inductor - rail) / line["inductance"]
        d_rail = (inductor - lane(time) - i_od - i_ud - i_rest) / (
            line["capacitance"] + rest["capacitance"])
    else:
        rail, d_rail = drive(time)
        d_inductor = 0.0

    d_od = [0.0, 0.0, 0.0]
    if od["enabled"]:
        # zero: VBP filter, with M4's gate coupling a share of each rail edge
        d_od[0] = (rail - od_zero) / od["zero_tau"] + od["zero_coupling"] * d_rail
        # C_A dA/dt = I4 - I3 - I2 - G_A (A - A0) + I_FS, with I2 = I1 / N
        d_od[1] = (od_sense(od, rail - od_zero, rail - node_a)
                   - od_sink(od, idle["od_sink"], node_a)
                   - od_shunt(od, node_a) / od["mirror_ratio"]
                   - od["node_conductance"] * (node_a - od["node_idle"])
                   + od_floor(od, floor)) / od["node_capacitance"]
        # FG: pulled down by XMFC below the trip, released by XMFL, and lifted with node A
        # through XMFS's gate-drain capacitance
        d_od[2] = floor_rate(od, rail, node_a, floor) - od["floor_coupling"] * d_od[1]

    d_ud = [0.0, 0.0, 0.0]
    if ud["enabled"]:
        # zero: sense gate filter and its coupling
        d_ud[0] = (rail - ud_zero) / ud["zero_tau"] + ud["zero_coupling"] * d_rail
        # VBNU: coupled to the rail through the bleed devices, held by the bleed diode
        d_ud[1] = ud["bleed_coupling"] * d_rail - ud_bleed / ud["bleed_tau"]
        # C_m dVg/dt = N (I_bleed - I_sense) - I_source, in source-device units
        d_ud[2] = (ud_fold(ud, ud_zero - rail, ud_bleed)
                   - ud_source(ud, ud_gate)) / ud["gate_capacitance"]

    return np.array([d_inductor, d_rail, *d_od, *d_ud])


def idle_state(params, rail=None):
    """The settled state with no lane current, and the idle values the state equations need.

    Without a rail level, the rail settles where the package drops the idle current.
    """
    line, rest, od, ud = params["rail"], params["rest"], params["od"], params["ud"]
    idle = {"od_sink": 0.0}
    node_a = od["node_idle"] if od["enabled"] else 0.0
    floor = gate = 0.0
    if ud["enabled"]:
        gate = ud["source_slope"] * inverse_ekv(ud["source_idle"] / ud["source_beta"])
    level = line["board"] if rail is None else rail
    for _ in range(2):
        if od["enabled"]:
            # FG's drop where its pull-up meets XMFC's idle pull-down, and the sink that holds A
            def balance(drop):
                return floor_rate(od, level, node_a, drop)
            floor = brentq(balance, 0.0, level - node_a, xtol=1e-9) if balance(0.0) > 0 else 0.0
            idle["od_sink"] = (od_sense(od, 0.0, level - node_a)
                               - od_shunt(od, node_a) / od["mirror_ratio"] + od_floor(od, floor))
        i_od = od_current(od, level, level, node_a, floor) if od["enabled"] else 0.0
        i_ud = ud_current(ud, 0.0, gate) if ud["enabled"] else 0.0
        if rail is None:
            level = line["board"] - line["resistance"] * (i_od + i_ud + rest["idle"])
    idle["rail"] = level
    inductor = i_od + i_ud + rest["idle"]
    state = np.array([inductor, level, level, node_a, floor, level, 0.0, gate])
    return state, idle


class Drive:
    """A piecewise-linear rail, as a stiff source drives it: its value and slope at a time."""

    def __init__(self, time, value):
        self.time = [float(t) for t in time]
        self.value = [float(v) for v in value]
        if len(self.time) < 2 or any(b <= a for a, b in zip(self.time, self.time[1:])):
            raise ValueError("a drive needs increasing times")
        self.slope = [(v1 - v0) / (t1 - t0) for t0, t1, v0, v1 in
                      zip(self.time, self.time[1:], self.value, self.value[1:])] + [0.0]

    def __call__(self, time):
        index = bisect.bisect_right(self.time, time) - 1
        if index < 0:
            return self.value[0], 0.0
        if index >= len(self.time) - 1:
            return self.value[-1], 0.0
        return self.value[index] + self.slope[index] * (time - self.time[index]), self.slope[index]


# absolute tolerances of STATES: A, then V
ATOL = [1e-7, 1e-7, 1e-7, 1e-6, 1e-6, 1e-7, 1e-7, 1e-6]


def lane_ramp(amplitude, step_at, rise=1e-9):
    def lane(time):
        return amplitude * min(max((time - step_at) / rise, 0.0), 1.0)
    return lane


def simulate(params, amplitude, step_at=20e-9, stop=140e-9, sample=20e-12, rise=1e-9):
    """The rail's answer to a lane step of amplitude, from the settled state; sampled every sample."""
    params = validate(params)
    state, idle = idle_state(params)
    lane = lane_ramp(amplitude, step_at, rise)
    time = np.arange(0.0, stop + sample / 2, sample)
    stop = time[-1]
    states = np.full((len(STATES), time.size), np.nan)
    # the ramp's corners are integrated apart, so no step straddles them
    bounds = sorted({0.0, stop} | {edge for edge in (step_at, step_at + rise) if 0.0 < edge < stop})
    for start, end in zip(bounds[:-1], bounds[1:]):
        result = solve_ivp(derivatives, (start, end), state, method="LSODA", dense_output=True,
                           args=(params, idle, lane), max_step=0.1e-9, rtol=1e-6, atol=ATOL)
        if not result.success:
            raise RuntimeError(f"the model's integration failed: {result.message}")
        inside = (time >= start) & (time <= end)
        states[:, inside] = result.sol(time[inside])
        state = result.y[:, -1]
    if not np.all(np.isfinite(states)):
        raise RuntimeError("the model's integration left samples unset")
    return time, dict(zip(STATES, states))


def respond(params, drive, time, idle_rail):
    """The damper's states with the rail a stiff source that follows drive, sampled at time."""
    params = validate(params)
    state, idle = idle_state(params, rail=idle_rail)
    result = solve_ivp(derivatives, (time[0], time[-1]), state, method="LSODA", t_eval=time,
                       args=(params, idle, None, drive), max_step=0.2e-9, rtol=1e-5, atol=ATOL)
    if not result.success:
        raise RuntimeError(f"the model's driven integration failed: {result.message}")
    return dict(zip(STATES, result.y))
