import math

import klayout.db as db

from tankcells import tech


def units(value_um):
    return int(round(value_um / tech.DBU))


def layer_index(layout, name):
    number, datatype = tech.layer(name)
    return layout.layer(number, datatype)


def box(cell, name, x1, y1, x2, y2):
    left, right = sorted((x1, x2))
    bottom, top = sorted((y1, y2))
    shape = db.Box(units(left), units(bottom), units(right), units(top))
    cell.shapes(layer_index(cell.layout(), name)).insert(shape)
    return shape


def label(cell, metal, text, x, y, pin_box=None):
    """Port label on the metal's pin and text purposes, with a pin shape."""
    layout = cell.layout()
    cell.shapes(layer_index(layout, f"{metal}.text")).insert(db.Text(text, db.Trans(units(x), units(y))))
    if pin_box is not None:
        x1, y1, x2, y2 = pin_box
        box(cell, f"{metal}.pin", x1, y1, x2, y2)
        cell.shapes(layer_index(layout, f"{metal}.pin")).insert(db.Text(text, db.Trans(units(x), units(y))))


# CONTACTS
def gate_contact(cell, x, y, poly):
    """Poly pad, contact and a square of Metal1 at (x, y), the pad drawn over poly's box."""
    box(cell, "GatPoly.drawing", *poly)
    box(cell, "Cont.drawing", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(cell, "Metal1.drawing", x - 0.155, y - 0.155, x + 0.155, y + 0.155)


def via1(cell, x, y, landing_um=0.25):
    """Via1 on a Metal1 line, with the Metal1 widened and a Metal2 landing."""
    box(cell, "Metal1.drawing", x - 0.145, y - 0.125, x + 0.145, y + 0.125)
    box(cell, "Via1.drawing", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(cell, "Metal2.drawing", x - landing_um / 2, y - 0.145, x + landing_um / 2, y + 0.145)


# CUT ARRAYS
def cut_positions(start, stop, size, space, enclosure):
    """Centres of the most cuts of size and space that fit start..stop with the enclosure."""
    room = stop - start - 2 * enclosure
    count = int(math.floor((room + space) / (size + space) + 1e-9))
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    step = tech.grid()
    first = math.floor((start + enclosure + (room - used) / 2 + size / 2) / step + 1e-6) * step
    return [round(first + i * (size + space), 6) for i in range(count)]


# cut layer: size, space, space in a large array, rows and columns that make an array large
CUTS = {
    "Cont": ("Cnt_a", "Cnt_b", "Cnt_b1", "Cnt_b1_nr"),
    "Via1": ("V1_a", "V1_b", "V1_b1", "V1_b1_nr"),
    "Via2": ("Vn_a", "Vn_b", "Vn_b1", "Vn_b1_nr"),
    "Via3": ("Vn_a", "Vn_b", "Vn_b1", "Vn_b1_nr"),
    "Via4": ("Vn_a", "Vn_b", "Vn_b1", "Vn_b1_nr"),
}


def cut_array(cell, cut, x1, y1, x2, y2, enclosure_x, enclosure_y):
    size_rule, space_rule, large_space_rule, large_rule = CUTS[cut]
    size = tech.rule(size_rule)
    space = tech.rule(space_rule)
    left, right = sorted((x1, x2))
    bottom, top = sorted((y1, y2))
    xs = cut_positions(left, right, size, space, enclosure_x)
    ys = cut_positions(bottom, top, size, space, enclosure_y)
    large = tech.rule(large_rule)
    if len(xs) > large and len(ys) > large:
        xs = cut_positions(left, right, size, tech.rule(large_space_rule), enclosure_x)
    if not xs or not ys:
        raise tech.TechError(f"no room for {cut} in ({x1}, {y1}, {x2}, {y2})")
    for x in xs:
        for y in ys:
            box(cell, f"{cut}.drawing", x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    return len(xs) * len(ys)


# VIA STACK
def stack(cell, x, y, low, high, size=0.30):
    """Via stack between two metals at one point, with pads on the metals between."""
    metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
    cuts = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}
    first, last = metals.index(low), metals.index(high)
    half = size / 2 + 0.05
    for metal in metals[first:last + 1]:
        box(cell, f"{metal}.drawing", x - half, y - half, x + half, y + half)
    for metal in metals[first:last]:
        cut_array(cell, cuts[metal], x - half, y - half, x + half, y + half, 0.05, 0.05)


# GUARD RING
def tap_ring(cell, x1, y1, x2, y2, width):
    """Closed p+ substrate ring with contacts and Metal1, outer edge at the given box."""
    enclosure = tech.rule("Cnt_c")
    implant = tech.rule("pSD_c1")
    sides = [
        (x1, y1, x2, y1 + width),
        (x1, y2 - width, x2, y2),
        (x1, y1 + width, x1 + width, y2 - width),
        (x2 - width, y1 + width, x2, y2 - width),
    ]
    for side in sides:
        box(cell, "Activ.drawing", *side)
        box(cell, "Metal1.drawing", *side)
    outer = db.Box(units(x1 - implant), units(y1 - implant), units(x2 + implant), units(y2 + implant))
    hole = db.Box(units(x1 + width + implant), units(y1 + width + implant),
                  units(x2 - width - implant), units(y2 - width - implant))
    cell.shapes(layer_index(cell.layout(), "pSD.drawing")).insert(db.Region(outer) - db.Region(hole))
    gap = tech.rule("Cnt_b")
    cut_array(cell, "Cont", x1, y1, x2, y1 + width, enclosure + gap, enclosure)
    cut_array(cell, "Cont", x1, y2 - width, x2, y2, enclosure + gap, enclosure)
    cut_array(cell, "Cont", x1, y1 + width, x1 + width, y2 - width, enclosure, enclosure + gap)
    cut_array(cell, "Cont", x2 - width, y1 + width, x2, y2 - width, enclosure, enclosure + gap)
