import collections
import copy
import dataclasses
import types

import klayout.db as db
import pytest

from tankcells import build, capbank, inventory, netlist, sizing, tech

MODELS = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "cap_cmim": 2, "rppd": 3}
MOS_BUDGET = 50


@pytest.fixture(scope="module")
def params():
    return build.capbank_parameters()


@pytest.fixture(scope="module")
def built(params, tmp_path_factory):
    folder = tmp_path_factory.mktemp("capbank")
    build.write_capbank(params, folder, folder)
    return inventory.read_built(folder, "capbank", MODELS)


# DEVICE LIST
def test_placed_transistors_equal_netlisted(built):
    _, cell, listed = built
    assert sorted(inventory.placed_devices(cell)) == sorted(inventory.netlisted_transistors(listed))


def test_missing_switch_is_seen(built, params):
    _, cell, _ = built
    text = build.capbank_netlist(params)
    shorter = "\n".join(line for line in text.splitlines() if not line.startswith("XMS0 "))
    listed = netlist.read_devices(shorter, "capbank", MODELS)
    assert sorted(inventory.placed_devices(cell)) != sorted(inventory.netlisted_transistors(listed))


def test_placed_mims_are_the_netlisted_ones_and_the_dummies(built, params):
    _, cell, listed = built
    placed = collections.Counter(
        (round(netlist.spice_number(p["w"]) * 1e6, 4), round(netlist.spice_number(p["l"]) * 1e6, 4))
        for name, p in inventory.placed_pcells(cell) if name == "cmim")
    netlisted = [device for device in listed if device[1] == "cap_cmim"]
    dummies = 2 * params.dummies()
    assert set(placed) == {(params.unit_um, params.unit_um)}
    assert sum(placed.values()) == len(netlisted) + dummies
    assert all((w, l) == (params.unit_um, params.unit_um) for _, _, w, l, _ in netlisted)


def test_placed_resistors_equal_netlisted(built, params):
    _, cell, listed = built
    placed = inventory.placed_resistors(cell)
    netlisted = [(l_um, w_um) for _, model, w_um, l_um, _ in listed if model == "rppd"]
    assert sorted(placed) == sorted(netlisted)
    assert len(netlisted) == 2 * params.bits + 2


def test_transistors_within_the_instance_budget(params):
    # Magic keeps one instance for each finger
    assert sum(device.fingers for device in params.transistors()) <= MOS_BUDGET


# BINARY WEIGHTS
def test_each_bit_has_its_binary_share(params):
    units = collections.Counter()
    for mim in params.mims():
        units[(mim.plus, mim.minus)] += 1
    for bit in range(params.bits):
        assert units[("TANKP", f"A{bit}")] == units[("TANKN", f"B{bit}")] == 2 ** bit
    assert units[("TANKP", "VSS")] == units[("TANKN", "VSS")] == params.padding_units


@pytest.mark.parametrize("bit", range(8))
def test_switch_width_follows_the_weight(params, bit):
    device = params.switch(bit)
    assert device.fingers % 2 == 1
    assert device.finger_um <= params.finger_max_um
    assert device.w_um == pytest.approx(2 ** bit * params.switch_um_per_unit, rel=1e-3)


# PLACEMENT
def test_bits_share_one_centroid(params):
    rows = params.rows()
    centre = len(rows) // 2
    across = collections.defaultdict(float)
    along = collections.defaultdict(float)
    count = collections.defaultdict(int)
    for index, row in enumerate(rows):
        if row.kind == "dummy":
            continue
        key = (row.kind, row.bit)
        for site in params.sites(index):
            across[key] += index - centre
            along[key] += site
            count[key] += 1
    assert len(count) == params.bits + 1
    for key in count:
        assert across[key] / count[key] == pytest.approx(0.0), key
        assert along[key] / count[key] == pytest.approx((params.columns - 1) / 2), key


