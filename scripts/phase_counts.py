"""BIAS_CYCLES and AMP_CYCLES from the wake phases bench (make wake-phases).

Runs benches/wake_phases.sp at tt, slow_cold and fast_hot, takes the slowest
settling of the bias lines and of the clamped output over the corners, and
gives each phase 1.5 times that in 20 ns cycles, rounded up. Prints the counts
and writes them as the defaults of rtl/wake_seq.sv."""

import argparse
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ["tt", "slow_cold", "fast_hot"]
CYCLE_NS = 20
MARGIN = 1.5
FIGURES = {"BIAS_CYCLES": "bias_settle_ns", "AMP_CYCLES": "clamp_settle_ns"}


class PhaseError(Exception):
    pass


def read_figures(text):
    """{corner: {figure: value}} from the lines 'wake_phases CORNER: name=value, ...'."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^wake_phases (\w+): (.*)$", line.strip())
        if not match:
            continue
        values = {}
        for pair in match.group(2).split(", "):
            name, _, value = pair.partition("=")
            if name in FIGURES.values():
                values[name] = float(value)
        found[match.group(1)] = values
    for corner in CORNERS:
        missing = [name for name in FIGURES.values() if name not in found.get(corner, {})]
        if missing:
            raise PhaseError(f"no {', '.join(missing)} at {corner}")
    return found


def cycles(worst_ns):
    # the small offset keeps a count that is whole in decimal from rounding up in binary
    return math.ceil(MARGIN * worst_ns / CYCLE_NS - 1e-9)


def counts(found):
    return {count: cycles(max(found[corner][figure] for corner in CORNERS))
            for count, figure in FIGURES.items()}


def write_rtl(path, values):
    with open(path) as handle:
        text = handle.read()
    for name, value in values.items():
        text, number = re.subn(rf"(\bparameter\s+int\s+{name}\s*=\s*)[0-9]+", rf"\g<1>{value}", text)
        if number != 1:
            raise PhaseError(f"{path}: found {number} defaults of {name}, not one")
    with open(path, "w") as handle:
        handle.write(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/wake_phases")
    parser.add_argument("--rtl", default="rtl/wake_seq.sv")
    args = parser.parse_args(argv)
    os.chdir(ROOT)
    command = ["signoff", "sim", "signoff/schkomp.toml", "wake_phases", "--corner",
               ",".join(CORNERS), "-j", "3", "--out", args.out]
    result = subprocess.run(command, capture_output=True, text=True)
    print(result.stdout, end="")
    try:
        if result.returncode not in (0, 1) or "wake_phases " not in result.stdout:
            raise PhaseError(f"signoff sim exited with {result.returncode}")
        found = read_figures(result.stdout)
        values = counts(found)
        write_rtl(args.rtl, values)
    except (OSError, PhaseError) as error:
        print(f"phase_counts: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
