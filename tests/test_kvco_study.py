import copy
import math
import re

import numpy as np
import pytest

from spice_runs import figures, run_folder, start
from tankcells import kvco, kvco_study, sizing, varactor


@pytest.fixture(scope="module")
def design():
    return sizing.load(sizing.PARAMETERS)


@pytest.fixture(scope="module")
def params(design):
    return varactor.VaractorParams.from_design(design)


def with_switches(design, enables):
    changed = copy.deepcopy(design)
    changed["varactor"]["switch"] = [{"enable": enable, "park": "VDD"} for enable in enables]
    changed["varactor"]["group"] = [group for group in changed["varactor"]["group"]
                                    if group["bias"] in ("VCTRL", *enables)]
    return varactor.VaractorParams.from_design(changed)


# POINTS
def test_boundary_codes_of_the_two_msbs(params):
    assert kvco_study.boundary_codes(params) == [0, 63, 64, 127, 128, 191, 192, 255]


def test_boundary_codes_of_one_msb(design):
    assert kvco_study.boundary_codes(with_switches(design, ["CAP[7]"])) == [0, 127, 128, 255]


def test_boundary_codes_without_switches(design):
    assert kvco_study.boundary_codes(with_switches(design, [])) == [0, 255]


def test_vctrl_points_in_tenths(design):
    assert kvco_study.vctrl_points(design) == [0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0]


def test_vctrl_range_off_the_step_is_refused(design):
    changed = copy.deepcopy(design)
    changed["varactor"]["vctrl_max"] = 0.95
    with pytest.raises(kvco_study.StudyError, match="whole number"):
        kvco_study.vctrl_points(changed)


# GATE TIME CONSTANT
def test_time_constant_of_group_a_by_hand(design):
    # 12 um of rppd 0.5 um wide, a 35.1 um MIM and 80 fingers of 2/0.15 um
    resistance = 254.0 * 12 / 0.5 + 140.0
    coupling = 1.5 * 35.1 ** 2 + 0.04 * 4 * 35.1
    device = 12.5 * 80 * 2.0 * 0.15
    assert resistance == pytest.approx(6236.0)
    assert kvco_study.gate_time_constants_ns(design)["A"] == pytest.approx(
        resistance * (coupling + device) * 1e-6, rel=1e-9)


def test_window_opens_after_three_time_constants(design):
    start, stop = kvco_study.window_ns(design)
    assert start >= 3 * max(kvco_study.gate_time_constants_ns(design).values())
    assert stop - start == kvco_study.WINDOW_NS


def test_ramp_lasts_160_time_constants(design):
    text, hold, ramp = kvco_study.ramp_deck(design, "tt", 0)
    # 0.8 V of points in 160 time constants, and 0.05 V more at each end at the same rate
    assert ramp * 0.8 / 0.9 >= 160 * max(kvco_study.gate_time_constants_ns(design).values())
    assert f"PWL(0 0.15 {hold:g}n 0.15 {hold + ramp:g}n 1.05)" in text


GROUP_STEP = """Gate bias step of varactor group A
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
Vdd vdd 0 1.2
Vtank tank 0 1.2
Vctrl ctrl 0 PWL(0 0.6 1n 0.6 1.001n 0.7)
XC tank gate cap_cmim w=35.1u l=35.1u
XM vdd gate vdd vdd sg13_lv_pmos w=2u l=0.15u ng=1 m=80
XR gate ctrl 0 rppd w=0.5u l=12u
.control
set num_threads=1
tran 10p 100n
meas tran t63 when v(gate)=0.6632 rise=1
let tau_ns = (t63 - 1.001e-9) * 1e9
print tau_ns
.endc
.end
"""


def test_time_constant_against_a_step_of_the_gate_bias(design, tmp_path):
    # the varactor sits at VCTRL 0.6 V, near full inversion, where the parameter's bound holds
    folder = run_folder(tmp_path)
    (folder / "step.sp").write_text(GROUP_STEP)
    output, _ = start(folder, "step.sp").communicate()
    simulated = figures(output)["tau_ns"]
    assert simulated == pytest.approx(kvco_study.gate_time_constants_ns(design)["A"], rel=0.10)


# DECK
def test_deck_moves_to_the_corner(design):
    text = kvco_study.deck(design, "ss", 255, 0.2)
    assert ".param vdd=1.14" in text and "mos_ss" in text and "res_wcs" in text and "cap_wcs" in text
    assert ".param code=255" in text and ".param vctrl=0.2" in text and ".param bias=4" in text


