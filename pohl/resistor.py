# -----------------------------------------------------------------------------
# resistor.py      rppd poly resistor strings
# -----------------------------------------------------------------------------

from pohl.errors import DesignError
from pohl.primitive import Primitive, check_net, subckt, unique
from pohl.route import box, cut_array, draw, via_stack
from pohl.tech import default_tech

MODEL       = "rppd"
MIN_W       = 2.0       # um, the project's least width for matched resistors
CONNECTIONS = ("series", "parallel")


# -----------------------------------------------------------------------------
# Parameter checks
# -----------------------------------------------------------------------------

def limits(tech):
    """Least segment width and length in um, with the rule that sets each."""
    kit_w = tech.rule("rppd_minW")
    min_w = (MIN_W, "matching") if MIN_W >= kit_w else (kit_w, "rppd_minW")
    kit_l, salblock_l = tech.rule("rppd_minL"), tech.rule("Rppd_e")
    min_l = (kit_l, "rppd_minL") if kit_l >= salblock_l else (salblock_l, "Rppd.e")
    return min_w, min_l


def check_size(caller, tech, w, segment_l):
    min_w, min_l = limits(tech)
    for name, value, low in (("w", w, min_w), ("segment_l", segment_l, min_l)):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise DesignError(f"{caller}: {name} = {value!r} is not a number of um")
        if value < low[0] - 1e-9:
            raise DesignError(f"{caller}: {name} = {value:g} um is below the minimum {low[0]:g} um ({low[1]})")
        if not tech.on_grid(value):
            raise DesignError(f"{caller}: {name} = {value:g} um is off the {tech.grid:g} um grid")


def segment_resistance(tech, w, l, sheet=None):
    """Ohms of one straight segment as the kit's model gives it: squares at
    the sheet resistance plus the contact resistance of both ends."""
    sheet = tech.rule("rppdG2_rspec") if sheet is None else sheet
    # The kit's subcircuit widens the bar by lwd and its r3_cmc card widens
    # it by lwd again, so ngspice divides by w + 2 lwd.
    width = w + 2 * tech.rule("rppdG2_lwd")
    ends = 2 * tech.rule("rppd_rzspec") / (w * 1e-6)
    return sheet * l / width + ends


