import math

import pytest

from tankcells import kvco_doc, kvco_study, sizing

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


@pytest.mark.parametrize("middle_mhz, passes", [(5000.0, False), (5000.001, True)], ids=["flat", "rising 10 kHz/V"])
def test_ramp_against_a_flat_step_fails(middle_mhz, passes):
    study = points([5000.0, middle_mhz, 5050.0])
    ramp = {"corner": "tt", "code": 0, "points": [[0.2, 5000.0], [0.3, 5021.0], [0.4, 5050.0]]}
    if passes:
        assert kvco_doc.ramp_differences(study, ramp)[0][2] == pytest.approx(0.01)
    else:
        with pytest.raises(kvco_doc.ReportError, match="slope from 0.2 to 0.3 V is zero"):
            kvco_doc.ramp_differences(study, ramp)


def test_flat_ramp_against_a_rising_step():
    study = points([5000.0, 5020.0, 5050.0])
    ramp = {"corner": "tt", "code": 0, "points": [[0.2, 5000.0], [0.3, 5000.0], [0.4, 5050.0]]}
    assert kvco_doc.ramp_differences(study, ramp)[0][4] == pytest.approx(-100.0)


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


@pytest.mark.parametrize("order", [1, -1], ids=["nan first", "nan last"])
def test_ramp_difference_not_a_number_is_reported(order):
    compared = [(0.2, 0.3, 200.0, 200.0, math.nan), (0.3, 0.4, 300.0, 318.0, 6.0)][::order]
    found = kvco_doc.failures(compared, {"difference_pct": 0.2})
    assert sorted(found) == ["the ramp difference from 0.2 to 0.3 V is not a finite number",
                             "the ramp differs from the steps by more than the tolerance"]


@pytest.mark.parametrize("order", [1, -1], ids=["nan first", "nan last"])
def test_ramp_difference_not_a_number_within_tolerance_is_reported(order):
    compared = [(0.2, 0.3, 200.0, 200.0, math.nan), (0.3, 0.4, 300.0, 303.0, 1.0)][::order]
    assert kvco_doc.failures(compared, {"difference_pct": 0.2}) == [
        "the ramp difference from 0.2 to 0.3 V is not a finite number"]


@pytest.mark.parametrize("edge_pct", [math.nan, math.inf, -math.inf])
def test_edge_difference_not_a_number_is_reported(edge_pct):
    compared = [(0.2, 0.3, 200.0, 200.0, 0.0)]
    assert kvco_doc.failures(compared, {"difference_pct": edge_pct}) == ["the edge difference is not a finite number"]


def test_edge_difference_not_a_number_is_refused_on_reading(tmp_path):
    (tmp_path / "edge.json").write_text('{"edge": {"difference_pct": NaN}}')
    with pytest.raises(kvco_study.StudyError, match="edge.json: NaN in place of a number"):
        kvco_study.read_part("edge", tmp_path)


@pytest.mark.parametrize("compared, check, message", [
    ([], {"difference_pct": 0.2}, "no step of the ramp"),
    ([(0.2, 0.3, 200.0, 200.0, "1.0")], {"difference_pct": 0.2}, "ramp difference from 0.2 to 0.3 V is '1.0'"),
    ([(0.2, 0.3, 200.0, 200.0, 1.0)], {}, "edge difference is None"),
    ([(0.2, 0.3, 200.0, 200.0, 1.0)], {"difference_pct": None}, "edge difference is None")])
def test_missing_or_garbled_comparison_fails(compared, check, message):
    with pytest.raises(kvco_doc.ReportError, match=message):
        kvco_doc.failures(compared, check)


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


def synthetic_study(corners=("ss", "ff")):
    """Codes 0 and 255 at each VCTRL step, with every figure of a study point."""
    rows = []
    for corner in corners:
        for code, base in ((0, 5600.0), (255, 4500.0)):
            for index in range(9):
                rows.append({"corner": corner, "code": code, "vctrl": round(0.2 + 0.1 * index, 1),
                             "frequency_mhz": base + 20.0 * index + index * index, "amplitude_v": 1.0,
                             "core_ma": 3.6, "tail_node_v": 0.5, "vgd_max_v": 1.3, "vgs_max_v": 1.2,
                             "switch_max_v": 1.2, "gate_low_v": -1.4, "gate_high_v": 1.0})
    return rows


def test_report_of_the_study_alone_names_what_did_not_run():
    text, compared, check, measured = kvco_doc.render({"study": synthetic_study()}, sizing.load(sizing.PARAMETERS))
    assert text.count("Not run on this design") == 5
    assert compared is None and check is None
    assert set(measured) == {"ss", "ff"}
    assert "tank at ss, ff with the extracted" in text
    assert kvco_doc.failures(compared, check) == []


def test_report_without_the_study_fails():
    with pytest.raises(kvco_doc.ReportError, match="study part has not run"):
        kvco_doc.render({}, sizing.load(sizing.PARAMETERS))


@pytest.mark.parametrize("order", [1, -1])
def test_least_varactor_q_in_either_order(order):
    points = [{"vctrl": 0.2, "c_ff": 300.0, "q": 35.0, "loss_ms": 0.2},
              {"vctrl": 0.6, "c_ff": 280.0, "q": 21.5, "loss_ms": 0.25},
              {"vctrl": 1.0, "c_ff": 250.0, "q": 30.0, "loss_ms": 0.2}]
    quality = {"frequency_ghz": 4.6, "tank": [],
               "varactor": [{"netlist": "extracted", "enabled": True, "rf": True, "points": points[::order]}]}
    text = "\n".join(kvco_doc._quality_section(quality))
    row = next(line for line in text.splitlines() if line.startswith("extracted"))
    assert row.split()[3:8] == ["35.0", "30.0", "21.5", "0.6", "300.0"]