def test_deck_measures_every_gate_against_its_well(design, params):
    text = kvco_study.deck(design, "tt", 0, 0.6)
    for group in params.groups:
        for side, _ in varactor.SIDES:
            gate = params.gate_net(group, side).lower()
            assert f"meas tran low_{gate} min gate_well" in text
            assert f"meas tran high_{gate} max gate_well" in text
    assert "let gate_well = v(xvar.gbp) - v(xvar.wb)" in text
    assert "let gate_well = v(xvar.gap) - v(supply)" in text


@pytest.mark.parametrize("code", [-1, 256, True, 1.0])
def test_deck_refuses_a_capbank_code_out_of_range(design, code):
    with pytest.raises(kvco_study.StudyError, match="capbank code"):
        kvco_study.deck(design, "tt", code, 0.6)


def test_deck_refuses_a_bias_code_out_of_range(design):
    with pytest.raises(kvco_study.StudyError, match="BIAS code"):
        kvco_study.deck(design, "tt", 0, 0.6, bias=8)


def test_deck_refuses_a_template_without_the_varactor(design):
    text = kvco_study.DECK.read_text().replace(".include netlist/varactor.spice\n", "")
    with pytest.raises(kvco_study.StudyError, match="varactor"):
        kvco_study.deck(design, "tt", 0, 0.6, text=text)


def test_deck_refuses_a_template_without_gate_measures(design):
    text = kvco_study.DECK.read_text().replace("* GATES\n", "")
    with pytest.raises(kvco_study.StudyError, match="GATES"):
        kvco_study.deck(design, "tt", 0, 0.6, text=text)


def test_stand_in_is_the_pads_and_buffers_at_every_corner(design):
    # 27 fF, and 4150 ohm of pad loss beside 2 x 2360 ohm of buffer loss, all differential
    for corner in ("tt", "ss", "ff"):
        capacitance, loss = kvco_study.stand_in(design)
        assert capacitance == pytest.approx(0.027)
        assert loss == pytest.approx(1 / (1 / 4150 + 1 / 4720))
        assert 2200 < loss < 2220


@pytest.mark.parametrize("key, value, message", [("stand_in_ff", 0.0, "stand_in_ff"),
                                                 ("pad_loss_ohm", -1.0, "pad_loss_ohm"),
                                                 ("buffer_loss_ohm", "2k", "buffer_loss_ohm")])
def test_bad_stand_in_is_refused(design, key, value, message):
    changed = copy.deepcopy(design)
    changed["kvco"][key] = value
    with pytest.raises(sizing.SizingError, match=message):
        kvco_study.stand_in(changed)


def test_missing_stand_in_is_refused(design):
    changed = copy.deepcopy(design)
    del changed["kvco"]["pad_loss_ohm"]
    with pytest.raises(sizing.SizingError, match="pad_loss_ohm"):
        kvco_study.stand_in(changed)


def test_taking_out_a_missing_cell_is_refused():
    with pytest.raises(kvco_study.StudyError):
        kvco_study._without("Xbank a b capbank\n", "Xvar ")


# SLOPES
def points_of(frequencies, corner="tt", code=0):
    return [{"corner": corner, "code": code, "vctrl": vctrl, "frequency_mhz": frequency}
            for vctrl, frequency in frequencies]


def test_slopes_of_each_corner_and_code():
    points = points_of([(0.2, 5000.0), (0.3, 5020.0), (0.4, 5050.0)])
    points += points_of([(0.4, 4430.0), (0.2, 4400.0), (0.3, 4410.0)], "ss", 255)
    rows = kvco_study.slopes(points)
    found = {(row["corner"], row["code"], row["v_low"]): row["kvco"] for row in rows}
    assert found == pytest.approx({("tt", 0, 0.2): 200.0, ("tt", 0, 0.3): 300.0,
                                   ("ss", 255, 0.2): 100.0, ("ss", 255, 0.3): 200.0})


def test_slopes_of_a_code_with_one_point_fail():
    with pytest.raises(kvco.KvcoError):
        kvco_study.slopes(points_of([(0.2, 5000.0)]))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_voltage_takes_the_largest_of_any_device(order):
    values = [1.2, 1.3, 1.1][::order]
    row = {"vgd_max_v": values[0], "vgs_max_v": values[1], "switch_max_v": values[2],
           "gate_low_v": -1.6, "gate_high_v": 0.9}
    assert kvco_study.worst_voltage(row) == pytest.approx(1.6)
    row["gate_low_v"] = -0.5
    assert kvco_study.worst_voltage(row) == pytest.approx(1.3)


