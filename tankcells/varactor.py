import math
import re
from dataclasses import dataclass

import klayout.db as db

from tankcells import draw, sizing, tech
from tankcells.capbank import RESISTOR_PITCH_UM, Mim, Resistor
from tankcells.devices import Mos, pcell_variant, place_mos, placed_shapes

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
SWITCH_L_UM = 0.13
L_MIN_UM = 0.13
# keep the varactor's channel short and its fingers narrow for Q on the kit's RF model
L_MAX_UM = 0.2
FINGER_MIN_UM = 0.3
FINGER_MAX_UM = 2.0
# Count simulated lines, since the decks merge a group's identical fingers into one line with m=
MOS_BUDGET = 24
ENABLES = ("CAP[7]", "CAP[6]")
SIDES = (("P", "TANKP"), ("N", "TANKN"))
NAME = re.compile(r"[A-Za-z][A-Za-z0-9]*$")


@dataclass(frozen=True)
class Well:
    name: str
    top_segments: int
    bottom_segments: int
    decoupling_um: float

    @property
    def divided(self):
        return self.top_segments > 0

    @property
    def net(self):
        return self.name if self.divided else "VDD"


@dataclass(frozen=True)
class Switch:
    enable: str
    park: str

    @property
    def bit(self):
        return int(self.enable[4:-1])

    @property
    def node(self):
        return f"V{self.bit}"

    @property
    def complement(self):
        return f"X{self.bit}"


@dataclass(frozen=True)
class Group:
    name: str
    well: str
    bias: str
    fingers: int
    finger_um: float
    coupling_um: float
    resistor_segments: int


# PARAMETER READING
def _entries(design, kind):
    section = design.get("varactor")
    if not isinstance(section, dict) or kind not in section:
        raise sizing.SizingError(f"missing parameter list varactor.{kind}")
    entries = section[kind]
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise sizing.SizingError(f"parameter varactor.{kind} must be a list of tables")
    return entries


def _optional(design, kind):
    """A list that may be left out, as the switches are when every group follows VCTRL."""
    if kind not in design.get("varactor", {}):
        return []
    return _entries(design, kind)


def _field(entry, label, key, reader, *limits, **keywords):
    try:
        return reader(entry, key, *limits, **keywords)
    except sizing.SizingError as error:
        raise sizing.SizingError(f"{label}: {error}") from None


def _read_well(entry, index):
    name = _field(entry, f"varactor.well {index + 1}", "name", sizing.text_value)
    label = f"varactor.well {name}"
    return Well(name=name,
                top_segments=_field(entry, label, "top_segments", sizing.integer, 0),
                bottom_segments=_field(entry, label, "bottom_segments", sizing.integer, 0),
                decoupling_um=_field(entry, label, "decoupling_um", sizing.number, minimum=0))


def _read_switch(entry, index):
    enable = _field(entry, f"varactor.switch {index + 1}", "enable", sizing.text_value)
    return Switch(enable=enable, park=_field(entry, f"varactor.switch {enable}", "park", sizing.text_value))


def _read_group(entry, index):
    name = _field(entry, f"varactor.group {index + 1}", "name", sizing.text_value)
    label = f"varactor.group {name}"
    return Group(name=name,
                 well=_field(entry, label, "well", sizing.text_value),
                 bias=_field(entry, label, "bias", sizing.text_value),
                 fingers=_field(entry, label, "fingers", sizing.integer, 1),
                 finger_um=_field(entry, label, "finger_um", sizing.number, above=0),
                 coupling_um=_field(entry, label, "coupling_um", sizing.number, above=0),
                 resistor_segments=_field(entry, label, "resistor_segments", sizing.integer, 1))


def _on_grid(value, label):
    if abs(value / 0.01 - round(value / 0.01)) > 1e-6:
        raise sizing.SizingError(f"{label} {value:g} um is no multiple of 10 nm")


def _at_least(value, least, label):
    if value < least - 1e-9:
        raise sizing.SizingError(f"{label} {value:g} um is under the kit's {least:g} um")
    _on_grid(value, label)


def _mim_side(value, label):
    _at_least(value, tech.rule("Mim_a"), label)
    largest = math.sqrt(tech.rule("Mim_g"))
    if value > largest + 1e-9:
        raise sizing.SizingError(f"{label} {value:g} um is over the kit's {largest:g} um")


def _check_name(label, kind, name, names):
    if not NAME.match(name):
        raise sizing.SizingError(f"{label}: a {kind} name is a letter followed by letters and digits")
    if _folded(names).count(name.upper()) > 1:
        raise sizing.SizingError(f"{label} is listed twice")


def _folded(names):
    """Names in capitals, as SPICE compares them."""
    return [name.upper() for name in names]


