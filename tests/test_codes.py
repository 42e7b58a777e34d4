import math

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


@pytest.mark.parametrize("swings, lowest", [([0.40, 0.50, 0.46], 1), ([0.46, 0.50, 0.40], 0)],
                         ids=["code 0 short", "code 2 short"])
def test_lowest_driving_code_in_either_order(swings, lowest):
    rows = {code: row(swing, 1.2) for code, swing in enumerate(swings)}
    assert codes.usable(rows, 1.65, 0.45) == (2, lowest)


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


@pytest.mark.parametrize("name", ["swing_se_v", "vgd_max_v", "vgs_max_v"])
@pytest.mark.parametrize("bad", [None, math.nan, math.inf, "1.2"], ids=["missing", "nan", "inf", "text"])
def test_missing_or_garbled_figure_fails(name, bad):
    rows = {0: row(0.40, 1.10), 1: row(0.50, 1.20)}
    if bad is None:
        del rows[1][name]
    else:
        rows[1][name] = bad
    with pytest.raises(codes.CodeError, match=f"BIAS 1 has no finite {name}"):
        codes.usable(rows, 1.65, 0.45)


@pytest.mark.parametrize("keys", [[], [1, 2], [0, 2]], ids=["none", "no code 0", "a gap"])
def test_codes_that_do_not_run_from_zero_fail(keys):
    with pytest.raises(codes.CodeError):
        codes.usable({key: row(0.5, 1.2) for key in keys}, 1.65, 0.45)


# HIGHEST CODE WITHIN THE RATING
@pytest.mark.parametrize("values, highest", [
    ([1.50, 1.60, 1.64, 1.66], 2), ([1.50, 1.60, 1.65, 1.66], 2), ([1.50, 1.60, 1.651, 1.64], 1),
    ([1.66, 1.50], None), ([1.40, 1.50], 1), ([1.50, 1.40], 1), ([1.649, 1.651], 0), ([1.651, 1.649], None)])
def test_highest_code_within_the_rating(values, highest):
    assert codes.highest_within_rating(values, 1.65) == highest


@pytest.mark.parametrize("values", [[1.50, 1.70, 1.60], [1.60, 1.70, 1.50]], ids=["1.50 first", "1.50 last"])
def test_code_past_the_rating_stops_the_count(values):
    assert codes.highest_within_rating(values, 1.65) == 0
    rows = {code: row(0.5, value) for code, value in enumerate(values)}
    assert codes.usable(rows, 1.65, 0.45) == (0, 0)


@pytest.mark.parametrize("values", [[1.5, math.nan], [math.nan, 1.5], [1.7, math.nan], [1.5, None], []])
def test_code_table_with_a_missing_voltage_fails(values):
    with pytest.raises(codes.CodeError):
        codes.highest_within_rating(values, 1.65)