VOLTAGE_ROW = {"corner": "ff", "bias": 6, "vctrl": 0.2, "vgd_max_v": 1.2, "vgs_max_v": 1.3, "switch_max_v": 1.1,
               "gate_low_v": -1.6, "gate_high_v": 0.9}


@pytest.mark.parametrize("name", kvco_study.VOLTAGES)
@pytest.mark.parametrize("bad", [math.nan, math.inf, None, "1.2", True])
def test_worst_voltage_refuses_a_bad_figure_in_any_place(name, bad):
    row = dict(VOLTAGE_ROW)
    if bad is None:
        del row[name]
    else:
        row[name] = bad
    with pytest.raises(kvco_study.StudyError, match=f"corner ff, bias 6, vctrl 0.2 has no finite {name}"):
        kvco_study.worst_voltage(row)


# RAMP
def chirp(points, slope=250.0, hold_ns=5.0, ramp_ns=450.0, step_s=2e-12):
    time = np.arange(0, (hold_ns + ramp_ns) * 1e-9, step_s)
    vctrl = np.clip(0.15 + 0.9 * (time - hold_ns * 1e-9) / (ramp_ns * 1e-9), 0.15, 1.05)
    frequency = 5000e6 + slope * 1e6 * (vctrl - 0.2) + 30e6 * np.sin(3 * vctrl) ** 2
    phase = 2 * np.pi * np.cumsum(frequency) * step_s
    return time, np.sin(phase), lambda v: 5000 + slope * (v - 0.2) + 30 * np.sin(3 * v) ** 2


def test_ramp_frequencies_follow_the_control_voltage():
    points = [0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0]
    time, wave, truth = chirp(points)
    found = kvco_study.ramp_frequencies(time, wave, 5.0, 450.0, points)
    for point, frequency in found:
        assert frequency == pytest.approx(truth(point), abs=0.3)


def test_ramp_that_does_not_oscillate_fails():
    time = np.linspace(0, 400e-9, 10000)
    with pytest.raises(kvco_study.StudyError):
        kvco_study.ramp_frequencies(time, np.full_like(time, 0.3), 5.0, 395.0, [0.2, 1.0])


@pytest.mark.parametrize("order", [1, -1])
def test_nearest_code_to_a_frequency(order):
    # capacitance linear in code: 1/f^2 from 1/5700^2 at code 0 to 1/4400^2 at code 255
    points = [{"corner": "tt", "code": code, "vctrl": 0.6, "frequency_mhz": frequency}
              for code, frequency in ((0, 5700.0), (255, 4400.0))][::order]
    share = (1 / 5000 ** 2 - 1 / 5700 ** 2) / (1 / 4400 ** 2 - 1 / 5700 ** 2)
    assert kvco_study.nearest_code(points, "tt", 5000.0, 0.6) == round(255 * share)


def test_nearest_code_without_the_end_codes_fails():
    with pytest.raises(kvco_study.StudyError):
        kvco_study.nearest_code([{"corner": "tt", "code": 0, "vctrl": 0.6, "frequency_mhz": 5700.0}],
                                "tt", 5000.0, 0.6)


def band_ends(top_mhz, bottom_mhz):
    return [{"corner": "tt", "code": 0, "vctrl": 0.6, "frequency_mhz": top_mhz},
            {"corner": "tt", "code": 255, "vctrl": 0.6, "frequency_mhz": bottom_mhz}]


@pytest.mark.parametrize("bottom_mhz, code", [(5700.0, None), (5699.0, 255), (5701.0, 0)],
                         ids=["equal ends", "falling by 1 MHz", "rising by 1 MHz"])
def test_nearest_code_with_equal_band_ends_fails(bottom_mhz, code):
    if code is None:
        with pytest.raises(kvco_study.StudyError, match="codes 0 and 255 at tt, 0.6 V give the same frequency"):
            kvco_study.nearest_code(band_ends(5700.0, bottom_mhz), "tt", 5000.0, 0.6)
    else:
        assert kvco_study.nearest_code(band_ends(5700.0, bottom_mhz), "tt", 5000.0, 0.6) == code


