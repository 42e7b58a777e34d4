from dataclasses import dataclass

from tankcells import draw, sizing, tech
from tankcells.devices import Mos, place_mos

PORTS = ("TANKP", "TANKN", "TAIL", "VSS")
MODEL = "sg13_lv_nmos"

# pattern of units along the row, A drives TANKP, B drives TANKN
PATTERN = "ABBA"


@dataclass(frozen=True)
class PairParams:
    finger_um: float
    l_um: float
    fingers_per_unit: int
    dummy_fingers: int
    tail_ma: float
    unit_gap_um: float = 0.8
    ring_width_um: float = 0.6
    ring_margin_um: float = 1.2

    @classmethod
    def from_design(cls, design, sized):
        units = sizing.integer(design, "pair.units_per_device", 1)
        if units != PATTERN.count("A"):
            raise sizing.SizingError(f"pair.units_per_device is {units}, the {PATTERN} row holds {PATTERN.count('A')}")
        return cls(
            finger_um=sizing.number(design, "pair.finger_um", above=0),
            l_um=sizing.number(design, "pair.l_um", above=0),
            fingers_per_unit=int(sized.pair_fingers_per_unit),
            dummy_fingers=sizing.integer(design, "pair.dummy_fingers", 1),
            tail_ma=round(sized.tail_top_ma, 3),
        )

    def tail_width_um(self):
        return tech.width_for_current("Metal2", self.tail_ma, 0.8)

    def rail_width_um(self):
        return tech.width_for_current("Metal3", self.tail_ma / 2, 0.8)

    def drain_stub_um(self):
        units = PATTERN.count("A")
        return tech.width_for_current("Metal2", self.tail_ma / 2 / units, 0.4)

    def devices(self):
        nets = {"A": ("TANKP", "TANKN"), "B": ("TANKN", "TANKP")}
        count = {"A": 0, "B": 0}
        row = [Mos("DL", MODEL, self.finger_um, self.l_um, self.dummy_fingers, "VSS", "VSS", "VSS", "VSS")]
        for kind in PATTERN:
            count[kind] += 1
            drain, gate = nets[kind]
            row.append(Mos(f"M{kind}{count[kind]}", MODEL, self.finger_um, self.l_um,
                           self.fingers_per_unit, drain, gate, "TAIL", "VSS"))
        row.append(Mos("DR", MODEL, self.finger_um, self.l_um, self.dummy_fingers, "VSS", "VSS", "VSS", "VSS"))
        return row


# GEOMETRY
def _gate_bar(cell, placed, bar_bottom):
    """Poly bar over the finger ends with contacts and Metal1, returns the Metal1 box."""
    enclosure = tech.rule("Cnt_d")
    size = tech.rule("Cnt_a")
    first, last = placed.gates[0][0], placed.gates[-1][1]
    least = size + 2 * enclosure + 0.1
    if last - first < least:
        centre = (first + last) / 2
        first, last = centre - least / 2, centre + least / 2
    poly_bottom = placed.top + tech.rule("Gat_c")
    poly_top = poly_bottom + size + 2 * enclosure + 0.01
    draw.box(cell, "GatPoly.drawing", first, poly_bottom, last, poly_top)
    draw.cut_array(cell, "Cont", first, poly_bottom, last, poly_top, enclosure + 0.05, enclosure)
    metal = (first, bar_bottom, last, poly_top)
    draw.box(cell, "Metal1.drawing", *metal)
    return metal


def _strip_metal(cell, strip, y1, y2, width):
    centre = (strip[0] + strip[1]) / 2
    draw.box(cell, "Metal1.drawing", centre - width / 2, y1, centre + width / 2, y2)


