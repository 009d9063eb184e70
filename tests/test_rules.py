import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import rules  # noqa: E402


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


def nplus(x1, y1, x2, y2):
    return (rules.ACTIV, (x1, y1, x2, y2))


def tie(x1, y1, x2, y2):
    return [(rules.ACTIV, (x1, y1, x2, y2)), (rules.PSD, (x1, y1, x2, y2))]


M1 = rules.METALS["Metal1"]
M2 = rules.METALS["Metal2"]
TM2 = rules.METALS["TopMetal2"]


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
    shapes = tie(0, -10, 1, 10) + [(rules.NWELL, (30, -2, 40, 2)), nplus(33, -0.5, 34, 0.5)]
    _, value, _, passed, what = row(write(tmp_path, shapes), "LU.b")
    assert passed and value is None


def test_latchup_without_any_tie_fails(tmp_path):
    _, value, _, passed, _ = row(write(tmp_path, [nplus(0, 0, 1, 1)]), "LU.b")
    assert not passed


# WIDE-LINE SPACING
def wide_m1(space, run=5.0, width=0.5, layer=M1):
    return [(layer, (0, 0, run, width)), (layer, (0, width + space, run, width + space + 0.2))]


def test_metal1_wide_line_too_close_fails(tmp_path):
    _, value, _, passed, _ = row(write(tmp_path, wide_m1(0.20)), "M1.e")
    assert not passed
    assert value == pytest.approx(0.20, abs=1e-6)


def test_metal1_wide_line_at_rule_passes(tmp_path):
    _, value, _, passed, _ = row(write(tmp_path, wide_m1(0.22)), "M1.e")
    assert passed and value is None


def test_metal1_short_run_passes(tmp_path):
    assert row(write(tmp_path, wide_m1(0.20, run=0.9)), "M1.e")[3]


def test_metal1_line_of_exactly_threshold_width_passes(tmp_path):
    assert row(write(tmp_path, wide_m1(0.20, width=0.3)), "M1.e")[3]


@pytest.mark.parametrize("order", [1, -1])
def test_metal1_picks_smallest_space_in_both_orders(tmp_path, order):
    neighbours = [(M1, (0, 0.69, 5, 0.89)), (M1, (0, -0.39, 5, -0.19))]
    shapes = [(M1, (0, 0, 5, 0.5))] + neighbours[::order]
    _, value, _, passed, _ = row(write(tmp_path, shapes), "M1.e")
    assert not passed
    assert value == pytest.approx(0.19, abs=1e-6)


def test_wide_and_narrow_parts_of_one_line_pass(tmp_path):
    shapes = [(M1, (0, 0, 5, 0.5)), (M1, (2, 0.5, 2.2, 3))]
    rows = {r[0]: r for r in rules.check(write(tmp_path, shapes))[1]}
    assert all(r[3] for r in rows.values())


def test_metal2_rule_is_wider(tmp_path):
    _, value, _, passed, _ = row(write(tmp_path, wide_m1(0.23, layer=M2)), "M2.e")
    assert not passed and value == pytest.approx(0.23, abs=1e-6)
    assert row(write(tmp_path, wide_m1(0.24, layer=M2), "clean.gds"), "M2.e")[3]


def test_very_wide_metal_needs_0p6(tmp_path):
    shapes = [(M2, (0, 0, 20, 12)), (M2, (0, 12.5, 20, 12.7))]
    _, value, _, passed, _ = row(write(tmp_path, shapes), "M2.f")
    assert not passed and value == pytest.approx(0.5, abs=1e-6)


def test_topmetal2_wide_line(tmp_path):
    shapes = [(TM2, (0, 0, 60, 6)), (TM2, (0, 10, 60, 12))]
    _, value, _, passed, _ = row(write(tmp_path, shapes), "TM2.bR")
    assert not passed and value == pytest.approx(4.0, abs=1e-6)
    clean = [(TM2, (0, 0, 40, 6)), (TM2, (0, 10, 40, 12))]
    assert row(write(tmp_path, clean, "short.gds"), "TM2.bR")[3]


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
    shapes = tie(0, -10, 1, 10) + [nplus(5, -0.5, 6, 0.5)] + wide_m1(0.3)
    assert rules.main([write(tmp_path, shapes)]) == 0
