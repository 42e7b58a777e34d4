from dataclasses import dataclass

import klayout.db as db

from tankcells import bias, draw, tech
from tankcells.devices import pcell_variant, place_mos, placed_shapes

STRIP_HALF_UM = 0.105
PAD_UM = 0.70
BAR_PITCH_UM = 4.0
BAR_UM = 0.4
GATE_LINE_GAP_UM = 0.35
GATE_LINE_UM = 0.44
DEVICE_GAP_UM = 0.4
SPINE_GAP_UM = 0.6
PIN_UM = 0.6


@dataclass(frozen=True)
class MirrorLayout:
    """Devices of the mirror and the largest tail, which sizes its wires."""

    devices: bias.MirrorParams
    tail_ma: float
    unit_gap_um: float = 0.8
    ring_width_um: float = 0.6
    ring_margin_um: float = 1.2

    @classmethod
    def from_design(cls, design, sized):
        return cls(bias.MirrorParams.from_design(design), round(sized.tail_top_ma, 3))

    def drain_strip_ma(self):
        """Current of a drain strip, which two fingers share unless the unit has one."""
        return self.tail_ma * min(2, self.devices.unit_fingers) / self.devices.ratio()

    def tail_width_um(self):
        return tech.width_for_current("Metal4", self.tail_ma, 0.8)

    def vss_width_um(self):
        return tech.width_for_current("Metal2", self.tail_ma, 0.8)

    def spine_um(self):
        return tech.width_for_current("Metal3", self.tail_ma, 0.8)

    def stub_um(self):
        return tech.width_for_current("Metal4", self.tail_ma / self.devices.units, 0.4)

    def strip_um(self):
        return tech.rule("V1_a") + 2 * 0.03

    def drain_strip_um(self):
        return tech.width_for_current("Metal1", self.drain_strip_ma(), self.strip_um())

    def bar_um(self, count):
        return tech.width_for_current("Metal3", self.tail_ma / count, BAR_UM)


# ROW
def _strip_metal(cell, strip, y1, y2, width):
    centre = (strip[0] + strip[1]) / 2
    draw.box(cell, "Metal1.drawing", centre - width / 2, y1, centre + width / 2, y2)


def _gate_bar(cell, unit, poly_bottom, bar_bottom):
    """Poly bar at a height shared by the row, gates stretched up to it, returns the Metal1 box."""
    enclosure = tech.rule("Cnt_d")
    size = tech.rule("Cnt_a")
    first, last = unit.gates[0][0], unit.gates[-1][1]
    least = size + 2 * enclosure + 0.1
    if last - first < least:
        centre = (first + last) / 2
        first, last = centre - least / 2, centre + least / 2
    for gate in unit.gates:
        draw.box(cell, "GatPoly.drawing", gate[0], unit.top, gate[1], poly_bottom)
    poly_top = poly_bottom + size + 2 * enclosure + 0.01
    draw.box(cell, "GatPoly.drawing", first, poly_bottom, last, poly_top)
    draw.cut_array(cell, "Cont", first, poly_bottom, last, poly_top, enclosure + 0.05, enclosure)
    metal = (first, bar_bottom, last, poly_top)
    draw.box(cell, "Metal1.drawing", *metal)
    return metal


def _active(layout, device):
    return placed_shapes(layout, pcell_variant(layout, device), "Activ.drawing", db.Trans())[0]


# SWITCH
@dataclass
class Switch:
    device: object
    bottom: float
    top: float
    half: float
    bars: dict
    gate_line: tuple


