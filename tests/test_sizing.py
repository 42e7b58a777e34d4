import copy
import math
from pathlib import Path

import numpy as np
import pytest

from tankcells import gmid, sizing
from tankcells.sizing import SizingError

CASES = Path(__file__).resolve().parent / "cases"
PI = math.pi

# hand values from the design parameters, worked without the sizing code
L_TOTAL = 0.8e-9 + 2 * 100 * 0.25e-12
F_TOP_SS = 5380e6 * 1.015
F_BOTTOM_FF = 4600e6 * 0.985
C_TOP_SS = 1 / ((2 * PI * F_TOP_SS) ** 2 * L_TOTAL)
C_BOTTOM_FF = 1 / ((2 * PI * F_BOTTOM_FF) ** 2 * L_TOTAL)
TOP_FACTOR = {"tt": 1.0, "ss": 0.5 * 1.1 + 0.5 * 1.04, "ff": 0.5 * 0.9 + 0.5 * 0.96}
BOTTOM_FACTOR = {"tt": 1.0, "ss": 0.75 * 1.1 + 0.25 * 1.04, "ff": 0.75 * 0.9 + 0.25 * 0.96}
C_TOP_TT = C_TOP_SS / TOP_FACTOR["ss"]
C_BOTTOM_TT = C_BOTTOM_FF / BOTTOM_FACTOR["ff"]
F_TOP_TT = F_TOP_SS * math.sqrt(TOP_FACTOR["ss"])
F_BOTTOM_TT = F_BOTTOM_FF * math.sqrt(BOTTOM_FACTOR["ff"])
R_SS = 18 * 2 * PI * 5e9 * L_TOTAL
R_WINDOW = 18 * 2 * PI * 4600e6 * L_TOTAL
TAIL_WINDOW = PI * 0.45 / R_WINDOW


def tail_from_table(corner, code):
    for line in Path("design/tail_ma.csv").read_text().splitlines()[2:]:
        name, number, value = line.split(",")
        if name == corner and int(number) == code:
            return float(value) * 1e-3
    raise AssertionError(f"no {corner} code {code} in the tail table")


def varactor_from_table(corner, column):
    lines = Path("design/varactor_ls.csv").read_text().splitlines()
    names = lines[1].split(",")
    for line in lines[2:]:
        cells = line.split(",")
        if cells[0] == corner:
            return float(cells[names.index(column)]) * 1e-15
    raise AssertionError(f"no {corner} in the varactor table")


def write_varactor(params, folder, rows=None, header=None):
    """A varactor table in folder, each corner's row given as text or taken from the committed table."""
    lines = Path("design/varactor_ls.csv").read_text().splitlines()
    if header is not None:
        lines[0] = header
    committed = {line.split(",")[0]: line for line in lines[2:]}
    body = [row if rows is None else f"{corner},{row}" for corner, row in (rows or committed).items()]
    path = folder / "varactor_ls.csv"
    path.write_text("\n".join(lines[:2] + body) + "\n")
    params["varactor"]["table"] = str(path)
    return path


def varactor_rows(**changes):
    """Committed rows with the code 255 and code 0 ranges of every corner changed."""
    rows = {}
    for corner in ("tt", "ss", "ff"):
        low = changes.get("code0_ff", varactor_from_table(corner, "code0_ff") * 1e15)
        top = changes.get("code0_range_ff", varactor_from_table(corner, "code0_range_ff") * 1e15)
        bottom = changes.get("code255_range_ff", varactor_from_table(corner, "code255_range_ff") * 1e15)
        rows[corner] = f"{low!r},{top!r},{bottom!r}"
    return rows


TAIL_TT = tail_from_table("tt", 4)
RANGE_TT = varactor_from_table("tt", "code255_range_ff")
TOP_RANGE_TT = varactor_from_table("tt", "code0_range_ff")
TAIL_SS = tail_from_table("ss", 4)


def close(value, expected, tolerance=1e-3):
    return math.isclose(value, expected, rel_tol=tolerance)


@pytest.fixture(scope="module")
def design():
    return sizing.load(sizing.PARAMETERS)


@pytest.fixture(scope="module")
def nominal(design):
    return sizing.size(design)


@pytest.fixture
def params(design):
    return copy.deepcopy(design)


def refused(params, *words):
    with pytest.raises(SizingError) as error:
        sizing.size(params)
    for word in words:
        assert word in str(error.value)


# TANK
def test_bondwire_loss_against_hand_values(nominal):
    assert close(sizing.bondwire_series_ohm(0.8e-9, 30, 4e9), 0.6702)
    assert close(nominal.bondwire_series_ohm, 0.6702)
    assert close(nominal.bondwire_q_reference, 30.0)
    assert close(nominal.bondwire_q, 37.5)
    assert close(nominal.bondwire_parallel_ohm, 942.5)


def test_lead_inductance_is_in_series(nominal):
    assert close(nominal.lead_nh, 0.050)
    assert close(nominal.total_nh, 0.850)


