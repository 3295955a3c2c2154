import math
import os
import re
import subprocess
import sys

import klayout.db as db
import numpy as np
import pytest

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "layout_rules.py")
sys.path.insert(0, os.path.dirname(SCRIPT))
import layout_rules  # noqa: E402

ACTIV = (1, 0)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), "TM2": (134, 0)}
NM = 1e-3


def draw(path, shapes, name="probe"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for key, box in shapes:
        top.shapes(layout.layer(*key)).insert(db.DBox(*box))
    layout.write(str(path))
    return str(path)


def measure(tmp_path, shapes, name="probe"):
    report = layout_rules.measure(draw(tmp_path / f"{name}.gds", shapes, name))
    figures = {key[len(name) + 1 :]: float(value) for key, value in report.figures.items()}
    return figures, report


def tie(box):
    return [(ACTIV, box), (PSD, box)]


def nplus(box):
    return [(ACTIV, box)]


# latch-up distance

def test_far_corner_of_rectangle_is_exact(tmp_path):
    figures, _ = measure(tmp_path, tie((0, 0, 0.78, 0.78)) + nplus((6, 4, 11, 7)))
    assert figures["lub_max_um"] == pytest.approx(math.hypot(11 - 0.78, 7 - 0.78), abs=NM)
    assert figures["nplus_area_um2"] == pytest.approx(15.0)
    assert figures["tie_count"] == 1


@pytest.mark.parametrize("left, expected", [(16.05, 20.05), (15.95, 19.95)])
def test_lub_beyond_and_within_limit(tmp_path, left, expected):
    # the far edge of a 5 um wide N+ area lies left + 4 um from the tie
    figures, _ = measure(tmp_path, tie((0, 0, 1, 1)) + nplus((left, 0, left + 5, 1)))
    assert figures["lub_max_um"] == pytest.approx(expected, abs=NM)
    assert (figures["lub_max_um"] > 20) == (expected > 20)


@pytest.mark.parametrize("order", [1, -1])
def test_lub_takes_farther_of_two_areas(tmp_path, order):
    areas = nplus((4, 0, 9, 1)) + nplus((0, 10, 1, 16))
    figures, _ = measure(tmp_path, tie((0, 0, 1, 1)) + areas[::order])
    assert figures["lub_max_um"] == pytest.approx(15.0, abs=NM)


def test_lub_on_edge_between_two_ties(tmp_path):
    # the farthest point is on the top edge at x = 5.5, not a corner, and
    # the edge is cut off centre so that no halving lands on it
    shapes = tie((0, 0, 1, 1)) + tie((10, 0, 11, 1)) + nplus((-2, 5, 14.3, 6))
    figures, _ = measure(tmp_path, shapes)
    assert figures["tie_count"] == 2
    assert figures["lub_max_um"] == pytest.approx(math.hypot(4.5, 5.0), abs=NM)
    assert figures["lub_max_um"] <= math.hypot(4.5, 5.0) + 1e-4


def test_lub_on_ridge_between_tie_strips(tmp_path):
    shapes = tie((-5, 0, 15, 1)) + tie((-5, 21, 15, 22)) + nplus((0, 2, 10, 19.3))
    figures, _ = measure(tmp_path, shapes)
    assert figures["lub_max_um"] == pytest.approx(10.0, abs=NM)


def test_lub_of_l_shape(tmp_path):
    shapes = tie((0, 0, 0.5, 0.5)) + nplus((2, 0, 4, 6)) + nplus((2, 4, 9, 6))
    figures, _ = measure(tmp_path, shapes)
    assert figures["lub_max_um"] == pytest.approx(math.hypot(8.5, 5.5), abs=NM)


def test_lub_agrees_with_dense_grid(tmp_path):
    # overlapping boxes merge into general shapes; every point of them lies
    # within pitch / sqrt(2) of a grid sample, which bounds the true maximum
    random = np.random.default_rng(7)
    pitch = 0.02
    corners = np.round(random.uniform([0, 0, 1, 1], [12, 12, 6, 6], (6, 4)), 2)
    areas = [(x, y, x + width, y + height) for x, y, width, height in corners]
    ties = [(x, y, x + 0.78, y + 0.78) for x, y in np.round(random.uniform(-10, 28, (4, 2)), 2)]
    ties = [box for box in ties if not any(overlaps(box, area) for area in areas)]
    shapes = [shape for box in ties for shape in tie(box)]
    shapes += [shape for box in areas for shape in nplus(box)]
    figures, _ = measure(tmp_path, shapes)

    sampled = 0.0
    for x0, y0, x1, y1 in areas:
        xs = np.linspace(x0, x1, int(np.ceil((x1 - x0) / pitch)) + 1)
        ys = np.linspace(y0, y1, int(np.ceil((y1 - y0) / pitch)) + 1)
        x, y = np.meshgrid(xs, ys)
        nearest = np.full(x.shape, np.inf)
        for tx0, ty0, tx1, ty1 in ties:
            dx = np.maximum.reduce([tx0 - x, x - tx1, np.zeros_like(x)])
            dy = np.maximum.reduce([ty0 - y, y - ty1, np.zeros_like(y)])
            nearest = np.minimum(nearest, np.hypot(dx, dy))
        sampled = max(sampled, nearest.max())
    assert sampled - NM <= figures["lub_max_um"] <= sampled + pitch / math.sqrt(2)


def overlaps(first, second):
    apart_x = first[2] <= second[0] or second[2] <= first[0]
    apart_y = first[3] <= second[1] or second[3] <= first[1]
    return not (apart_x or apart_y)


def test_lub_ignores_nwell(tmp_path):
    # an N+ area in the well is a well tap, and pSD in the well is no substrate tie
    shapes = tie((0, 0, 1, 1)) + nplus((4, 0, 5, 1))
    shapes += nplus((40, 0, 41, 1)) + tie((60, 0, 61, 1)) + [(NWELL, (35, -5, 65, 5))]
    figures, _ = measure(tmp_path, shapes)
    assert figures["lub_max_um"] == pytest.approx(4.0, abs=NM)
    assert figures["tie_count"] == 1


def test_no_nplus_is_a_problem(tmp_path):
    figures, report = measure(tmp_path, tie((0, 0, 1, 1)) + [(METAL[1], (0, 0, 1, 1))])
    assert "lub_max_um" not in figures
    assert figures["nplus_area_um2"] == 0
    assert "no N+ area" in report.problem


def test_nplus_without_tie_is_a_problem(tmp_path):
    shapes = nplus((0, 0, 1, 1)) + tie((10, 0, 11, 1)) + [(NWELL, (9, -1, 12, 2))]
    figures, report = measure(tmp_path, shapes)
    assert "lub_max_um" not in figures
    assert "no substrate tie" in report.problem


# spacing beside wide lines

NARROW = {1: 0.16, 2: 0.2, 3: 0.2, 4: 0.2, 5: 0.2, "TM2": 2.0}


def line_pair(metal, width, space, run, x=0.0):
    """A line of the given width and, beside it, a narrow line of the given run."""
    key = METAL[metal]
    wide = (x, 0, x + width, run + 2)
    near = (x + width + space, 1, x + width + space + NARROW[metal], 1 + run)
    return [(key, wide), (key, near)]


def test_known_space_metal1(tmp_path):
    figures, report = measure(tmp_path, line_pair(1, 0.5, 0.27, 3))
    assert figures["wide_space_min_um"] == pytest.approx(0.27, abs=NM / 2)
    assert figures["wide_space_margin_um"] == pytest.approx(0.05, abs=NM / 2)
    assert figures["wide_space_violations"] == 0
    assert any("on Metal1 (M1.e" in note for note in report.notes)


def test_known_space_metal3(tmp_path):
    figures, report = measure(tmp_path, line_pair(3, 0.6, 0.31, 3))
    assert figures["wide_space_min_um"] == pytest.approx(0.31, abs=NM / 2)
    assert figures["wide_space_margin_um"] == pytest.approx(0.07, abs=NM / 2)
    assert any("on Metal3 (M3.e" in note for note in report.notes)


WIDE_CASES = [
    # metal, width, space, run, violations
    (1, 0.31, 0.219, 1.5, 1),
    (1, 0.31, 0.22, 1.5, 0),
    (1, 0.30, 0.19, 1.5, 0),
    (1, 0.35, 0.21, 1.0, 0),
    (1, 0.35, 0.21, 1.001, 1),
    (2, 0.40, 0.239, 1.5, 1),
    (2, 0.40, 0.24, 1.5, 0),
    (2, 0.39, 0.22, 1.5, 0),
    (2, 0.35, 0.23, 1.5, 0),
    (3, 0.40, 0.239, 1.5, 1),
    (3, 0.40, 0.24, 1.5, 0),
    (4, 0.40, 0.239, 1.5, 1),
    (4, 0.40, 0.24, 1.5, 0),
    (5, 0.40, 0.239, 1.5, 1),
    (5, 0.40, 0.24, 1.5, 0),
    (5, 0.39, 0.22, 1.5, 0),
    (1, 10.01, 0.59, 12, 1),
    (1, 10.01, 0.60, 12, 0),
    (1, 10.00, 0.59, 12, 0),
    (1, 10.01, 0.59, 10.0, 0),
    (4, 10.01, 0.59, 10.001, 1),
    (4, 10.01, 0.60, 10.001, 0),
    ("TM2", 5.01, 4.99, 55, 1),
    ("TM2", 5.01, 5.0, 55, 0),
    ("TM2", 5.0, 4.99, 55, 0),
    ("TM2", 5.01, 4.99, 50.0, 0),
    ("TM2", 5.01, 4.99, 50.001, 1),
]


@pytest.mark.parametrize("metal, width, space, run, violations", WIDE_CASES)
def test_wide_space_rules(tmp_path, metal, width, space, run, violations):
    figures, _ = measure(tmp_path, line_pair(metal, width, space, run))
    assert figures["wide_space_violations"] == violations


def test_inductor_is_not_a_wide_topmetal2_line(tmp_path):
    shapes = line_pair("TM2", 5.01, 4.99, 55) + [(IND, (-1, -1, 6, 60))]
    figures, _ = measure(tmp_path, shapes)
    assert figures["wide_space_violations"] == 0


def test_two_wide_lines_are_one_place(tmp_path):
    shapes = [(METAL[1], (0, 0, 0.5, 5)), (METAL[1], (0.7, 0, 1.2, 5))]
    figures, _ = measure(tmp_path, shapes)
    assert figures["wide_space_violations"] == 1
    assert figures["wide_space_min_um"] == pytest.approx(0.2, abs=NM / 2)


@pytest.mark.parametrize("order", [1, -1])
def test_smallest_space_and_margin_in_both_orders(tmp_path, order):
    # Metal1 at 0.25 um has the smaller space, Metal2 at 0.26 um the smaller margin
    groups = [
        line_pair(1, 0.5, 0.30, 3, x=0),
        line_pair(1, 0.5, 0.25, 3, x=10),
        line_pair(2, 0.5, 0.26, 3, x=20),
    ]
    shapes = [shape for group in groups[::order] for shape in group]
    figures, _ = measure(tmp_path, shapes)
    assert figures["wide_space_min_um"] == pytest.approx(0.25, abs=NM / 2)
    assert figures["wide_space_margin_um"] == pytest.approx(0.02, abs=NM / 2)
    assert figures["wide_space_violations"] == 0


# bad input

def test_missing_file_fails(tmp_path):
    with pytest.raises(layout_rules.LayoutError):
        layout_rules.measure(str(tmp_path / "absent.gds"))


@pytest.mark.parametrize("content", [b"", b"not a layout\n" * 20, bytes(range(256)) * 4])
def test_garbled_file_fails(tmp_path, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    with pytest.raises(layout_rules.LayoutError):
        layout_rules.measure(str(path))


def test_truncated_file_fails(tmp_path):
    whole = draw(tmp_path / "whole.gds", tie((0, 0, 1, 1)) + nplus((4, 0, 5, 1)))
    data = open(whole, "rb").read()
    path = tmp_path / "truncated.gds"
    path.write_bytes(data[: len(data) // 2])
    with pytest.raises(layout_rules.LayoutError):
        layout_rules.measure(str(path))


def test_two_top_cells_fail(tmp_path):
    layout = db.Layout()
    for name in ("first", "second"):
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(*ACTIV)).insert(db.DBox(0, 0, 1, 1))
    path = str(tmp_path / "two.gds")
    layout.write(path)
    with pytest.raises(layout_rules.LayoutError, match="one top cell"):
        layout_rules.measure(path)


# command line

def run(*paths):
    return subprocess.run([sys.executable, SCRIPT, *paths], capture_output=True, text=True)


def test_command_prints_figures(tmp_path):
    shapes = tie((0, 0, 1, 1)) + nplus((4, 0, 5, 1)) + line_pair(1, 0.5, 0.27, 3)
    result = run(draw(tmp_path / "a1.gds", shapes, "a1"))
    assert result.returncode == 0, result.stderr
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    assert float(figures["a1_lub_max_um"]) == pytest.approx(4.0, abs=NM)
    assert figures["a1_wide_space_violations"] == "0"
    assert float(figures["a1_wide_space_min_um"]) == pytest.approx(0.27, abs=NM / 2)


def test_command_fails_on_bad_input(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout\n")
    for path in (str(tmp_path / "absent.gds"), str(garbled)):
        result = run(path)
        assert result.returncode != 0
        assert len(result.stderr.strip().splitlines()) == 1


def test_command_fails_without_nplus(tmp_path):
    result = run(draw(tmp_path / "metal.gds", [(METAL[1], (0, 0, 1, 1))], "metal"))
    assert result.returncode != 0
    assert "metal_lub_max_um" not in result.stdout
    assert "no N+ area" in result.stdout
