"""Every alpha code at the three corners on the real-number model (make sweep).

The model's parameters come from the model bench, run by signoff at each corner. Writes
build/sweep/sweep.csv, build/sweep/settling.rst and doc/sweep.rst, and exits non-zero when any
figure failed or missed its limit; failed figures stay in the table."""

import argparse
import csv
import json
import math
import multiprocessing
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model_sim  # noqa: E402
from measure import MeasureError  # noqa: E402

CORNERS = ["tt", "slow_cold", "fast_hot"]
CODES = range(1, 12)
CYCLE_NS = 20
MARGIN = 1.2
GENERATOR = "scripts/model_sweep.py (make sweep)"

# limits of the specification: the response rows hold at the datasheet code, and ready
# must never rise before the output has settled, at any code
DATASHEET_CODE = 6
CHECKS = [
    ("bw_mhz", "min", 10, [DATASHEET_CODE]),
    ("peaking_db", "max", 1.5, [DATASHEET_CODE]),
    ("settle_ns", "max", 200, [DATASHEET_CODE]),
    ("r", "min", 0.20, [DATASHEET_CODE]),
    ("r", "max", 0.225, [DATASHEET_CODE]),
    ("ready_margin_ns", "min", 0, list(CODES)),
]
FIELDS = ["corner", "code", "r", "bw_mhz", "peaking_db", "settle_ns", "release_settle_ns",
          "wake_ns", "ready_ns", "ready_margin_ns", "failures"]


def parameters(folder, corner):
    path = os.path.join(folder, "spec", "model", corner, "model_params.json")
    with open(path) as handle:
        return json.load(handle)


def simulate(job):
    """All figures of one code at one corner; a figure that fails is kept as its reason."""
    corner, code, params, folder = job
    row = {"corner": corner, "code": code, "failures": []}
    row["r"] = code / 11 * params["omega1"] / (params["omega2"] / 5)
    try:
        model = model_sim.Model(params, os.path.join(folder, corner, f"code{code}"))
    except (MeasureError, OSError, subprocess.SubprocessError) as error:
        row["failures"].append(f"build: {error}")
        return row
    for name, run in (("ac", model.bandwidth), ("step", model.settling), ("wake", model.wake)):
        try:
            result = run(code)
        except (MeasureError, OSError, subprocess.SubprocessError) as error:
            row["failures"].append(f"{name}: {error}")
            continue
        if name == "ac":
            row["bw_mhz"], row["peaking_db"] = result[0] / 1e6, result[1]
        elif name == "step":
            row["settle_ns"] = result * 1e9
        else:
            row["release_settle_ns"] = result["settle_after_release_ns"]
            for key in ("wake_ns", "ready_ns", "ready_margin_ns"):
                row[key] = result[key]
    for key, kind, bound, codes in CHECKS:
        if code not in codes:
            continue
        if key in row and (row[key] < bound if kind == "min" else row[key] > bound):
            row["failures"].append(f"{key} {row[key]:.4g} {'below' if kind == 'min' else 'above'} "
                                   f"{bound}")
    return row


def rtl_counts(path):
    """SETTLE_CYCLES of the sequencer RTL, one a code."""
    counts = {}
    with open(path) as handle:
        for line in handle:
            found = re.match(r"\s*4'd(\d+):\s*return\s+8'd(\d+);", line)
            if found:
                counts[int(found.group(1))] = int(found.group(2))
    if sorted(counts) != list(CODES):
        raise MeasureError(f"{path}: no count for every code 1 to 11")
    return counts


def cycles(rows):
    """The slowest corner's settling after the clamp release plus 20 %, in clock cycles."""
    counts = {}
    for code in CODES:
        values = [row.get("release_settle_ns") for row in rows if row["code"] == code]
        if any(value is None for value in values):
            counts[code] = None
        else:
            # rounded first, so that a count falling exactly on a cycle is not raised by one
            counts[code] = math.ceil(round(MARGIN * max(values) / CYCLE_NS, 6))
    return counts


def number(row, key, digits):
    value = row.get(key)
    return "failed" if value is None else f"{value:.{digits}f}"


def list_table(title, rows, indent=""):
    lines = [f"{indent}.. list-table:: {title}", f"{indent}   :header-rows: 1", ""]
    for cells in rows:
        lines.append(f"{indent}   * - {cells[0]}")
        lines += [f"{indent}     - {cell}" for cell in cells[1:]]
    return lines


