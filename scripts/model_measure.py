"""Figures from the samples of the real-number model: frequency response, settling, wake."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

# columns the model testbench writes: ns, vin, vout, en, clamp, ready, sel_err
COLUMNS = 7


def read_samples(path):
    data = measure.read_columns(path, COLUMNS)
    time = data[:, 0] * 1e-9
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time not rising")
    if np.any(data[:, 6] != 0):
        raise MeasureError(f"{path}: the tap select was not one-hot")
    return time, data


def step_response(time, stimulus, response, freq):
    """Frequency response from the response to one input step, as the transform of
    its derivative; the response must have settled by the last sample."""
    jumps = np.nonzero(np.diff(stimulus))[0]
    if len(jumps) == 0:
        raise MeasureError("stimulus has no step")
    start, end = jumps[0], jumps[-1] + 1
    if time[end] - time[start] > 1e-3 * (time[-1] - time[0]):
        raise MeasureError("stimulus has more than one step")
    size = stimulus[end] - stimulus[start]
    tail = response[-len(response) // 10:]
    moved = response[-1] - response[start]
    if moved == 0 or np.ptp(tail) > 1e-4 * abs(moved):
        raise MeasureError("response still moves at the end of the record")
    impulse = np.diff(response[start:]) / size
    # each increment sits midway in its interval
    middle = 0.5 * (time[start:-1] + time[start + 1:]) - time[start]
    gains = np.empty(len(freq), dtype=complex)
    for k, f in enumerate(freq):
        gains[k] = np.sum(impulse * np.exp(-2j * np.pi * f * middle))
    return gains


def wake(time, vout, en, clamp, ready, band, window=200e-9):
    """Times from the clamp release and from en to the output's last entry into the band
    around its final value, and ready's margin after that entry."""
    def rising(signal, after):
        found = np.nonzero((signal[1:] > 0.5) & (signal[:-1] <= 0.5) & (time[1:] > after))[0]
        if len(found) == 0:
            return None
        return time[found[0] + 1]

    start = rising(en, time[0])
    if start is None:
        raise MeasureError("en never rises")
    release = rising(1 - clamp, start)
    if release is None:
        raise MeasureError("the clamp is never released")
    ready_at = rising(ready, start)
    if ready_at is None:
        raise MeasureError("ready never rises")
    last = time >= time[-1] - window
    final = vout[last].mean()
    if np.ptp(vout[last]) > 0.2 * band:
        raise MeasureError("the output still moves at the end of the record")
    outside = np.nonzero((np.abs(vout - final) > band) & (time >= start))[0]
    if len(outside) == 0:
        raise MeasureError("the output never leaves the band")
    index = outside[-1]
    if index + 1 >= len(time) or time[index + 1] > time[-1] - window:
        raise MeasureError("the output settles inside the averaging window")
    a = abs(vout[index] - final) - band
    b = abs(vout[index + 1] - final) - band
    settled = time[index] + (time[index + 1] - time[index]) * a / (a - b)
    return {
        "settle_after_release_ns": (settled - release) * 1e9,
        "wake_ns": (settled - start) * 1e9,
        "ready_ns": (ready_at - start) * 1e9,
        "ready_margin_ns": (ready_at - settled) * 1e9,
        "final_v": final,
    }


def pole_and_zero(freq, gain, omega, dc_gain, low, high):
    """Pole and zero, in rad/s, of omega / (s + omega / dc_gain) * (1 + s/zero) / (1 + s/pole)
    fitted to an amplifier's loop gain between low and high (Hz), by least squares on the
    equation linear in 1/pole and 1/zero."""
    band = (freq >= low) & (freq <= high)
    if band.sum() < 4:
        raise MeasureError("too few points in the band of the fit")
    s = 2j * np.pi * freq[band]
    shaped = gain[band] * (1 + s * dc_gain / omega)
    # shaped (1 + s/pole) = dc_gain (1 + s/zero), each row scaled to a relative error
    scale = 1 / np.abs(s * shaped)
    matrix = np.stack([s * shaped * scale, -dc_gain * s * scale], axis=1)
    target = (dc_gain - shaped) * scale
    solution = np.linalg.lstsq(np.concatenate([matrix.real, matrix.imag]),
                               np.concatenate([target.real, target.imag]), rcond=None)[0]
    inverse_pole, inverse_zero = solution
    if inverse_pole <= 0 or inverse_zero <= 0:
        raise MeasureError(f"the fit puts a pole or zero in the right half-plane "
                           f"(1/pole {inverse_pole:.3g} s, 1/zero {inverse_zero:.3g} s)")
    return 1 / inverse_pole, 1 / inverse_zero


def output_droop(time, vout, current, step_at, window=100e-9):
    """A rising output step's hold on the current of the amplifier that drives it: the fall in
    current per volt of rise, taken at the step, and the time constant of its recovery, from
    a log-linear fit over the recovery from 80 % to 20 % of the largest fall."""
    before = time < step_at
    after = time >= time[-1] - window
    if before.sum() < 10 or after.sum() < 10:
        raise MeasureError("the record has no settled level before or after the step")
    rise = vout[after].mean() - vout[before].mean()
    if rise < 0.1:
        raise MeasureError(f"the output rose by {rise:.3f} V, not a rising step")
    level = current[before].mean()
    if level <= 0:
        raise MeasureError("the current before the step is not positive")
    droop = 1 - current / level
    if abs(droop[after].mean()) > 0.02:
        raise MeasureError("the current has not recovered by the end of the record")
    peak = int(np.argmax(np.where(time >= step_at, droop, -np.inf)))
    if droop[peak] < 0.01:
        raise MeasureError("the current did not fall after the step")
    tail = (time > time[peak]) & (droop < 0.8 * droop[peak]) & (droop > 0.2 * droop[peak])
    if tail.sum() < 10:
        raise MeasureError("too few samples in the recovery")
    slope, intercept = np.polyfit(time[tail] - step_at, np.log(droop[tail]), 1)
    if slope >= 0:
        raise MeasureError("the current does not recover")
    return np.exp(intercept) / rise, -1 / slope
