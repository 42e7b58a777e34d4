import shutil

import klayout.db as db
import pytest

from tankcells import build, inventory, netlist, tech, xcpair

MODELS = {"sg13_lv_nmos": 4}


@pytest.fixture(scope="module")
def params():
    return build.pair_parameters()


@pytest.fixture(scope="module")
def built(params, tmp_path_factory):
    folder = tmp_path_factory.mktemp("xcpair")
    build.write_pair(params, folder, folder)
    return folder


# DEVICE LIST
def test_placed_devices_equal_netlisted(built):
    tech.load_pcells()
    layout = db.Layout()
    layout.read(str(built / "xcpair.gds"))
    placed = inventory.placed_devices(layout.cell("xcpair"))
    listed = netlist.read_devices((built / "xcpair.spice").read_text(), "xcpair", MODELS)
    assert sorted(placed) == sorted(inventory.netlisted_devices(listed))


def test_committed_netlist_lists_the_sized_pair(params):
    listed = netlist.read_devices(open("netlist/xcpair.spice").read(), "xcpair", MODELS)
    widths = {name: w for name, _, w, _, _ in listed}
    assert widths["MA1"] + widths["MA2"] == pytest.approx(params.fingers_per_unit * 2 * params.finger_um)


def test_missing_device_is_seen(built):
    tech.load_pcells()
    layout = db.Layout()
    layout.read(str(built / "xcpair.gds"))
    placed = inventory.placed_devices(layout.cell("xcpair"))
    text = (built / "xcpair.spice").read_text()
    shorter = "\n".join(line for line in text.splitlines() if not line.startswith("XMB2"))
    listed = netlist.read_devices(shorter, "xcpair", MODELS)
    assert sorted(placed) != sorted(inventory.netlisted_devices(listed))


# COMMON CENTROID
def test_units_share_one_centroid(params):
    _, _, placed = xcpair.build(params)
    centres = {"A": [], "B": []}
    for unit in placed:
        kind = unit.device.name[1:2]
        if unit.device.drain != "VSS":
            centres[kind].append((unit.left + unit.right) / 2)
    assert len(centres["A"]) == len(centres["B"]) == 2
    assert sum(centres["A"]) / 2 == pytest.approx(sum(centres["B"]) / 2, abs=1e-3)


def test_dummies_close_the_row(params):
    devices = params.devices()
    assert devices[0].drain == devices[0].gate == devices[0].source == "VSS"
    assert devices[-1].drain == devices[-1].gate == devices[-1].source == "VSS"
    assert all(device.bulk == "VSS" for device in devices)


def test_even_fingers_put_sources_outside(params):
    assert params.fingers_per_unit % 2 == 0


# NETLIST READER
GOOD = """.subckt xcpair TANKP TANKN TAIL VSS
XMA1 TANKP TANKN TAIL VSS sg13_lv_nmos w=30u l=0.13u ng=6
.ends xcpair
"""


@pytest.mark.parametrize("line, message", [
    ("XMA1 TANKP TANKN TAIL VSS sg13_lv_nmos l=0.13u ng=6", "w= missing"),
    ("XMA1 TANKP TANKN TAIL VSS sg13_lv_nmox w=30u l=0.13u", "unknown model"),
    ("XMA1 TANKP TANKN TAIL sg13_lv_nmos w=30u l=0.13u", "needs 4 nets"),
    ("XMA1 TANKP TANKN TAIL VSS sg13_lv_nmos w=30u l=0.13u m=2", "m= is not used"),
    ("XMA1 TANKP TANKN TAIL VSS sg13_lv_nmos w=3x0u l=0.13u", "not a number"),
    ("MMA1 TANKP TANKN TAIL VSS sg13_lv_nmos w=30u l=0.13u", "not a subcircuit instance"),
])
def test_garbled_device_line_fails(line, message):
    text = GOOD.replace(GOOD.splitlines()[1], line)
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.read_devices(text, "xcpair", MODELS)


def test_good_line_reads():
    assert netlist.read_devices(GOOD, "xcpair", MODELS) == [("MA1", "sg13_lv_nmos", 30.0, 0.13, 6)]


def test_missing_subcircuit_fails():
    with pytest.raises(netlist.NetlistError, match="no subcircuit"):
        netlist.read_devices(GOOD, "capbank", MODELS)


def test_empty_subcircuit_fails():
    with pytest.raises(netlist.NetlistError, match="no devices"):
        netlist.read_devices(".subckt xcpair A\n.ends\n", "xcpair", MODELS)


# TECH
def test_unknown_rule_and_layer_fail():
    with pytest.raises(tech.TechError):
        tech.rule("M1_nokit")
    with pytest.raises(tech.TechError):
        tech.layer("Nokit.drawing")


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(tech.TechError, match="not found"):
        tech.pdk_root()


def test_short_finger_refused():
    device = xcpair.Mos("M", "sg13_lv_nmos", 0.25, 0.13, 2, "D", "G", "S", "B")
    with pytest.raises(tech.TechError, match="under 0.3"):
        device.check()


def test_off_grid_finger_refused():
    device = xcpair.Mos("M", "sg13_lv_nmos", 0.355, 0.13, 2, "D", "G", "S", "B")
    with pytest.raises(tech.TechError, match="10 nm"):
        device.check()


# CURRENT DENSITY
def test_rail_width_against_hand_value():
    assert tech.width_for_current("Metal2", 9.9, 0.8) == pytest.approx(4.95)
    assert tech.width_for_current("Metal1", 0.9, 0.16) == pytest.approx(0.9)


def test_rail_width_just_past_the_least():
    assert tech.width_for_current("Metal3", 1.6, 0.8) == pytest.approx(0.8)
    assert tech.width_for_current("Metal3", 1.61, 0.8) == pytest.approx(0.805)


def test_rail_width_refuses_bad_input():
    with pytest.raises(tech.TechError, match="no current density"):
        tech.width_for_current("Nokit", 1.0, 0.8)
    with pytest.raises(tech.TechError, match="negative"):
        tech.width_for_current("Metal2", -1.0, 0.8)


def test_pair_rails_carry_the_largest_tail(params):
    top = max(float(line.split(",")[2]) for line in open("design/tail_ma.csv").read().splitlines()[2:]
              if line.split(",")[1] == "7")
    assert params.tail_ma == pytest.approx(top, rel=1e-3)
    assert params.tail_width_um() >= params.tail_ma / 2.0
    assert params.rail_width_um() >= params.tail_ma / 2 / 2.0


def build_broken(tmp_path, old, new):
    broken = tmp_path / "hbvco.toml"
    shutil.copy("design/gmid_lv_nmos.csv", tmp_path)
    shutil.copy("design/tail_ma.csv", tmp_path)
    shutil.copy("design/varactor_ls.csv", tmp_path)
    broken.write_text(open("design/hbvco.toml").read().replace(old, new))
    return build.main(["--design", str(broken), "--gds", str(tmp_path), "--netlists", str(tmp_path)])


def test_build_refuses_a_garbled_design(tmp_path, capsys):
    assert build_broken(tmp_path, "dummy_fingers = 1", 'dummy_fingers = "one"') == 1
    assert "dummy_fingers" in capsys.readouterr().err


def test_build_refuses_units_the_row_cannot_hold(tmp_path, capsys):
    assert build_broken(tmp_path, "units_per_device = 2", "units_per_device = 3") == 1
    assert "units_per_device" in capsys.readouterr().err


def test_build_refuses_a_missing_design(tmp_path, capsys):
    assert build.main(["--design", str(tmp_path / "none.toml"), "--gds", str(tmp_path),
                       "--netlists", str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err
