# -----------------------------------------------------------------------------
# ring.py      substrate and well tap guard rings
# -----------------------------------------------------------------------------

import math

import klayout.db as db

from pohl.errors import DesignError
from pohl.primitive import Primitive, check_net, subckt
from pohl.route import box as make_box, cut_array, draw
from pohl.tech import default_tech

TAPS = {"ptap": "vss", "ntap": "vdd"}


def ring_limits(tech, tap):
    """Least ring width and least side of the enclosed box, in um."""
    width = tech.rule("Cnt_a") + 2 * tech.rule("Cnt_c")
    if tap == "ptap":
        # the pSD hole inside the ring must meet pSD.b and pSD.l
        margin = 2 * tech.rule("pSD_c1")
        side = max(tech.rule("pSD_b"), math.sqrt(tech.rule("pSD_l"))) + margin
    else:
        side = math.sqrt(tech.rule("Act_e"))
    side = max(side, tech.rule("Act_b"), tech.rule("M1_b"))
    return width, tech.snap(side, up=True)


def guard_ring(layout, name, tap, box, width=None, net=None, tech=None):
    """Closed ring of taps with contacts and Metal1 around box; an ntap ring
    also covers the box with NWell. The pin is a Metal2 strap on the top side."""
    tech = tech or default_tech()
    caller = "guard_ring"
    if tap not in TAPS:
        raise DesignError(f"{caller}: tap = {tap!r} is not ptap or ntap")
    min_width, min_side = ring_limits(tech, tap)
    width = min_width if width is None else width
    if width < min_width - 1e-9:
        raise DesignError(f"{caller}: width = {width:g} um is below the minimum {min_width:g} um "
                          f"(Cnt.a + 2 Cnt.c, one contact)")
    if not isinstance(box, db.DBox) or box.empty():
        raise DesignError(f"{caller}: box = {box!r} is not a DBox")
    for what, value in (("width", box.width()), ("height", box.height())):
        if value < min_side - 1e-9:
            raise DesignError(f"{caller}: box {what} = {value:g} um is below the minimum {min_side:g} um "
                              f"for a {tap} ring (pSD.b, pSD.l, Act.b, Act.e)")
    for value in (width, box.left, box.bottom, box.right, box.top):
        if not tech.on_grid(value):
            raise DesignError(f"{caller}: {value:g} um is off the {tech.grid:g} um grid")
    net = check_net(caller, "net", net or TAPS[tap])

    cell = layout.create_cell(name)
    outer = box.enlarged(width, width)
    dbu = layout.dbu
    ring = db.Region(outer.to_itype(dbu)) - db.Region(box.to_itype(dbu))
    draw(cell, tech, "Activ", ring)
    draw(cell, tech, "Metal1", ring)
    if tap == "ptap":
        inset = tech.rule("pSD_c1")
        draw(cell, tech, "pSD", db.Region(outer.enlarged(inset, inset).to_itype(dbu))
             - db.Region(box.enlarged(-inset, -inset).to_itype(dbu)))
    else:
        draw(cell, tech, "NWell", outer.enlarged(tech.rule("NW_e"), tech.rule("NW_e")))

    # contacts: full top and bottom sides, then the sides between them
    top = make_box(outer.left, box.top, outer.right, outer.top)
    bottom = make_box(outer.left, outer.bottom, outer.right, box.bottom)
    enclosure, gap = tech.rule("Cnt_c"), tech.rule("Cnt_b") - tech.rule("Cnt_c")
    for side in (top, bottom):
        cut_array(cell, tech, "Cont", side.enlarged(-enclosure, -enclosure))
    for left in (outer.left, box.right):
        side = make_box(left + enclosure, box.bottom + gap, left + width - enclosure, box.top - gap)
        if side.height() > 0:
            cut_array(cell, tech, "Cont", side)

    # Metal2 strap on the top side
    cap = tech.rule("V1_c1")
    draw(cell, tech, "Metal2", top)
    cut_array(cell, tech, "Via1", top.enlarged(-cap, -cap))

    spice = subckt(name, [net], [])
    return Primitive(cell=cell, spice=spice, ports=[net], pins={net: [top]}, bbox=cell.dbbox())
