import math

import klayout.db as db
import pytest

import rules

ACTIV, PSD, NWELL, METAL1, METAL2 = (1, 0), (14, 0), (31, 0), (8, 0), (10, 0)


def write(path, shapes):
    """A one-cell GDS of boxes given in um as (layer, left, bottom, right, top)."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for layer, *box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def n_plus(left, bottom=0.0):
    return [(ACTIV, left, bottom, left + 1, bottom + 1)]


def tie(left, bottom=0.0):
    return [(ACTIV, left, bottom, left + 1, bottom + 1), (PSD, left - 0.2, bottom - 0.2, left + 1.2, bottom + 1.2)]


@pytest.mark.parametrize("gap, side", [(19, 1), (21, 1), (19, -1), (21, -1)])
def test_tie_distance_of_known_shapes(tmp_path, gap, side):
    # the N+ box spans 0 to 1 um and its far edge lies gap um from the tie, on either side
    left = gap if side > 0 else -gap
    result = rules.measure(write(tmp_path / "t.gds", n_plus(0) + tie(left)))
    assert result["tie_um"] == pytest.approx(gap, abs=0.01)
    assert rules.violated(result) == (gap > 20)


def test_tie_distance_takes_the_nearest_tie(tmp_path):
    result = rules.measure(write(tmp_path / "t.gds", n_plus(0) + tie(21) + tie(-15)))
    assert result["tie_um"] == pytest.approx(15, abs=0.01)


def test_n_plus_in_a_well_needs_no_substrate_tie(tmp_path):
    shapes = n_plus(0) + tie(19) + n_plus(60) + [(NWELL, 59, -1, 62, 2)]
    result = rules.measure(write(tmp_path / "t.gds", shapes))
    assert result["tie_um"] == pytest.approx(19, abs=0.01)


def test_missing_tie_is_reported(tmp_path):
    result = rules.measure(write(tmp_path / "t.gds", n_plus(0)))
    assert math.isinf(result["tie_um"])
    assert rules.violated(result)
    assert "no substrate tie" in rules.report(result)


def first_space(result, name, width):
    return next(space for rule, space in result["spaces"] if rule.name == name and rule.width == width)


@pytest.mark.parametrize("space, wide_first", [(0.21, True), (0.23, True), (0.21, False), (0.23, False)])
def test_space_beside_wide_metal1(tmp_path, space, wide_first):
    wide = (METAL1, 0, 0, 0.5, 3)
    narrow = (METAL1, 0.5 + space, 0, 0.7 + space, 3)
    if not wide_first:
        wide, narrow = (METAL1, 0.2 + space, 0, 0.7 + space, 3), (METAL1, 0, 0, 0.2, 3)
    result = rules.measure(write(tmp_path / "m.gds", [wide, narrow]))
    assert first_space(result, "Metal1", 0.3) == pytest.approx(space, abs=1e-3)
    assert rules.violated(result) == (space < 0.22)


@pytest.mark.parametrize("space", [0.23, 0.25])
def test_space_beside_wide_metal2(tmp_path, space):
    shapes = [(METAL2, 0, 0, 0.5, 3), (METAL2, 0.5 + space, 0, 0.7 + space, 3)]
    result = rules.measure(write(tmp_path / "m.gds", shapes))
    assert first_space(result, "Metal2", 0.39) == pytest.approx(space, abs=1e-3)
    assert rules.violated(result) == (space < 0.24)


def test_narrow_lines_are_not_wide_spacing(tmp_path):
    shapes = [(METAL1, 0, 0, 0.2, 3), (METAL1, 0.41, 0, 0.61, 3), (METAL1, 10, 0, 10.3, 3)]
    result = rules.measure(write(tmp_path / "m.gds", shapes))
    assert first_space(result, "Metal1", 0.3) is None
    assert not rules.violated(result)
    assert "no such line" in rules.report(result)


def test_a_short_run_beside_wide_metal_is_not_counted(tmp_path):
    shapes = [(METAL1, 10, 0, 10.5, 3), (METAL1, 10.71, 0, 10.91, 0.8)]
    result = rules.measure(write(tmp_path / "m.gds", shapes))
    assert math.isinf(first_space(result, "Metal1", 0.3))
    assert not rules.violated(result)
    assert "no neighbour within" in rules.report(result)


def test_missing_or_garbled_layout_fails(tmp_path):
    with pytest.raises(rules.RuleError):
        rules.measure(tmp_path / "absent.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    with pytest.raises(rules.RuleError):
        rules.measure(garbled)
    with pytest.raises(rules.RuleError):
        rules.main(["rules.py"])