def build(params, layout=None):
    layout = layout or tech.new_layout()
    cell = layout.create_cell("xcpair")
    devices = params.devices()

    via = tech.rule("V1_a")
    via_enclosure = tech.rule("V1_c1")
    strip_width = via + 2 * 0.03
    metal_space = tech.rule("M1_b")
    finger = params.finger_um
    band_margin = 0.2
    band_gap = 0.4
    band = (finger - 2 * band_margin - band_gap) / 2
    source_band = (band_margin, band_margin + band)
    drain_band = (finger - band_margin - band, finger - band_margin)

    # ROW
    placed = []
    x = 0.0
    for device in devices:
        unit = place_mos(cell, device, x, 0.0)
        placed.append(unit)
        x = unit.active_right + params.unit_gap_um
    left = placed[0].left
    right = placed[-1].right

    gate_bar_bottom = finger + metal_space + 0.02
    rail_gap = 1.0
    tail_top = -tech.rule("Gat_c") - 0.6
    tail_bottom = tail_top - params.tail_width_um()
    rail_width = params.rail_width_um()
    drain_stub = params.drain_stub_um()

    # UNITS
    gate_stub = 0.8
    gate_bar_top = 0.0
    rails_needed = []
    for unit in placed:
        device = unit.device
        if device.drain == "VSS":
            continue
        for strip in unit.strips:
            _strip_metal(cell, strip, 0.0, finger, strip_width)
        for strip in unit.sources():
            centre = (strip[0] + strip[1]) / 2
            draw.cut_array(cell, "Via1", centre - strip_width / 2, source_band[0], centre + strip_width / 2,
                           source_band[1], 0.01, via_enclosure)
        for strip in unit.drains():
            centre = (strip[0] + strip[1]) / 2
            draw.cut_array(cell, "Via1", centre - strip_width / 2, drain_band[0], centre + strip_width / 2,
                           drain_band[1], 0.01, via_enclosure)
        unit_left = unit.left - 0.1
        unit_right = unit.right + 0.1
        draw.box(cell, "Metal2.drawing", unit_left, tail_bottom, unit_right, source_band[1])
        draw.box(cell, "Metal2.drawing", unit_left, drain_band[0], unit_right, drain_band[1])

        metal = _gate_bar(cell, unit, gate_bar_bottom)
        gate_x = metal[2] - gate_stub / 2
        drain_x = unit_left + drain_stub / 2
        draw.cut_array(cell, "Via1", gate_x - gate_stub / 2, metal[1], gate_x + gate_stub / 2, metal[3], 0.05, 0.01)
        gate_bar_top = metal[3]
        rails_needed.append((device, drain_x, gate_x))

    # RAILS
    rail_y = {}
    y = gate_bar_top + rail_gap
    for net in ("TANKP", "TANKN"):
        rail_y[net] = (y, y + rail_width)
        y += rail_width + rail_gap
    for device, drain_x, gate_x in rails_needed:
        for net, x_centre, start, width in ((device.drain, drain_x, drain_band[0], drain_stub),
                                            (device.gate, gate_x, gate_bar_bottom, gate_stub)):
            low, high = rail_y[net]
            draw.box(cell, "Metal2.drawing", x_centre - width / 2, start, x_centre + width / 2, high)
            draw.cut_array(cell, "Via2", x_centre - width / 2, low, x_centre + width / 2, high, 0.05, 0.05)
    active_left = placed[1].left
    active_right = placed[-2].right
    for net, (low, high) in rail_y.items():
        draw.box(cell, "Metal3.drawing", active_left, low, active_right, high)
    draw.box(cell, "Metal2.drawing", active_left, tail_bottom, active_right, tail_top)

    # DUMMIES
    ring_inner_bottom = tail_bottom - params.ring_margin_um
    ring_inner_top = y - rail_gap + params.ring_margin_um
    ring_inner_left = left - params.ring_margin_um
    ring_inner_right = right + params.ring_margin_um
    for unit, side in ((placed[0], ring_inner_left), (placed[-1], ring_inner_right)):
        for strip in unit.strips:
            _strip_metal(cell, strip, ring_inner_bottom, finger, strip_width)
        metal = _gate_bar(cell, unit, gate_bar_bottom)
        draw.box(cell, "Metal1.drawing", min(side, metal[0]), metal[1], max(side, metal[2]), metal[3])

    # GUARD RING
    ring = params.ring_width_um
    outer = (ring_inner_left - ring, ring_inner_bottom - ring, ring_inner_right + ring, ring_inner_top + ring)
    draw.tap_ring(cell, *outer, ring)

    # PINS
    for net, (low, high) in rail_y.items():
        draw.label(cell, "Metal3", net, active_left + 0.5, (low + high) / 2,
                   (active_left, low, active_left + 1.0, high))
    draw.label(cell, "Metal2", "TAIL", active_left + 0.5, (tail_bottom + tail_top) / 2,
               (active_left, tail_bottom, active_left + 1.0, tail_top))
    draw.label(cell, "Metal1", "VSS", outer[0] + ring / 2, (outer[1] + outer[3]) / 2,
               (outer[0], outer[1] + ring, outer[0] + ring, outer[3] - ring))
    return layout, cell, placed
