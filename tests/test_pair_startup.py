import math
import tomllib

import pytest

from tankcells import corners, sizing, startup

CORNERS = ("tt", "ss", "ff")
MIRROR = "Xmirror tail nbias en 0 mirror\n"
IDEAL_TAIL = "Itail tail 0 PWL(0 0 {ten} 0 {ten+10p} {itail})\n.param itail=1m\n"

# SG13G2 Process Specification, section 2.1
GATE_RATING_V = 1.65


def ideal(text, amps):
    """The deck with an ideal tail source in place of the bias cells."""
    assert MIRROR in text
    return corners.with_params(text.replace(MIRROR, IDEAL_TAIL), {"itail": amps})


@pytest.fixture(scope="module")
def design():
    return sizing.load(sizing.PARAMETERS)


@pytest.fixture(scope="module")
def sized(design):
    return sizing.size(design)


@pytest.fixture(scope="module")
def runs(design, sized):
    def deck(corner="tt", end="top", **params):
        return startup.deck(corner, end, params=params, design=design, sized=sized)

    decks = {f"{corner}_{end}": deck(corner, end) for corner in CORNERS for end in startup.ENDS}
    decks.update({
        "hand": ideal(deck(), 2e-3),
        "below": ideal(deck(), 1.34e-3),
        "above": ideal(deck(), 1.36e-3),
        "small_kick": ideal(deck(kick=1e-18), 2e-3),
        "heavy_p": ideal(deck().replace("Ctank tankp", "Cside tankp 0 200f\nCtank tankp"), 2e-3),
        "heavy_n": ideal(deck().replace("Ctank tankp", "Cside tankn 0 200f\nCtank tankp"), 2e-3),
    })
    return startup.run_all(decks)


# AMPLITUDE AND CURRENT
def test_amplitude_against_hand_value(runs, design, sized):
    tank = startup.stand_in(design, sized, "tt", "top")
    hand = 2 / math.pi * 2e-3 * tank.loss_ohm
    assert runs["hand"]["amplitude_v"] == pytest.approx(hand, rel=0.05)
    assert runs["hand"]["swing_se_v"] == pytest.approx(runs["hand"]["amplitude_v"] / 2, rel=0.1)


@pytest.mark.parametrize("corner", CORNERS)
def test_core_current_is_the_tail_of_the_bias_bench(runs, sized, corner):
    assert runs[f"{corner}_top"]["core_ma"] == pytest.approx(getattr(sized, f"{corner}_tail_ma"), rel=0.02)


@pytest.mark.parametrize("corner", CORNERS)
def test_tail_node_matches_the_bias_bench(runs, design, corner):
    assert runs[f"{corner}_top"]["tail_node_v"] == pytest.approx(design["bias"]["tail_node_v"][corner], abs=0.02)


def test_bias_rows_span_the_tail_nodes(design):
    config = tomllib.loads(open("signoff/hbvco.toml").read())
    rows = [row for row in config["spec"] if row["figure"].startswith("bias.")]
    nodes = design["bias"]["tail_node_v"].values()
    assert rows
    for row in rows:
        assert row["at"]["vtail"] == [min(nodes), max(nodes)]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("end", startup.ENDS)
def test_stand_in_tank_at_its_frequency(runs, design, sized, corner, end):
    tank = startup.stand_in(design, sized, corner, end)
    assert runs[f"{corner}_{end}"]["freq_ghz"] * 1e3 == pytest.approx(tank.freq_mhz, rel=0.01)


# WINDOW
@pytest.mark.parametrize("corner", CORNERS)
def test_divider_drive_at_the_band_bottom(runs, design, corner):
    assert runs[f"{corner}_bottom"]["swing_se_v"] >= design["divider"]["div_drive_v"]


@pytest.mark.parametrize("end", startup.ENDS)
def test_gate_oxide_within_rating_at_ff(runs, end):
    values = runs[f"ff_{end}"]
    assert max(values["vgd_max_v"], values["vgs_max_v"]) <= GATE_RATING_V


@pytest.mark.parametrize("corner", CORNERS)
def test_start_after_the_kick_and_within_the_limit(runs, corner):
    assert 20 < runs[f"{corner}_top"]["t90_ns"] < 50


# START-UP TIME AT THE 0.5 V LIMIT
def test_just_below_the_limit_reads_the_run_length(runs):
    assert runs["below"]["amplitude_v"] < 0.5
    assert runs["below"]["t90_ns"] == pytest.approx(100.0, abs=0.01)


def test_just_above_the_limit_reads_a_start(runs):
    assert runs["above"]["amplitude_v"] > 0.5
    assert 20 < runs["above"]["t90_ns"] < 50


def test_faster_start_with_more_current(runs):
    assert runs["hand"]["t90_ns"] < runs["above"]["t90_ns"]


def test_the_kick_sets_the_start(runs):
    # the envelope grows by e in about 0.4 ns, so a kick 100 times smaller starts about 1.8 ns later
    delay = runs["small_kick"]["t90_ns"] - runs["hand"]["t90_ns"]
    assert 1.0 < delay < 3.0


# WORST AND LEAST OF THE TWO SIDES
@pytest.mark.parametrize("run", ["heavy_p", "heavy_n"])
def test_least_swing_and_largest_voltage_in_either_order(runs, run):
    values = runs[run]
    excursions = [values[name] for name in ("rise_p_v", "fall_p_v", "rise_n_v", "fall_n_v")]
    assert values["swing_se_v"] == pytest.approx(min(excursions), abs=5e-5)
    assert values["vgs_max_v"] == pytest.approx(max(values["node_p_v"], values["node_n_v"]), abs=5e-5)


def test_unbalanced_runs_pick_opposite_sides(runs):
    heavy_p, heavy_n = runs["heavy_p"], runs["heavy_n"]
    assert (heavy_p["node_p_v"] > heavy_p["node_n_v"]) != (heavy_n["node_p_v"] > heavy_n["node_n_v"])


# BAD INPUT
def test_missing_netlist_fails(tmp_path, design, sized):
    text = startup.deck("tt", "top", design=design, sized=sized).replace("xcpair.spice", "missing.spice")
    with pytest.raises(startup.StartupError, match="ngspice failed"):
        startup.figures(startup.start(text, tmp_path, "missing"))


def test_garbled_tail_current_fails(design, sized):
    with pytest.raises(corners.CornerError, match="itail"):
        ideal(startup.deck("tt", "top", design=design, sized=sized), "4.2q")


def test_garbled_kick_fails(design, sized):
    with pytest.raises(corners.CornerError, match="kick"):
        startup.deck("tt", "top", params={"kick": "1e-16q"}, design=design, sized=sized)


@pytest.mark.parametrize("code", [-1, 8, 9, 4.0, True])
def test_code_outside_the_bits_fails(design, sized, code):
    with pytest.raises(startup.StartupError, match="outside 0 to 7"):
        startup.deck("tt", "top", code=code, design=design, sized=sized)


def test_unknown_band_end_fails(design, sized):
    with pytest.raises(startup.StartupError, match="no band end"):
        startup.stand_in(design, sized, "tt", "middle")


def test_deck_without_a_parameter_fails():
    with pytest.raises(corners.CornerError, match="0 lines for rload"):
        corners.with_params("title\n.param ctank=1p\n", {"rload": 1000})
