import os
import subprocess

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))


def simulate(bench):
    return subprocess.run(["signoff", "sim", "tests/wake_measure.toml", bench, "--corner", "tt"],
                          cwd=ROOT, capture_output=True, text=True, timeout=600)


@pytest.mark.parametrize("bench", ["wake_slower_a", "wake_slower_b"])
def test_wake_picks_the_slower_start(bench):
    # each deck quits non-zero unless wake_ns, ready_ns and ready_margin_ns hit its known answer
    result = simulate(bench)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "wake_ns=" in result.stdout


def test_wake_fails_on_an_unsettled_output():
    result = simulate("wake_unsettled")
    assert result.returncode != 0
    assert "wake_ns=" not in result.stdout