def test_tank_capacitance_against_hand_value():
    assert close(sizing.tank_capacitance_pf(5.0e9, 0.8e-9), 1.2665)
    assert close(sizing.tank_frequency_hz(1.2665, 0.8e-9), 5.0e9)


def test_band_ends_solved_from_the_corner_ends(nominal):
    assert close(nominal.top_solved_pf, C_TOP_SS * 1e12)
    assert close(nominal.bottom_solved_pf, C_BOTTOM_FF * 1e12)
    assert close(nominal.top_tt_pf, C_TOP_TT * 1e12)
    assert close(nominal.bottom_tt_pf, C_BOTTOM_TT * 1e12)
    assert close(nominal.top_tt_mhz, F_TOP_TT / 1e6)
    assert close(nominal.bottom_tt_mhz, F_BOTTOM_TT / 1e6)
    assert close(nominal.tuning_range_pf, (C_BOTTOM_TT - C_TOP_TT) * 1e12)


def test_band_ends_at_every_corner(nominal):
    for corner in sizing.CORNERS:
        assert close(getattr(nominal, f"{corner}_code0_mhz"), F_TOP_TT / math.sqrt(TOP_FACTOR[corner]) / 1e6)
        assert close(getattr(nominal, f"{corner}_code255_mhz"), F_BOTTOM_TT / math.sqrt(BOTTOM_FACTOR[corner]) / 1e6)
    assert close(nominal.ss_code0_mhz, 5460.7)
    assert close(nominal.ff_code255_mhz, 4531.0)


def test_cap_factors_read_from_the_kit(nominal):
    assert (nominal.tt_cmim_factor, nominal.ss_cmim_factor, nominal.ff_cmim_factor) == pytest.approx((1.0, 1.1, 0.9))


def test_swapped_kit_factors_follow_the_file(params):
    params["kit"]["cap_corner_lib"] = str(CASES / "cornerCAP_swapped.lib")
    refused(params, "code 0 at ff", "tank.top_corner")

    params["tank"]["top_corner"] = "ff"
    params["tank"]["bottom_corner"] = "ss"
    swapped = sizing.size(params)
    assert swapped.ss_cmim_factor == pytest.approx(0.9)
    assert swapped.ff_cmim_factor == pytest.approx(1.1)
    assert close(swapped.top_tt_pf, C_TOP_SS * 1e12 / (0.5 * 1.1 + 0.5 * 0.96))
    assert close(swapped.bottom_tt_pf, C_BOTTOM_FF * 1e12 / (0.75 * 0.9 + 0.25 * 1.04))
    assert close(swapped.ff_code0_mhz, 5460.7)
    assert close(swapped.band_factor, (swapped.ss_code0_mhz / swapped.ff_code255_mhz) ** 3)


def test_wider_kit_factors_stretch_the_tt_band(params, nominal):
    params["kit"]["cap_corner_lib"] = str(CASES / "cornerCAP_wide.lib")
    params["capbank"]["parasitic_ff"] = {"low": 300.0, "high": 300.0}
    wide = sizing.size(params)
    assert wide.top_tt_pf < nominal.top_tt_pf
    assert wide.bottom_tt_pf > nominal.bottom_tt_pf
    assert close(wide.top_tt_pf, C_TOP_SS * 1e12 / (0.5 * 1.2 + 0.5 * 1.04))


def test_top_corner_must_be_the_slowest(params):
    params["tank"]["top_corner"] = "tt"
    refused(params, "code 0 at ss")


def test_bottom_corner_must_be_the_fastest(params):
    params["tank"]["bottom_corner"] = "tt"
    refused(params, "code 255 at ff")


# CAPBANK
NODE = 2.30e-15
FRINGE = 0.41e-15
FIXED = 22.1e-15


def hand_unit(lsb):
    mim = lsb + math.sqrt(lsb ** 2 + 2 * lsb * NODE)
    on = (mim + FRINGE) / 2
    off = (mim * NODE / (mim + NODE) + FRINGE) / 2
    return mim, on, off


def test_capbank_against_hand_values(nominal):
    capbank = C_BOTTOM_TT - C_TOP_TT - RANGE_TT
    lsb = capbank / 255
    mim, on, off = hand_unit(lsb)
    bank_off = 255 * off + FIXED
    assert close(nominal.capbank_range_pf, capbank * 1e12)
    assert close(nominal.lsb_ff, lsb * 1e15)
    assert close(nominal.unit_mim_ff, mim * 1e15)
    assert close(nominal.unit_on_ff - nominal.unit_off_ff, lsb * 1e15)
    assert close(nominal.capbank_off_ff, bank_off * 1e15)
    assert close(nominal.padding_low_parasitic_ff, (C_TOP_TT - 450e-15 - bank_off - 60e-15) * 1e15)
    assert close(nominal.padding_high_parasitic_ff, (C_TOP_TT - 585e-15 - bank_off - 60e-15) * 1e15)
    assert close(nominal.padding_low_parasitic_ff - nominal.padding_high_parasitic_ff, 135.0)