# PARAMETERS
@dataclass(frozen=True)
class VaractorParams:
    """Groups of PMOS varactors behind MIM couplings, their bias switches and well dividers."""

    l_um: float
    resistor_width_um: float
    resistor_segment_um: float
    switch_um: float
    inverter_um: float
    wells: tuple
    switches: tuple
    groups: tuple

    @classmethod
    def from_design(cls, design):
        return cls(
            l_um=sizing.number(design, "varactor.l_um", above=0),
            resistor_width_um=sizing.number(design, "varactor.resistor_width_um", above=0),
            resistor_segment_um=sizing.number(design, "varactor.resistor_segment_um", above=0),
            switch_um=sizing.number(design, "varactor.switch_um", above=0),
            inverter_um=sizing.number(design, "varactor.inverter_um", above=0),
            wells=tuple(_read_well(entry, index) for index, entry in enumerate(_entries(design, "well"))),
            switches=tuple(_read_switch(entry, index) for index, entry in enumerate(_optional(design, "switch"))),
            groups=tuple(_read_group(entry, index) for index, entry in enumerate(_entries(design, "group"))),
        )

    def __post_init__(self):
        self._check_sizes()
        self._check_wells()
        self._check_switches()
        self._check_groups()
        self._check_use()
        if self.instances() > MOS_BUDGET:
            raise sizing.SizingError(f"the varactor needs {self.instances()} MOS instances, over the budget of "
                                     f"{MOS_BUDGET}")

    # CHECKS
    def _check_sizes(self):
        _at_least(self.l_um, L_MIN_UM, "varactor.l_um")
        if self.l_um > L_MAX_UM + 1e-9:
            raise sizing.SizingError(f"varactor.l_um {self.l_um:g} um is over {L_MAX_UM:g} um")
        _at_least(self.resistor_width_um, tech.rule("Rppd_a"), "varactor.resistor_width_um")
        _at_least(self.resistor_segment_um, tech.rule("Rppd_a"), "varactor.resistor_segment_um")
        _at_least(self.switch_um, FINGER_MIN_UM, "varactor.switch_um")
        _at_least(self.inverter_um, FINGER_MIN_UM, "varactor.inverter_um")

    def _check_wells(self):
        if not self.wells:
            raise sizing.SizingError("varactor.well lists no well")
        names = [well.name for well in self.wells]
        for well in self.wells:
            label = f"varactor.well {well.name}"
            _check_name(label, "well", well.name, names)
            if well.name.upper() in _folded(self._fixed_nets()):
                raise sizing.SizingError(f"{label}: the name is already a net of the cell")
            if (well.top_segments == 0) != (well.bottom_segments == 0):
                raise sizing.SizingError(f"{label}: top_segments and bottom_segments are both 0 for a well on VDD "
                                         f"or both at least 1 for a divider")
            if not well.divided and well.decoupling_um != 0:
                raise sizing.SizingError(f"{label} is tied to VDD and takes no decoupling_um")
            if well.divided:
                _mim_side(well.decoupling_um, f"{label}: decoupling_um")

    def _check_switches(self):
        enables = [switch.enable for switch in self.switches]
        for switch in self.switches:
            label = f"varactor.switch {switch.enable}"
            if switch.enable not in ENABLES:
                raise sizing.SizingError(f"{label}: the enable is one of {', '.join(ENABLES)}")
            if enables.count(switch.enable) > 1:
                raise sizing.SizingError(f"{label} is listed twice")
            if switch.park != "VDD" and switch.park not in [well.name for well in self.wells]:
                raise sizing.SizingError(f"{label}: park {switch.park} is neither VDD nor a varactor.well")

    def _check_groups(self):
        if not self.groups:
            raise sizing.SizingError("varactor.group lists no group")
        names = [group.name for group in self.groups]
        wells = [well.name for well in self.wells]
        enables = [switch.enable for switch in self.switches]
        for group in self.groups:
            label = f"varactor.group {group.name}"
            _check_name(label, "group", group.name, names)
            if group.well not in wells:
                raise sizing.SizingError(f"{label}: well {group.well} is not a varactor.well")
            if group.bias != "VCTRL" and group.bias not in enables:
                raise sizing.SizingError(f"{label}: bias {group.bias} is neither VCTRL nor a varactor.switch enable")
            if group.fingers < 1:
                raise sizing.SizingError(f"{label}: fingers must be at least 1")
            if group.resistor_segments < 1:
                raise sizing.SizingError(f"{label}: resistor_segments must be at least 1")
            _at_least(group.finger_um, FINGER_MIN_UM, f"{label}: finger_um")
            if group.finger_um > FINGER_MAX_UM + 1e-9:
                raise sizing.SizingError(f"{label}: finger_um {group.finger_um:g} um is over {FINGER_MAX_UM:g} um")
            _mim_side(group.coupling_um, f"{label}: coupling_um")

    def _check_use(self):
        for well in self.wells:
            if not any(group.well == well.name for group in self.groups):
                raise sizing.SizingError(f"varactor.well {well.name} holds no group")
        for switch in self.switches:
            if not any(group.bias == switch.enable for group in self.groups):
                raise sizing.SizingError(f"varactor.switch {switch.enable} enables no group")

    def _fixed_nets(self):
        # GND is ngspice's name of ground
        nets = {"TANKP", "TANKN", "VCTRL", "VDD", "VSS", "GND", *ENABLES}
        for bit in range(10):
            nets.update((f"V{bit}", f"X{bit}"))
        for group in self.groups:
            nets.update(self.gate_net(group, side) for side, _ in SIDES)
        return nets

    # NETS
    def ports(self):
        enables = [enable for enable in ENABLES if enable in {switch.enable for switch in self.switches}]
        return ("TANKP", "TANKN", "VCTRL", *enables, "VDD", "VSS")

    def well(self, name):
        return next(well for well in self.wells if well.name == name)

    def switch(self, enable):
        return next(switch for switch in self.switches if switch.enable == enable)

    def well_net(self, group):
        return self.well(group.well).net

    def bias_net(self, group):
        return "VCTRL" if group.bias == "VCTRL" else self.switch(group.bias).node

    def park_net(self, switch):
        return "VDD" if switch.park == "VDD" else self.well(switch.park).net

    @staticmethod
    def gate_net(group, side):
        return f"G{group.name}{side}"

    # DEVICES
    def varactor(self, group, side):
        """The group's PMOS of one side as placed, one PCell of all its fingers."""
        well = self.well_net(group)
        return Mos(f"MV{group.name}{side}", PMOS, group.finger_um, self.l_um, group.fingers, well,
                   self.gate_net(group, side), well, well)

    def varactor_fingers(self, group, side):
        """The same PMOS as netlisted, one line a finger, since the gate bar contacts each finger.

        The RF model puts its rgo on each instance line whatever the finger count, so a line of many fingers
        would load the gate with more resistance than the drawn bar has.
        """
        placed = self.varactor(group, side)
        return [Mos(f"{placed.name}{index}", PMOS, group.finger_um, self.l_um, 1, placed.drain, placed.gate,
                    placed.source, placed.bulk) for index in range(1, group.fingers + 1)]

    def coupling(self, group, side):
        tank = dict(SIDES)[side]
        return Mim(f"CC{group.name}{side}", tank, self.gate_net(group, side), group.coupling_um)

    def gate_resistor(self, group, side):
        return Resistor(f"RG{group.name}{side}", self.gate_net(group, side), self.bias_net(group),
                        group.resistor_segments, self.resistor_segment_um, self.resistor_width_um)

    def switch_devices(self, switch):
        """Transmission gate, park switch and inverter of one enable bit."""
        bit, node, complement = switch.bit, switch.node, switch.complement
        return (Mos(f"MTN{bit}", NMOS, self.switch_um, SWITCH_L_UM, 1, node, switch.enable, "VCTRL", "VSS"),
                Mos(f"MTP{bit}", PMOS, self.switch_um, SWITCH_L_UM, 1, node, complement, "VCTRL", "VDD"),
                Mos(f"MK{bit}", PMOS, self.switch_um, SWITCH_L_UM, 1, node, switch.enable, self.park_net(switch),
                    "VDD"),
                Mos(f"MN{bit}", NMOS, self.inverter_um, SWITCH_L_UM, 1, complement, switch.enable, "VSS", "VSS"),
                Mos(f"MP{bit}", PMOS, self.inverter_um, SWITCH_L_UM, 1, complement, switch.enable, "VDD", "VDD"))

    def divider(self, well):
        return (Resistor(f"RT{well.name}", "VDD", well.name, well.top_segments, self.resistor_segment_um,
                         self.resistor_width_um),
                Resistor(f"RB{well.name}", well.name, "VSS", well.bottom_segments, self.resistor_segment_um,
                         self.resistor_width_um))

    def decoupling(self, well):
        return Mim(f"CD{well.name}", well.name, "VSS", well.decoupling_um)

    def divided_wells(self):
        return [well for well in self.wells if well.divided]

    # NETLIST
    def mims(self):
        mims = [self.coupling(group, side) for side, _ in SIDES for group in self.groups]
        return mims + [self.decoupling(well) for well in self.divided_wells()]

    def transistors(self):
        devices = [finger for side, _ in SIDES for group in self.groups
                   for finger in self.varactor_fingers(group, side)]
        for switch in self.switches:
            devices.extend(self.switch_devices(switch))
        return devices

    def resistors(self):
        resistors = [self.gate_resistor(group, side) for side, _ in SIDES for group in self.groups]
        for well in self.divided_wells():
            resistors.extend(self.divider(well))
        return resistors

    def instances(self):
        """MOS lines of a simulation, each group's side merged into one and each switch device one."""
        return 2 * len(self.groups) + sum(len(self.switch_devices(switch)) for switch in self.switches)

    def fingers(self):
        """MOS instances of Magic's extraction, one a finger."""
        return sum(device.fingers for device in self.transistors())


