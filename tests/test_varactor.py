import collections
import copy
import dataclasses

import klayout.db as db
import pytest

from tankcells import build, inventory, netlist, sizing, varactor

MODELS = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "cap_cmim": 2, "rppd": 3}


@pytest.fixture(scope="module")
def params():
    return build.varactor_parameters()


@pytest.fixture(scope="module")
def built(params, tmp_path_factory):
    folder = tmp_path_factory.mktemp("varactor")
    build.write_varactor(params, folder, folder)
    return inventory.read_built(folder, "varactor", MODELS)


def placed_mims(cell):
    """Sides of the square cap_cmim PCells."""
    return sorted(round(netlist.spice_number(p["w"]) * 1e6, 4)
                  for name, p in inventory.placed_pcells(cell) if name == "cmim" and p["w"] == p["l"])


def netlisted_resistors(listed):
    return sorted((l_um, w_um) for _, model, w_um, l_um, _ in listed if model == "rppd")


# DEVICE LIST
def test_placed_transistors_equal_netlisted(built):
    _, cell, listed = built
    assert (sorted(inventory.by_finger(inventory.placed_devices(cell)))
            == sorted(inventory.by_finger(inventory.netlisted_transistors(listed))))


def test_varactor_netlisted_one_line_a_finger(built, params):
    _, _, listed = built
    fingers = [device for device in listed if device[0].startswith("MV")]
    assert len(fingers) == params.fingers() - 5 * len(params.switches)
    assert {(w_um, l_um, count) for _, _, w_um, l_um, count in fingers} == {(2.0, params.l_um, 1)}


def test_placed_resistors_equal_netlisted(built, params):
    _, cell, listed = built
    assert sorted(inventory.placed_resistors(cell)) == netlisted_resistors(listed)
    assert len(netlisted_resistors(listed)) == len(params.resistors()) == 2 * len(params.groups) + 2


def test_placed_mims_equal_netlisted(built):
    _, cell, listed = built
    netlisted = sorted(w_um for _, model, w_um, l_um, _ in listed if model == "cap_cmim" and w_um == l_um)
    assert len(netlisted) == sum(1 for device in listed if device[1] == "cap_cmim")
    assert placed_mims(cell) == netlisted


def test_built_netlist_is_the_committed_one(params):
    assert build.varactor_netlist(params) == open("netlist/varactor.spice").read()


def test_no_multiplier_on_any_instance():
    assert " m=" not in open("netlist/varactor.spice").read()


@pytest.mark.parametrize("name", ["XMVAP1 ", "XMVDN6 ", "XRGFN ", "XCCBN ", "XMK7 "])
def test_missing_device_is_seen(built, params, name):
    _, cell, _ = built
    text = build.varactor_netlist(params)
    shorter = "\n".join(line for line in text.splitlines() if not line.startswith(name))
    assert shorter != text
    listed = netlist.read_devices(shorter, "varactor", MODELS)
    placed = (sorted(inventory.by_finger(inventory.placed_devices(cell))), sorted(inventory.placed_resistors(cell)),
              placed_mims(cell))
    netlisted = (sorted(inventory.by_finger(inventory.netlisted_transistors(listed))), netlisted_resistors(listed),
                 sorted(w_um for _, model, w_um, _, _ in listed if model == "cap_cmim"))
    assert placed != netlisted


def test_garbled_netlist_line_is_refused(params):
    text = build.varactor_netlist(params).replace(" l=0.15u ng=", " ng=", 1)
    with pytest.raises(netlist.NetlistError, match="l= missing"):
        netlist.read_devices(text, "varactor", MODELS)


# INSTANCE BUDGET
def test_placed_fingers_and_simulated_lines(built, params):
    _, cell, _ = built
    fingers = sum(device[3] for device in inventory.placed_devices(cell))
    assert fingers == params.fingers()
    assert params.instances() == 2 * len(params.groups) + 5 * len(params.switches) <= varactor.MOS_BUDGET


