import math

import pytest

from tankcells import build, inventory, netlist, rdac, sizing, tech

MODELS = {"sg13_lv_nmos": 4, "rppd": 3}


@pytest.fixture(scope="module")
def params():
    return build.biasdac_parameters().dac


@pytest.fixture(scope="module")
def built(params):
    tech.load_pcells()
    return rdac.build(params)


def listed(params, text=None):
    return netlist.read_devices(text or rdac.render(params), "rdac", MODELS)


# DEVICE LIST
def test_placed_transistors_equal_netlisted(params, built):
    _, cell, _ = built
    assert sorted(inventory.placed_devices(cell)) == sorted(inventory.netlisted_transistors(listed(params)))


def test_placed_resistors_equal_netlisted(params, built):
    _, cell, _ = built
    netlisted = [(l_um, w_um) for _, model, w_um, l_um, _ in listed(params) if model == "rppd"]
    assert sorted(inventory.placed_resistors(cell)) == sorted(netlisted)


def test_missing_resistor_is_seen(params, built):
    _, cell, _ = built
    shorter = "\n".join(line for line in rdac.render(params).splitlines() if not line.startswith("XRB2_3 "))
    netlisted = [(l_um, w_um) for _, model, w_um, l_um, _ in listed(params, shorter) if model == "rppd"]
    assert sorted(inventory.placed_resistors(cell)) != sorted(netlisted)


# BRANCHES
def test_branches_against_hand_count(params):
    # 6.5 base units: six segments and two in series, then 1, 2 and 4 units
    ends = {}
    for resistor in params.resistors():
        units = 1 / resistor.segments
        ends[resistor.minus] = ends.get(resistor.minus, 0) + units
    assert ends == {"SA": 6.5, "SB0": 1, "SB1": 2, "SB2": 4}
    assert all(resistor.plus == "SK" for resistor in params.resistors())


def test_switch_is_the_same_share_of_every_branch(params):
    widths = {device.drain: device.w_um for device in params.switches()}
    assert widths == {"SA": 19.5, "SB0": 3.0, "SB1": 6.0, "SB2": 12.0}
    gates = {device.drain: device.gate for device in params.switches()}
    assert gates == {"SA": "EN", "SB0": "BIAS[0]", "SB1": "BIAS[1]", "SB2": "BIAS[2]"}


@pytest.mark.parametrize("code, units", [(0, 6.5), (1, 7.5), (4, 10.5), (7, 13.5)])
def test_conductance_per_code(params, code, units):
    assert params.conductance_units(code) == units


@pytest.mark.parametrize("code", [-1, 8])
def test_code_outside_the_bits_refused(params, code):
    with pytest.raises(sizing.SizingError, match="outside"):
        params.conductance_units(code)


def test_base_off_the_half_unit_grid_refused(params):
    with pytest.raises(sizing.SizingError, match="half unit"):
        rdac.RdacParams(3, 14.5, 0.5, 6.3, 3.0).check()


def test_pattern_must_hold_the_branches(params):
    with pytest.raises(sizing.SizingError, match="pattern"):
        rdac.build(rdac.RdacParams(3, 14.5, 0.5, 7.5, 3.0))


# LAYOUT
def test_branch_centroids_on_the_middle_slot():
    middle = (len(rdac.PATTERN) - 1) / 2
    for name in set(rdac.PATTERN):
        slots = [index for index, slot in enumerate(rdac.PATTERN) if slot == name]
        assert sum(slots) / len(slots) == pytest.approx(middle)


def test_pins_of_every_port(params, built):
    _, _, pins = built
    assert set(pins) == set(params.ports())


# SQUARE LAW
# the beta multiplier's current goes as the conductance to a power between 1 (weak inversion) and 2
# (square law); a swapped bit or a base twice too large puts a step outside it
def exponents(tails, params):
    return [math.log(tails[code] / tails[code - 1])
            / math.log(params.conductance_units(code) / params.conductance_units(code - 1))
            for code in range(1, len(tails))]


def committed_tails(corner):
    design = sizing.load(sizing.PARAMETERS)
    table = sizing.read_tail_table(sizing.file_path(design, "bias.tail_table"), 8)
    return [table[(corner, code)] for code in range(8)]


@pytest.mark.parametrize("corner", sizing.CORNERS)
def test_tail_steps_between_linear_and_square_law(params, corner):
    assert all(1.0 < exponent < 2.0 for exponent in exponents(committed_tails(corner), params))


def test_first_step_against_hand_values(params):
    # 6.5 to 7.5 units: 15.4% with a linear law and 33.1% with the square law
    step = committed_tails("tt")[1] / committed_tails("tt")[0] - 1
    assert 7.5 / 6.5 - 1 == pytest.approx(0.1538, abs=1e-4)
    assert (7.5 / 6.5) ** 2 - 1 == pytest.approx(0.3314, abs=1e-4)
    assert 0.1538 < step < 0.3314


def test_swapped_bits_leave_the_law(params):
    tails = committed_tails("tt")
    # BIAS[0] drawn with two units and BIAS[1] with one
    swapped = [tails[code ^ 3] if code & 3 in (1, 2) else tails[code] for code in range(8)]
    assert not all(1.0 < exponent < 2.0 for exponent in exponents(swapped, params))


def test_base_twice_too_large_leaves_the_law(params):
    tails = committed_tails("tt")
    doubled = rdac.RdacParams(3, 14.5, 0.5, 13.0, 3.0)
    assert not all(1.0 < exponent < 2.0 for exponent in exponents(tails, doubled))


def tails_with_exponent(params, exponent, code):
    """Tails on an exponent of 1.5, with the one step into code taken at the given exponent."""
    tails = [1.0]
    for step in range(1, 8):
        ratio = params.conductance_units(step) / params.conductance_units(step - 1)
        tails.append(tails[-1] * ratio ** (exponent if step == code else 1.5))
    return tails


@pytest.mark.parametrize("exponent, within", [(1.99, True), (2.01, False), (1.01, True), (0.99, False)])
@pytest.mark.parametrize("code", [1, 7])
def test_exponent_just_either_side_of_the_laws(params, exponent, within, code):
    assert all(1.0 < value < 2.0 for value in exponents(tails_with_exponent(params, exponent, code), params)) == within