def write_settling(path, rows, counts):
    table = [["Code"] + [str(code) for code in CODES]]
    for corner in CORNERS:
        by_code = {row["code"]: row for row in rows if row["corner"] == corner}
        table.append([f"{corner} (ns)"] + [number(by_code[code], "release_settle_ns", 0)
                                           for code in CODES])
    table.append(["SETTLE_CYCLES"] + ["failed" if counts[code] is None else str(counts[code])
                                      for code in CODES])
    lines = [f".. generated by {GENERATOR} from the real-number model; do not edit", ""]
    lines += list_table("Settling after the clamp release", table)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def write_summary(path, rows, counts, rtl, failures):
    lines = [
        f".. generated by {GENERATOR}; do not edit",
        "",
        "Every alpha code was run on the SystemVerilog real-number model at the three corners, "
        "with the parameters that the model bench takes from the block benches at each corner. "
        "The bandwidth and peaking come from a 1 mV input step at mid-swing, and the settling "
        "from a 0.5 V output step in both directions to within 0.5 mV. The wake runs the "
        "sequencer RTL on the model from power-down with the output stepping to 0.85 V. "
        "Settling after the clamp release and the ready margin (ready rising after the output "
        "is within 0.5 mV) are taken from that run.",
        "",
    ]
    for corner in CORNERS:
        table = [["Code", "r", "Bandwidth (MHz)", "Peaking (dB)", "Settling (ns)",
                  "After release (ns)", "Ready margin (ns)"]]
        for row in rows:
            if row["corner"] != corner:
                continue
            table.append([str(row["code"]), f"{row['r']:.4f}", number(row, "bw_mhz", 2),
                          number(row, "peaking_db", 3), number(row, "settle_ns", 1),
                          number(row, "release_settle_ns", 1),
                          number(row, "ready_margin_ns", 1)])
        lines += list_table(f"Model at {corner}", table) + [""]
    lines += [
        "The model's count is the slowest corner's settling after the clamp release plus 20 %, "
        "in 20 ns cycles and rounded up. The sequencer's own counts (RTL) come from the "
        "transistor wake sweep (make wake-sweep), because after the clamp release the model "
        "and the transistors disagree at slow_cold by up to a fifth. The ready margin "
        "above is that of the RTL's counts on the model.",
        "",
    ]
    table = [["Code"] + [str(code) for code in CODES],
             ["Model"] + ["failed" if counts[code] is None else str(counts[code])
                          for code in CODES],
             ["RTL"] + [str(rtl[code]) for code in CODES]]
    lines += list_table("Counts from the clamp release to ready", table) + [""]
    below = [str(code) for code in CODES if counts[code] is not None and counts[code] < rtl[code]]
    above = [str(code) for code in CODES if counts[code] is not None and counts[code] > rtl[code]]
    parts = []
    if below:
        parts.append(f"below the RTL's at codes {', '.join(below)}")
    if above:
        parts.append(f"above the RTL's at codes {', '.join(above)}")
    if parts:
        lines += [f"The model's count is {' and '.join(parts)}.", ""]
    peaked = [f"{row['corner']} code {row['code']} ({row['peaking_db']:.2f} dB)" for row in rows
              if row.get("peaking_db", 0) > 1.5 and row["code"] != DATASHEET_CODE]
    if peaked:
        lines += ["The peaking row holds at code 6 only. Away from it the model peaks above "
                  f"1.5 dB at {', '.join(peaked)}.", ""]
    if failures:
        lines += ["Failures", "--------", ""]
        lines += [f"- {corner} code {code}: {reason}" for corner, code, reason in failures]
    else:
        lines += ["Every figure was measured. At code 6 the bandwidth is at least 10 MHz, the "
                  "peaking at most 1.5 dB and the settling at most 200 ns at every corner, and at "
                  "every code ready rises only after the output is within 0.5 mV."]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/sweep")
    parser.add_argument("--params", help="a finished run of the model bench, in place of a new one")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    os.chdir(ROOT)
    os.makedirs(args.out, exist_ok=True)

    folder = args.params
    if folder is None:
        folder = os.path.join(args.out, "signoff")
        command = ["signoff", "sim", "signoff/schkomp.toml", "model", "--corner",
                   ",".join(CORNERS), "-j", str(args.jobs), "--out", folder]
        with open(os.path.join(args.out, "model_bench.log"), "w") as handle:
            result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
        if result.returncode != 0:
            print(f"the model bench failed, see {args.out}/model_bench.log", file=sys.stderr)
            return 1
    try:
        jobs = [(corner, code, parameters(folder, corner), os.path.abspath(args.out))
                for corner in CORNERS for code in CODES]
    except (OSError, ValueError) as error:
        print(f"no model parameters: {error}", file=sys.stderr)
        return 1
    with multiprocessing.Pool(args.jobs) as pool:
        rows = pool.map(simulate, jobs)

    failures = [(row["corner"], row["code"], reason) for row in rows for reason in row["failures"]]
    counts = cycles(rows)
    rtl = rtl_counts("rtl/wake_seq.sv")
    with open(os.path.join(args.out, "sweep.csv"), "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=FIELDS)
        writer.writeheader()
        for row in rows:
            writer.writerow({**row, "failures": "; ".join(row["failures"])})
    # the datasheet's table, doc/settling.rst, stays the transistor wake sweep's while the
    # model settles faster than the transistors after the clamp release
    write_settling(os.path.join(args.out, "settling.rst"), rows, counts)
    write_summary("doc/sweep.rst", rows, counts, rtl, failures)

    for row in rows:
        print(f"{row['corner']:9s} code {row['code']:2d}: r {row['r']:.4f} "
              f"bw {number(row, 'bw_mhz', 2)} MHz peaking {number(row, 'peaking_db', 3)} dB "
              f"settle {number(row, 'settle_ns', 1)} ns after release "
              f"{number(row, 'release_settle_ns', 1)} ns ready margin "
              f"{number(row, 'ready_margin_ns', 1)} ns")
    print("SETTLE_CYCLES model: " + " ".join(str(counts[code]) for code in CODES))
    print("SETTLE_CYCLES RTL:   " + " ".join(str(rtl[code]) for code in CODES))
    for corner, code, reason in failures:
        print(f"FAIL {corner} code {code}: {reason}")
    return 1 if failures or None in counts.values() else 0


if __name__ == "__main__":
    sys.exit(main())
