"""The model's parameters from the block transients on a stiff rail."""

import math

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import least_squares
from scipy.signal import lfilter

from model import rail

# STIMULUS
# Offsets from the settled rail. The rings are the bench rail's answer to a lane step with ideal
# dampers, a conductance above the pre-step rail and a smaller one below it, so they have the
# lane's dip and IR drop and a ring-back from about 10 to 40 mV. They come first, after one
# level 40 mV up, because every large excursion leaves the dampers' slow bias (the zeros, VBN and
# the UD's bleed) a few mV off for hundreds of ns, and the lane step of the model bench starts
# from rest. Node A's 93 mV dip of 4 ns follows, as the od_block bench has it, and then a level
# each way held 5 ns with 1 ns edges for each damper's curve.
QUIET = 20e-9
LEVELS_MV = (20, -20, 40, -40, 60, -60, 80, -80, 100, -100)
LEVEL_EDGE, LEVEL_HOLD, LEVEL_PERIOD = 1e-9, 5e-9, 16e-9
FIRST_LEVEL_MV, FIRST_PERIOD = 40, 30e-9
DIP_MV, DIP_HOLD, DIP_PERIOD = 93.0, 4e-9, 30e-9
# lane in A, conductances above and below the pre-step rail in S
RINGS = ((20e-3, 0.5, 0.02), (20e-3, 0.2, 0.02), (20e-3, 0.08, 0.02), (10e-3, 0.1, 0.02))
RING_HOLD, RING_RETURN = 35e-9, 15e-9
SAMPLE = 0.35e-9
BENCH_RAIL = {"inductance": 7.0e-9, "resistance": 0.66, "capacitance": 250e-12}


def tank(amplitude, span, above=0.0, below=0.0):
    """The bench rail's offset from its start after a 1 ns lane ramp, with one-sided dampers."""
    inductance, resistance, capacitance = (BENCH_RAIL[name] for name in
                                           ("inductance", "resistance", "capacitance"))
    lane = rail.lane_ramp(amplitude, 0.0)

    def derivatives(time, state):
        current, offset = state
        return [(-resistance * current - offset) / inductance,
                (current - lane(time) - above * max(offset, 0.0) - below * min(offset, 0.0))
                / capacitance]
    time = np.arange(0.0, span + SAMPLE / 2, SAMPLE)
    result = solve_ivp(derivatives, (0.0, time[-1]), [0.0, 0.0], t_eval=time, max_step=0.02e-9,
                       rtol=1e-8, atol=[1e-9, 1e-9])
    if not result.success:
        raise RuntimeError(f"the stimulus' tank did not integrate: {result.message}")
    return time, result.y[1]


def level(start, offset, period=LEVEL_PERIOD):
    return [(start + LEVEL_EDGE, offset), (start + LEVEL_EDGE + LEVEL_HOLD, offset),
            (start + 2 * LEVEL_EDGE + LEVEL_HOLD, 0.0), (start + period, 0.0)]


def stimulus():
    points = [(0.0, 0.0), (QUIET, 0.0)] + level(QUIET, FIRST_LEVEL_MV * 1e-3, FIRST_PERIOD)
    start = QUIET + FIRST_PERIOD
    for amplitude, above, below in RINGS:
        time, offset = tank(amplitude, RING_HOLD, above, below)
        points += [(start + t, v) for t, v in zip(time[1:], offset[1:])]
        start += time[-1] + RING_RETURN
        points.append((start, 0.0))
    dip = -DIP_MV * 1e-3
    points += [(start + LEVEL_EDGE, dip), (start + LEVEL_EDGE + DIP_HOLD, dip),
               (start + 2 * LEVEL_EDGE + DIP_HOLD, 0.0), (start + DIP_PERIOD, 0.0)]
    start += DIP_PERIOD
    for millivolts in LEVELS_MV:
        points += level(start, millivolts * 1e-3)
        start += LEVEL_PERIOD
    time, offset = (np.array(column) for column in zip(*points))
    return time, offset


# RECORD OF THE BLOCK RUN
# Above this node A rests in the bias's second state, with tens of mA in the shunt.
NODE_A_STUCK = 1.2

# The rings start from rest, as the lane step does, so the dampers' dynamics are fitted on them
# alone; the rest of the run gives the static curves, the zero and the checks. The UD's fit starts
# after the first level, because the model's UD zero keeps a few mV of that level for tens of ns
# and sees a dip where the transistors' UD draws nothing.
FRESH_UNTIL = QUIET + FIRST_PERIOD + len(RINGS) * (RING_HOLD + RING_RETURN)
UD_FROM = FIRST_PERIOD


class FitError(RuntimeError):
    pass