def test_unit_against_hand_values(nominal):
    # 2.103 fF steps with a 2.30 fF switch node: 5.86 fF of MIM, a 1.92 um square at 1.5 fF/um2 and 0.04 fF/um
    assert close(nominal.unit_mim_ff, 5.858, 1e-3)
    assert nominal.unit_mim_um == pytest.approx(1.92)
    side = nominal.unit_mim_um
    assert abs(1.5 * side ** 2 + 0.16 * side - nominal.unit_mim_ff) < 0.05
    assert close(nominal.unit_ratio, nominal.unit_on_ff / nominal.unit_off_ff)
    assert nominal.padding_units == 2


def test_larger_switch_node_needs_a_larger_unit(params, nominal):
    params["capbank"]["switch_node_ff"] = 4.62
    params["capbank"]["parasitic_ff"] = {"low": 300.0, "high": 300.0}
    larger = sizing.size(params)
    assert larger.unit_mim_ff > nominal.unit_mim_ff
    assert close(larger.unit_on_ff - larger.unit_off_ff, nominal.lsb_ff)
    assert larger.capbank_off_ff > nominal.capbank_off_ff


@pytest.mark.parametrize("key, value", [("switch_node_ff", -0.1), ("unit_fringe_ff", "0.4"), ("fixed_ff", None)])
def test_garbled_unit_parameters_refused(params, key, value):
    if value is None:
        del params["capbank"][key]
        refused(params, f"capbank.{key}")
    else:
        params["capbank"][key] = value
        refused(params, f"capbank.{key}")


def test_step_and_overlap_at_both_ends(nominal):
    lsb = (C_BOTTOM_TT - C_TOP_TT - RANGE_TT) / 255
    top_step = F_TOP_TT / 2 * lsb / C_TOP_TT / 1e6
    bottom_step = F_BOTTOM_TT / 2 * lsb / C_BOTTOM_TT / 1e6
    assert close(nominal.top_step_mhz, top_step)
    assert close(nominal.bottom_step_mhz, bottom_step)
    assert close(nominal.top_varactor_mhz, F_TOP_TT / 2 * TOP_RANGE_TT / C_TOP_TT / 1e6)
    assert close(nominal.bottom_overlap_mhz, F_BOTTOM_TT / 2 * RANGE_TT / C_BOTTOM_TT / 1e6 - bottom_step)
    assert nominal.top_step_mhz > nominal.bottom_step_mhz


@pytest.mark.parametrize("shift_ff, accepted", [(-0.01, True), (0.01, False)])
def test_padding_at_zero(params, nominal, shift_ff, accepted):
    params["capbank"]["parasitic_ff"]["high"] += nominal.padding_high_parasitic_ff + shift_ff
    if accepted:
        assert 0 < sizing.size(params).padding_high_parasitic_ff < 0.02
    else:
        refused(params, "cannot reach the top", "high parasitic")


def test_padding_low_end_refused(params, nominal):
    params["capbank"]["parasitic_ff"]["low"] += nominal.padding_low_parasitic_ff + 0.01
    params["capbank"]["parasitic_ff"]["high"] = params["capbank"]["parasitic_ff"]["low"]
    refused(params, "low parasitic")


def test_parasitic_ends_in_wrong_order(params):
    params["capbank"]["parasitic_ff"] = {"low": 585.0, "high": 450.0}
    refused(params, "capbank.parasitic_ff.low")


@pytest.mark.parametrize("scale, accepted", [(1.001, True), (0.999, False)])
def test_overlap_at_zero(params, scale, accepted, tmp_path):
    # overlap is zero where the varactor range equals one LSB, that is a 256th of the tuning range
    edge = (C_BOTTOM_TT - C_TOP_TT) * 1e15 / 256 * scale
    write_varactor(params, tmp_path, varactor_rows(code0_range_ff=edge, code255_range_ff=edge))
    params["capbank"]["parasitic_ff"] = {"low": 300.0, "high": 300.0}
    if accepted:
        assert 0 < sizing.size(params).top_overlap_mhz < 0.01
    else:
        refused(params, "adjacent codes leave a gap")


def test_varactor_covering_the_band_refused(params, tmp_path):
    write_varactor(params, tmp_path, varactor_rows(code255_range_ff=700.0))
    refused(params, "nothing to switch")


