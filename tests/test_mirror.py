import dataclasses

import klayout.db as db
import pytest

from tankcells import build, inventory, mirror, netlist, sizing, tech

MODELS = {"sg13_lv_nmos": 4}

# Magic extracts one MOS instance a finger, for the bias cells together
BIAS_INSTANCE_BUDGET = 50


@pytest.fixture(scope="module")
def params():
    return build.mirror_layout_parameters()


@pytest.fixture(scope="module")
def built(params, tmp_path_factory):
    folder = tmp_path_factory.mktemp("mirror")
    build.write_mirror(params, folder, folder)
    return folder


@pytest.fixture(scope="module")
def row(params):
    _, _, placed = mirror.build(params)
    return placed


@pytest.fixture(scope="module")
def switch(params):
    layout = tech.new_layout()
    return mirror._switch(layout.create_cell("switch"), params.devices.switch(), 0.0)


def placed_in(folder):
    tech.load_pcells()
    layout = db.Layout()
    layout.read(str(folder / "mirror.gds"))
    return inventory.placed_devices(layout.cell("mirror"))


# DEVICE LIST
def test_placed_devices_equal_netlisted(built):
    listed = netlist.read_devices((built / "mirror.spice").read_text(), "mirror", MODELS)
    assert sorted(placed_in(built)) == sorted(inventory.netlisted_devices(listed))


def test_built_netlist_is_the_committed_one(built):
    assert (built / "mirror.spice").read_text() == open("netlist/mirror.spice").read()


def test_missing_device_is_seen(built):
    text = (built / "mirror.spice").read_text()
    shorter = "\n".join(line for line in text.splitlines() if not line.startswith("XMA_5 "))
    listed = netlist.read_devices(shorter, "mirror", MODELS)
    assert sorted(placed_in(built)) != sorted(inventory.netlisted_devices(listed))


def test_bias_cells_stay_in_the_instance_budget(built):
    reference = build.biasdac_parameters()
    fingers = sum(device[3] for device in placed_in(built))
    assert fingers == sum(device.fingers for device in build.mirror_parameters().transistors())
    assert fingers + sum(device.fingers for device in reference.transistors()) <= BIAS_INSTANCE_BUDGET


# ROW
def test_row_is_the_units_between_two_dummies(params, row):
    first, *units, last = row
    for dummy in (first, last):
        assert dummy.device.drain == dummy.device.gate == dummy.device.source == dummy.device.bulk == "VSS"
        assert dummy.device.fingers == 1
    assert [unit.device for unit in units] == params.devices.units_list()
    assert all(left.active_right < right.active_left for left, right in zip(row, row[1:]))


def test_every_unit_sits_on_one_axis(row):
    axis = (row[0].bottom + row[0].top) / 2
    assert all((unit.bottom + unit.top) / 2 == pytest.approx(axis, abs=1e-3) for unit in row)
    units = row[1:-1]
    centre = (row[0].left + row[-1].right) / 2
    assert sum((unit.left + unit.right) / 2 for unit in units) / len(units) == pytest.approx(centre, abs=1e-3)


# CURRENT DENSITY
def wires(params, switch):
    """Each wire as its metal, width and current."""
    bars = min(len(switch.bars["DA"]), len(switch.bars["TAIL"]))
    return {
        "tail trunk": ("Metal4", params.tail_width_um(), params.tail_ma),
        "vss rail": ("Metal2", params.vss_width_um(), params.tail_ma),
        "spine": ("Metal3", params.spine_um(), params.tail_ma),
        "drain stub": ("Metal4", params.stub_um(), params.tail_ma / params.devices.units),
        "drain strip": ("Metal1", params.drain_strip_um(), params.drain_strip_ma()),
        "switch bar": ("Metal3", params.bar_um(bars), params.tail_ma / bars),
    }


def test_tail_is_the_largest(params):
    sized = sizing.size(sizing.load("design/hbvco.toml"))
    assert params.tail_ma == pytest.approx(sized.tail_top_ma, abs=1e-3)


def test_drain_strip_carries_two_fingers(params):
    assert params.drain_strip_ma() == pytest.approx(params.tail_ma * 2 / 16)


@pytest.mark.parametrize("wire", ["tail trunk", "vss rail", "spine", "drain stub", "drain strip", "switch bar"])
def test_wires_carry_their_current(params, switch, wire):
    metal, width, current = wires(params, switch)[wire]
    assert width * tech.CURRENT_MA_PER_UM[metal] >= current

    past = (width * tech.CURRENT_MA_PER_UM[metal] + 0.01) / current
    heavier = dataclasses.replace(params, tail_ma=params.tail_ma * past)
    _, wider, more = wires(heavier, switch)[wire]
    assert more > width * tech.CURRENT_MA_PER_UM[metal]
    assert wider > width
    # float round-off of the scaled tail
    assert wider * tech.CURRENT_MA_PER_UM[metal] >= more - 1e-9