# LAYOUT
TRUNK_UM = 1.0
TRUNK_PITCH_UM = 1.6
LINE_UM = 0.5
STRAP_UM = 1.0
STRAP_PITCH_UM = 1.6
RAIL_UM = 0.6
RAIL_PITCH_UM = 1.2
TRACK_UM = 0.3
TRACK_PITCH_UM = 0.7
RISER_UM = 0.25
EDGE_UM = 0.8
ROW_GAP_UM = 2.5
SLICE_GAP_UM = 1.5
PART_GAP_UM = 0.8
WELL_GAP_UM = 1.6
WELL_MARGIN_UM = 0.5
TAP_GAP_UM = 0.6
SPINE_UM = 3.0
RING_UM = 0.6
RING_MARGIN_UM = 1.5
PIN_UM = 0.6
# rppd bodies keep the gap of capbank's 0.5 um segments at 1.4 um pitch
SEGMENT_GAP_UM = RESISTOR_PITCH_UM - 0.5


def _place(cell, name, parameters, x, y):
    variant = cell.layout().create_cell(name, tech.PCELL_LIBRARY, parameters)
    if variant is None:
        raise tech.TechError(f"PCell {name} did not build")
    cell.insert(db.CellInstArray(variant.cell_index(), db.Trans(draw.units(x), draw.units(y))))
    return variant