@pytest.mark.parametrize("rows, words", [
    ({"tt": "116.6,72.0,116.1", "ss": "111.5,72.3,120.6"}, ["no ff"]),
    ({"tt": "116.6,72.0,116.1", "ss": "111.5,72.3,120.6", "ff": "121.5,71.4,0.0"}, ["not above 0"]),
    ({"tt": "116.6,72.0,116.1", "ss": "111.5,72.3,120.6", "ff": "121.5,71.4q,111.3"}, ["unparsable"]),
    ({"tt": "116.6,72.0,116.1", "ss": "111.5,72.3", "ff": "121.5,71.4,111.3"}, ["3 values"]),
    ({"tt": "116.6,72.0,116.1", "ss": "111.5,72.3,120.6", "ff": "121.5,71.4,111.3", "xx": "116.6,72.0,116.1"},
     ["corner 'xx'"]),
    ({"tt": "116.6,72.0,116.1", "ss": "111.5,72.3,120.6", "ff": "121.5,71.4,111.3", " tt": "116.6,72.0,116.1"},
     ["corner ' tt'"]),
])
def test_garbled_varactor_table_refused(params, tmp_path, rows, words):
    write_varactor(params, tmp_path, rows)
    refused(params, "varactor table", *words)


def test_repeated_corner_in_the_varactor_table_refused(params, tmp_path):
    path = write_varactor(params, tmp_path)
    path.write_text(path.read_text() + "tt,116.6,72.0,116.1\n")
    refused(params, "repeats tt")


def test_varactor_table_without_its_generator_refused(params, tmp_path):
    write_varactor(params, tmp_path, header="# typed in")
    refused(params, "does not start", "tankcells.kvco_doc")


def test_missing_varactor_table_refused(params, tmp_path):
    params["varactor"]["table"] = str(tmp_path / "none.csv")
    refused(params, "cannot read varactor table")


@pytest.mark.xfail(strict=True, reason="the measured varactor at code 0 leaves no padding at the high parasitic "
                                       "estimate (Kvco note, band ends)")
def test_measured_varactor_at_code_0_fits_the_padding(params):
    params["varactor"]["min_ff"] = varactor_from_table("tt", "code0_ff") * 1e15
    assert sizing.size(params).padding_high_parasitic_ff >= 0


# BIAS AND AMPLITUDE
def test_tail_loss_and_amplitude_against_hand_values(nominal):
    assert close(nominal.ss_tail_ma, TAIL_SS * 1e3)
    assert close(nominal.ff_tail_ma, tail_from_table("ff", 4) * 1e3)
    assert close(nominal.tail_top_ma, max(tail_from_table(c, 7) for c in ("tt", "ss", "ff")) * 1e3)
    assert close(nominal.ss_loss_ohm, R_SS)
    assert close(nominal.tt_loss_ohm, 20 * 2 * PI * 5e9 * L_TOTAL)
    assert close(nominal.ss_amplitude_v, 2 / PI * TAIL_SS * R_SS)
    assert close(nominal.ss_side_amplitude_v, 1 / PI * TAIL_SS * R_SS)
    assert close(nominal.tt_efficiency, (2 / PI * TAIL_TT * nominal.tt_loss_ohm) ** 2
                 / (2 * nominal.tt_loss_ohm) / (TAIL_TT * 1.2))


def test_complementary_amplitude_refused(nominal):
    r = nominal.tt_loss_ohm
    with pytest.raises(SizingError, match="more than the supply gives"):
        sizing.check_efficiency("tt", 4 / PI * 4.2e-3 * r, r, 4.2e-3, 1.2)


@pytest.mark.parametrize("efficiency, accepted", [(0.999, True), (1.001, False)])
def test_efficiency_at_the_limit(efficiency, accepted):
    amplitude = math.sqrt(efficiency * 5e-3 * 1.2 * 2 * 500)
    if accepted:
        assert close(sizing.check_efficiency("tt", amplitude, 500, 5e-3, 1.2), efficiency, 1e-9)
    else:
        with pytest.raises(SizingError, match="at tt"):
            sizing.check_efficiency("tt", amplitude, 500, 5e-3, 1.2)


@pytest.mark.parametrize("scale, accepted", [(0.998, True), (1.002, False)])
def test_efficiency_limit_through_the_loaded_q(params, scale, accepted):
    # (2/pi)^2 I R / (2 VDD) reaches 1 at this loaded Q
    q_limit = 2 * 1.2 / ((2 / PI) ** 2 * TAIL_TT * 2 * PI * 5e9 * L_TOTAL)
    params["tank"]["loaded_q"]["tt"] = q_limit * scale
    if accepted:
        assert 0.99 < sizing.size(params).tt_efficiency < 1
    else:
        refused(params, "at tt")


# PAIR
def test_pair_gm_against_hand_values(nominal):
    assert close(nominal.window_loss_ohm, R_WINDOW)
    assert close(nominal.window_tail_ma, TAIL_WINDOW * 1e3)
    assert close(nominal.gm_ms, 3 * 2 / R_WINDOW * 1e3)
    assert close(nominal.drain_ma, TAIL_WINDOW / 2 * 1e3)
    assert close(nominal.gm_over_id, 3 * 2 / R_WINDOW / (TAIL_WINDOW / 2))


def test_pair_gm_matches_the_plan(nominal):
    assert close(nominal.window_loss_ohm, 442, 0.002)
    assert close(nominal.window_tail_ma, 3.2, 0.002)
    assert close(nominal.gm_ms, 13.6, 0.005)


