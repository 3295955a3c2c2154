import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import measure  # noqa: E402
import model_measure  # noqa: E402
import model_sim  # noqa: E402
import model_sweep  # noqa: E402
from test_measure import corner_frequency, peak_db  # noqa: E402

STEP = 0.1e-9


def second_order_step(t, f0, q, gain=4.0):
    """Step response of gain w0^2 / (s^2 + s w0/q + w0^2), underdamped."""
    w0 = 2 * math.pi * f0
    zeta = 1 / (2 * q)
    wd = w0 * math.sqrt(1 - zeta**2)
    decay = np.exp(-zeta * w0 * t)
    return gain * (1 - decay * (np.cos(wd * t) + zeta / math.sqrt(1 - zeta**2) * np.sin(wd * t)))


def stepped(f0, q, size=-1e-3, gain=-4.0, length=4e-6, start=0.5e-6):
    time = np.arange(0, length, STEP)
    after = np.clip(time - start, 0, None)
    stimulus = np.where(time >= start, size, 0.0) + 0.29
    response = 0.6 + size * second_order_step(after, f0, q, gain)
    return time, stimulus, response


@pytest.mark.parametrize("q", [0.7071, 1.0, 1.5])
def test_bandwidth_from_step_of_two_pole_response(q):
    freq = np.logspace(5, 9, 401)
    time, stimulus, response = stepped(20e6, q)
    gains = model_measure.step_response(time, stimulus, response, freq)
    bw, peaking = measure.bandwidth(freq, np.abs(gains))
    assert bw == pytest.approx(corner_frequency(20e6, q), rel=3e-3)
    expected = peak_db(q) if q > 0.7072 else 0.0
    assert peaking == pytest.approx(expected, abs=0.02)


def test_step_response_keeps_the_sign():
    freq = np.logspace(5, 6, 11)
    inverting = model_measure.step_response(*stepped(20e6, 1.0, gain=-4.0), freq)
    following = model_measure.step_response(*stepped(20e6, 1.0, gain=4.0), freq)
    assert inverting[0].real == pytest.approx(-4.0, rel=1e-3)
    assert following[0].real == pytest.approx(4.0, rel=1e-3)


def test_step_response_tells_factor_of_two():
    freq = np.logspace(5, 9, 401)
    slow = measure.bandwidth(freq, np.abs(model_measure.step_response(
        *stepped(10e6, 1.0), freq)))[0]
    fast = measure.bandwidth(freq, np.abs(model_measure.step_response(
        *stepped(20e6, 1.0), freq)))[0]
    assert fast / slow == pytest.approx(2.0, rel=5e-3)


def test_step_response_fails_on_a_moving_end():
    time, stimulus, response = stepped(20e6, 1.0, length=0.6e-6)
    with pytest.raises(measure.MeasureError):
        model_measure.step_response(time, stimulus, response, np.logspace(5, 9, 41))


def test_step_response_needs_one_step():
    time, stimulus, response = stepped(20e6, 1.0)
    with pytest.raises(measure.MeasureError):
        model_measure.step_response(time, np.full_like(time, 0.29), response, np.logspace(5, 9, 41))
    twice = stimulus + np.where(time >= 2e-6, 1e-3, 0.0)
    with pytest.raises(measure.MeasureError):
        model_measure.step_response(time, twice, response, np.logspace(5, 9, 41))


def wake_trace(tau=30e-9, q=None, en=100e-9, release=1000e-9, ready=1200e-9, length=3e-6):
    """Output held at 0.35 V until the clamp opens, then moving to 0.85 V."""
    time = np.arange(0, length, STEP)
    after = np.clip(time - release, 0, None)
    if q is None:
        moved = 1 - np.exp(-after / tau)
    else:
        moved = second_order_step(after, 1 / (2 * math.pi * tau), q, 1.0)
    vout = 0.35 + 0.5 * moved
    return (time, vout, (time >= en).astype(float), (time < release).astype(float),
            (time >= ready).astype(float))


def test_wake_of_first_order_release():
    time, vout, en, clamp, ready = wake_trace()
    found = model_measure.wake(time, vout, en, clamp, ready, 0.5e-3)
    settle = 30 * math.log(0.5 / 0.5e-3)
    assert found["settle_after_release_ns"] == pytest.approx(settle, abs=0.05)
    assert found["wake_ns"] == pytest.approx(900 + settle, abs=0.05)
    assert found["ready_ns"] == pytest.approx(1100, abs=0.2)
    assert found["ready_margin_ns"] == pytest.approx(200 - settle, abs=0.2)


