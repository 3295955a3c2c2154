"""Model bench: the real-number model's parameters from block benches at one corner, and its
-3 dB bandwidth at the datasheet code against the transistors'. Run by signoff as a command
bench; prints figures as name = value and keeps everything else in $SIGNOFF_DIR."""

import json
import math
import os
import re
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402
import model_measure  # noqa: E402
import model_sim  # noqa: E402
from measure import MeasureError  # noqa: E402

CELLS = ["a1", "a2", "bias", "alpha_ladder", "feedback"]
DATASHEET_CODE = 6
RELEASE_STEP = 400e-9

# block decks, each with the project's own body and an optional addition
DECKS = [
    ("loops", "benches/loop_a1.sp", "benches/model_loops.inc"),
    ("tap", "benches/tap.sp", "benches/model_sum.inc"),
    ("bias_start", "benches/bias_start.sp", None),
    ("enable", "benches/model_enable.sp", None),
    ("release", "benches/model_release.sp", None),
    ("ac", "benches/ac.sp", None),
]

PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")
INCLUDE = re.compile(r"^\s*\.include\s+\"?([^\"\s]+)\"?", re.IGNORECASE)


def deck_text(title, body_path, addition, header, netlist):
    """Header and netlist first, then the bench's own body, with its copies of the
    cells left out and its other includes made absolute."""
    lines = [f"{title}", f".include {header}", f".include {netlist}"]
    with open(os.path.join(ROOT, body_path)) as handle:
        body = handle.read().splitlines()[1:]
    for line in body:
        found = INCLUDE.match(line)
        if found:
            name = found.group(1)
            if name in [f"spice/{cell}.spice" for cell in CELLS]:
                continue
            lines.append(f".include {os.path.join(ROOT, name)}")
        elif line.strip().lower() == ".end":
            continue
        else:
            lines.append(line)
    if addition:
        with open(os.path.join(ROOT, addition)) as handle:
            lines += handle.read().splitlines()
    lines.append(".end")
    return "\n".join(lines) + "\n"


def ngspice(name, folder):
    """Runs one deck and returns what it printed as name = value."""
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = open(log).read()
    if result.returncode != 0:
        raise MeasureError(f"ngspice {name} exited with {result.returncode}, see {log}")
    for pattern in (r"^Error", r"^\s*Error:", r"simulation\(s\) aborted", r"doAnalyses"):
        if re.search(pattern, text, re.MULTILINE):
            raise MeasureError(f"ngspice {name} reported an error, see {log}")
    figures = {}
    for line in text.splitlines():
        found = PRINTED.match(line)
        if found:
            figures[found.group(1)] = float(found.group(2))
    return figures


def need(figures, deck, *names):
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise MeasureError(f"{deck} did not print {', '.join(missing)}")
    return [figures[name] for name in names]


def loop_data(path):
    data = measure.read_columns(path, 9)
    gain = measure.loop_gain(data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4],
                             data[:, 5] + 1j * data[:, 6], data[:, 7] + 1j * data[:, 8])
    return data[:, 0], gain


def amplifier(freq, gain):
    """Gain-bandwidth (rad/s), as the loop benches take it, and dc gain of an amplifier."""
    _, gbw, _ = measure.margins(freq, gain)
    # a single dominant pole: 1/|L|^2 = 1/A0^2 + (f/gbw)^2 at the lowest frequency
    rest = 1 / abs(gain[0]) ** 2 - (freq[0] / gbw) ** 2
    if rest <= 0.01 / abs(gain[0]) ** 2:
        raise MeasureError("the dc gain is beyond what the sweep resolves")
    return 2 * math.pi * gbw, 1 / math.sqrt(rest)