def test_pair_width_from_the_table(params, nominal):
    assert close(nominal.pair_width_needed_um, nominal.drain_ma * 1e3 / nominal.current_density_ua_per_um)
    assert nominal.pair_width_um == nominal.pair_fingers * params["pair"]["finger_um"]
    assert nominal.pair_width_um >= nominal.pair_width_needed_um
    assert nominal.pair_fingers % 4 == 0
    assert nominal.pair_fingers_per_unit * 2 == nominal.pair_fingers
    assert nominal.pair_fingers_per_unit % 2 == 0


@pytest.mark.parametrize("width, units, fingers", [
    (40.0, 2, 8), (40.01, 2, 12), (44.998, 2, 12), (5.0, 1, 2), (5.01, 1, 2), (10.01, 1, 4), (0.1, 3, 6),
])
def test_fingers_round_up(width, units, fingers):
    assert sizing.fingers_for(width, 5.0, units) == fingers


def test_current_density_interpolation():
    _, table = sizing.read_gmid_table(CASES / "gmid_small.csv")
    assert close(sizing.current_density_at(table, 15.0), math.sqrt(1e-6 * 1e-5))
    assert close(sizing.current_density_at(table, 7.5), math.sqrt(1e-5 * 4e-5))
    assert close(sizing.current_density_at(table, 20.0), 1e-6)
    with pytest.raises(SizingError, match="above the table's largest"):
        sizing.current_density_at(table, 20.5)
    with pytest.raises(SizingError, match="below the table's smallest"):
        sizing.current_density_at(table, 4.5)


def test_gm_over_id_beyond_the_table_refused(params):
    params["pair"]["startup_margin"] = 30.0
    refused(params, "above the table's largest")


def test_stale_table_refused(params):
    params["pair"]["gmid_table"] = str(CASES / "gmid_stale.csv")
    refused(params, "l_um=0.2", "tankcells.gmid")


def test_missing_table_refused(params):
    params["pair"]["gmid_table"] = str(CASES / "no_such_table.csv")
    refused(params, "no_such_table.csv")


def gmid_case(params, folder, vgs, column, value):
    """The committed gm/Id table with one cell of the row at vgs replaced."""
    lines = Path("design/gmid_lv_nmos.csv").read_text().splitlines()
    index = sizing.GMID_COLUMNS.index(column)
    for number, line in enumerate(lines):
        cells = line.split(",")
        if cells[0] == vgs:
            cells[index] = value
            lines[number] = ",".join(cells)
    path = folder / "gmid_lv_nmos.csv"
    path.write_text("\n".join(lines) + "\n")
    params["pair"]["gmid_table"] = str(path)
    return path


# the pair interpolates between the rows at 0.640 and 0.650 V, the row at 0.100 V is never used
@pytest.mark.parametrize("vgs", ["0.640", "0.100"])
@pytest.mark.parametrize("column", ["id_per_um", "gm_per_um", "gm_over_id"])
@pytest.mark.parametrize("value", ["0", "-1e-12", "-2.974158e-05"])
def test_gmid_value_not_above_0_refused(params, tmp_path, vgs, column, value):
    gmid_case(params, tmp_path, vgs, column, value)
    refused(params, "gm/Id table", f"has a {column} of {float(value):g}", "not above 0")


def test_committed_gmid_table_above_0():
    _, table = sizing.read_gmid_table("design/gmid_lv_nmos.csv")
    assert np.all(table[:, 1:] > 0)


def test_garbled_gmid_table_refused(params, tmp_path):
    gmid_case(params, tmp_path, "0.640", "id_per_um", "2.97q-05")
    refused(params, "gm/Id table", "unparsable")


def test_pair_gm_from_ngspice(nominal, design):
    """Second simulation of the sized device at the drain current it is sized for."""
    corner = design["corners"]["ss"]
    header = [
        "* sized pair device",
        f".lib cornerMOSlv.lib mos_{corner['process']}",
        f".temp {corner['temp']:g}",
        "Vdrain drain 0 0.7",
    ]
    device = (f"Xdevice drain gate 0 0 sg13_lv_nmos w={nominal.pair_width_um:g}u "
              f"l={design['pair']['l_um']:g}u ng={nominal.pair_fingers}")

    sweep = "\n".join(header + ["Vgate gate 0 0", device, ".control", "set num_threads=1",
                                "dc Vgate 0.3 1.0 0.001", "wrdata sweep.txt -i(Vdrain)", ".endc", ".end", ""])
    data = gmid.read_columns(gmid.run_ngspice(sweep, ["sweep.txt"])["sweep.txt"], 2, 701)
    target = nominal.drain_ma * 1e-3
    vgs = float(np.interp(target, data[:, 1], data[:, 0]))

    point = "\n".join(header + [f"Vgate gate 0 dc {vgs:.6f} ac 1", device, ".control", "set num_threads=1",
                                "op", "let drain_current = -i(Vdrain)", "wrdata op.txt drain_current",
                                "ac lin 1 1k 1k", "let gm = mag(i(Vdrain))", "wrdata ac.txt gm",
                                ".endc", ".end", ""])
    texts = gmid.run_ngspice(point, ["op.txt", "ac.txt"])
    drain = gmid.read_columns(texts["op.txt"], 2, 1)[0, 1]
    gm = gmid.read_columns(texts["ac.txt"], 2, 1)[0, 1]
    assert close(drain, target, 0.005)
    assert nominal.gm_ms * 1e-3 <= gm <= 1.3 * nominal.gm_ms * 1e-3