def test_wake_takes_the_last_exit_of_a_ringing_output():
    time, vout, en, clamp, ready = wake_trace(tau=5e-9, q=1.5)
    found = model_measure.wake(time, vout, en, clamp, ready, 0.5e-3)
    outside = np.nonzero(np.abs(vout - 0.85) > 0.5e-3)[0][-1]
    assert found["settle_after_release_ns"] == pytest.approx((time[outside] - 1000e-9) * 1e9,
                                                             abs=0.2)
    # the first entry into the band comes much earlier
    first = np.nonzero((np.abs(vout - 0.85) <= 0.5e-3) & (time > 1000e-9))[0][0]
    assert (time[outside] - time[first]) > 20e-9


def test_wake_margin_goes_negative_when_ready_is_early():
    time, vout, en, clamp, ready = wake_trace(ready=1100e-9)
    found = model_measure.wake(time, vout, en, clamp, ready, 0.5e-3)
    assert found["ready_margin_ns"] == pytest.approx(100 - 30 * math.log(1000), abs=0.2)


def test_wake_refuses_swapped_edges():
    time, vout, en, clamp, ready = wake_trace()
    with pytest.raises(measure.MeasureError):
        model_measure.wake(time, vout, en, 1 - clamp, ready, 0.5e-3)
    with pytest.raises(measure.MeasureError):
        model_measure.wake(time, vout, en, clamp, 1 - ready, 0.5e-3)


def test_wake_fails_when_output_still_moves():
    time, vout, en, clamp, ready = wake_trace(tau=600e-9)
    with pytest.raises(measure.MeasureError):
        model_measure.wake(time, vout, en, clamp, ready, 0.5e-3)


def test_missing_samples_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        model_measure.read_samples(str(tmp_path / "ac_code6.dat"))


def test_garbled_samples_fail(tmp_path):
    path = tmp_path / "wake_code6.dat"
    path.write_text("0.1 0.225 0.35 0 1 0 0\n0.2 0.225 0.35 0 1 x 0\n0.3 0.225 0.35 0 1 0 0\n")
    with pytest.raises(measure.MeasureError):
        model_measure.read_samples(str(path))


def test_samples_with_a_bad_tap_select_fail(tmp_path):
    path = tmp_path / "ac_code6.dat"
    path.write_text("".join(f"{0.1 * k:.1f} 0.29 0.6 0 0 0 {int(k == 2)}\n" for k in range(5)))
    with pytest.raises(measure.MeasureError):
        model_measure.read_samples(str(path))


def amplifier(freq, omega, gain, pole, zero):
    s = 2j * math.pi * freq
    return omega / (s + omega / gain) * (1 + s / zero) / (1 + s / pole)


@pytest.mark.parametrize("pole, zero", [(1.2e9, 3.5e8), (4.7e8, 7.1e8)])
def test_pole_and_zero_of_known_amplifier(pole, zero):
    freq = np.logspace(3, 10, 351)
    gain = amplifier(freq, 9.7e8, 148, pole, zero)
    found = model_measure.pole_and_zero(freq, gain, 9.7e8, 148, 1e7, 1.5e8)
    assert found[0] == pytest.approx(pole, rel=1e-6)
    assert found[1] == pytest.approx(zero, rel=1e-6)


def test_pole_and_zero_tell_factor_of_two():
    freq = np.logspace(3, 10, 351)
    one = model_measure.pole_and_zero(freq, amplifier(freq, 9.7e8, 148, 4.7e8, 7.1e8),
                                      9.7e8, 148, 1e7, 1.5e8)
    two = model_measure.pole_and_zero(freq, amplifier(freq, 9.7e8, 148, 9.4e8, 7.1e8),
                                      9.7e8, 148, 1e7, 1.5e8)
    assert two[0] / one[0] == pytest.approx(2.0, rel=1e-6)
    assert two[1] == pytest.approx(one[1], rel=1e-6)


def test_pole_and_zero_refuse_right_half_plane():
    freq = np.logspace(3, 10, 351)
    gain = amplifier(freq, 9.7e8, 148, 4.7e8, -7.1e8)
    with pytest.raises(measure.MeasureError):
        model_measure.pole_and_zero(freq, gain, 9.7e8, 148, 1e7, 1.5e8)


def test_cycles_take_the_slowest_corner_in_either_order():
    rows = []
    for corner, value in (("tt", 150.0), ("slow_cold", 201.0), ("fast_hot", 90.0)):
        rows += [{"corner": corner, "code": code, "release_settle_ns": value}
                 for code in range(1, 12)]
    assert set(model_sweep.cycles(rows).values()) == {13}
    rows.reverse()
    assert set(model_sweep.cycles(rows).values()) == {13}
    # exactly 10 cycles after the margin stays 10
    for row in rows:
        row["release_settle_ns"] = 200 / 1.2 if row["corner"] == "tt" else 10.0
    assert set(model_sweep.cycles(rows).values()) == {10}