def with_groups(params, switches, count):
    """The design's groups on the given switches, the last one repeated under new names until count are there."""
    enables = {switch.enable for switch in switches}
    groups = [dataclasses.replace(group, bias=group.bias if group.bias in enables else "VCTRL")
              for group in params.groups]
    extra = [dataclasses.replace(groups[-1], name=f"{groups[-1].name}{index}") for index in range(count - len(groups))]
    return dataclasses.replace(params, switches=tuple(switches), groups=tuple(groups[:count] + extra))


def test_budget_met_exactly(params):
    # 2 x 7 group lines and two enable bits of 5 devices
    assert with_groups(params, params.switches, 7).instances() == varactor.MOS_BUDGET


def test_budget_passed_by_one_refused(params):
    # 2 x 10 group lines and one enable bit of 5 devices
    with pytest.raises(sizing.SizingError, match="25 MOS instances, over the budget of 24"):
        with_groups(params, params.switches[1:], 10)


# VCTRL
def test_vctrl_reaches_only_gates_and_switches(params):
    gates = {params.gate_net(group, side) for group in params.groups for side, _ in varactor.SIDES}
    for mim in params.mims():
        assert "VCTRL" not in (mim.plus, mim.minus)
        assert mim.plus not in gates
    for device in params.transistors():
        assert "VCTRL" not in (device.gate, device.bulk)
        assert not gates & {device.drain, device.source, device.bulk}
        if "VCTRL" in (device.drain, device.source):
            assert device.name.startswith("MT")
    for resistor in params.resistors():
        if "VCTRL" in (resistor.plus, resistor.minus):
            assert {resistor.plus, resistor.minus} - {"VCTRL"} <= gates


def test_bias_nodes_are_shared_by_enable(params):
    nodes = collections.defaultdict(set)
    for group in params.groups:
        nodes[group.bias].add(params.bias_net(group))
    assert all(len(nets) == 1 for nets in nodes.values())
    assert nodes["VCTRL"] == {"VCTRL"}
    assert nodes["CAP[6]"] != nodes["CAP[7]"]


# MIRROR
def half_pcells(cell):
    """PCells of each placed half, as (name, parameters, box), for every placement of the half."""
    halves = []
    for instance in cell.each_inst():
        if instance.cell.name != "varactor_half":
            continue
        found = []
        for child in instance.cell.each_inst():
            variant = child.cell
            box = variant.bbox().transformed(instance.trans * child.trans)
            found.append((variant.pcell_declaration().name(), repr(sorted(variant.pcell_parameters_by_name().items())),
                          box))
        halves.append((instance.trans, found))
    return halves


def test_tankn_half_mirrors_tankp_half(built):
    _, cell, _ = built
    halves = {str(trans): found for trans, found in half_pcells(cell)}
    left = halves.pop(str(db.Trans()))
    right = halves.pop(str(db.Trans(db.Trans.M90)))
    assert not halves
    assert all(box.right < 0 for _, _, box in left)
    axis = db.Trans(db.Trans.M90)
    mirrored = sorted((name, parameters, str(box.transformed(axis))) for name, parameters, box in left)
    assert mirrored == sorted((name, parameters, str(box)) for name, parameters, box in right)


def test_each_half_holds_one_row_of_each_group(built, params):
    _, cell, _ = built
    (_, found), _ = half_pcells(cell)
    count = collections.Counter(name for name, _, _ in found)
    groups = len(params.groups)
    assert count == {"pmos": groups, "rppd": groups, "cmim": groups, "ntap1": groups}


def test_every_port_is_labelled(built, params):
    _, cell, _ = built
    texts = set()
    for layer in cell.layout().layer_indexes():
        for shape in cell.shapes(layer).each():
            if shape.is_text():
                texts.add(shape.text_string)
    assert texts == set(params.ports())


def test_ports_follow_the_switches(params):
    alone = with_groups(params, params.switches[1:], 6)
    assert alone.ports() == ("TANKP", "TANKN", "VCTRL", "CAP[7]", "VDD", "VSS")
    assert with_groups(params, (), 6).ports() == ("TANKP", "TANKN", "VCTRL", "VDD", "VSS")
    assert params.ports() == ("TANKP", "TANKN", "VCTRL", "CAP[7]", "CAP[6]", "VDD", "VSS")


