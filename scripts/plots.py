"""Datasheet curves from the last `signoff run signoff/schkomp.toml`.

Reads the ac and step waveforms that the benches left in
build/signoff/schkomp/spec and writes doc/ac_response.png and
doc/step_response.png.
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
RUNS = os.path.join(ROOT, "build", "signoff", "schkomp", "spec")
CORNERS = ["slow_cold", "tt", "fast_hot"]


def load(bench, corner, name):
    path = os.path.join(RUNS, bench, corner, name)
    if not os.path.isfile(path):
        sys.exit(f"plots: {path} is missing; run signoff run signoff/schkomp.toml first")
    return np.loadtxt(path)


def ac_response():
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        data = load("ac", corner, "ac.dat")
        axis.semilogx(data[:, 0], 20 * np.log10(data[:, 1]), label=corner)
    axis.set_xlim(1e5, 1e9)
    axis.set_ylim(-10, 16)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    axis.set_title("closed-loop response, code 6, a1 and ladder extracted")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "ac_response.png"))


def step_response():
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        data = load("step", corner, "step.dat")
        window = (data[:, 0] > 0.95e-6) & (data[:, 0] < 1.5e-6)
        axis.plot((data[window, 0] - 1e-6) * 1e9, data[window, 2], label=corner)
    axis.set_xlabel("time from the input edge (ns)")
    axis.set_ylabel("vout (V)")
    axis.set_title("0.5 V output step, code 6, a1 and ladder extracted")
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "step_response.png"))


if __name__ == "__main__":
    ac_response()
    step_response()