@pytest.mark.parametrize("top_mhz, target_mhz, message", [
    (0.0, 5000.0, "frequency of tt, code 0, 0.6 V is 0.0"),
    (math.nan, 5000.0, "frequency of tt, code 0, 0.6 V is nan"),
    (-5700.0, 5000.0, "frequency of tt, code 0, 0.6 V is -5700.0"),
    ("5700", 5000.0, "frequency of tt, code 0, 0.6 V is '5700'"),
    (5700.0, 0.0, "target frequency is 0.0"),
    (5700.0, math.inf, "target frequency is inf")])
def test_nearest_code_refuses_a_bad_frequency(top_mhz, target_mhz, message):
    with pytest.raises(kvco_study.StudyError, match=message):
        kvco_study.nearest_code(band_ends(top_mhz, 4400.0), "tt", target_mhz, 0.6)


# PARTS
def test_part_read_back(tmp_path):
    (tmp_path / "edge.json").write_text('{"difference_pct": 0.21, "runs": [1, 2]}')
    assert kvco_study.read_part("edge", tmp_path) == {"difference_pct": 0.21, "runs": [1, 2]}


def test_part_not_in_utf8_fails(tmp_path):
    (tmp_path / "study.json").write_bytes(b'{"corner": "tt", "note": "\xb5s"}')
    with pytest.raises(kvco_study.StudyError, match="study results .*study.json: not UTF-8"):
        kvco_study.read_part("study", tmp_path)


@pytest.mark.parametrize("constant", ["NaN", "Infinity", "-Infinity"])
def test_part_with_a_non_finite_number_fails(tmp_path, constant):
    (tmp_path / "edge.json").write_text(f'{{"difference_pct": {constant}}}')
    with pytest.raises(kvco_study.StudyError, match=f"edge results .*edge.json: {constant} in place of a number"):
        kvco_study.read_part("edge", tmp_path)


# REUSE
def test_finished_run_of_the_same_deck_is_reused(tmp_path):
    (tmp_path / "run.sp").write_text("deck\n")
    (tmp_path / "wave.txt").write_text("0 0\n")
    (tmp_path / "run.log").write_text("amplitude_v = 1.0\n")
    assert kvco_study.finished(tmp_path, "deck\n")
    assert kvco_study._ngspice(tmp_path, "deck\n", reuse=True) == (0, "amplitude_v = 1.0\n")


@pytest.mark.parametrize("missing", ["run.sp", "wave.txt", "run.log"])
def test_unfinished_or_other_run_is_not_reused(tmp_path, missing):
    for name, text in (("run.sp", "deck\n"), ("wave.txt", "0 0\n"), ("run.log", "figures\n")):
        if name != missing:
            (tmp_path / name).write_text(text)
    assert not kvco_study.finished(tmp_path, "deck\n")
    (tmp_path / "run.sp").write_text("deck\n")
    (tmp_path / "wave.txt").write_text("0 0\n")
    (tmp_path / "run.log").write_text("figures\n")
    assert not kvco_study.finished(tmp_path, "other deck\n")


# QUALITY
def test_loaded_q_against_the_peak_impedance_by_hand(design, tmp_path):
    # a parallel tank at resonance has Q = R / (omega L), with L the whole bondwire and leads
    run = kvco_study.tank_quality(design, "ss", 255, 0.2, folder=tmp_path)
    inductance = sizing.size(design).total_nh * 1e-9
    hand = run["peak_ohm"] / (2 * math.pi * run["resonance_mhz"] * 1e6 * inductance)
    assert run["q"] == pytest.approx(hand, rel=0.03)
    assert 5 < run["q"] < 50


def test_quality_deck_without_the_rf_model_is_refused():
    with pytest.raises(kvco_study.StudyError, match="RF model once"):
        kvco_study._model(".control\ntran 1p 1n\n.endc\n", False)


def test_varactor_quality_of_a_missing_netlist_fails(design, tmp_path):
    with pytest.raises(kvco_study.StudyError, match="cannot read netlist"):
        kvco_study.varactor_quality(design, tmp_path / "none.spice", "ss", True, folder=tmp_path)


def test_garbled_netlist_for_the_study_fails(tmp_path):
    garbled = tmp_path / "cell.spice"
    garbled.write_text(".subckt cell A B\nX0 A B sg13_lv_nmos w=1u l=0.13u\n.ends cell\n")
    with pytest.raises(kvco_study.StudyError, match="four nets and a model"):
        kvco_study.cell_netlist(garbled)
