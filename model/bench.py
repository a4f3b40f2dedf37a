"""The model benches: block runs and the fit (model_fit), then the model against the transistor step (model)."""

import argparse
import csv
import sys
import time
from pathlib import Path

from dipless.measure import MeasureError, cut_pct, step_figures
from dipless.post import step_start
from model import fit, rail, spice

PARAMS = "model_params.json"
STEP_CODES_MA = [1.25 * code for code in range(1, 16)] + [20.0]
STEP_MA, STEP_AT = 20.0, 20e-9


def run_blocks(settings, workdir):
    time_, offset = fit.stimulus()
    level = settings["vdd"]
    deck = workdir / "model_blocks.sp"
    spice.write_deck("benches/model_blocks.sp", deck, {
        "HEADER": settings["SIGNOFF_HEADER"], "NETLIST": settings["SIGNOFF_NETLIST"],
        "STIMULUS": spice.pwl(time_, level + offset), "STOP": f"{time_[-1] * 1e9:.3f}"})
    return spice.run(deck, workdir, "blocks_waves.txt")


def run_step(settings, workdir):
    deck = workdir / "model_step.sp"
    spice.write_deck("benches/model_step.sp", deck, {
        "HEADER": settings["SIGNOFF_HEADER"], "NETLIST": settings["SIGNOFF_NETLIST"],
        "ROOT": spice.ROOT})
    return spice.run(deck, workdir, "step_waves.txt")


def model_step(params, amplitude):
    """The model's figures for a lane step, measured as the step bench measures the transistors."""
    time_, states = rail.simulate(params, amplitude, step_at=STEP_AT)
    lane = rail.lane_ramp(amplitude, STEP_AT)
    start = step_start(time_, [lane(t) for t in time_])
    return step_figures(time_, states["rail"], start)


def switched_off(params):
    """The same record with both dampers switched off: the bench rail and the rest of the macro."""
    return {block: ({"enabled": False} if block in ("od", "ud") else dict(values))
            for block, values in params.items()}


def write_table(params, path):
    with open(path, "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["step_ma", "pos_mv", "neg_mv", "ring_ns"])
        for step in STEP_CODES_MA:
            figures = model_step(params, step * 1e-3)
            table.writerow([f"{step:.2f}", f"{figures.positive * 1e3:.3f}",
                            f"{figures.negative * 1e3:.3f}", f"{figures.ring_time * 1e9:.3f}"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["model_fit", "model"])
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        settings = spice.corner()
        workdir = Path(settings["SIGNOFF_DIR"])

        # BLOCK RUN AND FIT
        waves = run_blocks(settings, workdir)
        params, errors = fit.fit(waves, settings["vdd"])
        rail.save(params, workdir / PARAMS)
        params = rail.load(workdir / PARAMS)
        figures = {"ishunt_40mv_ma": fit.shunt_at(params) * 1e3,
                   "ishunt_40mv_tran_ma": fit.level_shunt(waves) * 1e3, **errors}

        # THE MODEL'S OWN PEAK CUT
        model = model_step(params, STEP_MA * 1e-3)
        bare = model_step(switched_off(params), STEP_MA * 1e-3)
        figures["model_cut_pct"] = cut_pct(model.positive, bare.positive)
        figures["pos_bare_mv"] = bare.positive * 1e3

        if args.bench == "model":
            from model import noise

            # TRANSISTOR STEP AGAINST THE MODEL'S
            waves = run_step(settings, workdir)
            transistors = step_figures(waves["time"], waves["rail"],
                                       step_start(waves["time"], waves["lane"]))
            figures.update({
                "peak_err_pct": abs(model.positive - transistors.positive)
                / transistors.positive * 100,
                "pos_model_mv": model.positive * 1e3, "pos_tran_mv": transistors.positive * 1e3,
                "neg_model_mv": model.negative * 1e3, "neg_tran_mv": transistors.negative * 1e3,
                "ring_model_ns": model.ring_time * 1e9,
                "ring_tran_ns": transistors.ring_time * 1e9})
            write_table(params, workdir / f"model_table_{settings['SIGNOFF_CORNER']}.csv")
            figures["noise_uv"] = noise.noise_uv(workdir)
    except (spice.SimulationError, fit.FitError, rail.ParameterError, MeasureError,
            RuntimeError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"{args.bench} took {time.monotonic() - started:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