def _grid(value):
    step = tech.grid()
    return round(round(value / step) * step, 6)


def _cut(cell, cut, x, y):
    half = tech.rule(draw.CUTS[cut][0]) / 2
    draw.box(cell, f"{cut}.drawing", x - half, y - half, x + half, y + half)


def _via1(cell, x, y):
    """Via1 with the Metal1 widened around it, for the narrow strips of the kit's PCells."""
    draw.box(cell, "Metal1.drawing", x - 0.145, y - 0.125, x + 0.145, y + 0.125)
    _cut(cell, "Via1", x, y)


def _segment_pitch(params):
    return round(params.resistor_width_um + SEGMENT_GAP_UM, 6)


def _resistor_width(params, resistor):
    return round((resistor.segments - 1) * _segment_pitch(params) + resistor.width_um, 6)


def _resistor(cell, params, resistor, x, y):
    """The kit's rppd upright, its first segment's body at (x, y), returns the centres of its end pads."""
    parameters = {"w": f"{resistor.width_um:g}u", "l": f"{resistor.segment_um:g}u",
                  "NumberOfSegments": resistor.segments, "SegmentConnection": "Serial",
                  "SegmentSpacing": f"{_segment_pitch(params):g}u", "b": "0"}
    variant = _place(cell, "rppd", parameters, x, y)
    transform = db.Trans(draw.units(x), draw.units(y))
    metal = placed_shapes(cell.layout(), variant, "Metal1.drawing", transform)
    pads = sorted(b for b in metal if b[2] - b[0] < resistor.width_um + 0.1)
    if len(pads) != 2:
        raise tech.TechError(f"{resistor.name}: PCell drew {len(pads)} end pads, not 2")
    return [(_grid((b[0] + b[2]) / 2), _grid((b[1] + b[3]) / 2)) for b in pads]


def _mim(cell, side, x, y):
    """The kit's cap_cmim with its MIM's lower left corner at (x, y), returns its top plate.

    The PCell insets its TopMetal1 plate by up to about 0.55 um, more for some sides than for others.
    """
    variant = _place(cell, "cmim", {"model": "cap_cmim", "w": f"{side:g}u", "l": f"{side:g}u"}, x, y)
    transform = db.Trans(draw.units(x), draw.units(y))
    plates = placed_shapes(cell.layout(), variant, "TopMetal1.drawing", transform)
    if len(plates) != 1:
        raise tech.TechError(f"cap_cmim of {side:g} um drew {len(plates)} top plates, not 1")
    return plates[0]


def _active_width(layout, device):
    return placed_shapes(layout, pcell_variant(layout, device), "Activ.drawing", db.Trans())[0][2]


# HALF CELL
@dataclass
class Half:
    cell: object
    trunks: dict
    rows: list
    spine: tuple


def trunk_nets(params):
    """Bias and well nets that the rows reach, bias nets first."""
    nets = [params.bias_net(group) for group in params.groups] + [params.well_net(group) for group in params.groups]
    return list(dict.fromkeys(nets))


