import pytest

from tankcells import codes


def row(swing, vgd, vgs=None):
    return {"swing_se_v": swing, "vgd_max_v": vgd, "vgs_max_v": vgd if vgs is None else vgs, "core_ma": 3.6}


def test_highest_rated_and_lowest_driving():
    rows = {0: row(0.40, 1.10), 1: row(0.44, 1.30), 2: row(0.46, 1.50), 3: row(0.50, 1.64), 4: row(0.52, 1.70)}
    assert codes.usable(rows, 1.65, 0.45) == (3, 2)


def test_just_past_each_limit():
    rows = {0: row(0.4499, 1.6499), 1: row(0.4501, 1.6501)}
    assert codes.usable(rows, 1.65, 0.45) == (0, 1)


@pytest.mark.parametrize("vgd, vgs", [(1.70, 1.20), (1.20, 1.70)])
def test_worse_of_the_two_voltages_in_either_order(vgd, vgs):
    rows = {0: row(0.5, 1.2), 1: row(0.6, vgd, vgs)}
    assert codes.usable(rows, 1.65, 0.45) == (0, 0)


def test_codes_out_of_order():
    rows = {3: row(0.60, 1.80), 0: row(0.30, 1.00), 2: row(0.55, 1.60), 1: row(0.47, 1.40)}
    assert codes.usable(rows, 1.65, 0.45) == (2, 1)


def test_no_code_meets_either():
    rows = {0: row(0.40, 1.70), 1: row(0.44, 1.80)}
    assert codes.usable(rows, 1.65, 0.45) == (None, None)


def test_a_corner_with_no_code_is_a_miss():
    rows = {code: row(0.40, 1.2) for code in range(8)}
    results = {(corner, end): rows for corner in codes.CORNERS for end in ("top", "bottom")}
    text = codes.render(results, 0.45)
    assert "none" in text and "no, a miss" in text


def test_missing_figure_fails():
    with pytest.raises(KeyError):
        codes.usable({0: {"swing_se_v": 0.5, "vgd_max_v": 1.2}}, 1.65, 0.45)
