# -----------------------------------------------------------------------------
# mos.py      MOS rows, current mirrors and differential pairs
# -----------------------------------------------------------------------------

import klayout.db as db

from pohl import centroid
from pohl.errors import DesignError
from pohl.primitive import MODELS, Primitive, check_net, device_line, subckt, unique
from pohl.route import box, cut_array, draw
from pohl.tech import default_tech

SUPPLY    = {"nmos": "vss", "pmos": "vdd"}
CLEARANCE = 0.1     # um from a poly head or end cap to the nearest track
TIED      = "(tied)"      # a dummy gate joined to its outer diffusion column on Metal1


# -----------------------------------------------------------------------------
# Parameter checks
# -----------------------------------------------------------------------------

def limits(tech, device):
    """Finger width and length limits in um, with the rule that sets each."""
    active_w, kit_w = tech.rule("Act_a"), tech.rule(f"{device}_minW")
    min_w = (active_w, "Act.a") if active_w > kit_w else (kit_w, f"{device}_minW")
    gate_l, kit_l = tech.rule("Gat_a"), tech.rule(f"{device}_minL")
    min_l = (gate_l, "Gat.a") if gate_l >= kit_l else (kit_l, f"{device}_minL")
    return min_w, (tech.rule(f"{device}_maxW"), f"{device}_maxW"), \
        min_l, (tech.rule(f"{device}_maxL"), f"{device}_maxL")


def check_size(caller, tech, device, w, l):
    if device not in MODELS:
        raise DesignError(f"{caller}: device = {device!r} is not nmos or pmos")
    min_w, max_w, min_l, max_l = limits(tech, device)
    for name, value, low, high in (("w", w, min_w, max_w), ("l", l, min_l, max_l)):
        if not isinstance(value, (int, float)):
            raise DesignError(f"{caller}: {name} = {value!r} is not a number of um")
        if value < low[0] - 1e-9:
            raise DesignError(f"{caller}: {name} = {value:g} um is below the minimum {low[0]:g} um ({low[1]})")
        if value > high[0] + 1e-9:
            raise DesignError(f"{caller}: {name} = {value:g} um is above the maximum {high[0]:g} um ({high[1]})")
        if not tech.on_grid(value):
            raise DesignError(f"{caller}: {name} = {value:g} um is off the {tech.grid:g} um grid")


def tie_dummies(gates, diffusions, shorted):
    """Dummy gates tied to their own diffusion when shorted, so that all three
    terminals share one net; sign-off LVS drops only such dummies."""
    if shorted:
        gates = [TIED if gate is None else gate for gate in gates]
    return gates, diffusions


def check_dummies(caller, dummies):
    if isinstance(dummies, bool) or not isinstance(dummies, int) or dummies < 1:
        raise DesignError(f"{caller}: dummies = {dummies!r} is below the minimum 1 at each end")


# -----------------------------------------------------------------------------
# Row drawing
# -----------------------------------------------------------------------------