def _gate_bar(cell, placed):
    """Poly bar under the fingers with contacts, returns its Metal1 box."""
    enclosure = tech.rule("Cnt_d")
    size = tech.rule("Cnt_a")
    first, last = placed.gates[0][0], placed.gates[-1][1]
    least = size + 2 * enclosure + 0.1
    if last - first < least:
        centre = _grid((first + last) / 2)
        first, last = centre - least / 2, centre + least / 2
    poly_top = placed.bottom - tech.rule("Gat_c")
    poly_bottom = poly_top - (size + 2 * enclosure + 0.01)
    for gate in placed.gates:
        draw.box(cell, "GatPoly.drawing", gate[0], poly_bottom, gate[1], placed.bottom)
    draw.box(cell, "GatPoly.drawing", first, poly_bottom, last, poly_top)
    draw.cut_array(cell, "Cont", first, poly_bottom, last, poly_top, enclosure + 0.05, enclosure)
    metal = (first, poly_bottom, last, placed.bottom - tech.rule("M1_b") - 0.02)
    draw.box(cell, "Metal1.drawing", *metal)
    return metal


def _build_half(layout, params, inner, straps):
    """Rows of the TANKP side at x < inner, each group's resistor, PMOS in its well and MIM from the centre out."""
    cell = layout.create_cell("varactor_half")
    groups = params.groups
    segment = params.resistor_segment_um

    # TRUNKS
    trunks = {}
    x = inner - EDGE_UM
    for net in trunk_nets(params):
        trunks[net] = (round(x - TRUNK_UM, 6), round(x, 6))
        x -= TRUNK_PITCH_UM
    resistor_right = x + TRUNK_PITCH_UM - TRUNK_UM - 1.5

    # COLUMNS OF THE ROWS
    resistors = [params.gate_resistor(group, "P") for group in groups]
    devices = [params.varactor(group, "P") for group in groups]
    actives = [_active_width(layout, device) for device in devices]
    well_right = resistor_right - max(_resistor_width(params, r) for r in resistors) - 1.5
    tap_left = well_right - WELL_MARGIN_UM - 1.0
    pmos_right = tap_left - TAP_GAP_UM
    stack_x = round(pmos_right - max(actives) - WELL_MARGIN_UM - 0.9, 6)
    mim_right = stack_x - 1.2
    spine_right = mim_right - max(group.coupling_um for group in groups) - 0.6
    spine_left = spine_right - SPINE_UM

    # ROWS
    lines = {net: [] for net in trunks}
    rows = []
    tank = []
    bottom = 0.0
    for group, resistor, device, active in zip(groups, resistors, devices, actives):
        gate_y = bottom + 0.9

        # RESISTOR
        body_y = gate_y + 0.28
        first, last = _resistor(cell, params, resistor, resistor_right - _resistor_width(params, resistor), body_y)
        gate_y = first[1]

        # VARACTOR
        placed = place_mos(cell, device, pmos_right - active, round(gate_y + 0.345, 6))
        gate = _gate_bar(cell, placed)

        # WELL TIE
        # Run the ntap along the whole row, since a long row's far end would be out of an end tap's latch-up reach
        bar = (placed.top + 0.3, placed.top + 0.6)
        strip_bottom = round(bar[1] + TAP_GAP_UM, 6)
        strip_width = _grid(tap_left + 1.0 - placed.active_left)
        _place(cell, "ntap1", {"w": f"{strip_width:g}u", "l": "1u"}, placed.active_left, strip_bottom)
        tap_top = strip_bottom + 1.0
        for strip in placed.strips:
            draw.box(cell, "Metal1.drawing", strip[0], placed.top - 0.3, strip[1], strip_bottom + 0.5)
        draw.box(cell, "Metal1.drawing", placed.strips[0][0], bar[0], tap_left + 0.92, strip_bottom + 0.5)
        draw.box(cell, "NWell.drawing", placed.active_left - WELL_MARGIN_UM, placed.bottom - WELL_MARGIN_UM,
                 well_right, tap_top + WELL_MARGIN_UM)

        # WELL LINE
        # above the resistor's top pad, which may carry the bias line
        tap_x = tap_left + 0.5
        bar_y = sum(bar) / 2
        well_y = round(max(bar_y, body_y + segment + 0.28 + 0.9), 6)
        _via1(cell, tap_x, bar_y)
        draw.box(cell, "Metal2.drawing", tap_x - 0.2, bar_y - 0.2, tap_x + 0.2, well_y + 0.2)
        _cut(cell, "Via2", tap_x, well_y)
        net = params.well_net(group)
        left, right = trunks[net]
        draw.box(cell, "Metal3.drawing", tap_x - 0.25, well_y - LINE_UM / 2, right, well_y + LINE_UM / 2)
        draw.cut_array(cell, "Via3", left, well_y - LINE_UM / 2, right, well_y + LINE_UM / 2, 0.05, 0.05)
        lines[net].append(well_y)

        # BIAS LINE
        net = params.bias_net(group)
        left, right = trunks[net]
        draw.stack(cell, *last, "Metal1", "Metal3")
        draw.box(cell, "Metal3.drawing", last[0] - 0.2, last[1] - LINE_UM / 2, right, last[1] + LINE_UM / 2)
        draw.cut_array(cell, "Via3", left, last[1] - LINE_UM / 2, right, last[1] + LINE_UM / 2, 0.05, 0.05)
        lines[net].append(last[1])

        # GATE LINE
        _via1(cell, *first)
        _via1(cell, _grid((gate[0] + gate[2]) / 2), gate_y)
        draw.box(cell, "Metal2.drawing", stack_x - 0.2, gate_y - 0.15, first[0] + 0.2, gate_y + 0.15)
        draw.stack(cell, stack_x, gate_y, "Metal2", "Metal5")

        # COUPLING
        side = group.coupling_um
        mim_y = gate_y - 0.3
        plate = _mim(cell, side, mim_right - side, mim_y)
        draw.box(cell, "Metal5.drawing", mim_right, gate_y - 0.5, stack_x + 0.2, gate_y + 0.5)
        draw.box(cell, "TopMetal1.drawing", spine_right - 0.5, plate[1], plate[0] + 1.0, plate[3])
        tank.append(plate[1::2])

        top = max(well_y + LINE_UM / 2, mim_y + side + 0.6, tap_top + WELL_MARGIN_UM, body_y + segment + 0.61)
        rows.append((bottom, round(top, 6)))
        bottom = round(top + ROW_GAP_UM, 6)

    # SPINE
    spine = (spine_left, tank[0][0], spine_right, tank[-1][1])
    draw.box(cell, "TopMetal1.drawing", *spine)

    # TRUNK METAL
    for net, (left, right) in trunks.items():
        low, high = straps[net]
        draw.box(cell, "Metal4.drawing", left, low, right, max(lines[net]) + LINE_UM / 2)
        draw.cut_array(cell, "Via3", left, low, right, high, 0.05, 0.05)
    return Half(cell, trunks, rows, spine)


