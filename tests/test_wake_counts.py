import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import wake_counts  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
SCRIPT = os.path.join(ROOT, "scripts", "wake_counts.py")


def test_counts_of_the_rtl(tmp_path):
    target = tmp_path / "wake_counts.inc"
    subprocess.run([sys.executable, SCRIPT, os.path.join(ROOT, "rtl", "wake_seq.sv"), str(target)],
                   check=True)
    with open(os.path.join(ROOT, "rtl", "wake_seq.sv")) as handle:
        counts = wake_counts.read_counts(handle.read())
    assert (f".param bias_cycles={counts['BIAS_CYCLES']} amp_cycles={counts['AMP_CYCLES']}"
            in target.read_text())


def test_missing_count_fails():
    with pytest.raises(ValueError):
        wake_counts.read_counts("module m #(parameter int BIAS_CYCLES = 3) ();")


def test_count_over_the_counter_fails():
    with pytest.raises(ValueError):
        wake_counts.read_counts("#(parameter int BIAS_CYCLES = 300, parameter int AMP_CYCLES = 2)")
