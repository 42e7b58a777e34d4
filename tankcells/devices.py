from dataclasses import dataclass

import klayout.db as db

from tankcells import draw, tech


@dataclass(frozen=True)
class Mos:
    """One multi-finger transistor as placed and as netlisted."""

    name: str
    model: str
    finger_um: float
    l_um: float
    fingers: int
    drain: str
    gate: str
    source: str
    bulk: str

    @property
    def w_um(self):
        return round(self.finger_um * self.fingers, 6)

    def pcell_parameters(self):
        return {
            "model": self.model,
            "w": f"{self.w_um:g}u",
            "l": f"{self.l_um:g}u",
            "ng": str(self.fingers),
            "m": "1",
        }

    def check(self):
        step = tech.grid() * 2
        if self.finger_um < 0.3 - 1e-9:
            raise tech.TechError(f"{self.name}: finger {self.finger_um} um is under 0.3 um")
        if abs(self.finger_um / step - round(self.finger_um / step)) > 1e-6:
            raise tech.TechError(f"{self.name}: finger {self.finger_um} um is no multiple of 10 nm")
        if self.fingers < 1:
            raise tech.TechError(f"{self.name}: needs at least one finger")


@dataclass(frozen=True)
class Placed:
    """Where a placed transistor's strips and gates lie, in um of the parent cell."""

    device: Mos
    strips: tuple
    gates: tuple
    bottom: float
    top: float
    active_left: float
    active_right: float

    @property
    def left(self):
        return self.strips[0][0]

    @property
    def right(self):
        return self.strips[-1][1]

    def sources(self):
        return self.strips[0::2]

    def drains(self):
        return self.strips[1::2]


def pcell_variant(layout, device):
    """The kit's PCell of one transistor."""
    device.check()
    cell = layout.create_cell(device.model.split("_")[-1], tech.PCELL_LIBRARY, device.pcell_parameters())
    if cell is None:
        raise tech.TechError(f"{device.name}: PCell {device.model} did not build")
    return cell


def placed_shapes(layout, variant, layer, transform):
    """Merged boxes of one layer of a placed variant, in um of the parent cell."""
    region = db.Region(variant.begin_shapes_rec(draw.layer_index(layout, layer))).transformed(transform)
    return [tuple(round(v * tech.DBU, 6) for v in (b.left, b.bottom, b.right, b.top))
            for b in (p.bbox() for p in region.merged().each())]


def _columns(region, dbu):
    merged = region.merged()
    return tuple(sorted((round(p.bbox().left * dbu, 6), round(p.bbox().right * dbu, 6)) for p in merged.each()))


def place_mos(cell, device, x, y):
    """Place the kit's PCell with its active area's lower left corner at (x, y)."""
    layout = cell.layout()
    variant = pcell_variant(layout, device)
    active = db.Region(variant.begin_shapes_rec(draw.layer_index(layout, "Activ.drawing")))
    if active.is_empty():
        raise tech.TechError(f"{device.name}: PCell drew no active area")
    origin = active.bbox()
    offset = db.Trans(draw.units(x) - origin.left, draw.units(y) - origin.bottom)
    cell.insert(db.CellInstArray(variant.cell_index(), offset))

    dbu = layout.dbu
    metal = db.Region(variant.begin_shapes_rec(draw.layer_index(layout, "Metal1.drawing"))).transformed(offset)
    poly = db.Region(variant.begin_shapes_rec(draw.layer_index(layout, "GatPoly.drawing"))).transformed(offset)
    strips = _columns(metal, dbu)
    gates = _columns(poly, dbu)
    if len(strips) != device.fingers + 1 or len(gates) != device.fingers:
        raise tech.TechError(
            f"{device.name}: PCell drew {len(strips)} strips and {len(gates)} gates for {device.fingers} fingers"
        )
    width = round(origin.width() * dbu, 6)
    return Placed(device, strips, gates, y, round(y + device.finger_um, 6), x, round(x + width, 6))


@dataclass(frozen=True)
class Turned:
    """A transistor turned a quarter, fingers along x, in um of the parent cell."""

    device: Mos
    strips: tuple
    gates: tuple
    left: float
    right: float
    bottom: float
    top: float

    @property
    def gate(self):
        return self.gates[0]

    def sources(self):
        return self.strips[0::2]

    def drains(self):
        return self.strips[1::2]


def place_turned(cell, device, x, y):
    """Place the kit's PCell turned a quarter with its active area's lower left corner at (x, y)."""
    layout = cell.layout()
    variant = pcell_variant(layout, device)
    rotation = db.Trans(db.Trans.R90)
    active = placed_shapes(layout, variant, "Activ.drawing", rotation)[0]
    transform = db.Trans(draw.units(x - active[0]), draw.units(y - active[1])) * rotation
    cell.insert(db.CellInstArray(variant.cell_index(), transform))
    strips = sorted((b[1], b[3]) for b in placed_shapes(layout, variant, "Metal1.drawing", transform))
    gates = sorted((b[1], b[3]) for b in placed_shapes(layout, variant, "GatPoly.drawing", transform))
    if len(strips) != device.fingers + 1 or len(gates) != device.fingers:
        raise tech.TechError(f"{device.name}: PCell drew {len(strips)} strips for {device.fingers} fingers")
    width = round(active[2] - active[0], 6)
    height = round(active[3] - active[1], 6)
    return Turned(device, tuple(strips), tuple(gates), x, round(x + width, 6), y, round(y + height, 6))


def place_rppd(cell, resistor, x, y, transform=None):
    """The kit's rppd with its first body's lower left corner at (x, y), returns its Metal1 boxes low to high."""
    parameters = {"w": f"{resistor.width_um:g}u", "l": f"{resistor.segment_um:g}u",
                  "NumberOfSegments": resistor.segments, "SegmentConnection": "Serial", "b": "0"}
    layout = cell.layout()
    variant = layout.create_cell("rppd", tech.PCELL_LIBRARY, parameters)
    if variant is None:
        raise tech.TechError(f"{resistor.name}: PCell rppd did not build")
    placement = db.Trans(draw.units(x), draw.units(y))
    cell.insert(db.CellInstArray(variant.cell_index(), placement))
    metal = sorted(placed_shapes(layout, variant, "Metal1.drawing", placement), key=lambda b: (b[1], b[0]))
    if len(metal) != resistor.segments + 1:
        raise tech.TechError(f"{resistor.name}: PCell drew {len(metal)} Metal1 shapes for {resistor.segments} segments")
    return metal
