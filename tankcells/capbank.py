import math
from dataclasses import dataclass

import klayout.db as db

from tankcells import draw, sizing, tech
from tankcells.devices import Mos, placed_shapes

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
MIM_MARGIN_UM = 0.6
COLUMN_GAP_UM = 0.3
ROW_GAP_UM = 0.6
OUTER_MARGIN_UM = 1.0
RESISTOR_WIDTH_UM = 0.5
RESISTOR_PITCH_UM = 1.4


def ports(bits):
    return ("TANKP", "TANKN", *(f"CAP[{bit}]" for bit in reversed(range(bits))), "VDD", "VSS")


@dataclass(frozen=True)
class Mim:
    name: str
    plus: str
    minus: str
    side_um: float


@dataclass(frozen=True)
class Resistor:
    name: str
    plus: str
    minus: str
    segments: int
    segment_um: float
    width_um: float = RESISTOR_WIDTH_UM

    @property
    def length_um(self):
        return round(self.segments * self.segment_um, 6)


@dataclass(frozen=True)
class Row:
    kind: str
    bit: int
    units: int

    def net(self, side):
        if self.kind == "bit":
            return f"{side}{self.bit}"
        if self.kind == "padding":
            return "VSS"
        return None


@dataclass(frozen=True)
class CapbankParams:
    bits: int
    unit_um: float
    switch_um_per_unit: float
    finger_max_um: float
    columns: int
    padding_units: int
    bias_segments: int
    bias_segment_um: float
    inverter_um: float
    l_um: float = 0.13

    @classmethod
    def from_design(cls, design, sized):
        params = cls(
            bits=sizing.integer(design, "capbank.bits", 2),
            unit_um=sized.unit_mim_um,
            switch_um_per_unit=sizing.number(design, "capbank.switch_um_per_unit", above=0),
            finger_max_um=sizing.number(design, "capbank.switch_finger_max_um", above=0),
            columns=sizing.integer(design, "capbank.columns", 1),
            padding_units=int(sized.padding_units),
            bias_segments=sizing.integer(design, "capbank.bias_segments", 1),
            bias_segment_um=sizing.number(design, "capbank.bias_segment_um", above=0),
            inverter_um=sizing.number(design, "capbank.inverter_um", above=0),
        )
        if params.unit_um < tech.rule("Mim_a"):
            raise sizing.SizingError(f"the unit cap_cmim side {params.unit_um} um is under the kit's "
                                     f"{tech.rule('Mim_a')} um")
        if params.bias_segments % 2 == 0:
            raise sizing.SizingError("capbank.bias_segments must be odd, so the terminals lie at both ends")
        return params

    @property
    def pitch_um(self):
        return round(self.unit_um + 2 * MIM_MARGIN_UM + COLUMN_GAP_UM, 6)

    @property
    def row_pitch_um(self):
        return round(self.unit_um + 2 * MIM_MARGIN_UM + ROW_GAP_UM, 6)

    # ROWS
    def rows(self):
        """Rows of one side, bottom to top, mirrored about the centre row of bit 0."""
        outward = []
        for bit in reversed(range(1, self.bits)):
            units = 2 ** (bit - 1)
            while units > 0:
                count = min(units, self.columns)
                outward.append(Row("bit", bit, count))
                units -= count
        if self.padding_units:
            outward.append(Row("padding", -1, self.padding_units // 2))
        outward.append(Row("dummy", -1, self.columns + 1))
        return list(reversed(outward)) + [Row("bit", 0, 1)] + outward

    def sites(self, index):
        """Sites of a row's units, counted from the inner end and centred on the row.

        A row whose units can't sit on the centre takes the sites half a site inward above the centre row
        and half a site outward below it, so that the two rows of a bit share the centre between them.
        """
        rows = self.rows()
        units = rows[index].units
        if rows[index].kind == "dummy":
            return [float(site) for site in range(units)]
        centre = len(rows) // 2
        start = (self.columns - units) / 2
        if start != int(start) and index != centre:
            start += -0.5 if index > centre else 0.5
        return [start + site for site in range(units)]

    # SWITCHES
    def switch(self, bit):
        width = 2 ** bit * self.switch_um_per_unit
        fingers = math.ceil(width / self.finger_max_um - 1e-9)
        if fingers % 2 == 0:
            fingers += 1
        finger = round(width / fingers, 2)
        return Mos(f"MS{bit}", NMOS, finger, self.l_um, fingers, f"A{bit}", f"CAP[{bit}]", f"B{bit}", "VSS")

    def inverter(self, bit):
        return (Mos(f"MN{bit}", NMOS, self.inverter_um, self.l_um, 1, f"X{bit}", f"CAP[{bit}]", "VSS", "VSS"),
                Mos(f"MP{bit}", PMOS, self.inverter_um, self.l_um, 1, f"X{bit}", f"CAP[{bit}]", "VMID", "VMID"))

    def bias(self, bit, side):
        net = f"{side}{bit}"
        return Resistor(f"R{side}{bit}", net, f"X{bit}", self.bias_segments, self.bias_segment_um)

    def dummies(self):
        """Dummy units of one side, the edge rows and one at the outer end of every other row."""
        return sum(row.units if row.kind == "dummy" else 1 for row in self.rows())

    def divider(self):
        return (Resistor("RTOP", "VDD", "VMID", self.bias_segments, self.bias_segment_um),
                Resistor("RBOTTOM", "VMID", "VSS", self.bias_segments, self.bias_segment_um))

    # NETLIST
    def mims(self):
        mims = []
        for side, tank in (("A", "TANKP"), ("B", "TANKN")):
            count = {}
            for row in self.rows():
                net = row.net(side)
                if net is None:
                    continue
                for _ in range(row.units):
                    key = net if row.kind == "bit" else "PAD"
                    count[key] = count.get(key, 0) + 1
                    mims.append(Mim(f"C{tank[-1]}{key}_{count[key]}", tank, net, self.unit_um))
        return mims

    def transistors(self):
        devices = [self.switch(bit) for bit in reversed(range(self.bits))]
        for bit in reversed(range(self.bits)):
            devices.extend(self.inverter(bit))
        return devices

    def resistors(self):
        resistors = []
        for bit in reversed(range(self.bits)):
            resistors.extend((self.bias(bit, "A"), self.bias(bit, "B")))
        return resistors + list(self.divider())


# PCELL PLACEMENT
def _place(cell, name, parameters, transform):
    layout = cell.layout()
    variant = layout.create_cell(name, tech.PCELL_LIBRARY, parameters)
    if variant is None:
        raise tech.TechError(f"PCell {name} did not build")
    cell.insert(db.CellInstArray(variant.cell_index(), transform))
    return variant


def _shapes(cell, variant, layer, transform):
    return placed_shapes(cell.layout(), variant, layer, transform)


# HALF CELL
@dataclass
class Half:
    cell: object
    row_y: list
    trunk_x: dict
    array_left: float
    array_right: float
    bottom: float
    top: float


def _trunk_width(bit):
    return {7: 4.0, 6: 2.0, 5: 1.0}.get(bit, 0.5) if bit >= 0 else 1.0


def _build_half(layout, params, slices, column_edge, pad_band, ring_x):
    """Array of one side, its trunks and their plates to the switch bars, at x < 0."""
    cell = layout.create_cell("capbank_half")
    rows = params.rows()
    pitch = params.pitch_um
    row_pitch = params.row_pitch_um
    unit = params.unit_um
    centre = len(rows) // 2
    trunk_gap = 1.0

    # TRUNK POSITIONS
    order = list(reversed(range(params.bits))) + [-1]
    trunk_x = {}
    x = -column_edge - 1.0
    for bit in order:
        width = _trunk_width(bit)
        trunk_x[bit] = (x - width, x)
        x -= width + trunk_gap
    array_right = x - 0.4
    array_left = array_right - (params.columns + 1) * pitch + COLUMN_GAP_UM - OUTER_MARGIN_UM

    # ROWS
    row_y = []
    spans = {bit: [] for bit in order}
    for index, row in enumerate(rows):
        low = (index - centre) * row_pitch - row_pitch / 2 + ROW_GAP_UM / 2
        high = low + row_pitch - ROW_GAP_UM
        row_y.append((low, high))
        mim_low = low + MIM_MARGIN_UM
        sites = params.sites(index)
        for column in sites:
            right = array_right - column * pitch
            left = right - pitch + COLUMN_GAP_UM
            _place(cell, "cmim", {"model": "cap_cmim", "w": f"{unit:g}u", "l": f"{unit:g}u"},
                   db.Trans(draw.units(left + MIM_MARGIN_UM), draw.units(mim_low)))
        if row.units == 0:
            continue
        run_left = array_right - (sites[-1] + 1) * pitch + COLUMN_GAP_UM
        run_right = array_right - sites[0] * pitch
        draw.box(cell, "Metal5.drawing", run_left, low, run_right, high)

        # TOP PLATE
        # cover the units only, since a top plate over the empty sites couples to the bottom plate's lead
        draw.box(cell, "TopMetal1.drawing", run_left, low - ROW_GAP_UM / 2, run_right, high + ROW_GAP_UM / 2)
        size = tech.rule("TV1_a")
        middle = (low + high) / 2

        # OUTER DUMMY
        # tie its bottom plate to the top plate through a TopVia1 beside the MIM
        if row.kind != "dummy":
            outer = array_right - (params.columns + 1) * pitch + COLUMN_GAP_UM
            _place(cell, "cmim", {"model": "cap_cmim", "w": f"{unit:g}u", "l": f"{unit:g}u"},
                   db.Trans(draw.units(outer + MIM_MARGIN_UM), draw.units(mim_low)))
            draw.box(cell, "Metal5.drawing", outer - 0.7, low, outer + pitch - COLUMN_GAP_UM, high)
            draw.box(cell, "TopMetal1.drawing", array_left, low - ROW_GAP_UM / 2, outer + pitch, high + ROW_GAP_UM / 2)
            draw.box(cell, "TopVia1.drawing", outer - 0.35 - size / 2, middle - size / 2, outer - 0.35 + size / 2,
                     middle + size / 2)

        if row.kind == "dummy":
            for column in range(row.units - 1):
                x_centre = array_right - (column + 1) * pitch + COLUMN_GAP_UM / 2
                draw.box(cell, "TopVia1.drawing", x_centre - size / 2, middle - size / 2,
                         x_centre + size / 2, middle + size / 2)
            continue

        # EXTENSION TO THE TRUNK
        bit = row.bit if row.kind == "bit" else -1
        left, right = trunk_x[bit]
        reach = min(2.0, high - low)
        draw.box(cell, "Metal5.drawing", run_right, middle - reach / 2, right, middle + reach / 2)
        draw.cut_array(cell, "Via4", left, middle - reach / 2, right, middle + reach / 2, 0.05, 0.05)
        spans[bit].append((middle - reach / 2, middle + reach / 2))

    # PLATES TO THE SWITCH BARS
    for bit, (band_low, band_high, bar_left, bar_right) in slices.items():
        left, right = trunk_x[bit]
        draw.box(cell, "Metal3.drawing", left, band_low, bar_right, band_high)
        draw.cut_array(cell, "Via3", left, band_low, right, band_high, 0.05, 0.05)
        draw.cut_array(cell, "Via2", bar_left, band_low, bar_right, band_high, 0.05, 0.05)
        spans[bit].append((band_low, band_high))

    # PADDING TO THE RING
    left, right = trunk_x[-1]
    draw.box(cell, "Metal3.drawing", left, pad_band[0], ring_x + 0.2, pad_band[1])
    draw.cut_array(cell, "Via3", left, pad_band[0], right, pad_band[1], 0.05, 0.05)
    drop = (ring_x - 0.25, pad_band[0], ring_x + 0.25, pad_band[1])
    for metal, cut in (("Metal2", "Via2"), ("Metal1", "Via1")):
        draw.box(cell, f"{metal}.drawing", *drop)
        draw.cut_array(cell, cut, *drop, 0.03, 0.05)
    spans[-1].append(pad_band)

    # TRUNKS
    for bit, pieces in spans.items():
        if not pieces:
            continue
        left, right = trunk_x[bit]
        draw.box(cell, "Metal4.drawing", left, min(p[0] for p in pieces), right, max(p[1] for p in pieces))

    return Half(cell, row_y, trunk_x, array_left, array_right, row_y[0][0], row_y[-1][1])


# CENTRE COLUMN
STRIP_HALF_UM = 0.105
SOURCE_PAD_UM = 0.70
SOURCE_PAD_PITCH_UM = 4.0
DRAIN_VIA_PITCH_UM = 2.0
GATE_LINE_GAP_UM = 0.35
CAP_PITCH_UM = 0.6
BAND_GAP_UM = 1.0
SLICE_GAP_UM = 1.5
RAIL_X_UM = 9.0


@dataclass
class Slice:
    bit: int
    bottom: float
    resistor_y: float
    inverter_y: float
    device_y: float
    top: float


def _device_height(device):
    return device.fingers * 0.51 + 0.3


def _resistor_height(params):
    return (params.bias_segments - 1) * RESISTOR_PITCH_UM + RESISTOR_WIDTH_UM + 0.3


def _stacking(params):
    """Bits bottom to top, the largest in the middle and the others alternating outward."""
    order = [params.bits - 1]
    for bit in reversed(range(params.bits - 1)):
        if (params.bits - 1 - bit) % 2:
            order.append(bit)
        else:
            order.insert(0, bit)
    return order


def _plan_slices(params):
    resistor = _resistor_height(params) + 1.2
    inverter = 3.0
    slices = {}
    y = resistor + SLICE_GAP_UM
    divider = Slice(-1, 0.0, 0.6, 0.0, 0.0, resistor)
    for bit in _stacking(params):
        bottom = y
        resistor_y = bottom + 0.6
        inverter_y = bottom + resistor + 1.3
        device_y = inverter_y + inverter + BAND_GAP_UM
        top = device_y + _device_height(params.switch(bit)) + GATE_LINE_GAP_UM + 0.6
        slices[bit] = Slice(bit, bottom, resistor_y, inverter_y, device_y, top)
        y = top + SLICE_GAP_UM

    # centre the largest switch on the array's centre row
    largest = slices[params.bits - 1]
    shift = -(largest.device_y + _device_height(params.switch(params.bits - 1)) / 2)
    moved = {bit: Slice(bit, *(v + shift for v in (s.bottom, s.resistor_y, s.inverter_y, s.device_y, s.top)))
             for bit, s in slices.items()}
    divider = Slice(-1, *(v + shift for v in (divider.bottom, divider.resistor_y, divider.inverter_y,
                                             divider.device_y, divider.top)))
    return moved, divider


def _cap_x(bit, bits):
    return round((bit - (bits - 1) / 2) * CAP_PITCH_UM, 6)


def _switch(cell, params, bit, y0, bar_in, bar_out):
    """Switch with horizontal fingers on the axis, drains to the left bar and sources to the right."""
    device = params.switch(bit)
    device.check()
    half = device.finger_um / 2
    transform = db.Trans(db.Trans.R90, draw.units(half), draw.units(y0))
    variant = _place(cell, "nmos", device.pcell_parameters(), transform)
    active = _shapes(cell, variant, "Activ.drawing", transform)[0]
    strips = sorted(_shapes(cell, variant, "Metal1.drawing", transform), key=lambda b: b[1])
    if len(strips) != device.fingers + 1:
        raise tech.TechError(f"{device.name}: PCell drew {len(strips)} strips for {device.fingers} fingers")
    left, bottom, right, top = active

    # drains on Metal2 and sources on Metal3, so that opposite strips don't run side by side on one layer
    for index, strip in enumerate(strips):
        middle = (strip[1] + strip[3]) / 2
        low, high = middle - STRIP_HALF_UM, middle + STRIP_HALF_UM
        drain = index % 2 == 0
        if drain:
            draw.box(cell, "Metal2.drawing", -bar_out, low, right, high)
        else:
            draw.box(cell, "Metal3.drawing", left, low, bar_out, high)
        pitch = DRAIN_VIA_PITCH_UM if drain else SOURCE_PAD_PITCH_UM
        x = left + 0.05
        while x + SOURCE_PAD_UM <= right - 0.05 + 1e-9:
            # widen the PCell's strip only under each via
            draw.box(cell, "Metal1.drawing", x, low, x + 0.29, high)
            draw.box(cell, "Via1.drawing", x + 0.05, middle - 0.095, x + 0.24, middle + 0.095)
            if not drain:
                draw.box(cell, "Metal2.drawing", x, low, x + SOURCE_PAD_UM, high)
                draw.box(cell, "Via2.drawing", x + SOURCE_PAD_UM - 0.24, middle - 0.095,
                         x + SOURCE_PAD_UM - 0.05, middle + 0.095)
            x += pitch

    # GATE
    line_low = top + GATE_LINE_GAP_UM
    line_high = line_low + 0.44
    reach = max(half + 0.46, params.bits / 2 * CAP_PITCH_UM + 0.2)
    for sign in (-1, 1):
        poly = (sign * (half + 0.10), bottom - 0.05, sign * (half + 0.56), top + 0.05)
        draw.box(cell, "GatPoly.drawing", *poly)
        draw.cut_array(cell, "Cont", *poly, 0.07, 0.1)
        draw.box(cell, "Metal1.drawing", sign * (half + 0.20), bottom, sign * (half + 0.46), line_high)
    draw.box(cell, "Metal1.drawing", -reach, line_low, reach, line_high)
    draw.stack(cell, _cap_x(bit, params.bits), (line_low + line_high) / 2, "Metal1", "Metal4")
    return bottom, top, line_high


def _terminals(cell, variant, transform):
    metal = _shapes(cell, variant, "Metal1.drawing", transform)
    pads = [b for b in metal if min(b[2] - b[0], b[3] - b[1]) < 0.35 and max(b[2] - b[0], b[3] - b[1]) < 0.6]
    if len(pads) != 2:
        raise tech.TechError(f"resistor PCell drew {len(pads)} terminal pads, not 2")
    return sorted(pads)


def _resistor(cell, resistor, x_outer, y0, mirrored):
    """Resistor with horizontal segments, its outer terminal centred on x_outer, its bottom at y0."""
    parameters = {"w": f"{resistor.width_um:g}u", "l": f"{resistor.segment_um:g}u",
                  "NumberOfSegments": resistor.segments, "SegmentConnection": "Serial",
                  "SegmentSpacing": f"{RESISTOR_PITCH_UM:g}u", "b": "0"}
    layout = cell.layout()
    variant = layout.create_cell("rppd", tech.PCELL_LIBRARY, parameters)
    rotation = db.Trans(db.Trans.R90 if mirrored else db.Trans.M45)
    pads = _terminals(cell, variant, rotation)
    outer = pads[-1] if mirrored else pads[0]
    body = db.Region(variant.begin_shapes_rec(draw.layer_index(layout, "EXTBlock.drawing"))).transformed(rotation)
    dx = draw.units(x_outer - (outer[0] + outer[2]) / 2)
    dy = draw.units(y0) - body.bbox().bottom
    transform = db.Trans(dx, dy) * rotation
    cell.insert(db.CellInstArray(variant.cell_index(), transform))
    pads = _terminals(cell, variant, transform)
    outer, inner = (pads[-1], pads[0]) if mirrored else (pads[0], pads[-1])
    return outer, inner


def _inverter(cell, params, bit, y0):
    """NMOS left and PMOS right of the axis, gates joined by a poly bar, drains joined below."""
    nmos, pmos = params.inverter(bit)
    placed = {}
    for device, x in ((nmos, -3.0), (pmos, 2.19)):
        device.check()
        transform = db.Trans(draw.units(x), draw.units(y0))
        variant = _place(cell, device.model.split("_")[-1], device.pcell_parameters(), transform)
        placed[device.name] = (sorted(_shapes(cell, variant, "Metal1.drawing", transform)),
                               _shapes(cell, variant, "GatPoly.drawing", transform))
    n_strips, n_gate = placed[nmos.name]
    p_strips, p_gate = placed[pmos.name]
    top = y0 + params.inverter_um

    # GATES
    bar = (n_gate[0][0], top + 0.10, p_gate[0][2], top + 0.70)
    draw.box(cell, "GatPoly.drawing", *bar)
    x_cap = _cap_x(bit, params.bits)
    draw.box(cell, "Cont.drawing", x_cap - 0.08, top + 0.32, x_cap + 0.08, top + 0.48)
    draw.stack(cell, x_cap, top + 0.40, "Metal1", "Metal4")

    # DRAINS
    drain_n, drain_p = n_strips[-1], p_strips[0]
    line = (y0 - 0.65, y0 - 0.35)
    for strip in (drain_n, drain_p):
        draw.box(cell, "Metal1.drawing", strip[0], line[0], strip[2], strip[3])

    # SOURCES AND WELL
    source_n, source_p = n_strips[0], p_strips[-1]
    draw.box(cell, "Metal1.drawing", -RAIL_X_UM - 0.2, y0 + 0.1, source_n[2], y0 + 0.4)
    draw.stack(cell, -RAIL_X_UM, y0 + 0.25, "Metal1", "Metal4")
    tap_x = source_p[2] + 1.0
    _place(cell, "ntap1", {"w": "1u", "l": "1u"}, db.Trans(draw.units(tap_x), draw.units(y0)))
    draw.box(cell, "Metal1.drawing", source_p[0], y0 + 0.1, RAIL_X_UM + 0.2, y0 + 0.4)
    draw.stack(cell, RAIL_X_UM, y0 + 0.25, "Metal1", "Metal4")
    draw.box(cell, "NWell.drawing", source_p[0] - 1.0, y0 - 0.55, tap_x + 1.3, y0 + 1.3)
    return line


def build(params, layout=None):
    layout = layout or tech.new_layout()
    cell = layout.create_cell("capbank")
    bits = params.bits
    widest = max(params.switch(bit).finger_um for bit in range(bits))
    bar_in = round(widest / 2 + 1.0, 3)
    bar_out = bar_in + 1.0
    bar_middle = (bar_in + bar_out) / 2
    ring = 0.6
    column_edge = bar_out + 0.8 + ring
    slices, divider = _plan_slices(params)

    # SLICES
    bands = {}
    cap_tops = {}
    for bit, piece in slices.items():
        device_bottom, device_top, gate_top = _switch(cell, params, bit, piece.device_y, bar_in, bar_out)
        bands[bit] = (device_bottom - 0.2, device_top + 0.2, -bar_out, -bar_in)
        cap_tops[bit] = gate_top
        line = _inverter(cell, params, bit, piece.inverter_y)
        for side, mirrored in (("A", False), ("B", True)):
            sign = 1 if mirrored else -1
            outer, inner = _resistor(cell, params.bias(bit, side), sign * bar_middle, piece.resistor_y, mirrored)
            x_inner = (inner[0] + inner[2]) / 2
            draw.box(cell, "Metal1.drawing", inner[0], inner[1], inner[2], line[1])
            draw.box(cell, "Metal1.drawing", min(x_inner, 0), line[0], max(x_inner, 0), line[1])
            draw.cut_array(cell, "Via1", *outer, 0.05, 0.05)
            draw.box(cell, "Metal2.drawing", sign * bar_in, outer[1] - 0.1, sign * bar_out, device_top + 0.3)

    # DIVIDER
    top_resistor, bottom_resistor = params.divider()
    vss_outer, vss_inner = _resistor(cell, bottom_resistor, -bar_middle, divider.resistor_y, False)
    vdd_outer, vdd_inner = _resistor(cell, top_resistor, bar_middle, divider.resistor_y, True)
    mid_line = max(vss_inner[3], vdd_inner[3]) + 0.5
    for pad in (vss_inner, vdd_inner):
        draw.box(cell, "Metal1.drawing", pad[0], pad[1], pad[2], mid_line + 0.3)
    draw.box(cell, "Metal1.drawing", vss_inner[0], mid_line, RAIL_X_UM + 0.2, mid_line + 0.3)
    draw.stack(cell, RAIL_X_UM, mid_line + 0.15, "Metal1", "Metal4")
    draw.box(cell, "Metal1.drawing", -column_edge + ring, vss_outer[1], vss_outer[2], vss_outer[3])
    draw.cut_array(cell, "Via1", *vdd_outer, 0.05, 0.05)
    vdd_pad = (vdd_outer[0] - 0.2, vdd_outer[1] - 0.2, vdd_outer[2] + 0.2, vdd_outer[3] + 0.2)
    draw.box(cell, "Metal2.drawing", *vdd_pad)

    # RING
    ring_bottom = divider.bottom - 1.0 - ring
    ring_top = max(s.top for s in slices.values()) + 1.0 + ring
    draw.tap_ring(cell, -column_edge, ring_bottom, column_edge, ring_top, ring)

    # RAILS
    rail_top = max(s.top for s in slices.values())
    draw.box(cell, "Metal4.drawing", -RAIL_X_UM - 0.2, ring_bottom + ring / 2, -RAIL_X_UM + 0.2, rail_top)
    draw.box(cell, "Metal4.drawing", RAIL_X_UM - 0.2, divider.bottom, RAIL_X_UM + 0.2, rail_top)
    draw.stack(cell, -RAIL_X_UM, ring_bottom + ring / 2, "Metal1", "Metal4")

    # CAP LINES
    cap_bottom = ring_bottom - 1.5
    for bit, gate_top in cap_tops.items():
        x = _cap_x(bit, bits)
        draw.box(cell, "Metal4.drawing", x - 0.145, cap_bottom, x + 0.145, gate_top)

    # HALVES
    pad_band = (divider.bottom - 0.2, divider.bottom + 1.0)
    half = _build_half(layout, params, bands, column_edge, pad_band, -column_edge + ring / 2)
    cell.insert(db.CellInstArray(half.cell.cell_index(), db.Trans()))
    cell.insert(db.CellInstArray(half.cell.cell_index(), db.Trans(db.Trans.M90)))

    # PINS
    # on the first full row above the centre
    low, high = half.row_y[len(half.row_y) // 2 + 1]
    middle_y = (low + high) / 2
    for net, sign in (("TANKP", 1), ("TANKN", -1)):
        x = sign * (half.array_left + half.array_right) / 2
        draw.label(cell, "TopMetal1", net, x, middle_y, (x - 1, middle_y - 1, x + 1, middle_y + 1))
    for bit in range(bits):
        x = _cap_x(bit, bits)
        draw.label(cell, "Metal4", f"CAP[{bit}]", x, cap_bottom + 0.3,
                   (x - 0.145, cap_bottom, x + 0.145, cap_bottom + 0.6))
    draw.label(cell, "Metal2", "VDD", (vdd_pad[0] + vdd_pad[2]) / 2, (vdd_pad[1] + vdd_pad[3]) / 2, vdd_pad)
    draw.label(cell, "Metal1", "VSS", -column_edge + ring / 2, (ring_bottom + ring_top) / 2,
               (-column_edge, ring_bottom + ring, -column_edge + ring, ring_top - ring))
    return layout, cell, half
