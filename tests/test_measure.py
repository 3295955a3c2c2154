import math
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")


def second_order(freq, f0, q, gain=4.0):
    x = freq / f0
    return gain / np.sqrt((1 - x**2) ** 2 + (x / q) ** 2)


def corner_frequency(f0, q):
    # |H| falls 3 dB: u^2 - (2 - 1/q^2) u + 1 - 10^0.3 = 0 with u = (f/f0)^2
    b = 2 - 1 / q**2
    c = 1 - 10**0.3
    return f0 * math.sqrt((b + math.sqrt(b * b - 4 * c)) / 2)


def peak_db(q):
    return 20 * math.log10(q / math.sqrt(1 - 1 / (4 * q * q)))


@pytest.mark.parametrize("q", [0.5, 0.7071, 1.0, 1.5])
def test_bandwidth_of_two_pole_response(q):
    freq = np.logspace(4, 9, 2000)
    bw, peaking = measure.bandwidth(freq, second_order(freq, 20e6, q))
    assert bw == pytest.approx(corner_frequency(20e6, q), rel=2e-3)
    expected = peak_db(q) if q > 0.7072 else 0.0
    assert peaking == pytest.approx(expected, abs=0.01)


def test_bandwidth_tells_factor_of_two():
    freq = np.logspace(4, 9, 2000)
    slow, _ = measure.bandwidth(freq, second_order(freq, 10e6, 0.7071))
    fast, _ = measure.bandwidth(freq, second_order(freq, 20e6, 0.7071))
    assert fast / slow == pytest.approx(2.0, rel=5e-3)


def test_bandwidth_fails_when_sweep_ends_early():
    freq = np.logspace(4, 6, 200)
    with pytest.raises(measure.MeasureError):
        measure.bandwidth(freq, second_order(freq, 20e6, 0.7071))


def overdamped_step(t, p1, p2):
    return 1 - (p2 * np.exp(-p1 * t) - p1 * np.exp(-p2 * t)) / (p2 - p1)


def exact_settling(p1, p2, band):
    # monotonic response: bisect 1 - v(t) = band
    low, high = 0.0, 100 / min(p1, p2)
    for _ in range(200):
        middle = 0.5 * (low + high)
        if 1 - overdamped_step(middle, p1, p2) > band:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def two_steps(first, second, amplitude=0.5, band=0.5e-3):
    """Input step up at 1 us and down at 3 us; each output edge has its own poles."""
    time = np.linspace(0, 5e-6, 200001)
    stimulus = np.where((time >= 1e-6) & (time < 3e-6), -0.125, 0.0) + 0.35
    response = np.full_like(time, 0.35)
    rising = (time >= 1e-6) & (time < 3e-6)
    falling = time >= 3e-6
    response[rising] = 0.35 + amplitude * overdamped_step(time[rising] - 1e-6, *first)
    top = 0.35 + amplitude * overdamped_step(2e-6, *first)
    response[falling] = top - (top - 0.35) * overdamped_step(time[falling] - 3e-6, *second)
    return time, stimulus, response


def test_settling_of_two_pole_steps():
    fast = (2 * math.pi * 8e6, 2 * math.pi * 40e6)
    slow = (2 * math.pi * 4e6, 2 * math.pi * 40e6)
    time, stimulus, response = two_steps(fast, slow)
    rising, falling = measure.settling(time, stimulus, response, 0.5e-3)
    assert rising == pytest.approx(exact_settling(*fast, 1e-3), rel=2e-3)
    # the falling edge moves 0.5 V less what the rising edge left unsettled
    assert falling == pytest.approx(exact_settling(*slow, 1e-3), rel=5e-3)
    assert falling > 1.8 * rising


def test_settling_reports_each_edge_in_order():
    fast = (2 * math.pi * 8e6, 2 * math.pi * 40e6)
    slow = (2 * math.pi * 4e6, 2 * math.pi * 40e6)
    time, stimulus, response = two_steps(slow, fast)
    rising, falling = measure.settling(time, stimulus, response, 0.5e-3)
    assert rising > 1.8 * falling


def test_settling_fails_when_output_still_moves():
    time, stimulus, response = two_steps((2 * math.pi * 1e5, 2 * math.pi * 40e6),
                                         (2 * math.pi * 8e6, 2 * math.pi * 40e6))
    with pytest.raises(measure.MeasureError):
        measure.settling(time, stimulus, response, 0.5e-3)