def test_cycles_keep_a_failed_corner_as_missing():
    rows = [{"corner": "tt", "code": code, "release_settle_ns": 100.0} for code in range(1, 12)]
    rows.append({"corner": "slow_cold", "code": 3})
    counts = model_sweep.cycles(rows)
    assert counts[3] is None and counts[4] == 6


def test_rtl_counts_need_every_code(tmp_path):
    path = tmp_path / "wake_seq.sv"
    path.write_text("".join(f"      4'd{code}:    return 8'd{70 - code};\n"
                            for code in range(1, 12)))
    assert model_sweep.rtl_counts(str(path))[3] == 67
    path.write_text("".join(f"      4'd{code}:    return 8'd{70 - code};\n"
                            for code in range(1, 11)))
    with pytest.raises(measure.MeasureError):
        model_sweep.rtl_counts(str(path))


PARAMS = {
    "omega1": 7.3e7, "omega2": 9.7e8, "gain1": 1e9, "gain2": 1e9,
    "pole1": 1.2e9, "zero1": 3.5e8, "pole2": 4.7e8, "zero2": 7.1e8,
    "slew1": 1e12, "slew2": 1e12, "pole_sum": 2.7e9, "pole_tap": 2.7e9,
    "rclamp_over_rin": 0.15, "bias_start": 40e-9, "kick1": 0.3, "kick2": 0.35,
    "droop2": 0.0, "droop_tau": 150e-9,
}


def closed_loop(freq, params, code):
    """The model's own equations in the frequency domain."""
    s = 2j * math.pi * freq
    p = params
    a1 = p["omega1"] / (s + p["omega1"] / p["gain1"]) * (1 + s / p["zero1"]) / (1 + s / p["pole1"])
    a2 = p["omega2"] / (s + p["omega2"] / p["gain2"]) * (1 + s / p["zero2"]) / (1 + s / p["pole2"])
    loop = a2 * (1 + code / 11 * a1 / (1 + s / p["pole_tap"])) / (1 + s / p["pole_sum"]) / 5
    return 4 * loop / (1 + loop)


@pytest.mark.parametrize("code", [1, 11])
def test_model_follows_its_equations(tmp_path, code):
    # Icarus runs the model; the result must be the transfer function that it claims
    bw, peaking = model_sim.Model(PARAMS, tmp_path).bandwidth(code)
    freq = np.logspace(5, 9, 2001)
    expected = measure.bandwidth(freq, np.abs(closed_loop(freq, PARAMS, code)))
    assert bw == pytest.approx(expected[0], rel=5e-3)
    assert peaking == pytest.approx(expected[1], abs=0.02)


def release_record(droop=1.2, tau=150e-9, rise=0.5, step_at=400e-9, length=1.6e-6):
    """A 10 ns output rise at step_at and the driving amplifier's current, which falls by
    droop per volt of rise and recovers with tau."""
    time = np.arange(0, length, STEP)
    ramp = np.clip((time - step_at) / 10e-9, 0, 1)
    vout = 0.35 + rise * ramp
    after = np.clip(time - step_at, 0, None)
    current = 73e-6 * (1 - droop * rise * ramp * np.exp(-after / tau))
    return time, vout, current


def test_output_droop_of_known_recovery():
    time, vout, current = release_record()
    droop, tau = model_measure.output_droop(time, vout, current, 400e-9)
    assert droop == pytest.approx(1.2, rel=0.02)
    assert tau == pytest.approx(150e-9, rel=0.02)


def test_output_droop_tells_factor_of_two():
    time, vout, current = release_record(droop=2.4, tau=300e-9, length=3e-6)
    droop, tau = model_measure.output_droop(time, vout, current, 400e-9)
    assert droop == pytest.approx(2.4, rel=0.02)
    assert tau == pytest.approx(300e-9, rel=0.02)


def test_output_droop_refuses_a_falling_step():
    time, vout, current = release_record()
    with pytest.raises(measure.MeasureError):
        model_measure.output_droop(time, 1.2 - vout, current, 400e-9)


def test_output_droop_refuses_a_rising_current():
    time, vout, current = release_record(droop=-1.2)
    with pytest.raises(measure.MeasureError):
        model_measure.output_droop(time, vout, current, 400e-9)


def test_output_droop_needs_a_level_before_the_step():
    time, vout, current = release_record()
    with pytest.raises(measure.MeasureError):
        model_measure.output_droop(time, vout, current, 0.0)


def test_output_droop_fails_before_recovery():
    time, vout, current = release_record(tau=2e-6)
    with pytest.raises(measure.MeasureError):
        model_measure.output_droop(time, vout, current, 400e-9)


def test_missing_release_record_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_columns(str(tmp_path / "release.dat"), 4)
