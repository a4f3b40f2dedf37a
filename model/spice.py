"""Decks of the model bench: written from the templates in benches/, run in ngspice, read back."""

import os
import re
import subprocess
from pathlib import Path

from dipless.measure import MeasureError, read_waves

ROOT = Path(__file__).resolve().parent.parent

# Lines of an ngspice log that void a run. ngspice exits 0 after most of these.
FAILURE = re.compile(r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|"
                     r"no such command|unable to open|undefined parameter|singular matrix|"
                     r"could not find|is not a valid .* line", re.IGNORECASE | re.MULTILINE)


class SimulationError(RuntimeError):
    pass


def corner():
    """The corner's files and supplies from signoff's environment; a missing one is an error."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("not run by signoff: " + ", ".join(missing) + " not set")
    settings = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(settings[name]).is_file():
            raise SimulationError(f"{name} names no file: {settings[name]}")
    try:
        settings["vdd"] = float(settings["SIGNOFF_VDD"])
    except ValueError as error:
        raise SimulationError(f"SIGNOFF_VDD is not a number: {settings['SIGNOFF_VDD']}") from error
    return settings


def pwl(time, value, per_line=6):
    """Continuation lines of a PWL list, in ns and V."""
    pairs = [f"{t * 1e9:.4f}n {v:.6f}" for t, v in zip(time, value)]
    lines = [" ".join(pairs[i:i + per_line]) for i in range(0, len(pairs), per_line)]
    return "\n".join("+ " + line for line in lines)


def write_deck(template, path, substitutions):
    text = (ROOT / template).read_text()
    for key, value in substitutions.items():
        marker = f"@{key}@"
        if marker not in text:
            raise SimulationError(f"{template} has no {marker}")
        text = text.replace(marker, str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise SimulationError(f"{template}: {', '.join(sorted(set(left)))} not filled in")
    Path(path).write_text(text)


def run(deck, workdir, waves):
    """Runs a deck in batch mode in workdir and returns the columns of the waves file it writes."""
    workdir = Path(workdir)
    log = workdir / (Path(deck).stem + ".log")
    wave_path = workdir / waves
    if wave_path.exists():
        wave_path.unlink()
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, stdout=handle,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} on {deck}; see {log}")
    failure = FAILURE.search(text)
    if failure:
        raise SimulationError(f"{deck}: '{failure.group(0).strip()}' in {log}")
    try:
        return read_waves(wave_path)
    except MeasureError as error:
        raise SimulationError(f"{deck}: {error}") from error
