import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import rules  # noqa: E402

# KIT LAYERS
# Numbers come from the kit's layer map, not from rules.py, to catch a wrong number there.
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
TOPMETAL2 = (134, 0)


# LAYOUT BUILDER
def write(tmp_path, shapes, name="case.gds"):
    """shapes: list of (layer tuple, (x1, y1, x2, y2) in um), drawn in the given order."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, (x1, y1, x2, y2) in shapes:
        index = layout.layer(*layer)
        top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    path = tmp_path / name
    layout.write(str(path))
    return str(path)


def row(path, name):
    _, rows = rules.check(path)
    return next(r for r in rows if r[0] == name)


def failing(path):
    _, rows = rules.check(path)
    return {r[0] for r in rows if not r[3]}


def nplus(x1, y1, x2, y2):
    return (ACTIV, (x1, y1, x2, y2))


def tie(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1, y1, x2, y2))]


def pair(layer, space, width=0.5, run=5.0):
    """A line of the given width and a 0.2 um neighbour above it, side by side over the run."""
    return [(layer, (0, 0, run, width)), (layer, (0, width + space, run, width + space + 0.2))]


# LATCH-UP
def test_latchup_far_nplus_fails(tmp_path):
    # Tie from y -10 to 10, so the farthest N+ point lies straight across: 24 um.
    path = write(tmp_path, tie(0, -10, 1, 10) + [nplus(24, -0.5, 25, 0.5)])
    _, value, _, passed, _ = row(path, "LU.b")
    assert not passed
    assert value == pytest.approx(24.0, abs=0.02)


def test_latchup_near_nplus_passes(tmp_path):
    path = write(tmp_path, tie(0, -10, 1, 10) + [nplus(9, -0.5, 11, 0.5)])
    _, value, _, passed, _ = row(path, "LU.b")
    assert passed
    assert value == pytest.approx(10.0, abs=0.02)


@pytest.mark.parametrize("order", [1, -1])
def test_latchup_picks_farthest_in_both_orders(tmp_path, order):
    areas = [nplus(5, -0.5, 6, 0.5), nplus(-17, -0.5, -16, 0.5)]
    path = write(tmp_path, tie(0, -10, 1, 10) + areas[::order])
    _, value, _, passed, _ = row(path, "LU.b")
    assert passed
    assert value == pytest.approx(17.0, abs=0.02)


def test_latchup_ignores_nplus_inside_well(tmp_path):
    shapes = tie(0, -10, 1, 10) + [(NWELL, (30, -2, 40, 2)), nplus(33, -0.5, 34, 0.5)]
    _, value, _, passed, what = row(write(tmp_path, shapes), "LU.b")
    assert passed and value is None


def test_latchup_pplus_inside_well_is_no_tie(tmp_path):
    # An n-well tap in p+ sits 2 um from the N+, the only substrate tie 29 um away.
    well_pplus = [(NWELL, (-4, -3, 2, 3))] + tie(-3, -1, 1, 1)
    shapes = well_pplus + [nplus(3, -0.5, 4, 0.5)] + tie(-26, -1, -25, 1)
    _, value, _, passed, _ = row(write(tmp_path, shapes), "LU.b")
    assert not passed
    assert value == pytest.approx(29.0, abs=0.05)


def test_latchup_tie_beside_well_passes(tmp_path):
    well_pplus = [(NWELL, (-4, -3, 2, 3))] + tie(-3, -1, 1, 1)
    shapes = well_pplus + [nplus(3, -0.5, 4, 0.5)] + tie(12, -1, 13, 1)
    _, value, _, passed, _ = row(write(tmp_path, shapes), "LU.b")
    assert passed
    assert value == pytest.approx(9.0, abs=0.05)


def test_latchup_without_any_tie_fails(tmp_path):
    _, value, _, passed, _ = row(write(tmp_path, [nplus(0, 0, 1, 1)]), "LU.b")
    assert not passed


# METAL1 WIDE LINES
def test_metal1_wide_line_too_close_fails(tmp_path):
    path = write(tmp_path, pair(METAL[1], 0.20))
    _, value, _, passed, _ = row(path, "M1.e")
    assert not passed
    assert value == pytest.approx(0.20, abs=1e-6)
    assert failing(path) == {"M1.e"}


def test_metal1_wide_line_at_rule_passes(tmp_path):
    _, value, _, passed, _ = row(write(tmp_path, pair(METAL[1], 0.22)), "M1.e")
    assert passed and value is None


def test_metal1_short_run_passes(tmp_path):
    assert row(write(tmp_path, pair(METAL[1], 0.20, run=0.9)), "M1.e")[3]


def test_metal1_line_of_exactly_threshold_width_passes(tmp_path):
    assert row(write(tmp_path, pair(METAL[1], 0.20, width=0.3)), "M1.e")[3]


@pytest.mark.parametrize("order", [1, -1])
def test_metal1_picks_smallest_space_in_both_orders(tmp_path, order):
    neighbours = [(METAL[1], (0, 0.69, 5, 0.89)), (METAL[1], (0, -0.39, 5, -0.19))]
    shapes = [(METAL[1], (0, 0, 5, 0.5))] + neighbours[::order]
    _, value, _, passed, _ = row(write(tmp_path, shapes), "M1.e")
    assert not passed
    assert value == pytest.approx(0.19, abs=1e-6)


def test_wide_and_narrow_parts_of_one_line_pass(tmp_path):
    shapes = [(METAL[1], (0, 0, 5, 0.5)), (METAL[1], (2, 0.5, 2.2, 3))]
    assert failing(write(tmp_path, shapes)) == set()


# METAL2 TO METAL5 WIDE LINES
# Each case is drawn on one layer by its kit number, and only that layer's rule may fail.
@pytest.mark.parametrize("level", [2, 3, 4, 5])
def test_metal_wide_line_too_close_fails(tmp_path, level):
    path = write(tmp_path, pair(METAL[level], 0.23))
    _, value, _, passed, _ = row(path, f"M{level}.e")
    assert not passed
    assert value == pytest.approx(0.23, abs=1e-6)
    assert failing(path) == {f"M{level}.e"}


@pytest.mark.parametrize("level", [2, 3, 4, 5])
def test_metal_wide_line_at_rule_passes(tmp_path, level):
    assert failing(write(tmp_path, pair(METAL[level], 0.24))) == set()


@pytest.mark.parametrize("level", [2, 3, 4, 5])
@pytest.mark.parametrize("width", [0.35, 0.39])
def test_metal_line_up_to_threshold_width_passes(tmp_path, level, width):
    # Wider than the Metal1 threshold of 0.3 um, yet not wide on Metal2 to Metal5.
    assert failing(write(tmp_path, pair(METAL[level], 0.22, width=width))) == set()


@pytest.mark.parametrize("level", [2, 3, 4, 5])
def test_metal_line_just_over_threshold_width_fails(tmp_path, level):
    path = write(tmp_path, pair(METAL[level], 0.22, width=0.4))
    assert failing(path) == {f"M{level}.e"}


@pytest.mark.parametrize("level", [2, 3, 4, 5])
def test_metal_short_run_passes(tmp_path, level):
    assert failing(write(tmp_path, pair(METAL[level], 0.23, run=0.9))) == set()


# LINES PAST 10 UM
@pytest.mark.parametrize("level", [1, 2, 3, 4, 5])
def test_very_wide_line_needs_0p6(tmp_path, level):
    path = write(tmp_path, pair(METAL[level], 0.5, width=12, run=20))
    _, value, _, passed, _ = row(path, f"M{level}.f")
    assert not passed
    assert value == pytest.approx(0.5, abs=1e-6)
    assert failing(path) == {f"M{level}.f"}


@pytest.mark.parametrize("level", [1, 2, 3, 4, 5])
def test_very_wide_line_at_0p6_passes(tmp_path, level):
    assert failing(write(tmp_path, pair(METAL[level], 0.6, width=12, run=20))) == set()


@pytest.mark.parametrize("level", [1, 2, 3, 4, 5])
def test_very_wide_line_short_run_passes(tmp_path, level):
    # The neighbour runs 9 um along a line 20 um long.
    shapes = [(METAL[level], (0, 0, 20, 12)), (METAL[level], (5, 12.5, 14, 12.7))]
    assert failing(write(tmp_path, shapes)) == set()


@pytest.mark.parametrize("level", [1, 2, 3, 4, 5])
def test_line_of_exactly_10um_passes(tmp_path, level):
    assert failing(write(tmp_path, pair(METAL[level], 0.5, width=10, run=20))) == set()


# TOPMETAL2
def test_topmetal2_wide_line_too_close_fails(tmp_path):
    path = write(tmp_path, [(TOPMETAL2, (0, 0, 60, 6)), (TOPMETAL2, (0, 10, 60, 12))])
    _, value, _, passed, _ = row(path, "TM2.bR")
    assert not passed and value == pytest.approx(4.0, abs=1e-6)
    assert failing(path) == {"TM2.bR"}


def test_topmetal2_wide_line_at_rule_passes(tmp_path):
    shapes = [(TOPMETAL2, (0, 0, 60, 6)), (TOPMETAL2, (0, 11, 60, 13))]
    assert failing(write(tmp_path, shapes)) == set()


def test_topmetal2_short_run_passes(tmp_path):
    shapes = [(TOPMETAL2, (0, 0, 40, 6)), (TOPMETAL2, (0, 10, 40, 12))]
    assert failing(write(tmp_path, shapes)) == set()


def test_topmetal2_line_of_exactly_threshold_width_passes(tmp_path):
    shapes = [(TOPMETAL2, (0, 0, 60, 5)), (TOPMETAL2, (0, 9, 60, 11))]
    assert failing(write(tmp_path, shapes)) == set()


# BAD INPUT
def test_missing_gds_fails(tmp_path):
    assert rules.main([str(tmp_path / "absent.gds")]) == 1


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream file" * 8)
    assert rules.main([str(path)]) == 1


def test_empty_layout_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("top")
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    assert rules.main([str(path)]) == 1


def test_clean_layout_passes(tmp_path):
    shapes = tie(0, -10, 1, 10) + [nplus(5, -0.5, 6, 0.5)] + pair(METAL[1], 0.3)
    assert rules.main([write(tmp_path, shapes)]) == 0
