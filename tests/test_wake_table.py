import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import wake_table  # noqa: E402

CORNERS = ["tt", "slow_cold", "fast_hot"]


def line(code, corner, after_a, after_b, margin):
    return (f"wake_code{code} {corner}: final_b=0.839, after_release_a_ns={after_a}, "
            f"after_release_b_ns={after_b}, wake_ns=1000, ready_margin_ns={margin}\n")


def write_logs(folder, slow_code=None, swap=False):
    for code in range(1, 12):
        text = "Not a sign-off.\n"
        for number, corner in enumerate(CORNERS):
            after = 100.0 + 10 * number
            if code == slow_code and corner == "slow_cold":
                after = 500.0
            a, b = (after, after - 5) if not swap else (after - 5, after)
            text += line(code, corner, a, b, 40 + number)
        (folder / f"code{code}.log").write_text(text)


def read_rows(path):
    rows, current = {}, None
    for text in path.read_text().splitlines():
        if text.startswith("   * - "):
            current = text[7:]
            rows[current] = []
        elif text.startswith("     - "):
            rows[current].append(text[7:])
    return rows


@pytest.mark.parametrize("swap", [False, True])
def test_slower_start_and_slowest_corner_set_the_count(tmp_path, swap):
    write_logs(tmp_path, slow_code=3, swap=swap)
    assert wake_table.main([str(tmp_path), str(tmp_path / "settling.rst")]) == 0
    rows = read_rows(tmp_path / "settling.rst")
    assert rows["Code"] == [str(code) for code in range(1, 12)]
    assert rows["tt (ns)"][0] == "100"
    assert rows["slow_cold (ns)"][2] == "500"
    # 1.2 x 500 ns in 20 ns cycles, and 1.2 x 120 ns elsewhere
    assert rows["SETTLE_CYCLES"][2] == "30"
    assert rows["SETTLE_CYCLES"][0] == "8"
    assert rows["Least ready margin (ns)"][0] == "40"


def test_count_rounds_up():
    assert wake_table.settle_cycles(100.0) == 6
    assert wake_table.settle_cycles(200.0 / 1.2) == 10


def test_missing_log_fails(tmp_path):
    write_logs(tmp_path)
    (tmp_path / "code7.log").unlink()
    assert wake_table.main([str(tmp_path), str(tmp_path / "settling.rst")]) == 1


def test_missing_corner_fails(tmp_path):
    write_logs(tmp_path)
    path = tmp_path / "code2.log"
    path.write_text("".join(text + "\n" for text in path.read_text().splitlines()
                            if " fast_hot:" not in text))
    assert wake_table.main([str(tmp_path), str(tmp_path / "settling.rst")]) == 1


def test_garbled_figure_fails(tmp_path):
    write_logs(tmp_path)
    path = tmp_path / "code5.log"
    path.write_text(path.read_text().replace("after_release_b_ns=95.0", "after_release_b_ns=nan!", 1))
    assert wake_table.main([str(tmp_path), str(tmp_path / "settling.rst")]) == 1


def test_missing_figure_fails(tmp_path):
    write_logs(tmp_path)
    path = tmp_path / "code9.log"
    path.write_text(path.read_text().replace("ready_margin_ns=", "margin=", 1))
    assert wake_table.main([str(tmp_path), str(tmp_path / "settling.rst")]) == 1