def draw_rows(layout, name, device, w, l, rows, off_net, bulk, ports, tech):
    """Draw rows of fingers stacked upwards; each row is (gates, diffusions).

    A gate of None is a dummy on off_net. Every net gets a Metal2 track per
    row, gate nets above the diffusion and diffusion nets below it, and a net
    with several tracks is joined by a Metal1 lane left of the rows. A track
    runs only as far as its net's columns and lane, which keeps the wiring
    capacitance of each net low.
    """
    rule = tech.rule
    contact, contact_space = rule("Cnt_a"), rule("Cnt_b")
    active_enclosure, poly_enclosure = rule("Cnt_c"), rule("Cnt_d")
    pad = contact + 2 * active_enclosure
    narrow = w < pad - 1e-9
    gate_gap = max(rule("Cnt_f"), rule("Gat_d") + active_enclosure) if narrow else rule("Cnt_f")
    pitch = l + 2 * gate_gap + contact
    column = rule("V1_a") + 2 * rule("V1_c")
    endcap, metal_space = rule("M1_c1"), rule("M1_b")
    via, via_cap = rule("V1_a"), rule("V1_c1")
    track = max(rule("Mn_a"), via + 2 * rule("Mn_c1"))
    track_pitch = track + rule("Mn_b")
    head = max(l, contact + 2 * poly_enclosure)
    if not tech.on_grid((head - l) / 2):
        head += tech.grid

    # contact column and poly head heights in a row
    # A finger narrower than one contact gets a pad of diffusion around each
    # contact, held Gat.d off the gate, so the contacts move out to gate_gap.
    if narrow:
        pad_bottom = tech.snap((w - pad) / 2)
        contact_y0, contact_top = pad_bottom + active_enclosure, pad_bottom + pad - active_enclosure
        diffusion_top = pad_bottom + pad
    else:
        count = int((w - 2 * active_enclosure - contact) / (contact + contact_space) + 1e-6) + 1
        span = count * contact + (count - 1) * contact_space
        contact_y0 = tech.snap((w - span) / 2)
        contact_top = contact_y0 + span
        diffusion_top = w

    # The poly contact sits higher than Cnt.e asks, so that the gate's Metal1
    # clears the corner of the neighbouring source or drain Metal1 by M1.b.
    head_y = tech.snap(max(diffusion_top + rule("Cnt_e"), contact_top + endcap + metal_space + endcap), up=True)
    head_top = head_y + contact + poly_enclosure
    gate_track_0 = tech.snap(head_top + CLEARANCE + track / 2, up=True)
    diffusion_track_0 = -tech.snap(rule("Gat_c") + CLEARANCE + track / 2, up=True)

    # track nets per row and vertical placement
    plans = []
    base = 0.0
    for gates, diffusions in rows:
        gate_nets = unique([gate for gate in gates if gate not in (None, TIED)]
                           + ([off_net] if None in gates else []))
        diffusion_nets = unique(diffusions)
        gate_y = {net: gate_track_0 + index * track_pitch for index, net in enumerate(gate_nets)}
        diffusion_y = {net: diffusion_track_0 - index * track_pitch for index, net in enumerate(diffusion_nets)}
        bottom = min(diffusion_y.values()) - track / 2
        if plans:
            base = tech.snap(plans[-1]["top"] + rule("Mn_b") - bottom, up=True)
        plans.append(dict(gates=gates, diffusions=diffusions, base=base,
                          gate_y={net: base + y for net, y in gate_y.items()},
                          diffusion_y={net: base + y for net, y in diffusion_y.items()},
                          top=base + max(gate_y.values()) + track / 2))

    tracks = {}
    for plan in plans:
        for net, y in list(plan["diffusion_y"].items()) + list(plan["gate_y"].items()):
            tracks.setdefault(net, []).append(y)
    lanes = [net for net in tracks if len(tracks[net]) > 1]
    overhang = max(via / 2 + rule("Mn_c1"), pad / 2)

    cell = layout.create_cell(name)
    pins = {}
    devices = []
    actives = []

    reach = {}

    def via1(x, y):
        draw(cell, tech, "Via1", box(x - via / 2, y - via / 2, x + via / 2, y + via / 2))
        low, high = reach.get(y, (x, x))
        reach[y] = (min(low, x), max(high, x))

    for plan in plans:
        base, gates, diffusions = plan["base"], plan["gates"], plan["diffusions"]
        fingers = len(gates)

        # diffusion, source and drain columns
        strip = box(-pad / 2, base, fingers * pitch + pad / 2, base + w)
        active = db.Region(strip.to_itype(layout.dbu))
        if narrow:
            for index in range(len(diffusions)):
                x = index * pitch
                active += db.Region(box(x - pad / 2, base + pad_bottom,
                                        x + pad / 2, base + pad_bottom + pad).to_itype(layout.dbu))
        draw(cell, tech, "Activ", active.merged())
        outline = active.bbox().to_dtype(layout.dbu)
        actives.append(outline)
        if device == "pmos":
            draw(cell, tech, "pSD", outline.enlarged(rule("pSD_i"), rule("pSD_i")))
        for index, net in enumerate(diffusions):
            x = index * pitch
            cut_array(cell, tech, "Cont", box(x - contact / 2, base + contact_y0,
                                              x + contact / 2, base + contact_top))
            y = plan["diffusion_y"][net]
            draw(cell, tech, "Metal1", box(x - column / 2, y - via / 2 - via_cap,
                                           x + column / 2, base + contact_top + endcap))
            via1(x, y)

        # gates, poly heads and gate columns
        for index, gate in enumerate(gates):
            net = off_net if gate is None else gate
            left = index * pitch + contact / 2 + gate_gap
            head_left = left - tech.snap((head - l) / 2)
            contact_x = head_left + tech.snap((head - contact) / 2)
            draw(cell, tech, "GatPoly", box(left, base - rule("Gat_c"), left + l, base + head_top))
            draw(cell, tech, "GatPoly", box(head_left, base + head_y - poly_enclosure,
                                            head_left + head, base + head_top))
            draw(cell, tech, "Cont", box(contact_x, base + head_y, contact_x + contact, base + head_y + contact))
            x = contact_x + contact / 2
            if gate is TIED:
                # Metal1 from the head out to the outer diffusion column
                outer = index if index < fingers / 2 else index + 1
                net = diffusions[outer]
                column_x = outer * pitch
                draw(cell, tech, "Metal1", box(min(x, column_x) - column / 2, base + head_y - endcap,
                                               max(x, column_x) + column / 2, base + head_y + contact + endcap))
                draw(cell, tech, "Metal1", box(column_x - column / 2, base + contact_top,
                                               column_x + column / 2, base + head_y + contact + endcap))
            else:
                y = plan["gate_y"][net]
                draw(cell, tech, "Metal1", box(x - column / 2, base + head_y - endcap,
                                               x + column / 2, y + via / 2 + via_cap))
                via1(x, y)
            devices.append(device_line(len(devices), diffusions[index], net, diffusions[index + 1],
                                       bulk, device, w, l))

    # Nets with several tracks: a Metal3 jumper where the tracks overlap,
    # else a Metal1 lane left of the rows
    jumper_x, lane_x, metal3 = {}, {}, []
    jumper = rule("Vn_a") + 2 * rule("Vn_c1")
    for net in lanes:
        low = max(reach[y][0] for y in tracks[net])
        high = min(reach[y][1] for y in tracks[net])
        spots = [tech.snap(low + step * tech.grid) for step in range(int((high - low) / tech.grid + 1e-6) + 1)]
        spots = [x for x in spots if all(abs(x - other) >= jumper + rule("Mn_b") for other in jumper_x.values())]
        if spots:
            jumper_x[net] = min(spots, key=lambda x: abs(x - (low + high) / 2))
        else:
            lane_x[net] = -track_pitch * (len(lane_x) + 1)

    # Metal2 tracks, long enough for the minimum area
    for net, ys in tracks.items():
        for y in ys:
            low, high = reach[y]
            if net in lane_x:
                low = min(low, lane_x[net])
            extra = max(0.0, tech.snap((rule("Mn_d") / track - (high - low) - 2 * overhang) / 2, up=True))
            pin = box(tech.snap(low - overhang - extra), y - track / 2,
                      tech.snap(high + overhang + extra, up=True), y + track / 2)
            draw(cell, tech, "Metal2", pin)
            pins.setdefault(net, []).append(pin)

    for net, x in jumper_x.items():
        low, high = min(tracks[net]), max(tracks[net])
        shape = box(x - jumper / 2, low - jumper / 2, x + jumper / 2, high + jumper / 2)
        draw(cell, tech, "Metal3", shape)
        metal3.append(shape)
        for y in tracks[net]:
            half = rule("Vn_a") / 2
            draw(cell, tech, "Via2", box(x - half, y - half, x + half, y + half))

    for net, x in lane_x.items():
        low, high = min(tracks[net]), max(tracks[net])
        draw(cell, tech, "Metal1", box(x - column / 2, low - via / 2 - via_cap,
                                       x + column / 2, high + via / 2 + via_cap))
        for y in tracks[net]:
            via1(x, y)

    if device == "pmos":
        well = actives[0]
        for active in actives[1:]:
            well = well + active
        draw(cell, tech, "NWell", well.enlarged(rule("NW_c"), rule("NW_c")))

    return Primitive(cell=cell, spice=subckt(name, ports, devices), ports=ports,
                     pins=pins, bbox=cell.dbbox(), devices=devices, metal3=metal3)