def um(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


def device_line(index, first, second, bulk, w, l):
    return f"XR{index} {first} {second} {bulk} {MODEL} w={um(w)}u l={um(l)}u"


# -----------------------------------------------------------------------------
# Geometry
# -----------------------------------------------------------------------------

def geometry(tech, w):
    """Pitch and heights of a row of bars with the bodies from 0 to segment_l;
    heads hang below 0 and above segment_l."""
    rule = tech.rule
    contact, poly_enclosure = rule("Cnt_a"), rule("Cnt_d")
    # Rppd.c holds the contacts at exactly this distance from the SalBlock.
    contact_gap = rule("Rppd_c")
    metal_over = max(rule("rppd_met_over_cont"), rule("M1_c1"))
    implant = max(rule("Rppd_b"), rule("Rppd_d"), rule("pSD_n"))
    space = max(rule("rppd_minPS"), rule("Gat_b"))
    return dict(
        pitch=w + space, head=contact_gap + contact + poly_enclosure,
        contact_low=contact_gap, contact_high=contact_gap + contact,
        pad_low=contact_gap - metal_over, pad_high=contact_gap + contact + metal_over,
        contact_inset=poly_enclosure, pad_inset=poly_enclosure - rule("M1_c1"), implant=implant,
        implant_side=max(implant, rule("Sal_c")), salblock=rule("Sal_c"),
        strap_gap=max(rule("M1_b"), rule("M1_e")),
    )


# -----------------------------------------------------------------------------
# Primitive
# -----------------------------------------------------------------------------

def resistor_string(layout, name, w, segment_l, segments, connection="series", ends=("a", "b"),
                    dummy_net="vss", bulk="vss", tech=None):
    """A row of straight rppd bars of w by segment_l, joined on Metal1 at
    alternate ends (series) or all at both ends (parallel), with a dummy bar
    at each end of the row whose two heads are on dummy_net."""
    tech = tech or default_tech()
    caller = "resistor_string"
    check_size(caller, tech, w, segment_l)
    if isinstance(segments, bool) or not isinstance(segments, int):
        raise DesignError(f"{caller}: segments = {segments!r} is not a whole number")
    if segments < 1:
        raise DesignError(f"{caller}: segments = {segments!r} is below the minimum 1")
    if connection not in CONNECTIONS:
        raise DesignError(f"{caller}: connection = {connection!r} is not series or parallel")
    if not isinstance(ends, (list, tuple)) or len(ends) != 2:
        raise DesignError(f"{caller}: ends = {ends!r} needs two nets")
    first, last = (check_net(caller, "ends", net) for net in ends)
    if first == last:
        raise DesignError(f"{caller}: ends = {ends!r} must be two different nets")
    dummy_net = check_net(caller, "dummy_net", dummy_net)
    bulk = check_net(caller, "bulk", bulk)
    joints = [f"n{index}" for index in range(1, segments)] if connection == "series" else []
    ports = unique([first, last, dummy_net, bulk])
    for net in ports:
        if net in joints:
            raise DesignError(f"{caller}: net {net} is one of the string's own joints n1 to n{segments - 1}")

    shape = geometry(tech, w)
    pitch, head, l = shape["pitch"], shape["head"], segment_l
    bars = segments + 2
    cell = layout.create_cell(name)

    def left(index):
        return index * pitch

    def pad(index, top):
        """Metal1 over the contact row of one head."""
        x = left(index)
        low, high = (l + shape["pad_low"], l + shape["pad_high"]) if top else (-shape["pad_high"], -shape["pad_low"])
        return box(x + shape["pad_inset"], low, x + w - shape["pad_inset"], high)

    # bodies, heads and contacts
    inset = shape["contact_inset"]
    for index in range(bars):
        x = left(index)
        draw(cell, tech, "PolyRes", box(x, 0, x + w, l))
        draw(cell, tech, "GatPoly", box(x, -head, x + w, 0))
        draw(cell, tech, "GatPoly", box(x, l, x + w, l + head))
        cut_array(cell, tech, "Cont", box(x + inset, -shape["contact_high"], x + w - inset, -shape["contact_low"]))
        cut_array(cell, tech, "Cont", box(x + inset, l + shape["contact_low"], x + w - inset, l + shape["contact_high"]))
        for top in (False, True):
            draw(cell, tech, "Metal1", pad(index, top))

    # silicide block over the bodies, implant and extraction block over all
    row_right = left(bars - 1) + w
    draw(cell, tech, "SalBlock", box(-shape["salblock"], 0, row_right + shape["salblock"], l))
    side, implant = shape["implant_side"], shape["implant"]
    outline = box(-side, -head - implant, row_right + side, l + head + implant)
    draw(cell, tech, "pSD", outline)
    draw(cell, tech, "EXTBlock", outline)

    # joints and device lines
    devices, pins = [device_line(0, dummy_net, dummy_net, bulk, w, l)], {}
    if connection == "series":
        nets = [first] + joints + [last]
        for segment in range(segments):
            devices.append(device_line(segment + 1, nets[segment], nets[segment + 1], bulk, w, l))
            if segment < segments - 1:
                top = segment % 2 == 0
                one, other = pad(segment + 1, top), pad(segment + 2, top)
                draw(cell, tech, "Metal1", box(one.left, one.bottom, other.right, one.top))
        ends_at = [(first, pad(1, False), pad(0, False)),
                   (last, pad(segments, segments % 2 == 1), pad(bars - 1, segments % 2 == 1))]
    else:
        for segment in range(segments):
            devices.append(device_line(segment + 1, first, last, bulk, w, l))
        ends_at = []
        for net, top, dummy in ((first, False, 0), (last, True, bars - 1)):
            one, other = pad(1, top), pad(segments, top)
            ends_at.append((net, draw(cell, tech, "Metal1", box(one.left, one.bottom, other.right, one.top)),
                            pad(dummy, top)))
    devices.append(device_line(segments + 1, dummy_net, dummy_net, bulk, w, l))

    # ends on Metal2, or on the neighbouring dummy when they share its net
    for net, area, dummy in ends_at:
        if net == dummy_net:
            draw(cell, tech, "Metal1", area + dummy)
            continue
        via_stack(cell, tech, "Metal1", "Metal2", area)
        pins.setdefault(net, []).append(area)

    # dummy ties: a Metal1 column over each dummy up to a strap above the row
    width = shape["pad_high"] - shape["pad_low"]
    strap_low = l + shape["pad_high"] + shape["strap_gap"]
    columns = []
    for index in (0, bars - 1):
        middle = left(index) + w / 2
        column = box(tech.snap(middle - width / 2), -shape["pad_high"], tech.snap(middle - width / 2) + width,
                     strap_low + width)
        columns.append(draw(cell, tech, "Metal1", column))
    strap = draw(cell, tech, "Metal1", box(columns[0].left, strap_low, columns[1].right, strap_low + width))
    via_stack(cell, tech, "Metal1", "Metal2", strap)
    pins.setdefault(dummy_net, []).append(strap)

    return Primitive(cell=cell, spice=subckt(name, ports, devices), ports=ports, pins=pins,
                     bbox=cell.dbbox(), devices=devices)
