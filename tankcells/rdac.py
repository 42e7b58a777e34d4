import math
from dataclasses import dataclass

from tankcells import draw, netlist, sizing, tech
from tankcells.capbank import Resistor
from tankcells.devices import Mos, place_rppd, place_turned

NMOS = "sg13_lv_nmos"
SWITCH_L_UM = 0.13
HALF = 0.5

# resistor row, left to right, each branch's centroid on the middle slot, the half unit at the right end
PATTERN = ("A", "B2", "A", "B1", "A", "B2", "B0", "B2", "A", "B1", "A", "B2", "A")
RESISTOR_PITCH_UM = 1.4
# the kit's PCell puts the two segments of a serial rppd 2 um apart
HALF_PITCH_UM = 2.0
LEFT_MARGIN_UM = 2.0
TRACK_UM = 0.4
TRACK_PITCH_UM = 0.8
SWITCH_GAP_UM = 1.0
COLUMN_UM = 0.4
BAR_UM = 0.5


def _snap(value_um):
    return sizing.snap_grid(value_um, 0.01)


@dataclass(frozen=True)
class RdacParams:
    """Binary-weighted rppd conductance DAC, an always-on base and one switched branch a bit."""

    bits: int
    segment_um: float
    width_um: float
    base_units: float
    switch_um: float
    top: str = "SK"
    enable: str = "EN"

    @classmethod
    def from_design(cls, design, key="bias.dac"):
        params = cls(
            bits=sizing.integer(design, "bias.bits", minimum=1),
            segment_um=sizing.number(design, f"{key}.segment_um", above=0),
            width_um=sizing.number(design, f"{key}.width_um", above=0),
            base_units=sizing.number(design, f"{key}.base_units", minimum=1),
            switch_um=sizing.number(design, f"{key}.switch_um_per_unit", above=0),
        )
        params.check()
        return params

    def check(self):
        if abs(self.base_units / HALF - round(self.base_units / HALF)) > 1e-9:
            raise sizing.SizingError(f"DAC base of {self.base_units:g} units is no multiple of a half unit")

    # BRANCHES
    def whole_base_units(self):
        return int(math.floor(self.base_units + 1e-9))

    def has_half(self):
        return self.base_units - self.whole_base_units() > 1e-9

    def branches(self):
        """Branch name, gate of its switch and conductance in units, base first."""
        rows = [("A", self.enable, self.base_units)]
        rows += [(f"B{bit}", f"BIAS[{bit}]", 2 ** bit) for bit in range(self.bits)]
        return rows

    def conductance_units(self, code):
        if not 0 <= code < 2 ** self.bits:
            raise sizing.SizingError(f"DAC code {code} is outside 0 to {2 ** self.bits - 1}")
        return self.base_units + code

    # DEVICES
    def resistors(self):
        devices = []
        for name, _, units in self.branches():
            whole = self.whole_base_units() if name == "A" else units
            devices += [Resistor(f"R{name}_{index}", self.top, f"S{name}", 1, self.segment_um, self.width_um)
                        for index in range(1, whole + 1)]
        if self.has_half():
            # two unit segments in series, one PCell of two segments
            devices.append(Resistor("RH", self.top, "SA", 2, self.segment_um, self.width_um))
        return devices

    def switches(self):
        return [Mos(f"MD{name}", NMOS, _snap(self.switch_um * units), SWITCH_L_UM, 1, f"S{name}", gate, "VSS", "VSS")
                for name, gate, units in self.branches()]

    def ports(self):
        return (self.top, self.enable, *(f"BIAS[{bit}]" for bit in reversed(range(self.bits))), "VSS")


def render(params, cell="rdac"):
    return netlist.render("bias.spice.j2", cell=cell, ports=params.ports(), devices=params.switches(),
                          resistors=params.resistors())


# LAYOUT
def _tracks(params, bottom):
    """Metal2 track of each branch above the resistor row, base lowest."""
    tracks = {}
    y = bottom
    for name, _, _ in params.branches():
        tracks[name] = (round(y, 6), round(y + TRACK_UM, 6))
        y += TRACK_PITCH_UM
    return tracks