class Record:
    """The block run's waves on a uniform grid, and the idle values before the stimulus."""

    COLUMNS = ("rail", "asense", "irail", "iod", "iud", "iudio", "vbp", "vbnu")

    def __init__(self, waves, sample=0.1e-9, start=0.0, until=None):
        for name in ("time",) + self.COLUMNS:
            if name not in waves:
                raise FitError(f"the block run's waves have no column {name}")
        inside = (waves["time"] >= start) & (waves["time"] <= (until or waves["time"][-1]))
        waves = {name: column[inside] for name, column in waves.items()}
        time = waves["time"] - start
        if time[-1] < QUIET * 2:
            raise FitError("the block run is too short")
        self.drive = rail.Drive(time, waves["rail"])
        self.time = np.arange(0.0, time[-1], sample)
        for name in self.COLUMNS:
            setattr(self, name, np.interp(self.time, time, waves[name]))
        self.rest = self.irail - self.iod - self.iud
        self.slope = np.array([self.drive(t)[1] for t in self.time])
        quiet = self.time < QUIET - 1e-9
        self.idle = {name: float(np.mean(getattr(self, name)[quiet]))
                     for name in self.COLUMNS + ("rest",)}
        if not 0.1 < self.idle["asense"] < NODE_A_STUCK:
            raise FitError(f"node A idles at {self.idle['asense']:.3f} V, not in its normal state")


# FITTING
class Stage:
    """Named parameters of one block, fitted on a log scale where they are positive."""

    def __init__(self, block, bounds, logarithmic):
        self.block, self.names = block, list(bounds)
        self.logarithmic = set(logarithmic)
        self.lower = [self.scale(name, bounds[name][0]) for name in self.names]
        self.upper = [self.scale(name, bounds[name][1]) for name in self.names]

    def scale(self, name, value):
        return math.log(value) if name in self.logarithmic else value

    def pack(self, values):
        return np.clip([self.scale(name, values[name]) for name in self.names],
                       self.lower, self.upper)

    def unpack(self, vector, values):
        values = dict(values)
        for name, x in zip(self.names, vector):
            values[name] = float(math.exp(x)) if name in self.logarithmic else float(x)
        return values

    def solve(self, residual, values, loss="linear"):
        result = least_squares(lambda x: residual(self.unpack(x, values)), self.pack(values),
                               bounds=(self.lower, self.upper), diff_step=1e-3,
                               max_nfev=EVALUATIONS, loss=loss, f_scale=0.05)
        if not np.all(np.isfinite(result.fun)) or np.max(np.abs(result.fun)) >= FAILED:
            raise FitError(f"the {self.block} fit ended on a failed integration")
        return self.unpack(result.x, values), float(np.sqrt(np.sum(result.fun ** 2)))


# iterations of a stage at most, residuals of a failed integration, and the scales of the
# dynamic fits' errors
EVALUATIONS = 100
FAILED = 1e3
NODE_A_SCALE = 0.05     # V
CURRENT_SCALE = 1e-3    # A


def record_params(vdd, rest=None, od=None, ud=None):
    return {"rail": dict(BENCH_RAIL, board=vdd),
            "rest": rest or {"idle": 0.0, "conductance": 0.0, "capacitance": 0.0},
            "od": od or {"enabled": False}, "ud": ud or {"enabled": False}}


def fit_rest(record):
    """Whatever else the bias and the dampers draw: a constant, a conductance and a capacitance."""
    terms = np.column_stack([record.rail - record.idle["rail"], record.slope])
    (conductance, capacitance), *_ = np.linalg.lstsq(terms, record.rest - record.idle["rest"],
                                                    rcond=None)
    return {"idle": record.idle["rest"], "conductance": max(float(conductance), 0.0),
            "capacitance": max(float(capacitance), 0.0)}


# OVERSHOOT DAMPER
OD_FIRST = {"sense_overdrive": 0.1, "sense_slope": 0.07, "sense_knee": 0.2, "sink_knee": 0.1,
            "shunt_beta": 3e-4, "shunt_slope": 0.08, "shunt_theta": 0.1, "mirror_ratio": 390.0,
            "node_capacitance": 0.3e-12, "node_conductance": 20e-6, "floor_trip": 0.4,
            "floor_slope": 0.08, "floor_release": 1e8, "floor_on": 0.6, "floor_beta": 1e-5,
            "floor_conduct": 0.08, "floor_coupling": 0.1, "other": 0.0}

ZERO = Stage("od", {"zero_tau": (5e-9, 1e-6), "zero_coupling": (-0.5, 0.9)}, ["zero_tau"])

