import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import phase_counts  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))


def output(bias, clamp):
    return "".join(f"wake_phases {corner}: kick_zero=1.2, bias_settle_ns={bias[number]}, "
                   f"clamp_settle_ns={clamp[number]}, bias_margin=2\n"
                   for number, corner in enumerate(phase_counts.CORNERS))


def test_slowest_corner_sets_each_count():
    found = phase_counts.read_figures(output([26.8, 35.1, 24.6], [174.2, 321.9, 134.3]))
    # 1.5 x 35.1 ns and 1.5 x 321.9 ns in 20 ns cycles, rounded up
    assert phase_counts.counts(found) == {"BIAS_CYCLES": 3, "AMP_CYCLES": 25}


def test_whole_count_does_not_round_up():
    assert phase_counts.cycles(40.0) == 3
    assert phase_counts.cycles(40.01) == 4


def test_missing_corner_fails():
    text = output([26.8, 35.1, 24.6], [174.2, 321.9, 134.3]).splitlines()[0]
    with pytest.raises(phase_counts.PhaseError):
        phase_counts.read_figures(text)


def test_counts_are_written_into_the_rtl(tmp_path):
    rtl = tmp_path / "wake_seq.sv"
    with open(os.path.join(ROOT, "rtl", "wake_seq.sv")) as handle:
        rtl.write_text(handle.read())
    phase_counts.write_rtl(str(rtl), {"BIAS_CYCLES": 7, "AMP_CYCLES": 11})
    text = rtl.read_text()
    assert "parameter int BIAS_CYCLES = 7," in text
    assert "parameter int AMP_CYCLES = 11," in text