def test_gmid_table_is_current():
    assert gmid.main(["--check"]) == 0


def test_ngspice_missing_fails(monkeypatch):
    monkeypatch.setenv("PATH", str(CASES))
    with pytest.raises(gmid.SimulationError, match="ngspice is not on PATH"):
        gmid.run_ngspice("* empty\n.end\n", ["out.txt"])


# KVCO
def test_kvco_against_hand_values(nominal):
    slope = TOP_RANGE_TT / 0.8
    f = F_TOP_TT
    assert close(sizing.kvco_hz_per_v(f, L_TOTAL, slope), f / (2 * C_TOP_TT) * slope)
    assert close(nominal.tt_code0_kvco_mhz_per_v, f / (2 * C_TOP_TT) * slope / 1e6)
    assert close(nominal.varactor_code0_slope_ff_per_v, TOP_RANGE_TT / 0.8 * 1e15)
    assert close(nominal.varactor_slope_ff_per_v, RANGE_TT / 0.8 * 1e15)
    f255 = F_BOTTOM_TT / math.sqrt(BOTTOM_FACTOR["ss"])
    ss_slope = varactor_from_table("ss", "code255_range_ff") / 0.8
    assert close(nominal.ss_code255_kvco_mhz_per_v, f255 / (2 * C_BOTTOM_FF * BOTTOM_FACTOR["ss"] / BOTTOM_FACTOR["ff"]) * ss_slope / 1e6)

    f0_max = F_TOP_TT / math.sqrt(TOP_FACTOR["ff"])
    f255_min = F_BOTTOM_TT / math.sqrt(BOTTOM_FACTOR["ss"])
    band = (f0_max / f255_min) ** 3
    assert close(nominal.band_factor, band)
    assert close(nominal.tt_band_factor, (F_TOP_TT / F_BOTTOM_TT) ** 3)
    assert close(nominal.varactor_spread, 4 / band)
    assert close(nominal.varactor_slope_max_ff_per_v / nominal.varactor_slope_min_ff_per_v, 4 / band)
    slopes = (varactor_from_table("ff", "code0_range_ff") / varactor_from_table("ss", "code255_range_ff"))
    assert close(nominal.ff_code0_kvco_mhz_per_v / nominal.ss_code255_kvco_mhz_per_v, band * slopes)


# PHASE NOISE
def test_leeson_and_fom_against_hand_values():
    noise = sizing.leeson_dbc(20, 1.34, 500, 4, 300, 5e9, 1e6)
    assert noise == pytest.approx(-125.40, abs=0.05)
    assert sizing.fom_dbc(noise, 5e9, 1e6, 4.2e-3 * 1.2) == pytest.approx(-192.36, abs=0.05)


def test_leeson_at_ss(nominal):
    amplitude = 2 / PI * TAIL_SS * R_SS
    signal = amplitude ** 2 / (2 * R_SS)
    floor = 2 * 4 * 1.380649e-23 * (85 + 273.15) / signal
    expected = 10 * math.log10(floor * (1 + (5e9 / (2 * 18 * 1e6)) ** 2))
    assert nominal.ss_leeson_dbc == pytest.approx(expected, abs=0.02)
    assert nominal.ss_fom_dbc == pytest.approx(expected - 20 * math.log10(5e3)
                                               + 10 * math.log10(TAIL_SS * 1.14 / 1e-3), abs=0.02)
    assert close(nominal.ss_dc_mw, TAIL_SS * 1.14 * 1e3)


# PARAMETER FILES
def test_garbled_file_refused():
    with pytest.raises(SizingError, match="not valid TOML"):
        sizing.load(CASES / "garbled.toml")


def test_missing_file_refused():
    with pytest.raises(SizingError, match="no_such.toml"):
        sizing.load(CASES / "no_such.toml")


def test_missing_key_refused(params):
    del params["tank"]["bondwire_q"]
    refused(params, "tank.bondwire_q")


def test_missing_corner_value_refused(params):
    del params["tank"]["loaded_q"]["ss"]
    refused(params, "tank.loaded_q.ss")


# BIAS CODE AND TAIL TABLE
@pytest.mark.parametrize("code, accepted", [(0, True), (7, True), (8, False), (9, False), (-1, False)])
def test_nominal_code_within_the_bits(params, code, accepted):
    params["bias"]["nominal_code"] = code
    if accepted:
        assert sizing.size(params).ss_tail_ma == pytest.approx(tail_from_table("ss", code) * 1e3)
    else:
        refused(params, "bias.nominal_code")