def _switch(cell, device, y0):
    """Switch with horizontal fingers centred on x = 0 and its gate line below.

    Even strips are sources on DA, odd strips drains on TAIL. Their pads alternate between the nets along x.
    """
    layout = cell.layout()
    variant = pcell_variant(layout, device)
    half = device.finger_um / 2
    transform = db.Trans(db.Trans.R90, draw.units(half), draw.units(y0))
    cell.insert(db.CellInstArray(variant.cell_index(), transform))
    left, bottom, right, top = placed_shapes(layout, variant, "Activ.drawing", transform)[0]
    strips = sorted(placed_shapes(layout, variant, "Metal1.drawing", transform), key=lambda b: b[1])
    if len(strips) != device.fingers + 1:
        raise tech.TechError(f"{device.name}: PCell drew {len(strips)} strips for {device.fingers} fingers")

    # PADS
    # widen the PCell's strip only under each Via1, and step to Via2 along a pad long enough for Mn.d
    bars = {"DA": [], "TAIL": []}
    x = left + 0.05
    net = "DA"
    while x + PAD_UM <= right - 0.05 + 1e-9:
        ends = []
        for index, strip in enumerate(strips):
            if (index % 2 == 1) != (net == "TAIL"):
                continue
            middle = (strip[1] + strip[3]) / 2
            low, high = middle - STRIP_HALF_UM, middle + STRIP_HALF_UM
            draw.box(cell, "Metal1.drawing", x, low, x + 0.29, high)
            draw.box(cell, "Via1.drawing", x + 0.05, middle - 0.095, x + 0.24, middle + 0.095)
            draw.box(cell, "Metal2.drawing", x, low, x + PAD_UM, high)
            draw.box(cell, "Via2.drawing", x + PAD_UM - 0.24, middle - 0.095, x + PAD_UM - 0.05, middle + 0.095)
            ends.extend((middle - 0.095 - 0.05, middle + 0.095 + 0.05))
        centre = round(x + PAD_UM - 0.145, 6)
        bars[net].append((centre, min(ends), max(ends)))
        x += BAR_PITCH_UM / 2
        net = "TAIL" if net == "DA" else "DA"

    # GATE
    line = (bottom - GATE_LINE_GAP_UM - GATE_LINE_UM, bottom - GATE_LINE_GAP_UM)
    for sign in (-1, 1):
        poly = (sign * (half + 0.10), bottom - 0.05, sign * (half + 0.56), top + 0.05)
        draw.box(cell, "GatPoly.drawing", *poly)
        draw.cut_array(cell, "Cont", *poly, 0.07, 0.1)
        draw.box(cell, "Metal1.drawing", sign * (half + 0.20), line[0], sign * (half + 0.46), top)
    return Switch(device, bottom, top, half, bars, line)


def _comb(cell, bars, spine, width):
    """Metal3 bars from one net's pads to its spine, and the spine under all of them."""
    for centre, low, high in bars:
        draw.box(cell, "Metal3.drawing", centre - width / 2, min(low, spine[0]), centre + width / 2,
                 max(high, spine[1]))
    centres = [centre for centre, _, _ in bars]
    draw.box(cell, "Metal3.drawing", min(centres) - width / 2, spine[0], max(centres) + width / 2, spine[1])