@pytest.mark.parametrize("index, first", [(1, 8.0), (25, 7.0)])
def test_odd_rows_take_sites_half_a_site_apart(params, index, first):
    # the padding rows hold one unit each, below and above the centre row
    assert params.rows()[index].kind == "padding"
    assert params.sites(index) == [first]


def test_dummy_rows_close_the_array(params):
    rows = params.rows()
    assert rows[0].kind == rows[-1].kind == "dummy"
    assert rows[0].units == rows[-1].units == params.columns + 1
    assert params.dummies() == 2 * (params.columns + 1) + len(rows) - 2


def test_halves_mirror_about_the_axis(built):
    _, cell, _ = built
    placements = [(inst.cell.name, inst.trans) for inst in cell.each_inst() if inst.cell.name == "capbank_half"]
    assert sorted(str(trans) for _, trans in placements) == sorted([str(db.Trans()), str(db.Trans(db.Trans.M90))])


def test_every_port_is_labelled(built, params):
    _, cell, _ = built
    texts = set()
    for layer in cell.layout().layer_indexes():
        for shape in cell.shapes(layer).each():
            if shape.is_text():
                texts.add(shape.text_string)
    assert set(capbank.ports(params.bits)) <= texts


# REFUSALS
def build_broken(old, new, tmp_path):
    text = open("design/hbvco.toml").read()
    assert old in text
    broken = tmp_path / "hbvco.toml"
    broken.write_text(text.replace(old, new))
    (tmp_path / "gmid_lv_nmos.csv").write_text(open("design/gmid_lv_nmos.csv").read())
    (tmp_path / "tail_ma.csv").write_text(open("design/tail_ma.csv").read())
    (tmp_path / "varactor_ls.csv").write_text(open("design/varactor_ls.csv").read())
    return build.main(["--design", str(broken), "--gds", str(tmp_path), "--netlists", str(tmp_path)])


@pytest.mark.parametrize("old, new, word", [
    ("bias_segments = 5", "bias_segments = 4", "bias_segments"),
    ("columns = 16", 'columns = "16"', "capbank.columns"),
    ("switch_um_per_unit = 2.7", "switch_um_per_unit = 0", "switch_um_per_unit"),
])
def test_build_refuses_a_garbled_capbank(tmp_path, capsys, old, new, word):
    assert build_broken(old, new, tmp_path) == 1
    assert word in capsys.readouterr().err


@pytest.mark.parametrize("side_um, accepted", [(1.14, True), (1.13, False)])
def test_unit_at_the_kit_minimum(side_um, accepted):
    design = sizing.load("design/hbvco.toml")
    sized = types.SimpleNamespace(unit_mim_um=side_um, padding_units=2)
    if accepted:
        assert capbank.CapbankParams.from_design(design, sized).unit_um == side_um
    else:
        with pytest.raises(sizing.SizingError, match="under the kit"):
            capbank.CapbankParams.from_design(design, sized)


def test_small_switch_node_gives_a_unit_under_the_kit_minimum(tmp_path):
    design = copy.deepcopy(sizing.load("design/hbvco.toml"))
    design["capbank"]["switch_node_ff"] = 0.0
    lines = open("design/varactor_ls.csv").read().splitlines()
    rows = [",".join(line.split(",")[:3] + ["500.0"]) for line in lines[2:]]
    (tmp_path / "varactor.csv").write_text("\n".join(lines[:2] + rows) + "\n")
    design["varactor"]["table"] = str(tmp_path / "varactor.csv")
    design["capbank"]["parasitic_ff"] = {"low": 100.0, "high": 100.0}
    sized = sizing.size(design)
    assert sized.unit_mim_um < tech.rule("Mim_a")
    with pytest.raises(sizing.SizingError, match="under the kit"):
        capbank.CapbankParams.from_design(design, sized)


def test_switch_finger_under_the_kit_minimum_refused(params):
    narrow = dataclasses.replace(params, switch_um_per_unit=0.25)
    with pytest.raises(tech.TechError, match="under 0.3"):
        capbank.build(narrow)
