"""Datasheet curves from the last `signoff run signoff/schkomp.toml`.

Reads the waveforms and logs that the benches left in
build/signoff/schkomp/spec and writes the PNG files under doc/.
"""

import glob
import os
import re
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
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.6), dpi=100, sharey=True)
    for corner in CORNERS:
        data = load("ac", corner, "ac.dat")
        left.semilogx(data[:, 0], 20 * np.log10(data[:, 1]), label=corner)
    left.set_title("code 6 at the three corners")
    for code, name in ((1, "ac_code1.dat"), (6, "ac.dat"), (11, "ac_code11.dat")):
        data = load("ac", "tt", name)
        right.semilogx(data[:, 0], 20 * np.log10(data[:, 1]), label=f"code {code}")
    right.set_title("codes 1, 6 and 11 at tt")
    for axis in (left, right):
        axis.set_xlim(1e5, 1e9)
        axis.set_ylim(-10, 16)
        axis.set_xlabel("frequency (Hz)")
        axis.grid(True, which="both", alpha=0.3)
        axis.legend()
    left.set_ylabel("gain (dB)")
    figure.suptitle("closed-loop response, a1 and ladder extracted")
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


def wake_with_ready():
    data = load("wake_pd", "tt", "wake.dat")
    time, vout, ready, en = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
    rising = np.nonzero((en[1:] > 0.6) & (en[:-1] <= 0.6))[0]
    if len(rising) != 1:
        sys.exit(f"plots: {len(rising)} rising edges of en in the wake_pd run, 1 expected")
    start = time[rising[0]]
    window = time >= start - 50e-9
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), dpi=100, sharex=True,
                                         gridspec_kw={"height_ratios": [3, 1]})
    top.plot((time[window] - start) * 1e9, vout[window])
    top.set_ylabel("vout (V)")
    top.set_title("wake from en at code 6, tt, sequencer on the kit's cells")
    top.grid(True, alpha=0.3)
    bottom.plot((time[window] - start) * 1e9, en[window], label="en")
    bottom.plot((time[window] - start) * 1e9, ready[window], label="ready")
    bottom.set_xlabel("time from en rising (ns)")
    bottom.set_ylabel("V")
    bottom.legend(loc="center left")
    bottom.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "wake_ready.png"))


def offset_histogram():
    values = []
    for log in sorted(glob.glob(os.path.join(RUNS, "offset", "tt_sample_*", "run.log"))):
        with open(log) as handle:
            found = re.search(r"^vos_mv\s*=\s*(\S+)", handle.read(), re.M)
        if not found:
            sys.exit(f"plots: no vos_mv in {log}")
        values.append(float(found.group(1)))
    if len(values) != 30:
        sys.exit(f"plots: {len(values)} offset samples at tt, 30 expected")
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.hist(values, bins=np.arange(-6, 6.5, 0.5), edgecolor="black")
    axis.set_xlabel("offset at the summing node (mV)")
    axis.set_ylabel("samples")
    axis.set_title(f"mismatch at tt, 30 samples, sigma {np.std(values, ddof=1):.2f} mV")
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "offset_histogram.png"))


def noise_density():
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        data = load("noise", corner, "noise.dat")
        axis.loglog(data[:, 0], 1e9 * data[:, 1] / 4, label=corner)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise / 4 (nV/rtHz)")
    axis.set_title("noise density from .noise, code 6")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "noise_density.png"))


if __name__ == "__main__":
    ac_response()
    step_response()
    wake_with_ready()
    offset_histogram()
    noise_density()