SHUNT = Stage("od", {"shunt_beta": (1e-7, 10.0), "shunt_threshold": (-0.5, 1.5),
                     "shunt_slope": (0.01, 0.5), "shunt_theta": (1e-4, 10.0)},
              ["shunt_beta", "shunt_slope", "shunt_theta"])

OD_DYNAMICS = Stage("od", {
    "sense_overdrive": (-0.5, 1.5), "sense_slope": (0.01, 0.5), "sense_knee": (0.02, 1.0),
    "sink_knee": (0.02, 0.5), "mirror_ratio": (10.0, 1e4), "node_capacitance": (1e-15, 1e-10),
    "node_conductance": (1e-9, 0.1), "floor_trip": (-0.5, 1.5), "floor_slope": (0.01, 0.5),
    "floor_release": (1e5, 1e11), "floor_on": (0.0, 1.8), "floor_beta": (1e-9, 10.0),
    "floor_coupling": (-0.5, 0.9)},
    ["sense_slope", "sense_knee", "sink_knee", "mirror_ratio", "node_capacitance",
     "node_conductance", "floor_slope", "floor_release", "floor_beta"])


def od_idle(values, record):
    """M4's idle current: the OD pin's idle less the shunt's at node A's idle."""
    values = dict(values, node_idle=record.idle["asense"])
    headroom = rail.knee(record.idle["rail"] - values["node_idle"], values["sense_knee"])
    values["sense_idle"] = (record.idle["iod"] - rail.od_shunt(values, values["node_idle"])
                            - values["other"]) / headroom
    if values["sense_idle"] <= 0:
        raise FitError("the shunt's fitted idle current exceeds the OD pin's idle current")
    return values


def high_pass(record, tau, gain):
    """x' = gain v' - x / tau for the record's rail v, on its uniform grid."""
    step = record.time[1] - record.time[0]
    decay = math.exp(-step / tau)
    rise = np.diff(record.rail, prepend=record.rail[0])
    return lfilter([gain * tau / step * (1.0 - decay)], [1.0, -decay], rise)


def fit_od(record, fresh, vdd):
    # zero: the VBP filter against M4's gate drive, rail - VBP, over the whole run
    drive = (record.rail - record.vbp) - (record.idle["rail"] - record.idle["vbp"])

    def zero(trial):
        # x = v - zero, with zero' = (v - zero) / tau + k v', is x' = (1 - k) v' - x / tau
        excursion = high_pass(record, trial["zero_tau"], 1.0 - trial["zero_coupling"])
        return (excursion - drive) / 1e-3 / math.sqrt(record.time.size)
    values, zero_error = ZERO.solve(zero, {"zero_tau": 90e-9, "zero_coupling": 0.07})

    # shunt: the pin's current against node A while M4 is on, over the whole run
    values = dict(OD_FIRST, **values, shunt_threshold=record.idle["asense"])
    on = record.asense > record.idle["asense"] - 0.05

    def shunt(trial):
        current = (rail.od_shunt(trial, record.asense[on]) + record.idle["iod"]
                   - rail.od_shunt(trial, record.idle["asense"]))
        return np.log(np.maximum(current, 1e-7) / record.iod[on])
    values, shunt_error = SHUNT.solve(shunt, values, loss="soft_l1")

    # node A, M4, M3 and the floor, driven by the rings' rail
    def dynamics(trial):
        try:
            trial = od_idle(trial, fresh)
            states = rail.respond(record_params(vdd, od=trial), fresh.drive, fresh.time,
                                  fresh.idle["rail"])
        except (FitError, RuntimeError, rail.ParameterError):
            return np.full(2 * fresh.time.size, FAILED)
        current = rail.od_current(trial, fresh.rail, states["od_zero"], states["node_a"],
                                  states["floor"])
        return np.concatenate([(states["node_a"] - fresh.asense) / NODE_A_SCALE,
                               (current - fresh.iod) / CURRENT_SCALE]) / math.sqrt(fresh.time.size)
    values, error = OD_DYNAMICS.solve(dynamics, values)
    return od_idle(values, fresh), {"zero_rms_mv": zero_error,
                                    "shunt_rms_pct": 100 * shunt_error / math.sqrt(on.sum()),
                                    "od_fit_rms": error}


# UNDERSHOOT DAMPER
UD_FIRST = {"zero_tau": 50e-9, "zero_coupling": 0.05, "sense_idle": 10e-3, "sense_overdrive": 0.1,
            "sense_slope": 0.07, "bleed_slope": 0.05, "source_beta": 1e-3, "source_slope": 0.07,
            "gate_capacitance": 10e-12, "mirror_ratio": 80.0}

BLEED = Stage("ud", {"bleed_tau": (0.1e-9, 1e-6), "bleed_coupling": (-0.5, 0.9)}, ["bleed_tau"])

