import math

import pytest

from tankcells import kvco_doc, kvco_study

VCTRL = [0.2, 0.3, 0.4]


def points(frequencies, corner="tt", code=0):
    return [{"corner": corner, "code": code, "vctrl": vctrl, "frequency_mhz": frequency}
            for vctrl, frequency in zip(VCTRL, frequencies)]


def test_capacitance_of_a_5_ghz_tank_by_hand():
    # 1 / ((2 pi 5 GHz)^2 0.85 nH)
    assert kvco_doc.capacitance_ff(5000.0, 0.85) == pytest.approx(1192.0, abs=0.1)


def test_ramp_difference_in_percent():
    study = points([5000.0, 5020.0, 5050.0])
    ramp = {"corner": "tt", "code": 0, "points": [[0.2, 5000.0], [0.3, 5021.0], [0.4, 5050.0]]}
    rows = kvco_doc.ramp_differences(study, ramp)
    assert [row[2] for row in rows] == pytest.approx([200.0, 300.0])
    assert [row[3] for row in rows] == pytest.approx([210.0, 290.0])
    assert [row[4] for row in rows] == pytest.approx([5.0, -100 / 30])


def test_ramp_with_a_missing_point_fails():
    ramp = {"corner": "tt", "code": 0, "points": [[0.2, 5000.0], [0.4, 5050.0]]}
    with pytest.raises(kvco_doc.ReportError):
        kvco_doc.ramp_differences(points([5000.0, 5020.0, 5050.0]), ramp)


def test_ramp_of_a_code_the_study_lacks_fails():
    ramp = {"corner": "ss", "code": 0, "points": [[0.2, 5000.0], [0.3, 5020.0], [0.4, 5050.0]]}
    with pytest.raises(kvco_doc.ReportError):
        kvco_doc.ramp_differences(points([5000.0, 5020.0, 5050.0]), ramp)


@pytest.mark.parametrize("ramp_pct, edge_pct, count", [
    (4.99, 1.99, 0), (5.01, 1.99, 1), (-5.01, 1.99, 1), (4.99, 2.01, 1), (4.99, -2.01, 1), (-5.01, -2.01, 2)])
def test_comparisons_just_past_their_tolerance(ramp_pct, edge_pct, count):
    compared = [(0.2, 0.3, 200.0, 200.0, 0.0), (0.3, 0.4, 300.0, 300.0, ramp_pct)]
    assert len(kvco_doc.failures(compared, {"difference_pct": edge_pct})) == count
    assert len(kvco_doc.failures(compared[::-1], {"difference_pct": edge_pct})) == count


def test_varactor_range_from_the_tank_capacitance():
    study = []
    for corner in ("tt", "ss", "ff"):
        for code, (low, high) in ((0, (5500.0, 5700.0)), (255, (4400.0, 4550.0))):
            study += [{"corner": corner, "code": code, "vctrl": 0.2, "frequency_mhz": low},
                      {"corner": corner, "code": code, "vctrl": 1.0, "frequency_mhz": high}]
    budget = {"top_tt_without_varactor": {"frequency_mhz": 6000.0}}
    table = kvco_doc.varactor_table(study, budget, 0.85)
    c = lambda f: 1e15 / ((2 * math.pi * f * 1e6) ** 2 * 0.85e-9)
    assert table["tt"]["code0_range_ff"] == pytest.approx(c(5500) - c(5700))
    assert table["ss"]["code255_range_ff"] == pytest.approx(c(4400) - c(4550))
    assert table["tt"]["code0_ff"] == pytest.approx(c(5700) - c(6000))
    assert "code0_ff" not in table["ff"]
    with pytest.raises(kvco_doc.ReportError, match="code 0 for ss"):
        kvco_doc.write_table(table)


def test_study_without_a_point_fails():
    with pytest.raises(kvco_doc.ReportError):
        kvco_doc.varactor_table(points([5000.0, 5020.0, 5050.0]), {}, 0.85)


def test_missing_part_fails(tmp_path):
    with pytest.raises(kvco_study.StudyError, match="cannot read the ramp"):
        kvco_study.read_part("ramp", tmp_path)
    (tmp_path / "ramp.json").write_text("{garbled")
    with pytest.raises(kvco_study.StudyError, match="cannot read the ramp"):
        kvco_study.read_part("ramp", tmp_path)


@pytest.mark.parametrize("values, highest", [
    ([1.50, 1.60, 1.64, 1.66], 2), ([1.50, 1.60, 1.65, 1.66], 2), ([1.50, 1.60, 1.651, 1.64], 1),
    ([1.66, 1.50], None), ([1.40, 1.50], 1)])
def test_highest_code_within_the_rating(values, highest):
    assert kvco_doc.highest_within_rating(values, 1.65) == highest


def test_code_table_with_a_missing_voltage_fails():
    with pytest.raises(kvco_doc.ReportError):
        kvco_doc.highest_within_rating([1.5, float("nan")], 1.65)