def build(params, layout=None, labels=True):
    """The DAC with the top node's bar along y = 0, returns the layout, the cell and its pin boxes."""
    slots = ["A"] * params.whole_base_units()
    slots += [name for name, _, units in params.branches()[1:] for _ in range(units)]
    if sorted(PATTERN) != sorted(slots):
        raise sizing.SizingError(f"rdac pattern {PATTERN} does not hold the branches of {params}")
    layout = layout or tech.new_layout()
    cell = layout.create_cell("rdac")
    resistors = {name: [r for r in params.resistors() if r.minus == f"S{name}" and r.segments == 1]
                 for name, _, _ in params.branches()}

    # RESISTORS
    # bottom pads centred on y = 0
    bottom_pads = []
    pad_y = 0.28
    x = LEFT_MARGIN_UM
    drops = []
    taken = {name: 0 for name in resistors}
    for name in PATTERN:
        resistor = resistors[name][taken[name]]
        taken[name] += 1
        low, high = place_rppd(cell, resistor, x, pad_y)
        bottom_pads.append(low)
        drops.append((name, high))
        x = round(x + RESISTOR_PITCH_UM, 6)
    half = None
    if params.has_half():
        resistor = next(r for r in params.resistors() if r.segments == 2)
        left_pad, right_pad, _ = place_rppd(cell, resistor, x, pad_y)
        bottom_pads.append(left_pad)
        half = right_pad
    top_pad = drops[0][1]

    # SK BAR
    bar = (LEFT_MARGIN_UM - 0.3, -BAR_UM / 2, bottom_pads[-1][2] + 0.1, BAR_UM / 2)
    draw.box(cell, "Metal2.drawing", *bar)
    for pad in bottom_pads:
        draw.cut_array(cell, "Via1", pad[0], pad[1], pad[2], pad[3], 0.05, 0.05)

    # TRACKS
    tracks = _tracks(params, top_pad[3] + 0.6)
    spans = {name: [] for name in tracks}
    for name, pad in drops:
        centre = (pad[0] + pad[2]) / 2
        low, high = tracks[name]
        draw.box(cell, "Metal1.drawing", pad[0], pad[1], pad[2], high)
        draw.cut_array(cell, "Via1", pad[0], low, pad[2], high, 0.05, 0.0)
        spans[name].append(centre)
    if half is not None:
        low, high = tracks["A"]
        draw.box(cell, "Metal2.drawing", half[0], half[1], half[2], high)
        draw.cut_array(cell, "Via1", *half, 0.05, 0.05)
        spans["A"].append((half[0] + half[2]) / 2)

    # SWITCHES
    # one row each, base lowest, drains down to the tracks on Metal3, sources right to the VSS bar
    switches = params.switches()
    widest = max(device.w_um for device in switches)
    vss_x = LEFT_MARGIN_UM + widest + 1.0
    y = max(high for _, high in tracks.values()) + SWITCH_GAP_UM
    gate_pads = {}
    column_x = LEFT_MARGIN_UM + 1.0
    for (name, gate, _), device in zip(params.branches(), switches):
        unit = place_turned(cell, device, LEFT_MARGIN_UM, y)
        drain, source = unit.strips
        gate_y = (unit.gate[0] + unit.gate[1]) / 2
        gate_x = unit.left - 0.38
        draw.gate_contact(cell, gate_x, gate_y, (unit.left - 0.58, gate_y - 0.15, unit.left - 0.18, gate_y + 0.15))
        draw.via1(cell, gate_x, gate_y)
        gate_pads[gate] = (gate_x - 0.25, gate_y - 0.2, gate_x + 0.25, gate_y + 0.2)
        draw.box(cell, "Metal2.drawing", *gate_pads[gate])

        draw.box(cell, "Metal1.drawing", unit.right - 0.1, source[0], vss_x + BAR_UM, source[1])

        drain_y = (drain[0] + drain[1]) / 2
        low, high = tracks[name]
        draw.stack(cell, column_x, drain_y, "Metal1", "Metal3")
        draw.stack(cell, column_x, (low + high) / 2, "Metal2", "Metal3")
        draw.box(cell, "Metal3.drawing", column_x - COLUMN_UM / 2, (low + high) / 2, column_x + COLUMN_UM / 2,
                 drain_y)
        spans[name].append(column_x)
        column_x += 1.0
        y = unit.top + SWITCH_GAP_UM
    top = y - SWITCH_GAP_UM

    for name, (low, high) in tracks.items():
        draw.box(cell, "Metal2.drawing", min(spans[name]) - 0.25, low, max(spans[name]) + 0.3, high)

    # VSS BAR
    vss = (vss_x, tracks["A"][0], vss_x + BAR_UM, top + 0.5)
    draw.box(cell, "Metal1.drawing", *vss)

    pins = {params.top: bar, "VSS": vss, **gate_pads}
    if labels:
        for net, pin in pins.items():
            metal = "Metal1" if net == "VSS" else "Metal2"
            draw.label(cell, metal, net, (pin[0] + pin[2]) / 2, (pin[1] + pin[3]) / 2, pin)
    return layout, cell, pins
