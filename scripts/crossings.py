"""Runs each block's shortest bench at the crossings of the locked corners and
writes doc/crossings.rst from what the benches printed.

The crossings are defined in benches/crossings.toml. The run goes to
build/crossings, and its full output is kept in build/crossings/sim.log.
"""

import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CONFIG = "benches/crossings.toml"
OUT = "build/crossings"
CORNERS = ["slow_hot", "fast_cold", "fast_hot_low", "slow_bcs", "fast_wcs"]
CORNER_TEXT = {
    "slow_hot": "ss, 1.08 V, 85 C, wcs",
    "fast_cold": "ff, 1.32 V, -40 C, bcs",
    "fast_hot_low": "ff, 1.08 V, 85 C, bcs",
    "slow_bcs": "ss, 1.08 V, -40 C, bcs",
    "fast_wcs": "ff, 1.32 V, 85 C, wcs",
}

# block, bench, figures shown, and the bound that each is held to here
BENCHES = [
    ("bias", "bias_start", [("start_ns", "max", 500), ("startup_ua", None, None)]),
    ("a1", "loop_a1", [("pm_deg", "min", 55), ("gbw_mhz", None, None),
                       ("omega_ratio", "range", (0.0733, 0.0827)), ("p2_over_gbw", "min", 30)]),
    ("a2", "loop_a2", [("pm_deg", "min", 55), ("gbw_mhz", None, None), ("tail_margin_mv", "min", 0)]),
    ("alpha_ladder", "tap", [("tap_ratio", "min", 10)]),
    ("feedback", "transfer", [("gain", "range", (3.96, 4.04))]),
    ("composite", "ac", [("bw_mhz", "min", 10), ("peaking_db", "max", 1.5)]),
    ("composite", "step", [("settle_ns", "max", 200), ("out_pmos_margin_mv", "min", 0)]),
    ("composite", "noise", [("out_over4_nv", "max", 25)]),
]

LINE = re.compile(r"^(\w+) (\w+): (.*)$")


def command():
    benches = [bench for _, bench, _ in BENCHES]
    return ["signoff", "sim", CONFIG, *benches, "--corner", ",".join(CORNERS),
            "--samples", "0", "-j", os.environ.get("JOBS", "4"), "--out", OUT]


def parse(text):
    """Figures by bench and corner from the lines 'bench corner: a=1, b=2'."""
    figures = {}
    for line in text.splitlines():
        found = LINE.match(line)
        if not found or found.group(2) not in CORNERS:
            continue
        values = {}
        for item in found.group(3).split(", "):
            name, _, value = item.partition("=")
            # a figure printed twice shows as first..last
            value = value.split("..")[-1]
            try:
                values[name] = float(value)
            except ValueError:
                continue
        figures[(found.group(1), found.group(2))] = values
    return figures


def judge(value, kind, bound):
    if kind is None:
        return ""
    if kind == "min":
        return "" if value >= bound else " (missed)"
    if kind == "max":
        return "" if value <= bound else " (missed)"
    low, high = bound
    return "" if low <= value <= high else " (missed)"


def table(figures, run):
    lines = [
        "Crossings",
        "=========",
        "",
        "Each block's shortest bench was run once at the crossings of the locked",
        "corners, outside CI. Every figure below comes from one run of",
        "",
        "::",
        "",
        "   " + " ".join(run),
        "",
        "on the netlists that benches/crossings.toml names (it includes",
        "signoff/schkomp.toml, so a1 and alpha_ladder are simulated from their",
        "extraction). The bound beside each figure is the row or budget it answers",
        "to, and a figure outside it is marked missed. The tail margin is held to",
        "saturation here, the 30 mV budget being a slow_cold figure. This file is",
        "written by scripts/crossings.py (`make crossings`).",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Crossing",
        "     - Devices, supply, temperature, passives",
    ]
    for corner in CORNERS:
        lines += [f"   * - {corner}", f"     - {CORNER_TEXT[corner]}"]
    lines += ["", ".. list-table::", "   :header-rows: 1", "", "   * - Block", "     - Figure"]
    lines += [f"     - {corner}" for corner in CORNERS]
    missing = []
    outside = []
    for block, bench, shown in BENCHES:
        for name, kind, bound in shown:
            if kind == "min":
                label = f"{bench}.{name} (at least {bound})"
            elif kind == "max":
                label = f"{bench}.{name} (at most {bound})"
            elif kind == "range":
                label = f"{bench}.{name} ({bound[0]} to {bound[1]})"
            else:
                label = f"{bench}.{name}"
            lines += [f"   * - {block}", f"     - ``{label}``"]
            for corner in CORNERS:
                value = figures.get((bench, corner), {}).get(name)
                if value is None:
                    missing.append(f"{bench}.{name} at {corner}")
                    lines.append("     - not printed")
                else:
                    verdict = judge(value, kind, bound)
                    lines.append(f"     - {value:.4g}{verdict}")
                    if verdict:
                        outside.append(f"- ``{label}`` at {corner}: {value:.4g}")
    lines += ["", "Figures outside their bound", "---------------------------", ""]
    if outside:
        lines += ["Each stands in signoff/pending with its reason.", ""] + outside
    else:
        lines.append("None.")
    lines.append("")
    return "\n".join(lines), missing


def main():
    os.chdir(ROOT)
    os.makedirs(OUT, exist_ok=True)
    run = command()
    result = subprocess.run(run, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(OUT, "sim.log"), "w") as handle:
        handle.write(log)
    # signoff sim exits 1 when a row is missed at a crossing, which the table
    # shows; a figure that was not printed at all fails below
    if result.returncode not in (0, 1):
        sys.exit(f"crossings: signoff sim exited {result.returncode}, see {OUT}/sim.log")
    text, missing = table(parse(result.stdout), run)
    with open(os.path.join("doc", "crossings.rst"), "w") as handle:
        handle.write(text)
    if missing:
        sys.exit("crossings: not printed: " + ", ".join(missing))


if __name__ == "__main__":
    main()
