# -----------------------------------------------------------------------------
# route.py      shapes, cut arrays, via stacks, wires and labels
# -----------------------------------------------------------------------------

import math

import klayout.db as db

from pohl.errors import DesignError

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUT_ABOVE = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}


# -----------------------------------------------------------------------------
# Rule groups
# -----------------------------------------------------------------------------

def metal_rules(tech, metal):
    """Minimum width, space and area of a metal."""
    if metal == "Metal1":
        return tech.rule("M1_a"), tech.rule("M1_b"), tech.rule("M1_d")
    if metal in METALS:
        return tech.rule("Mn_a"), tech.rule("Mn_b"), tech.rule("Mn_d")
    raise DesignError(f"metal {metal} is not one of {', '.join(METALS)}")


def cut_rules(tech, cut):
    """Size, space, space inside large arrays, array limit and endcap enclosure."""
    if cut == "Cont":
        keys = ("Cnt_a", "Cnt_b", "Cnt_b1", "Cnt_b1_nr", "M1_c1")
    elif cut == "Via1":
        keys = ("V1_a", "V1_b", "V1_b1", "V1_b1_nr", "V1_c1")
    elif cut in CUT_ABOVE.values():
        keys = ("Vn_a", "Vn_b", "Vn_b1", "Vn_b1_nr", "Vn_c1")
    else:
        raise DesignError(f"cut layer {cut} is not Cont or Via1 to Via4")
    size, space, wide_space, limit, enclosure = (tech.rule(key) for key in keys)
    return size, space, wide_space, int(limit), enclosure


# -----------------------------------------------------------------------------
# Shapes
# -----------------------------------------------------------------------------

def box(left, bottom, right, top):
    return db.DBox(left, bottom, right, top)


def draw(cell, tech, layer, shape):
    """Insert a DBox, DPolygon or Region on a kit layer given by name."""
    index = cell.layout().layer(tech.layer(layer))
    cell.shapes(index).insert(shape)
    return shape


def cut_array(cell, tech, cut, area):
    """Centred array of cuts inside area; returns the number placed."""
    size, space, wide_space, limit, _ = cut_rules(tech, cut)

    def count(length, pitch):
        return int(math.floor((length - size) / pitch + 1e-6)) + 1 if length >= size - 1e-6 else 0

    columns = count(area.width(), size + space)
    rows = count(area.height(), size + space)
    row_space = space
    if columns > limit and rows > limit:
        row_space = wide_space
        rows = count(area.height(), size + row_space)
    if not columns or not rows:
        return 0

    left = area.left + tech.snap((area.width() - columns * size - (columns - 1) * space) / 2)
    bottom = area.bottom + tech.snap((area.height() - rows * size - (rows - 1) * row_space) / 2)
    for column in range(columns):
        for row in range(rows):
            x = left + column * (size + space)
            y = bottom + row * (size + row_space)
            draw(cell, tech, cut, box(x, y, x + size, y + size))
    return columns * rows


def grow_to_area(tech, area, minimum):
    """Grow a box along its longer side until it holds the minimum area."""
    if area.width() * area.height() >= minimum - 1e-9:
        return area
    if area.width() >= area.height():
        extra = tech.snap((minimum / area.height() - area.width()) / 2, up=True)
        return box(area.left - extra, area.bottom, area.right + extra, area.top)
    extra = tech.snap((minimum / area.width() - area.height()) / 2, up=True)
    return box(area.left, area.bottom - extra, area.right, area.top + extra)


# -----------------------------------------------------------------------------
# Routing
# -----------------------------------------------------------------------------

def via_stack(cell, tech, bottom, top, box):
    """Via arrays and metal pads from one metal up to another over box.

    The pads cover the box, grown to hold at least one cut with its endcap
    enclosure on every side and then to the metal's minimum area. Returns the
    box that the cuts were placed in.
    """
    if bottom not in METALS or top not in METALS:
        raise DesignError(f"via_stack: {bottom} to {top} is not a pair of {', '.join(METALS)}")
    first, last = METALS.index(bottom), METALS.index(top)
    if first >= last:
        raise DesignError(f"via_stack: {top} is not above {bottom}")
    cuts = [CUT_ABOVE[METALS[index]] for index in range(first, last)]
    size = max(cut_rules(tech, cut)[0] for cut in cuts)
    enclosure = max(cut_rules(tech, cut)[4] for cut in cuts)

    need = size + 2 * enclosure
    center = box.center()
    half_x = tech.snap(max(box.width(), need) / 2, up=True)
    half_y = tech.snap(max(box.height(), need) / 2, up=True)
    left, bottom_y = tech.snap(center.x - half_x), tech.snap(center.y - half_y)
    pad = db.DBox(left, bottom_y, left + 2 * half_x, bottom_y + 2 * half_y)
    inner = pad.enlarged(-enclosure, -enclosure)

    for cut in cuts:
        cut_array(cell, tech, cut, inner)
    for metal in METALS[first:last + 1]:
        draw(cell, tech, metal, grow_to_area(tech, pad, metal_rules(tech, metal)[2]))
    return inner


def point(value):
    return value if isinstance(value, db.DPoint) else db.DPoint(*value)


def wire(cell, tech, layer, start, end, width=None):
    """Straight horizontal or vertical segment with square ends, in um."""
    start, end = point(start), point(end)
    if width is None:
        width = metal_rules(tech, layer)[0]
    if width <= 0 or not tech.on_grid(width / 2):
        raise DesignError(f"wire: width = {width} um needs a half width on the {tech.grid} um grid")
    if abs(start.x - end.x) > 1e-9 and abs(start.y - end.y) > 1e-9:
        raise DesignError(f"wire: {start} to {end} is neither horizontal nor vertical")
    half = width / 2
    shape = box(min(start.x, end.x) - half, min(start.y, end.y) - half,
                max(start.x, end.x) + half, max(start.y, end.y) + half)
    return draw(cell, tech, layer, shape)


def label(cell, tech, metal, text, point):
    """Net label on the metal's text layer, which LVS reads."""
    spot = db.DPoint(*point) if isinstance(point, tuple) else point
    index = cell.layout().layer(tech.label_layer(metal))
    cell.shapes(index).insert(db.DText(text, db.DTrans(spot.x, spot.y)))
