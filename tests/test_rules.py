import klayout.db as db
import pytest

from dayring import rules
from dayring.rules import LAYERS, RuleError


def write(path, shapes, top="TOP", extra_top=False):
    """shapes: (layer name, left, bottom, right, top) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for name, left, bottom, right, upper in shapes:
        index = layout.layer(*LAYERS[name])
        cell.shapes(index).insert(db.DBox(left, bottom, right, upper))
    if extra_top:
        other = layout.create_cell("OTHER")
        other.shapes(layout.layer(*LAYERS["Metal1"])).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(path))
    return path


def finding(path, rule):
    return next(item for item in rules.check(path) if item.rule == rule)


def n_active(left, bottom, right, top):
    return ("Activ", left, bottom, right, top)


def tie(left, bottom, right, top):
    return [("Activ", left, bottom, right, top), ("pSD", left - 0.2, bottom - 0.2, right + 0.2, top + 0.2)]


# LU.b

def test_n_active_near_tie_passes(tmp_path):
    path = write(tmp_path / "a.gds", [n_active(0, 0, 2, 2)] + tie(17, 0, 18, 2))
    assert finding(path, "LU.b").count == 0


def test_n_active_far_from_tie_flagged(tmp_path):
    path = write(tmp_path / "a.gds", [n_active(0, 0, 2, 2)] + tie(23, 0, 24, 2))
    result = finding(path, "LU.b")
    assert result.count == 1
    assert result.worst_um == pytest.approx(23.0, abs=0.01)


def test_far_portion_of_long_strip_flagged(tmp_path):
    # the kit deck passes a strip that merely touches the grown tie; every portion must be near
    path = write(tmp_path / "a.gds", [n_active(0, 0, 40, 1)] + tie(-2, 0, -1, 1))
    result = finding(path, "LU.b")
    assert result.count == 1
    left, _, right, _ = result.places[0]
    assert left == pytest.approx(19.0, abs=0.01)
    assert right == pytest.approx(40.0, abs=0.01)
    assert result.worst_um == pytest.approx(41.0, abs=0.01)


def test_diagonal_distance_is_euclidean(tmp_path):
    # the far corner of the N+ is 14.5 um from the tie in x and in y, 20.5 um in all
    near = write(tmp_path / "near.gds", [n_active(0, 0, 1, 1)] + tie(14.0, 14.0, 15, 15))
    far = write(tmp_path / "far.gds", [n_active(0, 0, 1, 1)] + tie(14.5, 14.5, 15.5, 15.5))
    assert finding(near, "LU.b").count == 0
    assert finding(far, "LU.b").count == 1


def test_tie_inside_nwell_is_no_tie(tmp_path):
    shapes = [n_active(0, 0, 2, 2)] + tie(5, 0, 6, 2) + [("NWell", 4, -1, 7, 3)]
    assert finding(write(tmp_path / "a.gds", shapes), "LU.b").count == 1


def test_n_active_inside_nwell_not_judged(tmp_path):
    shapes = [n_active(0, 0, 2, 2), ("NWell", -1, -1, 3, 3)] + tie(40, 0, 41, 2)
    assert finding(write(tmp_path / "a.gds", shapes), "LU.b").count == 0


def test_worst_corner_is_the_furthest_in_both_orders(tmp_path):
    first = [n_active(0, 0, 1, 1), n_active(0, 30, 1, 31)]
    ties = tie(25, 0, 26, 1)
    for order, name in ((first, "a.gds"), (first[::-1], "b.gds")):
        result = finding(write(tmp_path / name, order + ties), "LU.b")
        assert result.count == 2
        assert result.worst_um == pytest.approx((25**2 + 30**2) ** 0.5, abs=0.01)


# wide-metal spacing

def lines(layer, wide_width, space, run, narrow_width=0.2):
    return [
        (layer, 0, 0, run, wide_width),
        (layer, 0, wide_width + space, run, wide_width + space + narrow_width),
    ]


@pytest.mark.parametrize("rule, layer, width, space", [
    ("M1.e", "Metal1", 0.5, 0.22),
    ("M2.e", "Metal2", 0.5, 0.24),
    ("M3.e", "Metal3", 0.5, 0.24),
    ("M4.e", "Metal4", 0.5, 0.24),
    ("M5.e", "Metal5", 0.5, 0.24),
])
def test_wide_line_space(tmp_path, rule, layer, width, space):
    short = write(tmp_path / "short.gds", lines(layer, width, space - 0.02, 5.0))
    enough = write(tmp_path / "enough.gds", lines(layer, width, space, 5.0))
    result = finding(short, rule)
    assert result.count == 1
    assert result.worst_um == pytest.approx(space - 0.02, abs=1e-3)
    assert finding(enough, rule).count == 0


def test_narrow_lines_not_judged(tmp_path):
    path = write(tmp_path / "a.gds", lines("Metal1", 0.3, 0.19, 5.0))
    assert finding(path, "M1.e").count == 0
    path = write(tmp_path / "b.gds", lines("Metal2", 0.39, 0.2, 5.0))
    assert finding(path, "M2.e").count == 0


def test_just_wide_line_judged(tmp_path):
    path = write(tmp_path / "a.gds", lines("Metal1", 0.31, 0.2, 5.0))
    assert finding(path, "M1.e").count == 1


def test_short_run_not_judged(tmp_path):
    shapes = [("Metal2", 0, 0, 5, 0.5), ("Metal2", 4.0, 0.7, 9, 0.9)]
    assert finding(write(tmp_path / "a.gds", shapes), "M2.e").count == 0
    shapes = [("Metal2", 0, 0, 5, 0.5), ("Metal2", 3.9, 0.7, 9, 0.9)]
    assert finding(write(tmp_path / "b.gds", shapes), "M2.e").count == 1


def test_very_wide_line_space(tmp_path):
    short = write(tmp_path / "short.gds", lines("Metal4", 12.0, 0.5, 12.0))
    enough = write(tmp_path / "enough.gds", lines("Metal4", 12.0, 0.6, 12.0))
    assert finding(short, "M4.f").count == 1
    assert finding(enough, "M4.f").count == 0
    assert finding(enough, "M4.e").count == 0
    assert finding(write(tmp_path / "m1.gds", lines("Metal1", 12.0, 0.5, 12.0)), "M1.f").count == 1


def test_top_metal2_space(tmp_path):
    short = write(tmp_path / "short.gds", lines("TopMetal2", 6.0, 4.0, 60.0, narrow_width=2.0))
    enough = write(tmp_path / "enough.gds", lines("TopMetal2", 6.0, 5.0, 60.0, narrow_width=2.0))
    brief = write(tmp_path / "brief.gds", lines("TopMetal2", 6.0, 4.0, 40.0, narrow_width=2.0))
    assert finding(short, "TM2.bR").count == 1
    assert finding(enough, "TM2.bR").count == 0
    assert finding(brief, "TM2.bR").count == 0


def test_tab_on_wide_line_is_no_space(tmp_path):
    shapes = [("Metal3", 0, 0, 5, 1), ("Metal3", 2, 1, 2.2, 3)]
    assert finding(write(tmp_path / "a.gds", shapes), "M3.e").count == 0


def test_closest_space_in_both_orders(tmp_path):
    pair_a = lines("Metal2", 0.5, 0.20, 5.0)
    pair_b = [(layer, left + 20, bottom, right + 20, top)
              for layer, left, bottom, right, top in lines("Metal2", 0.5, 0.12, 5.0)]
    for order, name in ((pair_a + pair_b, "a.gds"), (pair_b + pair_a, "b.gds")):
        result = finding(write(tmp_path / name, order), "M2.e")
        assert result.count == 2
        assert result.worst_um == pytest.approx(0.12, abs=1e-3)


# bad inputs

def test_missing_file_fails(tmp_path):
    with pytest.raises(RuleError, match="no such file"):
        rules.check(tmp_path / "none.gds")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "bad.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbage that is no stream")
    with pytest.raises(RuleError, match="cannot read"):
        rules.check(path)


def test_empty_layout_fails(tmp_path):
    path = write(tmp_path / "empty.gds", [])
    with pytest.raises(RuleError, match="no shapes"):
        rules.check(path)


def test_two_top_cells_need_a_name(tmp_path):
    path = write(tmp_path / "two.gds", [("Metal1", 0, 0, 1, 1)], extra_top=True)
    with pytest.raises(RuleError, match="2 top cells"):
        rules.check(path)
    assert rules.check(path, top="TOP")


def test_main_exit_codes(tmp_path, capsys):
    good = write(tmp_path / "good.gds", [n_active(0, 0, 2, 2)] + tie(5, 0, 6, 2))
    bad = write(tmp_path / "bad.gds", lines("Metal1", 0.5, 0.2, 5.0))
    assert rules.main([str(good)]) == 0
    assert capsys.readouterr().out.strip().endswith("rules PASS")
    assert rules.main([str(bad)]) == 1
    assert "rules FAIL: M1.e" in capsys.readouterr().out
    assert rules.main([str(tmp_path / "none.gds")]) == 2
