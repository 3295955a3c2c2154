"""Figures from the waveforms that the benches write: bandwidth, peaking, settling, loop gain."""

import argparse
import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


def read_columns(path, count):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {line.strip()}")
            if len(values) < count:
                raise MeasureError(f"{path}:{number}: {len(values)} columns, {count} expected")
            rows.append(values)
    if len(rows) < 3:
        raise MeasureError(f"{path}: {len(rows)} rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value not finite")
    return data


def crossing(x, y, level, falling):
    """First x where y passes level in the given direction, interpolated in x."""
    for i in range(1, len(y)):
        a, b = y[i - 1] - level, y[i] - level
        if (a > 0 >= b) if falling else (a < 0 <= b):
            return x[i - 1] + (x[i] - x[i - 1]) * a / (a - b)
    return None


def bandwidth(freq, mag):
    """-3 dB frequency and peaking in dB, against the gain at the lowest frequency."""
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasureError("frequencies not rising and positive")
    if np.any(mag <= 0):
        raise MeasureError("gain magnitude not positive")
    db = 20 * np.log10(mag)
    reference = db[0]
    peak = db.max()
    peaking = peak - reference
    above = np.argmax(db)
    # the response must fall 3 dB below its low-frequency gain after the peak
    found = crossing(np.log10(freq[above:]), db[above:], reference - 3.0, falling=True)
    if found is None:
        raise MeasureError("gain does not fall 3 dB within the sweep")
    if abs(db[1] - db[0]) > 0.01:
        raise MeasureError("sweep starts above the flat band")
    return 10 ** found, peaking


def edges(time, stimulus):
    """Times at which the stimulus crosses the middle of its range, both ways."""
    middle = 0.5 * (stimulus.max() + stimulus.min())
    if stimulus.max() - stimulus.min() <= 0:
        raise MeasureError("stimulus has no step")
    found = []
    above = stimulus[0] > middle
    for i in range(1, len(time)):
        now = stimulus[i] > middle
        if now != above:
            a, b = stimulus[i - 1] - middle, stimulus[i] - middle
            found.append(time[i - 1] + (time[i] - time[i - 1]) * a / (a - b))
            above = now
    return found


def settling(time, stimulus, response, band, final_share=0.1, guard=0.02):
    """Settling time of each step to within band of its final value, which is
    the mean over the last share of the time before the next step."""
    steps = edges(time, stimulus)
    if not steps:
        raise MeasureError("no input step found")
    # stop short of the next edge, whose own ramp starts before its middle
    ends = [following - guard * (following - start)
            for start, following in zip(steps, steps[1:])] + [time[-1]]
    results = []
    for start, end in zip(steps, ends):
        window = (time >= end - final_share * (end - start)) & (time <= end)
        if window.sum() < 2:
            raise MeasureError("too few points to take the final value")
        final = np.trapezoid(response[window], time[window]) / (time[window][-1] - time[window][0])
        inside = (time > start) & (time <= end)
        t, v = time[inside], response[inside]
        outside = np.abs(v - final) > band
        if outside[-1]:
            raise MeasureError(f"step at {start:.4g} s does not settle before {end:.4g} s")
        if not outside.any():
            raise MeasureError(f"step at {start:.4g} s never leaves the band")
        last = np.nonzero(outside)[0][-1]
        # interpolate the exit between the last point outside and the next one
        a = abs(v[last] - final) - band
        b = abs(v[last + 1] - final) - band
        exit_time = t[last] + (t[last + 1] - t[last]) * a / (a - b)
        results.append(exit_time - start)
    return results


def loop_gain(v1, i1, v2, i2):
    """Tian's loop gain from a voltage run (1) and a current run (2)."""
    return -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))