# RANGE ENDS
def other_end(params):
    """Three wells, no enable bit, the longest channel and the ends of the size ranges."""
    wells = (varactor.Well("WA", 0, 0, 0.0), varactor.Well("WB", 8, 8, 30.0), varactor.Well("WC", 1, 2, 10.0))
    sizes = [(2.0, 100, 40.0, 8), (1.0, 1, 8.0, 1), (2.0, 4, 25.0, 2), (0.5, 30, 8.0, 7), (1.5, 2, 16.0, 4),
             (2.0, 60, 25.0, 5)]
    groups = tuple(varactor.Group(name, wells[index % 3].name, "VCTRL", fingers, finger, coupling, segments)
                   for index, (name, (finger, fingers, coupling, segments)) in enumerate(zip("ABCDEF", sizes)))
    return dataclasses.replace(params, l_um=varactor.L_MAX_UM, wells=wells, switches=(), groups=groups)


def test_other_end_of_the_ranges_builds(params, tmp_path):
    other = other_end(params)
    build.write_varactor(other, tmp_path, tmp_path)
    layout, cell, listed = inventory.read_built(tmp_path, "varactor", MODELS)
    assert other.instances() == 12
    assert (sorted(inventory.by_finger(inventory.placed_devices(cell)))
            == sorted(inventory.by_finger(inventory.netlisted_transistors(listed))))
    assert sorted(inventory.placed_resistors(cell)) == netlisted_resistors(listed)


def spine(params, groups):
    _, _, half = varactor.build(dataclasses.replace(params, groups=tuple(groups)))
    return half.spine[0], sorted(half.trunks.values())


@pytest.mark.parametrize("field, values", [("coupling_um", (8.0, 25.0)), ("resistor_segments", (1, 8)),
                                           ("fingers", (10, 90))])
def test_rows_align_on_the_largest_group_in_either_order(params, field, values):
    first, second = (dataclasses.replace(params.groups[index], **{field: value})
                     for index, value in zip((0, 1), values))
    rest = [dataclasses.replace(group, **{field: values[0]}) for group in params.groups[2:]]
    assert spine(params, [first, second, *rest]) == spine(params, [second, first, *rest])
    smaller = dataclasses.replace(second, **{field: values[0]})
    assert spine(params, [first, smaller, *rest])[0] > spine(params, [first, second, *rest])[0]


# REFUSALS
def design():
    return copy.deepcopy(sizing.load("design/hbvco.toml"))


def group(values, name):
    return next(entry for entry in values["varactor"]["group"] if entry["name"] == name)


def well(values, name):
    return next(entry for entry in values["varactor"]["well"] if entry["name"] == name)