UD_DYNAMICS = Stage("ud", {
    "zero_tau": (10e-9, 1e-6), "zero_coupling": (-0.3, 0.9), "sense_idle": (1e-5, 1.0),
    "sense_overdrive": (-0.5, 1.5), "sense_slope": (0.01, 0.5), "bleed_slope": (0.01, 0.5),
    "source_beta": (1e-6, 1.0), "source_slope": (0.01, 0.5), "gate_capacitance": (1e-14, 1e-8),
    "mirror_ratio": (10.0, 1000.0)},
    ["zero_tau", "sense_idle", "sense_slope", "bleed_slope", "source_beta", "source_slope",
     "gate_capacitance", "mirror_ratio"])


def ud_idle(values, record):
    """The rest of the UD's VDD pin: its idle less the sense devices' and the source device's."""
    values = dict(values)
    values["other"] = (record.idle["iud"] + values["source_idle"]
                       - values["sense_idle"] / values["mirror_ratio"])
    return values


def fit_ud(fresh, vdd):
    # VBNU: its coupling to the rail and its return, against the port
    bleed = fresh.vbnu - fresh.idle["vbnu"]

    def coupling(trial):
        return (high_pass(fresh, trial["bleed_tau"], trial["bleed_coupling"]) - bleed) / 1e-3 \
            / math.sqrt(fresh.time.size)
    values, bleed_error = BLEED.solve(coupling, {"bleed_tau": 2e-9, "bleed_coupling": 0.1})

    # sense, bleed, mirror and source device, driven by the rings' rail; the source device's
    # idle is the UD's VDDIO idle
    values = ud_idle(dict(UD_FIRST, **values, source_idle=fresh.idle["iudio"]), fresh)

    def dynamics(trial):
        trial = ud_idle(trial, fresh)
        try:
            states = rail.respond(record_params(vdd, ud=trial), fresh.drive, fresh.time,
                                  fresh.idle["rail"])
        except (RuntimeError, rail.ParameterError):
            return np.full(2 * fresh.time.size, FAILED)
        # the VDD pin, and the VDDIO pin that feeds the source device and its mirror diode
        current = rail.ud_current(trial, states["ud_zero"] - fresh.rail, states["ud_gate"])
        source = (rail.ud_source(trial, states["ud_gate"]) - trial["source_idle"]) * (
            1.0 + 1.0 / trial["mirror_ratio"])
        return np.concatenate([current - fresh.iud, source - (fresh.iudio - fresh.idle["iudio"])]
                              ) / CURRENT_SCALE / math.sqrt(fresh.time.size)
    values, error = UD_DYNAMICS.solve(dynamics, values)
    return ud_idle(values, fresh), {"vbnu_rms_mv": bleed_error, "ud_fit_rms": error}


def fit(waves, vdd):
    """The parameter record from the block run's waves, and the fit's residuals."""
    record = Record(waves)
    od, od_errors = fit_od(record, Record(waves, until=FRESH_UNTIL), vdd)
    ud, ud_errors = fit_ud(Record(waves, start=UD_FROM, until=FRESH_UNTIL), vdd)
    params = rail.validate(record_params(vdd, fit_rest(record), od, ud))
    return params, {**od_errors, **ud_errors}


# SHUNT CURRENT AT +40 MV
# As the od_block bench takes it: the rail steps 40 mV above its settled level in 1 ns, and the
# OD pin's current 2 ns after the edge, less its idle.
SHUNT_LEVEL, SHUNT_AFTER = FIRST_LEVEL_MV * 1e-3, 2e-9


def shunt_at(params, offset=SHUNT_LEVEL, edge=LEVEL_EDGE, after=SHUNT_AFTER):
    """The model's OD current at a level, as the od_block bench reads the transistors'."""
    params = rail.validate(params)
    settled = params["rail"]["board"]
    drive = rail.Drive([0.0, QUIET, QUIET + edge, QUIET + edge + 10e-9],
                       [settled, settled, settled + offset, settled + offset])
    time = np.array([0.0, QUIET, QUIET + edge + after])
    states = rail.respond(dict(params, ud={"enabled": False}), drive, time, settled)
    current = rail.od_current(params["od"], np.array([settled, settled, settled + offset]),
                              states["od_zero"], states["node_a"], states["floor"])
    return float(current[2] - current[0])


def level_shunt(waves, after=SHUNT_AFTER):
    """The same figure for the transistors, from the block run's first level."""
    record = Record(waves)
    current = np.interp([QUIET - 1e-9, QUIET + LEVEL_EDGE + after], record.time, record.iod)
    return float(current[1] - current[0])
