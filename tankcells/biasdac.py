import klayout.db as db

from tankcells import draw, rdac, sizing, tech
from tankcells.devices import place_mos, place_turned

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


# VIAS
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
    draw.gate_contact(cell, gate_x, gate_y, (gate_x - 0.15, bottom - 0.48, unit.gates[0][1], bottom - 0.18))
    draw.via1(cell, gate_x, gate_y)
    _land(cell, gate_x, gate_y, rails[device.gate])
    for strip, net in ((source, device.source), (drain, device.drain)):
        centre = _strip_centre(strip)
        draw.box(cell, "Metal1.drawing", centre - COLUMN_UM / 2, bottom, centre + COLUMN_UM / 2, unit.top)
        draw.via1(cell, centre, bottom + 0.17)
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
    """Gate pads at the right end, joined on Metal1 and to the upper device's drain strip."""
    x = lower.right + 0.38
    for unit in (lower, upper):
        for gate in unit.gates:
            middle = (gate[0] + gate[1]) / 2
            draw.gate_contact(cell, x, middle, (lower.right + 0.18, middle - 0.15, lower.right + 0.58, middle + 0.15))
    low = (lower.gates[0][0] + lower.gates[0][1]) / 2 - 0.155
    high = (upper.gates[-1][0] + upper.gates[-1][1]) / 2 + 0.155
    draw.box(cell, "Metal1.drawing", x - 0.155, low, x + 0.155, high)
    strip = upper.strips[1]
    draw.box(cell, "Metal1.drawing", upper.right - 0.1, strip[0], x, strip[1])
    return x, (lower.gates[0][0] + lower.gates[0][1]) / 2