def tail_case(tmp_path, edit):
    lines = Path("design/tail_ma.csv").read_text().splitlines()
    path = tmp_path / "tail_ma.csv"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


@pytest.mark.parametrize("edit, words", [
    (lambda lines: lines[1:], "python3 -m tankcells.tail"),
    (lambda lines: [line for line in lines if not line.startswith("ss,7,")], "no ss code 7"),
    (lambda lines: lines[:5] + ["tt,3,3.2q"] + lines[6:], "unparsable"),
    (lambda lines: lines[:5] + ["tt,3,-3.2"] + lines[6:], "tail of -3.2"),
    (lambda lines: lines + [lines[-1]], "repeats ff code 7"),
    (lambda lines: [lines[0], "corner,code,tail"] + lines[2:], "columns"),
])
def test_garbled_tail_table_refused(params, tmp_path, edit, words):
    params["bias"]["tail_table"] = str(tail_case(tmp_path, edit))
    refused(params, words)


def set_tail(lines, corner, code, value):
    return [f"{corner},{code},{value}" if line.startswith(f"{corner},{code},") else line for line in lines]


def tail_rows(lines):
    return [(corner, int(code), float(value)) for corner, code, value in (line.split(",") for line in lines[2:])]


def tail_of(lines, corner, code):
    return next(value for name, number, value in tail_rows(lines) if (name, number) == (corner, code))


def swap_tails(lines, corner, first, second):
    tails = {code: value for name, code, value in tail_rows(lines) if name == corner}
    return set_tail(set_tail(lines, corner, first, tails[second]), corner, second, tails[first])


def in_amperes(lines):
    return lines[:2] + [f"{corner},{code},{value / 1e3:.7f}" for corner, code, value in tail_rows(lines)]


def sixteen_codes(lines):
    return lines + [f"{corner},{code + 8},{value + 3.6:.4f}" for corner, code, value in tail_rows(lines)]


@pytest.mark.parametrize("edit, words", [
    (lambda lines: lines + ["xx,0,1.9090"], "corner 'xx'"),
    (lambda lines: lines + [" tt,0,1.9090"], "corner ' tt'"),
    (lambda lines: lines + ["tt,8,5.5524"], "code 8"),
    (lambda lines: lines + ["tt,-1,1.4540"], "code -1"),
    (sixteen_codes, "code 8"),
], ids=["corner xx", "corner with a space", "code 8", "code -1", "sixteen codes"])
def test_tail_table_beyond_the_corners_and_codes_refused(params, tmp_path, edit, words):
    params["bias"]["tail_table"] = str(tail_case(tmp_path, edit))
    refused(params, "tail table", words)


def test_committed_tail_table_within_the_window():
    table = sizing.read_tail_table("design/tail_ma.csv", 8)
    floor, ceiling = sizing.TAIL_WINDOW_MA
    assert len(table) == 24
    assert all(floor <= value * 1e3 <= ceiling for value in table.values())


@pytest.mark.parametrize("corner, code, value, accepted", [
    ("tt", 0, "0.1", True), ("tt", 0, "0.0999", False), ("ff", 7, "100", True), ("ff", 7, "100.1", False),
])
def test_tail_window_edges(tmp_path, corner, code, value, accepted):
    path = tail_case(tmp_path, lambda lines: set_tail(lines, corner, code, value))
    if accepted:
        assert sizing.read_tail_table(path, 8)[(corner, code)] == pytest.approx(float(value) / 1e3)
    else:
        with pytest.raises(SizingError, match=f"tail of {value} mA, outside the 0.1 to 100 mA"):
            sizing.read_tail_table(path, 8)


def test_tail_in_amperes_refused(params, tmp_path):
    params["bias"]["tail_table"] = str(tail_case(tmp_path, in_amperes))
    first = tail_of(in_amperes(Path("design/tail_ma.csv").read_text().splitlines()), "tt", 0)
    refused(params, f"tail of {first:g} mA", "outside")


@pytest.mark.parametrize("edit, words", [
    (lambda lines: swap_tails(lines, "tt", 0, 1), "tt code 1"),
    (lambda lines: swap_tails(lines, "ff", 6, 7), "ff code 7"),
    (lambda lines: set_tail(lines, "ss", 4, tail_of(lines, "ss", 3)), "ss code 4"),
    (lambda lines: set_tail(lines, "ss", 7, "1.5"), "ss code 7"),
], ids=["first pair swapped", "last pair swapped", "pair equal", "code 7 below code 0"])
def test_falling_tail_refused(params, tmp_path, edit, words):
    params["bias"]["tail_table"] = str(tail_case(tmp_path, edit))
    refused(params, "tail table", words, "must rise with the code")


def test_tail_order_taken_by_code_not_by_line(tmp_path):
    path = tail_case(tmp_path, lambda lines: lines[:2] + lines[:1:-1])
    assert sizing.read_tail_table(path, 8) == sizing.read_tail_table("design/tail_ma.csv", 8)