# CENTRE COLUMN
@dataclass(frozen=True)
class Part:
    kind: str
    item: object


@dataclass(frozen=True)
class Terminal:
    net: str
    x: float
    y: float
    up: bool


def _part_nets(part):
    if part.kind in ("ntap", "ptap"):
        return [(part.item, True)]
    if part.kind == "resistor":
        return [(part.item.plus, False), (part.item.minus, part.item.segments % 2 == 1)]
    device = part.item
    return [(device.source, True), (device.drain, True), (device.gate, False)]


def _part_extent(params, part):
    """Reach of a part below and above its baseline."""
    if part.kind in ("ntap", "ptap"):
        return 0.1, 1.0
    if part.kind == "resistor":
        return 0.7, params.resistor_segment_um + 0.7
    return 0.7, part.item.finger_um


def _part_width(layout, params, part):
    if part.kind in ("ntap", "ptap"):
        return 1.0
    if part.kind == "resistor":
        return _resistor_width(params, part.item)
    return _active_width(layout, part.item)


def _draw_part(cell, params, part, x, y):
    if part.kind in ("ntap", "ptap"):
        _place(cell, f"{part.kind}1", {"w": "1u", "l": "1u"}, x, y)
        return [Terminal(part.item, x + 0.5, y + 0.5, True)]
    if part.kind == "resistor":
        resistor = part.item
        first, last = _resistor(cell, params, resistor, x, y)
        middle = y + resistor.segment_um / 2
        return [Terminal(resistor.plus, *first, first[1] > middle), Terminal(resistor.minus, *last, last[1] > middle)]

    # GATE PAD
    device = part.item
    placed = place_mos(cell, device, x, y)
    gate = placed.gates[0]
    gate_x = _grid((gate[0] + gate[1]) / 2)
    gate_y = round(placed.bottom - 0.42, 6)
    draw.box(cell, "GatPoly.drawing", gate[0], placed.bottom - 0.62, gate[1], placed.bottom)
    draw.box(cell, "GatPoly.drawing", gate_x - 0.15, placed.bottom - 0.62, gate_x + 0.15, placed.bottom - 0.18)
    draw.box(cell, "Cont.drawing", gate_x - 0.08, gate_y - 0.08, gate_x + 0.08, gate_y + 0.08)
    draw.box(cell, "Metal1.drawing", gate_x - 0.155, gate_y - 0.155, gate_x + 0.155, gate_y + 0.155)
    strip_y = round(placed.top - 0.17, 6)
    source, drain = (_grid((strip[0] + strip[1]) / 2) for strip in placed.strips)
    return [Terminal(device.source, source, strip_y, True), Terminal(device.drain, drain, strip_y, True),
            Terminal(device.gate, gate_x, gate_y, False)]


def _gap(before, after):
    if before is None:
        return 0.0
    if before.kind == "resistor" or after.kind == "resistor":
        return SEGMENT_GAP_UM + 0.5
    if (before.kind == "nmos") != (after.kind == "nmos") and "ptap" not in (before.kind, after.kind):
        return WELL_GAP_UM
    return PART_GAP_UM