def build(params, layout=None):
    layout = layout or tech.new_layout()
    cell = layout.create_cell("mirror")
    mirror = params.devices
    left_dummy, right_dummy = mirror.dummies()
    devices = [left_dummy, *mirror.units_list(), right_dummy]

    finger = mirror.finger_um
    via_enclosure = tech.rule("V1_c1")
    strip_width = params.strip_um()
    drain_width = params.drain_strip_um()
    metal_space = tech.rule("M1_b")
    band_margin = 0.2
    band_gap = 0.4
    band = (finger - 2 * band_margin - band_gap) / 2
    source_band = (band_margin, band_margin + band)
    drain_band = (finger - band_margin - band, finger - band_margin)

    # ROW
    row_width = sum(box[2] - box[0] for box in (_active(layout, device) for device in devices))
    row_width += (len(devices) - 1) * params.unit_gap_um
    placed = []
    x = round(-row_width / 2, 6)
    for device in devices:
        unit = place_mos(cell, device, x, 0.0)
        placed.append(unit)
        x = unit.active_right + params.unit_gap_um
    units = placed[1:-1]

    poly_bottom = finger + tech.rule("Gat_c")
    bar_bottom = finger + metal_space + 0.02

    # SOURCES
    for unit in placed:
        for strip in unit.strips if unit.device.drain == "VSS" else unit.sources():
            _strip_metal(cell, strip, unit.bottom, unit.top, strip_width)
            centre = (strip[0] + strip[1]) / 2
            draw.cut_array(cell, "Via1", centre - strip_width / 2, source_band[0], centre + strip_width / 2,
                           source_band[1], 0.01, via_enclosure)

    # DRAINS
    stub_width = params.stub_um()
    stubs = []
    for unit in units:
        for strip in unit.drains():
            _strip_metal(cell, strip, unit.bottom, unit.top, drain_width)
            centre = (strip[0] + strip[1]) / 2
            draw.cut_array(cell, "Via1", centre - drain_width / 2, drain_band[0], centre + drain_width / 2,
                           drain_band[1], 0.01, via_enclosure)
        draw.box(cell, "Metal2.drawing", unit.left - 0.1, drain_band[0], unit.right + 0.1, drain_band[1])
        centre = (unit.left + unit.right) / 2
        stub = (centre - stub_width / 2, centre + stub_width / 2)
        draw.box(cell, "Metal3.drawing", stub[0], drain_band[0], stub[1], drain_band[1])
        for cut in ("Via2", "Via3"):
            draw.cut_array(cell, cut, stub[0], drain_band[0], stub[1], drain_band[1], 0.05, 0.05)
        stubs.append(stub)

    # GATES
    gate_bars = [_gate_bar(cell, unit, poly_bottom, bar_bottom) for unit in placed]
    nbias = (gate_bars[1][0], gate_bars[1][1], gate_bars[-2][2], gate_bars[-2][3])
    draw.box(cell, "Metal1.drawing", *nbias)

    # SWITCH
    spine_width = params.spine_um()
    da_spine = (nbias[3] + SPINE_GAP_UM, nbias[3] + SPINE_GAP_UM + spine_width)
    switch = _switch(cell, mirror.switch(), da_spine[1] + DEVICE_GAP_UM)
    tail_spine = (switch.top + DEVICE_GAP_UM, switch.top + DEVICE_GAP_UM + spine_width)

    # DA
    _comb(cell, switch.bars["DA"], da_spine, params.bar_um(len(switch.bars["DA"])))
    for stub in stubs:
        draw.box(cell, "Metal4.drawing", stub[0], drain_band[0], stub[1], da_spine[1])
        draw.cut_array(cell, "Via3", stub[0], da_spine[0], stub[1], da_spine[1], 0.05, 0.05)

    # TAIL
    _comb(cell, switch.bars["TAIL"], tail_spine, params.bar_um(len(switch.bars["TAIL"])))
    trunk_left = switch.half + 1.0
    trunk = (trunk_left, tail_spine[0], trunk_left + params.tail_width_um(), tail_spine[1])
    draw.box(cell, "Metal3.drawing", switch.bars["TAIL"][-1][0], tail_spine[0], trunk[2], tail_spine[1])
    draw.cut_array(cell, "Via3", *trunk, 0.05, 0.05)
    draw.box(cell, "Metal4.drawing", *trunk)

    # EN
    pin_x = -(switch.half + 1.2)
    low, high = switch.gate_line
    draw.box(cell, "Metal1.drawing", pin_x - PIN_UM / 2, low, switch.half + 0.46, high)
    enable = (pin_x - PIN_UM / 2, low, pin_x + PIN_UM / 2, high)
    draw.box(cell, "Metal2.drawing", *enable)
    draw.cut_array(cell, "Via1", *enable, 0.05, 0.05)

    # GUARD RING
    margin = params.ring_margin_um
    ring = params.ring_width_um
    inner_left = min(enable[0], placed[0].active_left) - margin
    inner_right = trunk[2] + margin
    inner_bottom = -tech.rule("Gat_c") - margin
    inner_top = tail_spine[1] + margin
    outer = (inner_left - ring, inner_bottom - ring, inner_right + ring, inner_top + ring)
    draw.tap_ring(cell, *outer, ring)

    # DUMMIES
    for metal, side in ((gate_bars[0], inner_left), (gate_bars[-1], inner_right)):
        draw.box(cell, "Metal1.drawing", min(side, metal[0]), metal[1], max(side, metal[2]), metal[3])

    # VSS
    rail = (outer[0], outer[1], outer[2], outer[1] + params.vss_width_um())
    draw.box(cell, "Metal2.drawing", *rail)
    draw.box(cell, "Metal2.drawing", placed[0].left - 0.1, rail[1], placed[-1].right + 0.1, source_band[1])
    draw.cut_array(cell, "Via1", outer[0], outer[1], outer[2], outer[1] + ring, 0.05, 0.05)
    for x1 in (outer[0], outer[2] - ring):
        draw.cut_array(cell, "Via1", x1, outer[1] + ring, x1 + ring, rail[3], 0.05, 0.05)

    # PINS
    draw.label(cell, "Metal4", "TAIL", (trunk[0] + trunk[2]) / 2, (trunk[1] + trunk[3]) / 2, trunk)
    pad = (nbias[0], nbias[1], nbias[0] + PIN_UM, nbias[3])
    draw.box(cell, "Metal2.drawing", *pad)
    draw.cut_array(cell, "Via1", *pad, 0.05, 0.05)
    draw.label(cell, "Metal2", "NBIAS", (pad[0] + pad[2]) / 2, (pad[1] + pad[3]) / 2, pad)
    draw.label(cell, "Metal2", "EN", pin_x, (low + high) / 2, enable)
    draw.label(cell, "Metal2", "VSS", rail[0] + 1.0, (rail[1] + rail[3]) / 2,
               (rail[0], rail[1], rail[0] + 2.0, rail[3]))
    return layout, cell, placed