REFUSALS = [
    ("unknown well", lambda d: group(d, "C").update(well="WZ"), "group C: well WZ is not a varactor.well"),
    ("every group of a well mistyped", lambda d: [group(d, name).update(well="WBB") for name in "BDF"],
     "group B: well WBB is not a varactor.well"),
    ("group with no well", lambda d: group(d, "C").pop("well"), "group C: missing parameter well"),
    ("unknown enable", lambda d: group(d, "C").update(bias="CAP[5]"), "bias CAP[5] is neither VCTRL"),
    ("no fingers", lambda d: group(d, "A").update(fingers=0), "fingers must be at least 1"),
    ("fingers as text", lambda d: group(d, "A").update(fingers="1"), "fingers must be an integer"),
    ("no resistor segment", lambda d: group(d, "A").update(resistor_segments=0), "resistor_segments must be"),
    ("finger off the grid", lambda d: group(d, "A").update(finger_um=1.005), "no multiple of 10 nm"),
    ("group twice", lambda d: group(d, "B").update(name="a"), "group A is listed twice"),
    ("well twice", lambda d: well(d, "WB").update(name="WA"), "well WA is listed twice"),
    ("group name", lambda d: group(d, "B").update(name="B-1"), "a group name is a letter"),
    ("no group", lambda d: d["varactor"].pop("group"), "missing parameter list varactor.group"),
    ("groups garbled", lambda d: d["varactor"].update(group=3), "varactor.group must be a list of tables"),
    ("switch enable", lambda d: d["varactor"]["switch"][0].update(enable="CAP[5]"), "the enable is one of"),
    ("switch twice", lambda d: d["varactor"]["switch"][1].update(enable="CAP[6]"), "CAP[6] is listed twice"),
    ("switch park", lambda d: d["varactor"]["switch"][0].update(park="WZ"), "park WZ is neither VDD"),
    ("idle switch", lambda d: [group(d, name).update(bias="VCTRL") for name in "CD"], "CAP[6] enables no group"),
    ("half divider", lambda d: well(d, "WB").update(top_segments=0), "both 0"),
    ("undecoupled divider", lambda d: well(d, "WB").update(decoupling_um=0.0), "decoupling_um 0 um is under"),
    ("decoupled VDD well", lambda d: well(d, "WA").update(decoupling_um=10.0), "takes no decoupling_um"),
    ("empty well", lambda d: [group(d, name).update(well="WA") for name in "BDF"], "WB holds no group"),
    ("well named VDD", lambda d: well(d, "WB").update(name="vdd"), "already a net of the cell"),
    ("well named after a gate", lambda d: well(d, "WB").update(name="GAP"), "already a net of the cell"),
    ("no well", lambda d: d["varactor"].update(well=[]), "varactor.well lists no well"),
    ("well garbled", lambda d: well(d, "WB").pop("decoupling_um"), "WB: missing parameter decoupling_um"),
    ("short gate", lambda d: d["varactor"].update(l_um=0.12), "varactor.l_um 0.12 um is under the kit's 0.13"),
    ("long gate", lambda d: d["varactor"].update(l_um=0.21), "varactor.l_um 0.21 um is over 0.2 um"),
    ("wide finger", lambda d: group(d, "B").update(finger_um=2.01), "group B: finger_um 2.01 um is over 2 um"),
    ("narrow resistor", lambda d: d["varactor"].update(resistor_width_um=0.49), "under the kit's 0.5"),
]


@pytest.mark.parametrize("change, message", [case[1:] for case in REFUSALS], ids=[case[0] for case in REFUSALS])
def test_bad_parameter_refused(change, message):
    values = design()
    change(values)
    with pytest.raises(sizing.SizingError, match=message.replace("[", r"\[").replace("]", r"\]")):
        varactor.VaractorParams.from_design(values)


@pytest.mark.parametrize("key, value, accepted", [
    ("finger_um", 0.3, True), ("finger_um", 0.29, False),
    ("finger_um", 2.0, True), ("finger_um", 2.01, False),
    ("coupling_um", 1.14, True), ("coupling_um", 1.13, False),
    ("coupling_um", 75.0, True), ("coupling_um", 75.01, False),
])
def test_group_sizes_at_the_kit_limits(key, value, accepted):
    values = design()
    group(values, "A")[key] = value
    if accepted:
        assert getattr(varactor.VaractorParams.from_design(values).groups[0], key) == value
    else:
        with pytest.raises(sizing.SizingError, match=key):
            varactor.VaractorParams.from_design(values)


def test_build_refuses_a_garbled_varactor(tmp_path, capsys):
    text = open("design/hbvco.toml").read()
    old = 'name = "C"\nwell = "WA"'
    assert old in text
    broken = tmp_path / "hbvco.toml"
    broken.write_text(text.replace(old, 'name = "C"\nwell = "WZ"'))
    for table in ("gmid_lv_nmos.csv", "tail_ma.csv", "varactor_ls.csv"):
        (tmp_path / table).write_text(open(f"design/{table}").read())
    assert build.main(["--design", str(broken), "--gds", str(tmp_path), "--netlists", str(tmp_path)]) == 1
    assert "well WZ is not a varactor.well" in capsys.readouterr().err
