from dataclasses import dataclass

import klayout.db as db

from tankcells import draw, sizing, tech
from tankcells.devices import Mos, pcell_variant, place_mos, placed_shapes

# matched row, left to right, with the diode at the centroid of the beta devices
ROW = ("DL", "MK1", "MK2", "MR", "MK3", "MK4", "DR")
LOGIC_NMOS = ("MIN", "MON", "MSO", "MSN", "MSI")
LOGIC_PMOS = ("MIP", "MOP", "MSP")

# Metal3 rails of the channel under the logic row, bottom to top
RAILS = ("VSS", "EN", "NBIAS", "PBIAS", "VDD", "START", "ENB")

UNIT_GAP_UM = 0.8
LOGIC_GAP_UM = 0.9
GROUP_GAP_UM = 1.6
COLUMN_UM = 0.25
RAIL_UM = 0.4
RAIL_PITCH_UM = 0.8
# keeps the two PMOS implants of the pair pSD.b apart
PAIR_GAP_UM = 0.7
WELL_MARGIN_UM = 0.6
RING_UM = 0.6
RING_MARGIN_UM = 1.0
WELL_TAPS = 3


@dataclass(frozen=True)
class Turned:
    """A transistor turned a quarter, fingers along x, in um of the parent cell."""

    device: Mos
    strips: tuple
    gate: tuple
    left: float
    right: float
    bottom: float
    top: float


# PLACEMENT
def _regions(cell, variant, layer, transform):
    return placed_shapes(cell.layout(), variant, layer, transform)


def _place_turned(cell, device, x, y):
    """Place the kit's PCell turned a quarter with its active area's lower left corner at (x, y)."""
    variant = pcell_variant(cell.layout(), device)
    rotation = db.Trans(db.Trans.R90)
    active = _regions(cell, variant, "Activ.drawing", rotation)[0]
    transform = db.Trans(draw.units(x - active[0]), draw.units(y - active[1])) * rotation
    cell.insert(db.CellInstArray(variant.cell_index(), transform))
    strips = sorted((b[1], b[3]) for b in _regions(cell, variant, "Metal1.drawing", transform))
    gates = [(b[1], b[3]) for b in _regions(cell, variant, "GatPoly.drawing", transform)]
    if len(strips) != device.fingers + 1 or len(gates) != device.fingers:
        raise tech.TechError(f"{device.name}: PCell drew {len(strips)} strips for {device.fingers} fingers")
    width = round(active[2] - active[0], 6)
    height = round(active[3] - active[1], 6)
    return Turned(device, tuple(strips), gates[0], x, round(x + width, 6), y, round(y + height, 6))


def _resistor(cell, resistor, x, y):
    """The kit's rppd upright with its body's lower left corner at (x, y), returns its lower and upper pads."""
    parameters = {"w": f"{resistor.width_um:g}u", "l": f"{resistor.segment_um:g}u",
                  "NumberOfSegments": resistor.segments, "SegmentConnection": "Serial", "b": "0"}
    layout = cell.layout()
    variant = layout.create_cell("rppd", tech.PCELL_LIBRARY, parameters)
    if variant is None:
        raise tech.TechError(f"{resistor.name}: PCell rppd did not build")
    transform = db.Trans(draw.units(x), draw.units(y))
    cell.insert(db.CellInstArray(variant.cell_index(), transform))
    pads = sorted(_regions(cell, variant, "Metal1.drawing", transform), key=lambda b: b[1])
    if len(pads) != 2:
        raise tech.TechError(f"{resistor.name}: PCell drew {len(pads)} terminal pads, not 2")
    return pads