def parameters(folder, figures):
    freq1, loop1 = loop_data(os.path.join(folder, "loop.dat"))
    freq2, loop2 = loop_data(os.path.join(folder, "loop_a2.dat"))
    omega1, gain1 = amplifier(freq1, loop1)
    omega2, gain2 = amplifier(freq2, loop2)
    (gm_id,) = need(figures["loops"], "loops", "pair_gm_id")
    tap_gain, tap_pole_mhz = need(figures["tap"], "tap", "tap_gain", "tap_pole_mhz")
    sum_gain, sum_pole_hz, rclamp_over_rin = need(figures["tap"], "tap", "sum_gain",
                                                  "sum_pole_hz", "rclamp_over_rin")
    (start_ns,) = need(figures["bias_start"], "bias_start", "start_ns")
    kick1, kick2 = need(figures["enable"], "enable", "kick1", "kick2")
    release = measure.read_columns(os.path.join(folder, "release.dat"), 4)
    droop2, droop_tau = model_measure.output_droop(release[:, 0], release[:, 1], release[:, 2],
                                                   RELEASE_STEP)
    # the tap is checked against its ratio, which the model takes as alpha / 11
    if abs(tap_gain / (DATASHEET_CODE / 11) - 1) > 0.02:
        raise MeasureError(f"tap gain {tap_gain:.4f} is not {DATASHEET_CODE}/11")
    if abs(sum_gain / 0.2 - 1) > 0.05:
        raise MeasureError(f"summing-node share {sum_gain:.4f} is not near 1/5")
    # Both amplifiers depart from a two-pole response where the loop crosses over (a1's
    # nulling zero sits near 60 MHz, a2's gain-bandwidth sags by 10 % from 10 to 60 MHz),
    # so a pole and a zero each are fitted from omegaT/3 to 5 omegaT.
    low, high = omega2 / 5 / 2 / math.pi / 3, 5 * omega2 / 5 / 2 / math.pi
    pole1, zero1 = model_measure.pole_and_zero(freq1, loop1, omega1, gain1, low, high)
    pole2, zero2 = model_measure.pole_and_zero(freq2, loop2, omega2, gain2, low, high)
    # a slewing input stage puts its whole tail current, twice a pair device's, into
    # the Miller capacitor: slew = 2 omega / (gm/Id); a1's input stage is a2's
    return {
        "omega1": omega1,
        "omega2": omega2,
        "gain1": gain1,
        "gain2": gain2,
        "pole1": pole1,
        "zero1": zero1,
        "pole2": pole2,
        "zero2": zero2,
        "slew1": 2 * omega1 / gm_id,
        "slew2": 2 * omega2 / gm_id,
        "pole_sum": 2 * math.pi * sum_pole_hz,
        "pole_tap": 2 * math.pi * tap_pole_mhz * 1e6,
        "rclamp_over_rin": rclamp_over_rin,
        "bias_start": start_ns * 1e-9,
        "kick1": kick1,
        "kick2": kick2,
        "droop2": droop2,
        "droop_tau": droop_tau,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        print("model bench: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set",
              file=sys.stderr)
        return 1
    try:
        figures = {}
        for name, body, addition in DECKS:
            with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
                handle.write(deck_text(f"model bench: {name}", body, addition, header, netlist))
            figures[name] = ngspice(name, folder)
        params = parameters(folder, figures)
        with open(os.path.join(folder, "model_params.json"), "w") as handle:
            json.dump(params, handle, indent=1)

        transistor = measure.read_columns(os.path.join(folder, "ac.dat"), 2)
        bw_transistor, peaking_transistor = measure.bandwidth(transistor[:, 0], transistor[:, 1])
        model = model_sim.Model(params, os.path.join(folder, "model"))
        bw_model, peaking_model = model.bandwidth(DATASHEET_CODE)
    except (MeasureError, OSError, subprocess.SubprocessError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    omega_t = params["omega2"] / 5
    r = DATASHEET_CODE / 11 * params["omega1"] / omega_t
    print(f"model_bw_mhz = {bw_model / 1e6:.4f}")
    print(f"transistor_bw_mhz = {bw_transistor / 1e6:.4f}")
    print(f"bw_error_pct = {100 * abs(bw_model / bw_transistor - 1):.3f}")
    print(f"model_peaking_db = {peaking_model:.4f}")
    print(f"transistor_peaking_db = {peaking_transistor:.4f}")
    print(f"r = {r:.5f}")
    print(f"omega1_mhz = {params['omega1'] / 2e6 / math.pi:.4f}")
    print(f"omega2_mhz = {params['omega2'] / 2e6 / math.pi:.4f}")
    for name in ("pole1", "zero1", "pole2", "zero2"):
        print(f"{name}_mhz = {params[name] / 2e6 / math.pi:.2f}")
    print(f"sum_pole_over_omegat = {params['pole_sum'] / omega_t:.3f}")
    print(f"tap_pole_over_omegat = {params['pole_tap'] / omega_t:.3f}")
    print(f"slew2_v_per_us = {params['slew2'] / 1e6:.2f}")
    print(f"bias_start_ns = {params['bias_start'] * 1e9:.2f}")
    print(f"kick1_mv = {params['kick1'] * 1e3:.1f}")
    print(f"kick2_mv = {params['kick2'] * 1e3:.1f}")
    print(f"droop2_per_v = {params['droop2']:.3f}")
    print(f"droop_tau_ns = {params['droop_tau'] * 1e9:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
