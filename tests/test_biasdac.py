import dataclasses

import pytest

from tankcells import biasdac, build, inventory, netlist, sizing

MODELS = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "rppd": 3}
MOS_BUDGET = 24


@pytest.fixture(scope="module")
def params():
    return build.biasdac_parameters()


@pytest.fixture(scope="module")
def built(params, tmp_path_factory):
    folder = tmp_path_factory.mktemp("biasdac")
    build.write_biasdac(params, folder, folder)
    return inventory.read_built(folder, "biasdac", MODELS)


# DEVICE LIST
def test_placed_transistors_equal_netlisted(built):
    _, cell, listed = built
    assert sorted(inventory.placed_devices(cell)) == sorted(inventory.netlisted_transistors(listed))


def test_placed_resistors_equal_netlisted(built):
    _, cell, listed = built
    netlisted = [(l_um, w_um) for _, model, w_um, l_um, _ in listed if model == "rppd"]
    assert sorted(inventory.placed_resistors(cell)) == sorted(netlisted)
    assert sorted(netlisted) == [(14.5, 0.5)] * 13 + [(29.0, 0.5)]


def test_built_netlist_is_the_committed_one(params):
    assert build.biasdac_netlist(params) == open("netlist/biasdac.spice").read()


def test_missing_device_is_seen(built, params):
    _, cell, _ = built
    text = build.biasdac_netlist(params)
    shorter = "\n".join(line for line in text.splitlines() if not line.startswith("XMSO "))
    listed = netlist.read_devices(shorter, "biasdac", MODELS)
    assert sorted(inventory.placed_devices(cell)) != sorted(inventory.netlisted_transistors(listed))


def test_transistors_within_the_instance_budget(params):
    # Magic keeps one instance for each finger
    assert sum(device.fingers for device in params.transistors()) <= MOS_BUDGET


# MATCHED ROW
def test_diode_sits_at_the_centroid_of_the_beta_devices(params):
    _, _, placed = biasdac.build(params)
    centres = [(unit.left + unit.right) / 2 for name, unit in placed.items() if name.startswith("MK")]
    diode = placed["MR"]
    assert len(centres) == params.beta_fingers
    assert (diode.left + diode.right) / 2 == pytest.approx(sum(centres) / len(centres), abs=1e-3)


def test_dummies_close_the_row(params):
    _, _, placed = biasdac.build(params)
    row = sorted((unit.left, unit.device) for unit in placed.values() if unit.device.l_um == params.l_um)
    ends = (row[0][1], row[-1][1])
    assert all(device.drain == device.gate == device.source == device.bulk == "VSS" for device in ends)


# DAC
def test_dac_top_node_under_the_beta_sources(params):
    sources = {device.source for device in params.core() if device.name.startswith("MK")}
    assert sources == {"SK"}
    assert {resistor.plus for resistor in params.resistors()} == {"SK"}


def test_ports_carry_the_code(params):
    assert params.ports() == ("EN", "BIAS[2]", "BIAS[1]", "BIAS[0]", "NBIAS", "VDD", "VSS")


def test_pmos_fingers_split_the_width(params):
    pmos = [device for device in params.core() if device.model == "sg13_lv_pmos"]
    assert [(device.finger_um, device.fingers) for device in pmos] == [(20.0, 2)] * 2


@pytest.mark.parametrize("fingers", [1, 3])
def test_odd_pmos_fingers_refused(params, fingers):
    with pytest.raises(sizing.SizingError, match="even"):
        biasdac.build(dataclasses.replace(params, pmos_fingers=fingers))
