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