def build(params, layout=None):
    layout = layout or tech.new_layout()
    beta_names = [name for name in ROW if name.startswith("MK")]
    if params.beta_fingers != len(beta_names):
        raise sizing.SizingError(f"bias.beta_fingers is {params.beta_fingers}, the biasdac row holds "
                                 f"{len(beta_names)}")
    if params.pmos_fingers % 2:
        raise sizing.SizingError(f"bias.pmos_fingers is {params.pmos_fingers}, the pair is drawn with its sources "
                                 f"on the outer strips, which needs an even count")
    cell = layout.create_cell("biasdac")
    devices = {device.name: device for device in params.transistors()}
    ring_bottom = -RING_MARGIN_UM

    # MATCHED ROW
    placed, bands, gate_band = _matched_row(cell, params, devices, ring_bottom)
    beta = [placed[name] for name in beta_names]
    diode = placed["MR"]
    row_right = placed[ROW[-1]].active_right

    source_middle = _snap(sum(bands["source"]) / 2)

    # DIODE SWITCH
    # lies along the row above the gate band, its lower strip on DR and its upper strip on NBIAS
    switch_device = devices["MRS"]
    diode_x = (diode.left + diode.right) / 2
    switch = place_turned(cell, switch_device, diode_x - switch_device.finger_um / 2, gate_band[1] + 0.5)
    dr_strip, nbias_strip = switch.strips
    switch_gate_y = (switch.gate[0] + switch.gate[1]) / 2
    en_x = switch.left - 0.38
    draw.gate_contact(cell, en_x, switch_gate_y, (switch.left - 0.58, switch_gate_y - 0.15, switch.left - 0.18,
                                              switch_gate_y + 0.15))
    draw.via1(cell, en_x, switch_gate_y)

    # DR TO THE SWITCH
    drain_x = _strip_centre(diode.drains()[0])
    middle = bands["middle"]
    draw.box(cell, "Metal2.drawing", drain_x - 0.2, middle[0], drain_x + 0.2, middle[1])
    draw.cut_array(cell, "Via2", drain_x - 0.2, middle[0], drain_x + 0.2, middle[1], 0.05, 0.05)
    dr_y = _strip_centre(dr_strip)
    draw.box(cell, "Metal3.drawing", drain_x - 0.2, middle[0], drain_x + 0.2, dr_y + 0.2)
    draw.via1(cell, drain_x, dr_y)
    draw.box(cell, "Metal2.drawing", drain_x - 0.2, dr_y - 0.2, drain_x + 0.2, dr_y + 0.2)
    _via2(cell, drain_x, dr_y)

    # NBIAS TO THE SWITCH
    gate_x = (beta[-1].gates[0][0] + beta[-1].gates[0][1]) / 2
    nbias_y = _strip_centre(nbias_strip)
    gate_y = (gate_band[0] + gate_band[1]) / 2
    draw.via1(cell, gate_x, gate_y)
    draw.via1(cell, gate_x, nbias_y)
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
    pair_right = max(logic_right + 1.7, row_right + 1.0)
    pair_left = pair_right - pmos.finger_um
    mirror = place_turned(cell, pmos, pair_left, logic_top + 1.0)
    reference = place_turned(cell, devices["MPD"], pair_left, mirror.top + PAIR_GAP_UM)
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
    # sources on the outer strips of each device, drains in the middle
    for strip in (*mirror.sources(), *reference.sources()):
        draw.via1(cell, vdd_x, _strip_centre(strip))
    _column(cell, vdd_x, rails["VDD"][0], _strip_centre(reference.strips[-1]))
    _via2(cell, vdd_x, sum(rails["VDD"]) / 2)

    draw.box(cell, "Metal1.drawing", switch.right - 0.1, nbias_y - 0.125, nbias_x, nbias_y + 0.125)
    draw.via1(cell, nbias_x, nbias_y)
    draw.via1(cell, nbias_x, _strip_centre(mirror.strips[1]))
    _column(cell, nbias_x, nbias_y, _strip_centre(mirror.strips[1]))
    _via2(cell, nbias_x, sum(rails["NBIAS"]) / 2)

    drain_band = bands["drain"]
    draw.box(cell, "Metal2.drawing", beta[0].left - 0.1, drain_band[0], pbias_x + COLUMN_UM / 2, drain_band[1])
    draw.via1(cell, pbias_x, pbias_y)
    _column(cell, pbias_x, drain_band[0], pbias_y)
    _via2(cell, pbias_x, sum(rails["PBIAS"]) / 2)

    # WELL
    left = pair_left - WELL_MARGIN_UM
    right = pbias_x + 0.4
    draw.box(cell, "NWell.drawing", left, mirror.bottom - 0.5, right, tap_top + 0.5)
    pmos_units = [logic[name] for name in LOGIC_PMOS]
    draw.box(cell, "NWell.drawing", pmos_units[0].left - 0.07 - WELL_MARGIN_UM, logic_bottom - WELL_MARGIN_UM,
             pmos_units[-1].right + 0.07 + WELL_MARGIN_UM, mirror.bottom)

    # DAC
    # right of the pair's well, its top-node bar on the beta devices' source band
    dac_layout, dac_cell, dac_pins = rdac.build(params.dac, layout, labels=False)
    dac_x = _snap(right + 0.5 - dac_pins["EN"][0])
    offset = db.DTrans(dac_x, source_middle)
    cell.insert(db.DCellInstArray(dac_cell.cell_index(), offset))
    pins = {net: tuple(round(v, 6) for v in (box[0] + dac_x, box[1] + source_middle, box[2] + dac_x,
                                               box[3] + source_middle)) for net, box in dac_pins.items()}
    draw.box(cell, "Metal2.drawing", beta[0].left - 0.1, bands["source"][0], pins["SK"][0] + 0.5, bands["source"][1])
    dac_right = max(box[2] for box in pins.values())
    dac_top = max(box[3] for box in pins.values())

    # GUARD RING
    inner = (left - 0.8, ring_bottom, dac_right + 0.8, max(tap_top + 0.5, dac_top) + 0.8)
    outer = (inner[0] - RING_UM, inner[1] - RING_UM, inner[2] + RING_UM, inner[3] + RING_UM)
    draw.tap_ring(cell, *outer, RING_UM)
    vss = pins["VSS"]
    draw.box(cell, "Metal1.drawing", vss[0], vss[1], vss[2], inner[3] + RING_UM / 2)

    # RAIL METAL
    rail_left = inner[0] + 0.4
    rail_right = pbias_x + 0.3
    ring_x = inner[0] - RING_UM / 2
    for net, (low, high) in rails.items():
        start = ring_x - 0.2 if net == "VSS" else rail_left
        draw.box(cell, "Metal3.drawing", start, low, rail_right, high)
    _stack(cell, ring_x, sum(rails["VSS"]) / 2)

    # EN TO THE DAC
    en = pins["EN"]
    en_x = (en[0] + en[2]) / 2
    low, high = rails["EN"]
    draw.box(cell, "Metal3.drawing", rail_right - 0.2, low, en_x + 0.2, high)
    _column(cell, en_x, (low + high) / 2, (en[1] + en[3]) / 2)
    _via2(cell, en_x, (low + high) / 2)
    draw.box(cell, "Metal2.drawing", en_x - 0.2, (low + high) / 2 - 0.2, en_x + 0.2, (low + high) / 2 + 0.2)

    # PINS
    for net in ("EN", "NBIAS", "VDD"):
        low, high = rails[net]
        draw.label(cell, "Metal3", net, rail_left + 0.5, (low + high) / 2, (rail_left, low, rail_left + 1.0, high))
    for bit in range(params.dac.bits):
        pad = pins[f"BIAS[{bit}]"]
        draw.label(cell, "Metal2", f"BIAS[{bit}]", (pad[0] + pad[2]) / 2, (pad[1] + pad[3]) / 2, pad)
    draw.label(cell, "Metal1", "VSS", outer[0] + RING_UM / 2, (outer[1] + outer[3]) / 2,
               (outer[0], outer[1] + RING_UM, outer[0] + RING_UM, outer[3] - RING_UM))
    return layout, cell, {**placed, **logic, "MRS": switch, "MPM": mirror, "MPD": reference}