def test_missing_tail_table_refused(params, tmp_path):
    params["bias"]["tail_table"] = str(tmp_path / "none.csv")
    refused(params, "python3 -m tankcells.tail")


@pytest.mark.parametrize("value", ["0.8", True, [0.8]])
def test_wrong_type_refused(params, value):
    params["tank"]["bondwire_nh"] = value
    refused(params, "tank.bondwire_nh", "number")


def test_negative_inductance_refused(params):
    params["tank"]["bondwire_nh"] = -0.8
    refused(params, "tank.bondwire_nh", "above 0")


def test_missing_kit_file_refused(params):
    params["kit"]["cap_corner_lib"] = str(CASES / "no_cornerCAP.lib")
    refused(params, "no_cornerCAP.lib")


def test_garbled_kit_file_refused(params):
    params["kit"]["cap_corner_lib"] = str(CASES / "cornerCAP_garbled.lib")
    refused(params, "cornerCAP_garbled.lib", "cap_wcs")


def test_kit_file_without_a_corner_refused(params):
    params["kit"]["cap_corner_lib"] = str(CASES / "cornerCAP_no_wcs.lib")
    refused(params, "cap_wcs")


def test_unset_kit_variable_refused(params, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    params["kit"]["cap_corner_lib"] = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib"
    refused(params, "kit.cap_corner_lib", "environment variable")


@pytest.mark.parametrize("key", ["top_corner", "bottom_corner"])
def test_unknown_corner_refused(params, key):
    params["tank"][key] = "nokit"
    refused(params, f"tank.{key}", "nokit")


def test_unknown_pair_corner_refused(params):
    params["pair"]["sizing_corner"] = "nokit"
    refused(params, "pair.sizing_corner", "nokit")


def test_unknown_kit_refused(params):
    params["kit"]["name"] = "nokit"
    refused(params, "kit.name", "nokit")


def test_unknown_cap_corner_refused(params):
    params["corners"]["ss"]["cap"] = "nokit"
    refused(params, "cap_nokit")


# DOCUMENT
def test_document_is_current():
    assert sizing.main(["--check"]) == 0


def test_document_check_fails_on_a_stale_copy(tmp_path, monkeypatch):
    stale = tmp_path / "sizing.rst"
    stale.write_text(sizing.DOC.read_text().replace("Capbank", "Capacitor bank", 1))
    monkeypatch.setattr(sizing, "DOC", stale)
    assert sizing.main(["--check"]) == 1
    stale.unlink()
    assert sizing.main(["--check"]) == 1


def test_document_names_its_generator(design, nominal):
    text = sizing.render(design, nominal)
    assert text.splitlines()[0].startswith(".. Generated by python3 -m tankcells.sizing from design/hbvco.toml")
    for title in ("Tank", "Capbank", "Bias and amplitude", "Pair", "Kvco", "Phase noise"):
        assert f"\n{title}\n{'-' * len(title)}\n" in text


@pytest.mark.parametrize("units, drawn", [(2.99, 2), (3.01, 4), (0.2, 2)])
def test_padding_count_either_side_of_three_units(params, nominal, units, drawn):
    # the count goes to the nearest even number of units, and never under two
    params["capbank"]["parasitic_ff"]["high"] -= units * nominal.unit_on_ff - nominal.padding_high_parasitic_ff
    sized = sizing.size(params)
    assert sized.padding_high_parasitic_ff == pytest.approx(units * nominal.unit_on_ff)
    assert sized.padding_units == drawn


def gm_at_the_start_up_point(nominal, design, width_um):
    """Gate and drain at the ss supply, source at the tail node with its body effect, the sized drain current."""
    corner = design["corners"]["ss"]
    deck = "\n".join([
        "* sized pair device at the start-up point",
        f".lib cornerMOSlv.lib mos_{corner['process']}",
        f".temp {corner['temp']:g}",
        f"Vsupply supply 0 {corner['vdd']:g}",
        f"Itail source 0 {nominal.drain_ma:g}m",
        f"Xdevice supply supply source 0 sg13_lv_nmos w={width_um:g}u "
        f"l={design['pair']['l_um']:g}u ng={nominal.pair_fingers}",
        ".control", "set num_threads=1", "op", "let gm = @n.xdevice.nsg13_lv_nmos[gm]", "let vs = v(source)",
        "wrdata point.txt gm vs", ".endc", ".end", ""])
    point = gmid.read_columns(gmid.run_ngspice(deck, ["point.txt"])["point.txt"], 4, 1)[0]
    assert 0.35 < point[3] < 0.6
    return point[1]


def test_pair_gm_at_the_start_up_point(nominal, design):
    assert gm_at_the_start_up_point(nominal, design, nominal.pair_width_um) >= nominal.gm_ms * 1e-3


def test_the_earlier_pair_falls_short_at_the_start_up_point(nominal, design):
    assert gm_at_the_start_up_point(nominal, design, 12 * 4.6) < nominal.gm_ms * 1e-3