def test_settling_needs_a_step():
    time = np.linspace(0, 1e-6, 100)
    with pytest.raises(measure.MeasureError):
        measure.settling(time, np.full_like(time, 0.35), np.full_like(time, 0.35), 0.5e-3)


def two_pole_loop(freq, dc, p1, p2):
    s = 2j * math.pi * freq
    return dc / ((1 + s / (2 * math.pi * p1)) * (1 + s / (2 * math.pi * p2)))


def exact_margin(dc, p1, p2):
    low, high = p1, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole_loop(np.array([middle]), dc, p1, p2)[0]) > 1:
            low = middle
        else:
            high = middle
    unity = math.sqrt(low * high)
    return 180 - math.degrees(math.atan(unity / p1) + math.atan(unity / p2))


@pytest.mark.parametrize("p2", [60e6, 120e6, 240e6])
def test_margins_of_two_pole_loop(p2):
    freq = np.logspace(2, 10, 3000)
    pm, gbw, second = measure.margins(freq, two_pole_loop(freq, 1e4, 1e4, p2))
    assert pm == pytest.approx(exact_margin(1e4, 1e4, p2), abs=0.2)
    assert gbw == pytest.approx(1e8, rel=0.02)
    assert second == pytest.approx(p2, rel=0.03)


def test_margins_fail_without_crossing():
    freq = np.logspace(2, 5, 300)
    with pytest.raises(measure.MeasureError):
        measure.margins(freq, two_pole_loop(freq, 1e4, 1e4, 1e8))


def run_deck(deck, folder):
    # the deck names the benches' own files from the project root
    text = open(deck).read().replace(".include benches/", f".include {os.path.abspath(ROOT)}/benches/")
    copy = os.path.join(folder, os.path.basename(deck))
    with open(copy, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", copy], cwd=folder,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr


def test_tian_probe_on_known_loop(tmp_path):
    # benches/tian.inc writes loop.dat from an ideal two-pole follower (1 kHz and 1 MHz)
    run_deck(os.path.join(ROOT, "tests", "cases", "tian_loop.sp"), tmp_path)
    data = measure.read_columns(tmp_path / "loop.dat", 9)
    v1 = data[:, 1] + 1j * data[:, 2]
    i1 = data[:, 3] + 1j * data[:, 4]
    v2 = data[:, 5] + 1j * data[:, 6]
    i2 = data[:, 7] + 1j * data[:, 8]
    pm, gbw, second = measure.margins(data[:, 0], measure.loop_gain(v1, i1, v2, i2))
    assert pm == pytest.approx(exact_margin(1000, 1e3, 1e6), abs=0.3)
    assert gbw == pytest.approx(1e6, rel=0.02)
    assert second == pytest.approx(1e6, rel=0.05)


def test_missing_file_fails(tmp_path):
    assert measure.main(["ac", "--dir", str(tmp_path)]) == 1


def test_garbled_file_fails(tmp_path):
    (tmp_path / "ac.dat").write_text("1e4 4.0\n1e5 four\n1e6 3.9\n")
    assert measure.main(["ac", "--dir", str(tmp_path)]) == 1


def test_short_row_fails(tmp_path):
    (tmp_path / "step.dat").write_text("0 0.35 0.35\n1e-9 0.35\n2e-9 0.35 0.35\n")
    assert measure.main(["step", "--dir", str(tmp_path)]) == 1


def test_each_ac_file_gets_its_own_figures(tmp_path, capsys):
    freq = np.logspace(4, 9, 2000)
    for name, f0 in (("ac.dat", 20e6), ("ac_code1.dat", 10e6)):
        np.savetxt(tmp_path / name, np.column_stack([freq, second_order(freq, f0, 0.7071)]))
    assert measure.main(["ac", "--dir", str(tmp_path), "ac.dat", "ac_code1.dat"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["bw_mhz"]) == pytest.approx(20.0, rel=2e-3)
    assert float(figures["bw_mhz_code1"]) == pytest.approx(10.0, rel=2e-3)


def test_missing_ac_file_of_a_code_fails(tmp_path):
    freq = np.logspace(4, 9, 2000)
    np.savetxt(tmp_path / "ac.dat", np.column_stack([freq, second_order(freq, 20e6, 0.7071)]))
    assert measure.main(["ac", "--dir", str(tmp_path), "ac.dat", "ac_code11.dat"]) == 1