# -----------------------------------------------------------------------------
# Primitives
# -----------------------------------------------------------------------------

def mos_row(layout, name, device, w, l, gates, diffusions, dummies=1, off_net=None, bulk=None,
            shorted_dummies=False, tech=None):
    """One row of fingers on continuous diffusion; finger i lies between
    diffusions[i] and diffusions[i + 1]."""
    tech = tech or default_tech()
    check_size("mos_row", tech, device, w, l)
    check_dummies("mos_row", dummies)
    if not isinstance(gates, (list, tuple)) or not gates:
        raise DesignError(f"mos_row: gates = {gates!r} needs at least 1 gate net")
    if not isinstance(diffusions, (list, tuple)) or len(diffusions) != len(gates) + 1:
        raise DesignError(f"mos_row: {len(gates)} gates need {len(gates) + 1} diffusions, "
                          f"not {len(diffusions) if isinstance(diffusions, (list, tuple)) else diffusions!r}")
    off_net = check_net("mos_row", "off_net", off_net or SUPPLY[device])
    bulk = check_net("mos_row", "bulk", bulk or SUPPLY[device])
    for net in list(gates) + list(diffusions):
        check_net("mos_row", "net", net)

    padded = tie_dummies(*centroid.pad(gates, diffusions, dummies), shorted_dummies)
    ports = unique(list(gates) + list(diffusions) + [None if shorted_dummies else off_net, bulk])
    return draw_rows(layout, name, device, w, l, [padded], off_net, bulk, ports, tech)