def _slice_width(layout, params, parts):
    width = 0.0
    before = None
    for part in parts:
        width += _gap(before, part) + _part_width(layout, params, part)
        before = part
    return width


def _riser(cell, terminal, track_y):
    _via1(cell, terminal.x, terminal.y)
    low, high = sorted((terminal.y, track_y))
    draw.box(cell, "Metal2.drawing", terminal.x - RISER_UM / 2, low - 0.145, terminal.x + RISER_UM / 2, high + 0.145)
    _cut(cell, "Via2", terminal.x, track_y)


def _tracks(cell, terminals, up, first_y, rails, spans):
    """One Metal3 track for each net of the channel, from its terminals to its rail."""
    nets = list(dict.fromkeys(terminal.net for terminal in terminals if terminal.up == up))
    step = TRACK_PITCH_UM if up else -TRACK_PITCH_UM
    for index, net in enumerate(nets):
        y = round(first_y + index * step, 6)
        mine = [terminal for terminal in terminals if terminal.net == net and terminal.up == up]
        for terminal in mine:
            _riser(cell, terminal, y)
        xs = [terminal.x for terminal in mine] + [rails[net]]
        draw.box(cell, "Metal3.drawing", min(xs) - 0.2, y - TRACK_UM / 2, max(xs) + 0.2, y + TRACK_UM / 2)
        _cut(cell, "Via3", rails[net], y)
        spans.setdefault(net, []).append(y)


def _slice(cell, params, parts, x0, y0, rails, spans):
    """A row of parts with the tracks of their gates and lower pads below and the others above."""
    layout = cell.layout()
    nets = [pair for part in parts for pair in _part_nets(part)]
    down = list(dict.fromkeys(net for net, up in nets if not up))
    up = list(dict.fromkeys(net for net, up in nets if up))
    below = max(_part_extent(params, part)[0] for part in parts)
    above = max(_part_extent(params, part)[1] for part in parts)
    base = round(y0 + (0.6 + len(down) * TRACK_PITCH_UM if down else 0.0) + below, 6)

    # PARTS
    terminals = []
    wells = []
    x = x0
    before = None
    for part in parts:
        x = round(x + _gap(before, part), 6)
        width = _part_width(layout, params, part)
        terminals.extend(_draw_part(cell, params, part, x, base))
        if part.kind in ("pmos", "ntap"):
            wells.append((x, x + width, _part_extent(params, part)[1]))
        x = round(x + width, 6)
        before = part
    if wells:
        draw.box(cell, "NWell.drawing", wells[0][0] - WELL_MARGIN_UM, base - WELL_MARGIN_UM,
                 wells[-1][1] + WELL_MARGIN_UM, base + max(top for _, _, top in wells) + WELL_MARGIN_UM)

    # TRACKS
    _tracks(cell, terminals, False, base - below - 0.45, rails, spans)
    _tracks(cell, terminals, True, base + above + 0.45, rails, spans)
    return round(base + above + (0.6 + len(up) * TRACK_PITCH_UM if up else 0.0), 6)


def _decoupling(cell, params, well, y0, rails, spans):
    """Decoupling MIM over the rails, bottom plate down to VSS, top plate through an island down to the well."""
    side = well.decoupling_um
    left = rails["VSS"] - RAIL_UM / 2 - 0.3 + 0.6
    top_plate = _mim(cell, side, left, y0 + 0.6)
    plate = (left - 0.6, y0, left + side + 0.6, y0 + side + 1.2)
    x = rails["VSS"]
    draw.cut_array(cell, "Via4", x - RAIL_UM / 2, plate[1], x + RAIL_UM / 2, plate[3], 0.05, 0.05)
    spans["VSS"].extend(plate[1::2])

    x = rails[well.name]
    pad = tech.rule("TM1_a") / 2
    island = (x - pad, plate[3] + 0.6, x + pad, plate[3] + 0.6 + 2 * pad)
    draw.box(cell, "Metal5.drawing", *island)
    draw.cut_array(cell, "Via4", x - RAIL_UM / 2, island[1], x + RAIL_UM / 2, island[3], 0.05, 0.05)
    via = tech.rule("TV1_a") / 2
    middle = (island[1] + island[3]) / 2
    draw.box(cell, "TopVia1.drawing", x - via, middle - via, x + via, middle + via)
    draw.box(cell, "TopMetal1.drawing", min(island[0], top_plate[0]), top_plate[3] - 2 * pad,
             max(island[2], top_plate[0] + 2 * pad), island[3])
    spans[well.name].extend(island[1::2])
    return island[3]


def _column_slices(params):
    slices = []
    for switch in params.switches:
        transmission_n, transmission_p, park, inverter_n, inverter_p = params.switch_devices(switch)
        slices.append([Part("ptap", "VSS"), Part("nmos", transmission_n), Part("nmos", inverter_n),
                       Part("pmos", inverter_p), Part("pmos", transmission_p), Part("pmos", park),
                       Part("ntap", "VDD")])
    for well in params.divided_wells():
        slices.append([Part("resistor", resistor) for resistor in reversed(params.divider(well))])
    return slices


