from pathlib import Path

import pytest

from tankcells import corners, sizing

CASES = Path(__file__).resolve().parent / "cases"
TANK_DECKS = [path for path in sorted(Path("benches").glob("*.sp")) if corners.has_inductors(path.read_text())]


@pytest.fixture(scope="module")
def tank():
    return corners.tank_params(Path(corners.TANK_INCLUDE).read_text())


@pytest.fixture(scope="module")
def sized():
    return sizing.size(sizing.load(sizing.PARAMETERS))


def test_the_start_up_deck_has_a_tank():
    assert Path("benches/pair_startup.sp") in TANK_DECKS


@pytest.mark.parametrize("path", TANK_DECKS, ids=lambda path: path.name)
def test_deck_inductance_is_the_parameter(path, tank, sized):
    sides = corners.deck_inductance_nh(path.read_text(), tank)
    assert sides == pytest.approx({"tankp": sized.total_nh / 2, "tankn": sized.total_nh / 2}, rel=1e-6)


def test_tank_parameters_against_hand_values(tank):
    assert tank["lbond"] + tank["llead"] == pytest.approx(0.425e-9)
    assert tank["rbond"] == pytest.approx(0.670206 / 2, rel=1e-5)


def test_typed_inductance_fails(tank):
    with pytest.raises(corners.CornerError, match="not a tank parameter"):
        corners.deck_inductance_nh((CASES / "tank_literal.sp").read_text(), tank)


def test_missing_leads_are_seen(tank, sized):
    sides = corners.deck_inductance_nh((CASES / "tank_without_leads.sp").read_text(), tank)
    assert sides["tankp"] != pytest.approx(sized.total_nh / 2, rel=1e-3)


def test_deck_without_the_parameters_fails(tank):
    text = (CASES / "tank_without_leads.sp").read_text().replace(".include benches/tank.spice\n", "")
    with pytest.raises(corners.CornerError, match="does not include"):
        corners.deck_inductance_nh(text, tank)


def test_open_tank_fails(tank):
    text = (CASES / "tank_without_leads.sp").read_text().replace("Rn bondn tankn {rbond}\n", "")
    with pytest.raises(corners.CornerError, match="no path"):
        corners.deck_inductance_nh(text, tank)


def test_garbled_tank_parameters_fail():
    with pytest.raises(corners.CornerError, match="llead"):
        corners.tank_params(".param lbond=0.4n\n.param rbond=0.3\n")


# RF MODEL
TANK_CELLS = ("xcpair", "capbank", "varactor")
RF_DECKS = [path for path in sorted(Path("benches").glob("*.sp"))
            if any(f"netlist/{cell}.spice" in path.read_text() for cell in TANK_CELLS)]


def test_every_tank_cell_deck_is_listed():
    assert {path.name for path in RF_DECKS} == {"capmono.sp", "kvco_study.sp", "pair_startup.sp", "varactor_q.sp"}


@pytest.mark.parametrize("path", RF_DECKS, ids=lambda path: path.name)
def test_tank_deck_runs_the_rf_model(path):
    assert corners.runs_rf_model(path.read_text())


def test_study_decks_run_the_rf_model():
    from tankcells import kvco_study, startup
    design = sizing.load(sizing.PARAMETERS)
    small, transient, _ = kvco_study.edge_decks(design, "tt", 0, 0.6, 1.0)
    decks = [kvco_study.deck(design, "ss", 0, 1.0), kvco_study.ramp_deck(design, "tt", 0)[0], small, transient,
             startup.deck("ss", "top")]
    assert all(corners.runs_rf_model(text) for text in decks)


@pytest.mark.parametrize("text", [
    ".control\ntran 1p 1n\n.endc\n",
    ".control\nalterparam sg13_lv_pmos rfmode=1\nreset\ntran 1p 1n\n.endc\n",
    ".control\ntran 1p 1n\n" + corners.RF_MODEL + ".endc\n",
    "no control section\n",
    ".control\n" + corners.RF_MODEL + "op\n.endc\n.control\nac lin 1 1g 1g\n.endc\n",
], ids=["none", "pmos only", "after the analysis", "no control", "second section without"])
def test_deck_without_the_rf_model_is_seen(text):
    assert not corners.runs_rf_model(text)