def matched(caller, layout, name, device, w, l, counts, gate_of, source, rows, dummies, off_net, bulk,
            shorted_dummies, ports, tech):
    """Common-centroid rows of devices keyed by drain net."""
    try:
        pattern = centroid.arrange(counts, rows=rows, dummies=dummies)
    except DesignError as error:
        raise DesignError(f"{caller}: {str(error).removeprefix('centroid: ')}") from None
    spec = []
    for row in pattern:
        gates = [None if finger is centroid.DUMMY else gate_of[finger] for finger in row.fingers]
        diffusions = [source if net == centroid.SOURCE else net for net in row.diffusions]
        spec.append(tie_dummies(gates, diffusions, shorted_dummies))
    return draw_rows(layout, name, device, w, l, spec, off_net, bulk, ports, tech)


def current_mirror(layout, name, device, w, l, ratio=(1, 5), fingers_per_unit=1, input="in",
                   output="out", source=None, dummies=1, off_net=None, bulk=None, rows=None,
                   shorted_dummies=False, tech=None):
    """Diode-connected input and an output in common centroid; ratio is
    (input units, output units) of fingers_per_unit fingers each."""
    tech = tech or default_tech()
    caller = "current_mirror"
    check_size(caller, tech, device, w, l)
    check_dummies(caller, dummies)
    if (not isinstance(ratio, (list, tuple)) or len(ratio) != 2
            or any(isinstance(unit, bool) or not isinstance(unit, int) or unit < 1 for unit in ratio)):
        raise DesignError(f"{caller}: ratio = {ratio!r} needs two whole numbers of units of at least 1")
    if isinstance(fingers_per_unit, bool) or not isinstance(fingers_per_unit, int) or fingers_per_unit < 1:
        raise DesignError(f"{caller}: fingers_per_unit = {fingers_per_unit!r} is below the minimum 1")
    source = check_net(caller, "source", source or SUPPLY[device])
    off_net = check_net(caller, "off_net", off_net or SUPPLY[device])
    bulk = check_net(caller, "bulk", bulk or SUPPLY[device])
    check_net(caller, "input", input)
    check_net(caller, "output", output)
    if len({input, output, source}) < 3:
        raise DesignError(f"{caller}: input, output and source must be three nets, not {input}, {output}, {source}")

    counts = {input: ratio[0] * fingers_per_unit, output: ratio[1] * fingers_per_unit}
    ports = unique([input, output, source, None if shorted_dummies else off_net, bulk])
    return matched(caller, layout, name, device, w, l, counts, {input: input, output: input}, source,
                   rows, dummies, off_net, bulk, shorted_dummies, ports, tech)


def differential_pair(layout, name, device, w, l, fingers, style="ABBA", gates=("inp", "inn"),
                      drains=("da", "db"), source="tail", dummies=1, off_net=None, bulk=None,
                      shorted_dummies=False, tech=None):
    """Two matched devices on a common source; fingers per device in total,
    ABBA in one row or cross-coupled in two rows."""
    tech = tech or default_tech()
    caller = "differential_pair"
    check_size(caller, tech, device, w, l)
    check_dummies(caller, dummies)
    if style not in ("ABBA", "cross"):
        raise DesignError(f"{caller}: style = {style!r} is not ABBA or cross")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise DesignError(f"{caller}: fingers = {fingers!r} is below the minimum 1")
    if len(gates) != 2 or len(drains) != 2:
        raise DesignError(f"{caller}: gates {gates!r} and drains {drains!r} need two nets each")
    for net in list(gates) + list(drains) + [source]:
        check_net(caller, "net", net)
    if len(set(drains) | {source}) < 3:
        raise DesignError(f"{caller}: drains and source must be three nets, not {drains}, {source}")
    off_net = check_net(caller, "off_net", off_net or SUPPLY[device])
    bulk = check_net(caller, "bulk", bulk or SUPPLY[device])

    counts = {drains[0]: fingers, drains[1]: fingers}
    ports = unique(list(gates) + list(drains) + [source, None if shorted_dummies else off_net, bulk])
    return matched(caller, layout, name, device, w, l, counts, dict(zip(drains, gates)), source,
                   1 if style == "ABBA" else 2, dummies, off_net, bulk, shorted_dummies, ports, tech)