def column_nets(params):
    """Rails of the centre column, left to right, VSS first so that the decoupling plates reach it."""
    nets = ["VSS", "VDD", "VCTRL"]
    for switch in params.switches:
        nets.extend((switch.node, switch.complement, switch.enable))
    for well in params.divided_wells():
        nets.append(well.name)
    return list(dict.fromkeys(nets))


# CELL
def build(params, layout=None):
    layout = layout or tech.new_layout()
    cell = layout.create_cell("varactor")
    slices = _column_slices(params)
    rail_nets = column_nets(params)

    # COLUMN WIDTH
    rail_band = len(rail_nets) * RAIL_PITCH_UM
    devices = max([_slice_width(layout, params, parts) for parts in slices] + [0.0])
    decoupling = max([well.decoupling_um + 1.2 for well in params.divided_wells()] + [0.0])
    column = tech.snap_up(max(rail_band + 1.2 + devices, decoupling + 0.3) / 2 + EDGE_UM)
    left = -column + EDGE_UM
    rails = {net: round(left + RAIL_UM / 2 + index * RAIL_PITCH_UM, 6) for index, net in enumerate(rail_nets)}
    device_left = left + rail_band + 1.2

    # STRAPS
    strapped = list(dict.fromkeys(trunk_nets(params) + ["VSS"]))
    straps = {}
    y = -1.5
    for net in strapped:
        straps[net] = (round(y - STRAP_UM, 6), round(y, 6))
        y -= STRAP_PITCH_UM
    strap_bottom = y + STRAP_PITCH_UM - STRAP_UM

    # HALVES
    half = _build_half(layout, params, -column, straps)
    cell.insert(db.CellInstArray(half.cell.cell_index(), db.Trans()))
    cell.insert(db.CellInstArray(half.cell.cell_index(), db.Trans(db.Trans.M90)))

    # SLICES
    spans = {net: [] for net in rail_nets}
    y = 0.0
    for parts in slices:
        y = _slice(cell, params, parts, device_left, y, rails, spans) + SLICE_GAP_UM
    for well in params.divided_wells():
        y = _decoupling(cell, params, well, y, rails, spans) + SLICE_GAP_UM
    column_top = y - SLICE_GAP_UM

    # RING
    outer = -half.spine[0] + RING_MARGIN_UM
    ring = (-outer - RING_UM, strap_bottom - RING_MARGIN_UM - RING_UM, outer + RING_UM,
            max(half.rows[-1][1], column_top) + RING_MARGIN_UM + RING_UM)
    draw.tap_ring(cell, *ring, RING_UM)
    pin_bottom = ring[1] - 1.5

    # STRAP METAL
    for net, (low, high) in straps.items():
        if net == "VSS":
            reach = ring[2] - RING_UM / 2
            for x in (-reach, reach):
                draw.stack(cell, x, (low + high) / 2, "Metal1", "Metal3")
        else:
            reach = -half.trunks[net][0]
        draw.box(cell, "Metal3.drawing", -reach - 0.2, low, reach + 0.2, high)
        if net in rails:
            x = rails[net]
            draw.cut_array(cell, "Via3", x - RAIL_UM / 2, low, x + RAIL_UM / 2, high, 0.05, 0.05)
            spans[net].extend((low, high))

    # RAIL METAL
    pins = ["VCTRL", *(switch.enable for switch in params.switches), "VDD"]
    for net, x in rails.items():
        ends = spans[net]
        if not ends:
            continue
        low = pin_bottom if net in pins else min(ends) - 0.3
        draw.box(cell, "Metal4.drawing", x - RAIL_UM / 2, low, x + RAIL_UM / 2, max(ends) + 0.3)

    # PINS
    for net in pins:
        x = rails[net]
        draw.label(cell, "Metal4", net, x, pin_bottom + PIN_UM / 2,
                   (x - RAIL_UM / 2, pin_bottom, x + RAIL_UM / 2, pin_bottom + PIN_UM))
    spine_left, spine_low, spine_right, spine_high = half.spine
    middle = _grid((spine_low + spine_high) / 2)
    for net, sign in (("TANKP", 1), ("TANKN", -1)):
        x = _grid(sign * (spine_left + spine_right) / 2)
        draw.label(cell, "TopMetal1", net, x, middle, (x - 1, middle - 1, x + 1, middle + 1))
    draw.label(cell, "Metal1", "VSS", ring[0] + RING_UM / 2, _grid((ring[1] + ring[3]) / 2),
               (ring[0], ring[1] + RING_UM, ring[0] + RING_UM, ring[3] - RING_UM))
    return layout, cell, half
