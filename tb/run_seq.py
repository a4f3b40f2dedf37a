#!/usr/bin/env python3
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "dr_seq.sv"
BENCHES = {
    "dr_seq_tb": ["failures", "count_failures"],
    "dr_seq_reset": ["unknown_outputs"],
}
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
CASE = re.compile(r"^case (\w+): (pass|MISS \(.*\))$")


class BenchError(Exception):
    pass


def build_folder():
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    if signoff_dir:
        return Path(signoff_dir).resolve() / "seq"
    return ROOT / "build" / "seq"


def compile_bench(name, folder):
    image = folder / f"{name}.vvp"
    image.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image),
               str(ROOT / "tb" / f"{name}.sv"), str(RTL)]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{name}.compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        sys.stdout.write(result.stdout + result.stderr)
        raise BenchError(f"{name} did not compile (iverilog exit {result.returncode})")
    if result.stderr.strip():
        sys.stdout.write(result.stderr)
    return image


# vvp reports some run-time errors (a bad string operation, for one) on stderr and still exits
# 0, so any text on stderr fails the run.
def run_bench(name, image, folder):
    started = time.monotonic()
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    seconds = time.monotonic() - started
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or result.stderr.strip():
        sys.stdout.write(result.stdout + result.stderr)
        raise BenchError(f"{name} failed to run (vvp exit {result.returncode})")
    return result.stdout.splitlines(), seconds


def read_figures(name, lines, expected):
    figures = {}
    for line in lines:
        match = FIGURE.match(line)
        if not match:
            continue
        key, value = match.groups()
        if key not in expected:
            raise BenchError(f"{name} printed an unexpected figure line: {line.strip()}")
        if key in figures:
            raise BenchError(f"{name} printed {key} twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"{name} printed {key} as {value}, not a count")
        figures[key] = int(value)
    for key in expected:
        if key not in figures:
            raise BenchError(f"{name} printed no {key}")
    return figures


def check_cases(lines, figures):
    cases = [CASE.match(line) for line in lines if line.startswith("case ")]
    if not cases or any(case is None for case in cases):
        raise BenchError("dr_seq_tb printed no case lines, or one that does not parse")
    misses = sum(1 for case in cases if case.group(2) != "pass")
    if misses != figures["failures"]:
        raise BenchError(f"dr_seq_tb listed {misses} misses against failures {figures['failures']}")


def main():
    folder = build_folder()
    folder.mkdir(parents=True, exist_ok=True)
    figures = {}
    try:
        for name, expected in BENCHES.items():
            image = compile_bench(name, folder)
            lines, seconds = run_bench(name, image, folder)
            found = read_figures(name, lines, expected)
            if name == "dr_seq_tb":
                check_cases(lines, found)
            for line in lines:
                if not FIGURE.match(line) and "$finish called" not in line:
                    print(line)
            print(f"{name} ran in {seconds:.2f} s (Icarus)")
            figures.update(found)
    except (BenchError, OSError) as error:
        print(f"seq bench error: {error}")
        return 1
    for name in ("failures", "count_failures", "unknown_outputs"):
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
