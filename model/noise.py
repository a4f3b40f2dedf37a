"""Rail noise that the enabled damper adds, an estimate from ngspice's .noise."""

import os
import re
import subprocess
import sys

# The tank passes little outside its resonance, so the integral converges well inside this band:
# below 10 kHz the package inductance shorts the rail to the board, above 10 GHz the decap does.
BAND_HZ = (1e4, 1e10)
POINTS_PER_DECADE = 20

DECK = """dipless-rail rail noise, enabled and disabled macro
.include {header}
.include {netlist}
.include {root}/benches/bench_rail.inc
.include {root}/benches/bench_macro.inc
.include {root}/cells/dipless_rail.spice

Vboard board 0 dc {{vdd}} ac 1
Vio io 0 {{vddio}}
xrail board rail 0 bench_rail
xio io vddio 0 bench_rail cdecap=100p
Ven en 0 {{{en}}}
xdut rail vddio 0 en bench_macro

* Node A starts at its idle, because with EN high the bias can also rest in a second state with
* node A near VDD and tens of mA in the shunt; the script refuses that operating point.
.nodeset v(xdut.xmacro.asense)={asense}

.control
set num_threads=1
op
print v(xdut.xmacro.asense) i(Vboard) i(Vio)
noise v(rail) Vboard dec {points} {low} {high}
setplot noise2
print onoise_total
.endc
.end
"""

ASENSE_IDLE_V = 0.65   # node A at idle, tt
ASENSE_STUCK_V = 1.2   # above this node A is in the second state


class NoiseError(RuntimeError):
    pass


def _value(name, text):
    match = re.search(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise NoiseError(f"ngspice printed no {name}")
    try:
        return float(match.group(1))
    except ValueError as error:
        raise NoiseError(f"unparsed {name}: {match.group(1)}") from error


def run_deck(workdir, enabled, header=None, netlist=None, root=None):
    """Operating point and integrated output noise of one copy; returns (onoise_v, asense_v, ivdd_a)."""
    header = header or os.environ.get("SIGNOFF_HEADER")
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    root = root or os.getcwd()
    if not header or not netlist:
        raise NoiseError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    label = "on" if enabled else "off"
    deck = os.path.join(workdir, f"noise_{label}.sp")
    with open(deck, "w") as handle:
        handle.write(DECK.format(header=header, netlist=netlist, root=root,
                                 en="vdd" if enabled else "0", asense=ASENSE_IDLE_V if enabled else 0,
                                 points=POINTS_PER_DECADE, low=BAND_HZ[0], high=BAND_HZ[1]))
    log = os.path.join(workdir, f"noise_{label}.log")
    result = subprocess.run(["ngspice", "-b", deck], cwd=workdir, capture_output=True, text=True)
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise NoiseError(f"ngspice failed on {deck} (exit {result.returncode}), see {log}")
    for line in (result.stdout + result.stderr).splitlines():
        if re.search(r"\berror\b|singular|timestep too small|no convergence", line, re.IGNORECASE):
            raise NoiseError(f"ngspice: {line.strip()} (see {log})")
    text = result.stdout
    asense = _value("v(xdut.xmacro.asense)", text)
    ivdd = _value("i(vboard)", text)
    onoise = _value("onoise_total", text)
    if not onoise > 0:
        raise NoiseError(f"output noise {onoise} is not positive, see {log}")
    return onoise, asense, ivdd


def noise_figures(workdir):
    """Added rail noise in uV rms: the enabled macro against the disabled one, in quadrature."""
    on, asense, ivdd_on = run_deck(workdir, enabled=True)
    if asense > ASENSE_STUCK_V:
        raise NoiseError(f"the enabled operating point has node A at {asense:.3f} V, the second state")
    off, _, ivdd_off = run_deck(workdir, enabled=False)
    added = max(on * on - off * off, 0.0) ** 0.5
    return {
        "noise_uv": added * 1e6,
        "noise_on_uv": on * 1e6,
        "noise_off_uv": off * 1e6,
        "noise_asense_v": asense,
        "noise_ivdd_ma": abs(ivdd_on) * 1e3,
    }


def noise_uv(workdir):
    return noise_figures(workdir)["noise_uv"]


if __name__ == "__main__":
    workdir = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = noise_figures(workdir)
    except NoiseError as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