def margins(freq, gain, margin_only=False):
    """Phase margin, gain-bandwidth from the single-pole region and the
    second-pole estimate (phase 45 degrees beyond -90)."""
    mag = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    # the loop gain of a stable negative-feedback loop starts near 0 degrees
    phase -= 360 * round(phase[0] / 360)
    logf = np.log10(freq)
    unity = crossing(logf, mag, 1.0, falling=True)
    if unity is None:
        raise MeasureError("loop gain does not cross unity")
    pm = 180 + np.interp(unity, logf, phase)
    if margin_only:
        return pm, None, None
    single = unity - 1.0
    if single < logf[0]:
        raise MeasureError("sweep does not reach a decade below the crossing")
    gbw = 10 ** single * np.interp(single, logf, mag)
    p2 = crossing(logf, phase, -135.0, falling=True)
    if p2 is None:
        raise MeasureError("phase does not reach -135 degrees")
    return pm, gbw, 10 ** p2


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["ac", "step", "loop", "ratio"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--band", type=float, default=0.5e-3)
    parser.add_argument("--margin-only", action="store_true",
                        help="a composite loop, whose gain-bandwidth and second pole mean nothing")
    parser.add_argument("files", nargs="*", help="ac*.dat for ac, loop*.dat for loop")
    args = parser.parse_intermixed_args(argv)
    try:
        if args.kind == "ac":
            # ac_code1.dat gives bw_mhz_code1
            for name in args.files or ["ac.dat"]:
                suffix = os.path.splitext(name)[0][len("ac"):]
                data = read_columns(os.path.join(args.dir, name), 2)
                bw, peaking = bandwidth(data[:, 0], data[:, 1])
                print(f"bw_mhz{suffix} = {bw / 1e6:.4f}")
                print(f"peaking_db{suffix} = {peaking:.4f}")
        elif args.kind == "ratio":
            composite = read_columns(os.path.join(args.dir, "ac.dat"), 2)
            alone = read_columns(os.path.join(args.dir, "ac_a1.dat"), 2)
            for name, data in (("composite", composite), ("a1 alone", alone)):
                # a saturated amplifier shows a low-frequency gain far from 4
                if abs(data[0, 1] / 4 - 1) > 0.15:
                    raise MeasureError(f"{name} has a low-frequency gain of {data[0, 1]:.3g}, not 4")
            bw, _ = bandwidth(composite[:, 0], composite[:, 1])
            bw_alone, _ = bandwidth(alone[:, 0], alone[:, 1])
            print(f"bw_mhz = {bw / 1e6:.4f}")
            print(f"bw_a1_mhz = {bw_alone / 1e6:.4f}")
            print(f"bw_ratio = {bw / bw_alone:.4f}")
        elif args.kind == "step":
            data = read_columns(os.path.join(args.dir, "step.dat"), 3)
            times = settling(data[:, 0], data[:, 1], data[:, 2], args.band)
            for number, value in enumerate(times, 1):
                print(f"edge{number}_ns = {value * 1e9:.3f}")
            print(f"settle_ns = {max(times) * 1e9:.3f}")
        else:
            if not args.files:
                raise MeasureError("no loop data named")
            for name in args.files:
                # loop_code6.dat gives pm_deg_code6
                suffix = os.path.splitext(name)[0][len("loop"):]
                data = read_columns(os.path.join(args.dir, name), 9)
                freq = data[:, 0]
                v1 = data[:, 1] + 1j * data[:, 2]
                i1 = data[:, 3] + 1j * data[:, 4]
                v2 = data[:, 5] + 1j * data[:, 6]
                i2 = data[:, 7] + 1j * data[:, 8]
                pm, gbw, p2 = margins(freq, loop_gain(v1, i1, v2, i2), args.margin_only)
                print(f"pm_deg{suffix} = {pm:.3f}")
                if not args.margin_only:
                    print(f"gbw_mhz{suffix} = {gbw / 1e6:.4f}")
                    print(f"p2_mhz{suffix} = {p2 / 1e6:.4f}")
    except MeasureError as error:
        print(f"measure {args.kind}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
