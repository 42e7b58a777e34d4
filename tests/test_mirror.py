import klayout.db as db
import pytest

from tankcells import bias, build, inventory, mirror, netlist, sizing, tech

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
    shorter = "\n".join(line for line in text.splitlines() if not line.startswith("XMB0_1"))
    listed = netlist.read_devices(shorter, "mirror", MODELS)
    assert sorted(placed_in(built)) != sorted(inventory.netlisted_devices(listed))


def test_bias_cells_stay_in_the_instance_budget(built):
    reference = build.biasdac_parameters()
    fingers = sum(device[3] for device in placed_in(built))
    assert fingers == sum(device.fingers for device in build.mirror_parameters().transistors())
    assert fingers + sum(device.fingers for device in reference.transistors()) <= BIAS_INSTANCE_BUDGET


# COMMON CENTROID
def test_each_leg_shares_the_row_centroid(params, row):
    centre = (row[0].left + row[-1].right) / 2
    axis = (row[0].bottom + row[0].top) / 2
    for leg, _, units, _ in params.devices.legs():
        mine = [unit for unit in row if unit.device.drain == f"D{leg}"]
        assert len(mine) == units
        assert sum((unit.left + unit.right) / 2 for unit in mine) / units == pytest.approx(centre, abs=1e-3)
        assert all((unit.bottom + unit.top) / 2 == pytest.approx(axis, abs=1e-3) for unit in mine)


def test_row_follows_the_pattern(row):
    assert tuple(unit.device.drain[1:] for unit in row[1:-1]) == bias.MIRROR_PATTERN


def test_dummies_close_the_row(row):
    first, *units, last = row
    for dummy in (first, last):
        assert dummy.device.drain == dummy.device.gate == dummy.device.source == dummy.device.bulk == "VSS"
        assert dummy.device.fingers == 1
    assert first.right < min(unit.left for unit in units)
    assert last.left > max(unit.right for unit in units)
    assert all(unit.device.drain != "VSS" for unit in units)


# CURRENT DENSITY
def test_legs_share_the_largest_tail(params):
    sized = sizing.size(sizing.load("design/hbvco.toml"))
    assert params.tail_ma == pytest.approx(sized.tail_top_ma, abs=1e-3)
    legs = [leg for leg, _, _, _ in params.devices.legs()]
    assert sum(params.leg_ma(leg) for leg in legs) == pytest.approx(params.tail_ma)
    # leg widths 56, 13.44, 26.88 and 53.76 um
    assert params.leg_ma("A") == pytest.approx(params.tail_ma * 56 / 150.08)
    assert params.leg_ma("B2") == pytest.approx(params.tail_ma * 53.76 / 150.08)


def test_wires_carry_their_current(params):
    assert params.tail_width_um() >= params.tail_ma / 2.0
    assert params.vss_width_um() >= params.tail_ma / 2.0
    assert params.spine_um(params.leg_ma("A")) >= params.leg_ma("A") / 2.0
    assert params.stub_um("A") >= params.leg_ma("A") / 4 / 2.0