# VIAS
def _via1(cell, x, y):
    """Via1 on a Metal1 line, with the Metal1 widened and a Metal2 landing."""
    draw.box(cell, "Metal1.drawing", x - 0.145, y - 0.125, x + 0.145, y + 0.125)
    draw.box(cell, "Via1.drawing", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    draw.box(cell, "Metal2.drawing", x - COLUMN_UM / 2, y - 0.145, x + COLUMN_UM / 2, y + 0.145)


def _via2(cell, x, y):
    draw.box(cell, "Via2.drawing", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def _column(cell, x, y1, y2):
    draw.box(cell, "Metal2.drawing", x - COLUMN_UM / 2, y1, x + COLUMN_UM / 2, y2)


def _stack(cell, x, y):
    """Metal1 to Metal3 at one point, with pads on Metal1 and Metal2."""
    half = 0.2
    for metal in ("Metal1", "Metal2", "Metal3"):
        draw.box(cell, f"{metal}.drawing", x - half, y - half, x + half, y + half)
    draw.box(cell, "Via1.drawing", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    _via2(cell, x, y)


def _gate_contact(cell, x, y, poly):
    """Poly pad, contact and a square of Metal1 at (x, y), the pad drawn over poly's box."""
    draw.box(cell, "GatPoly.drawing", *poly)
    draw.box(cell, "Cont.drawing", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    draw.box(cell, "Metal1.drawing", x - 0.155, y - 0.155, x + 0.155, y + 0.155)


def _snap(value):
    step = tech.grid()
    return round(round(value / step) * step, 6)


def _strip_centre(strip):
    return round((strip[0] + strip[1]) / 2, 6)


# MATCHED ROW
def _row_gate(cell, unit):
    """Poly bar over the finger's top end with contacts, returns its Metal1 band."""
    enclosure = tech.rule("Cnt_d")
    first, last = unit.gates[0]
    poly_bottom = unit.top + tech.rule("Gat_c")
    poly_top = poly_bottom + tech.rule("Cnt_a") + 2 * enclosure + 0.01
    draw.box(cell, "GatPoly.drawing", first, poly_bottom, last, poly_top)
    draw.cut_array(cell, "Cont", first, poly_bottom, last, poly_top, enclosure + 0.05, enclosure)
    return unit.top + tech.rule("M1_b") + 0.02, poly_top


def _matched_row(cell, params, devices, ring_bottom):
    placed = {}
    x = 0.0
    for name in ROW:
        placed[name] = place_mos(cell, devices[name], x, 0.0)
        x = placed[name].active_right + UNIT_GAP_UM
    finger = params.finger_um

    # three bands of Via1 along the strips, sources low, the diode's drain between, drains high
    margin = 0.3
    gap = 0.4
    band = _snap((finger - 2 * margin - 2 * gap) / 3)
    bands = {"source": (margin, margin + band),
             "middle": (margin + band + gap, margin + 2 * band + gap),
             "drain": (finger - margin - band, finger - margin)}

    # STRIPS
    for name, unit in placed.items():
        device = unit.device
        for strip, net in zip(unit.strips, (device.source, device.drain)):
            centre = _strip_centre(strip)
            low = ring_bottom if net == "VSS" else 0.0
            draw.box(cell, "Metal1.drawing", centre - COLUMN_UM / 2, low, centre + COLUMN_UM / 2, finger)
            if net == "VSS":
                continue
            where = {"SK": "source", "PBIAS": "drain", "DR": "middle"}[net]
            draw.cut_array(cell, "Via1", centre - COLUMN_UM / 2, bands[where][0], centre + COLUMN_UM / 2,
                           bands[where][1], 0.01, tech.rule("V1_c1"))

    # GATES
    active = [placed[name] for name in ROW[1:-1]]
    gate_band = None
    for unit in placed.values():
        low, high = _row_gate(cell, unit)
        if unit.device.gate == "VSS":
            first, last = unit.strips[0], unit.strips[-1]
            for strip in (first, last):
                centre = _strip_centre(strip)
                draw.box(cell, "Metal1.drawing", centre - COLUMN_UM / 2, finger, centre + COLUMN_UM / 2, high)
            draw.box(cell, "Metal1.drawing", _strip_centre(first) - COLUMN_UM / 2, low,
                     _strip_centre(last) + COLUMN_UM / 2, high)
        else:
            gate_band = (low, high)
    draw.box(cell, "Metal1.drawing", active[0].gates[0][0], gate_band[0], active[-1].gates[-1][1], gate_band[1])
    return placed, bands, gate_band


# LOGIC ROW
def _logic_device(cell, unit, rails):
    """Gate pad left of the source, gate and strips down to their rails on Metal2."""
    device = unit.device
    bottom = unit.bottom
    source, drain = unit.strips
    source_x = _strip_centre(source)
    gate_x = round(source_x - 0.51, 6)
    gate_y = bottom - 0.33
    _gate_contact(cell, gate_x, gate_y, (gate_x - 0.15, bottom - 0.48, unit.gates[0][1], bottom - 0.18))
    _via1(cell, gate_x, gate_y)
    _land(cell, gate_x, gate_y, rails[device.gate])
    for strip, net in ((source, device.source), (drain, device.drain)):
        centre = _strip_centre(strip)
        draw.box(cell, "Metal1.drawing", centre - COLUMN_UM / 2, bottom, centre + COLUMN_UM / 2, unit.top)
        _via1(cell, centre, bottom + 0.17)
        _land(cell, centre, bottom + 0.17, rails[net])


def _land(cell, x, y, rail):
    """Metal2 column from a point down or up onto a rail, with its Via2."""
    low, high = rail
    middle = (low + high) / 2
    if y > middle:
        _column(cell, x, low, y)
    else:
        _column(cell, x, y, high)
    _via2(cell, x, middle)


# PMOS PAIR
def _pair_gates(cell, lower, upper):
    """Gate pads at the right end, joined on Metal1 and to the upper device's lower strip."""
    x = lower.right + 0.38
    for unit in (lower, upper):
        middle = (unit.gate[0] + unit.gate[1]) / 2
        _gate_contact(cell, x, middle, (lower.right + 0.18, middle - 0.15, lower.right + 0.58, middle + 0.15))
    low = (lower.gate[0] + lower.gate[1]) / 2 - 0.155
    high = (upper.gate[0] + upper.gate[1]) / 2 + 0.155
    draw.box(cell, "Metal1.drawing", x - 0.155, low, x + 0.155, high)
    strip = upper.strips[0]
    draw.box(cell, "Metal1.drawing", upper.right - 0.1, strip[0], x, strip[1])
    return x, (lower.gate[0] + lower.gate[1]) / 2


def build(params, layout=None):
    layout = layout or tech.new_layout()
    beta_names = [name for name in ROW if name.startswith("MK")]
    if params.beta_fingers != len(beta_names):
        raise sizing.SizingError(f"bias.beta_fingers is {params.beta_fingers}, the biasdac row holds "
                                 f"{len(beta_names)}")
    cell = layout.create_cell("biasdac")
    devices = {device.name: device for device in params.transistors()}
    ring_bottom = -RING_MARGIN_UM

    # MATCHED ROW
    placed, bands, gate_band = _matched_row(cell, params, devices, ring_bottom)
    beta = [placed[name] for name in beta_names]
    diode = placed["MR"]
    row_right = placed[ROW[-1]].active_right

    # RESISTOR
    resistor = params.resistors()[0]
    source_middle = _snap(sum(bands["source"]) / 2)
    resistor_x = row_right + 1.2
    low_pad, high_pad = _resistor(cell, resistor, resistor_x, source_middle + 0.28)
    draw.cut_array(cell, "Via1", *low_pad, 0.05, 0.05)
    draw.box(cell, "Metal2.drawing", beta[0].left - 0.1, bands["source"][0], low_pad[2], bands["source"][1])
    resistor_right = resistor_x + resistor.width_um + 0.2

    # DIODE SWITCH
    # lies along the row above the gate band, its lower strip on DR and its upper strip on NBIAS
    switch_device = devices["MRS"]
    diode_x = (diode.left + diode.right) / 2
    switch = _place_turned(cell, switch_device, diode_x - switch_device.finger_um / 2, gate_band[1] + 0.5)
    dr_strip, nbias_strip = switch.strips
    switch_gate_y = (switch.gate[0] + switch.gate[1]) / 2
    en_x = switch.left - 0.38
    _gate_contact(cell, en_x, switch_gate_y, (switch.left - 0.58, switch_gate_y - 0.15, switch.left - 0.18,
                                              switch_gate_y + 0.15))
    _via1(cell, en_x, switch_gate_y)

    # DR TO THE SWITCH
    drain_x = _strip_centre(diode.drains()[0])
    middle = bands["middle"]
    draw.box(cell, "Metal2.drawing", drain_x - 0.2, middle[0], drain_x + 0.2, middle[1])
    draw.cut_array(cell, "Via2", drain_x - 0.2, middle[0], drain_x + 0.2, middle[1], 0.05, 0.05)
    dr_y = _strip_centre(dr_strip)
    draw.box(cell, "Metal3.drawing", drain_x - 0.2, middle[0], drain_x + 0.2, dr_y + 0.2)
    _via1(cell, drain_x, dr_y)
    draw.box(cell, "Metal2.drawing", drain_x - 0.2, dr_y - 0.2, drain_x + 0.2, dr_y + 0.2)
    _via2(cell, drain_x, dr_y)

    # NBIAS TO THE SWITCH
    gate_x = (beta[-1].gates[0][0] + beta[-1].gates[0][1]) / 2
    nbias_y = _strip_centre(nbias_strip)
    gate_y = (gate_band[0] + gate_band[1]) / 2
    _via1(cell, gate_x, gate_y)
    _via1(cell, gate_x, nbias_y)
    _column(cell, gate_x, gate_y, nbias_y)

    # RAILS
    rails = {}
    y = nbias_y + 0.7
    for net in RAILS:
        rails[net] = (round(y, 6), round(y + RAIL_UM, 6))
        y += RAIL_PITCH_UM
    _land(cell, en_x, switch_gate_y, rails["EN"])

    # LOGIC ROW
    logic_bottom = y - RAIL_PITCH_UM + RAIL_UM + 0.6
    logic = {}
    x = 0.8
    for group in (LOGIC_NMOS, LOGIC_PMOS):
        for name in group:
            logic[name] = place_mos(cell, devices[name], x, logic_bottom)
            _logic_device(cell, logic[name], rails)
            x = logic[name].active_right + LOGIC_GAP_UM
        x += GROUP_GAP_UM - LOGIC_GAP_UM
    logic_top = max(unit.top for unit in logic.values())
    logic_right = max(unit.right for unit in logic.values())

    # PMOS PAIR
    # both sources outward, so VDD runs along the outer strips and the two drains face each other
    pmos = devices["MPM"]
    pair_right = max(logic_right + 1.7, resistor_right + 0.3)
    pair_left = pair_right - pmos.finger_um
    mirror = _place_turned(cell, pmos, pair_left, logic_top + 1.0)
    reference = _place_turned(cell, devices["MPD"], pair_left, mirror.top + PAIR_GAP_UM)
    pbias_x, pbias_y = _pair_gates(cell, mirror, reference)

    # WELL TAPS
    tap_bottom = reference.top + 0.6
    pitch = (pmos.finger_um - 1.0) / (WELL_TAPS - 1)
    vdd_strip = reference.strips[-1]
    for index in range(WELL_TAPS):
        tap_x = pair_left + index * pitch
        variant = layout.create_cell("ntap1", tech.PCELL_LIBRARY, {"w": "1u", "l": "1u"})
        cell.insert(db.CellInstArray(variant.cell_index(), db.Trans(draw.units(tap_x), draw.units(tap_bottom))))
        draw.box(cell, "Metal1.drawing", tap_x + 0.08, vdd_strip[0], tap_x + 0.92, tap_bottom + 0.5)
    tap_top = tap_bottom + 1.0

    # COLUMNS
    # VDD, NBIAS and PBIAS between the channel and the pair, right of the logic row
    vdd_x = pair_right - 0.8
    nbias_x = pair_right - 0.3
    _via1(cell, vdd_x, _strip_centre(mirror.strips[0]))
    _via1(cell, vdd_x, _strip_centre(reference.strips[-1]))
    _column(cell, vdd_x, rails["VDD"][0], _strip_centre(reference.strips[-1]))
    _via2(cell, vdd_x, sum(rails["VDD"]) / 2)

    draw.box(cell, "Metal1.drawing", switch.right - 0.1, nbias_y - 0.125, nbias_x, nbias_y + 0.125)
    _via1(cell, nbias_x, nbias_y)
    _via1(cell, nbias_x, _strip_centre(mirror.strips[-1]))
    _column(cell, nbias_x, nbias_y, _strip_centre(mirror.strips[-1]))
    _via2(cell, nbias_x, sum(rails["NBIAS"]) / 2)

    drain_band = bands["drain"]
    draw.box(cell, "Metal2.drawing", beta[0].left - 0.1, drain_band[0], pbias_x + COLUMN_UM / 2, drain_band[1])
    _via1(cell, pbias_x, pbias_y)
    _column(cell, pbias_x, drain_band[0], pbias_y)
    _via2(cell, pbias_x, sum(rails["PBIAS"]) / 2)

    # WELL
    left = pair_left - WELL_MARGIN_UM
    right = pbias_x + 0.4
    draw.box(cell, "NWell.drawing", left, mirror.bottom - 0.5, right, tap_top + 0.5)
    pmos_units = [logic[name] for name in LOGIC_PMOS]
    draw.box(cell, "NWell.drawing", pmos_units[0].left - 0.07 - WELL_MARGIN_UM, logic_bottom - WELL_MARGIN_UM,
             pmos_units[-1].right + 0.07 + WELL_MARGIN_UM, mirror.bottom)

    # GUARD RING
    inner = (left - 0.8, ring_bottom, max(right, resistor_right) + 0.8, tap_top + 0.5 + 0.8)
    outer = (inner[0] - RING_UM, inner[1] - RING_UM, inner[2] + RING_UM, inner[3] + RING_UM)
    draw.tap_ring(cell, *outer, RING_UM)
    draw.box(cell, "Metal1.drawing", high_pad[0], high_pad[1], inner[2], high_pad[3])

    # RAIL METAL
    rail_left = inner[0] + 0.4
    rail_right = pbias_x + 0.3
    ring_x = inner[0] - RING_UM / 2
    for net, (low, high) in rails.items():
        start = ring_x - 0.2 if net == "VSS" else rail_left
        draw.box(cell, "Metal3.drawing", start, low, rail_right, high)
    _stack(cell, ring_x, sum(rails["VSS"]) / 2)

    # PINS
    for net in ("EN", "NBIAS", "VDD"):
        low, high = rails[net]
        draw.label(cell, "Metal3", net, rail_left + 0.5, (low + high) / 2, (rail_left, low, rail_left + 1.0, high))
    draw.label(cell, "Metal1", "VSS", outer[0] + RING_UM / 2, (outer[1] + outer[3]) / 2,
               (outer[0], outer[1] + RING_UM, outer[0] + RING_UM, outer[3] - RING_UM))
    return layout, cell, {**placed, **logic, "MRS": switch, "MPM": mirror, "MPD": reference}
