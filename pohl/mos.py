# -----------------------------------------------------------------------------
# mos.py      MOS rows, stacks, current mirrors and differential pairs
# -----------------------------------------------------------------------------

import klayout.db as db

from pohl import centroid
from pohl.errors import DesignError
from pohl.primitive import MODELS, Primitive, check_net, device_line, subckt, unique
from pohl.route import box, cut_array, draw
from pohl.tech import default_tech

SUPPLY    = {"nmos": "vss", "pmos": "vdd"}
CLEARANCE = 0.1     # um, poly head or end cap to track
BAR       = 0.16    # um, poly bar height
ROW_KEYS  = {"gates", "diffusions", "w", "l", "flip", "bars", "landing", "order", "x"}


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
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise DesignError(f"{caller}: {name} = {value!r} is not a number of um")
        if value < low[0] - 1e-9:
            raise DesignError(f"{caller}: {name} = {value:g} um is below the minimum {low[0]:g} um ({low[1]})")
        if value > high[0] + 1e-9:
            raise DesignError(f"{caller}: {name} = {value:g} um is above the maximum {high[0]:g} um ({high[1]})")
        if not tech.on_grid(value):
            raise DesignError(f"{caller}: {name} = {value:g} um is off the {tech.grid:g} um grid")


def check_dummies(caller, dummies):
    if isinstance(dummies, bool) or not isinstance(dummies, int) or dummies < 1:
        raise DesignError(f"{caller}: dummies = {dummies!r} is below the minimum 1 at each end")


def check_off_net(caller, device, off_net):
    """Net of every dummy gate, which must be the rail that holds it off."""
    rail = SUPPLY[device]
    if off_net is None:
        return rail
    if off_net != rail:
        raise DesignError(f"{caller}: off_net = {off_net!r} would not hold the {device} dummies off; "
                          f"their gates must be on {rail}")
    return off_net


def check_diffusions(caller, rows, supplies):
    """Refuse a finger with source and drain on one signal net, because the
    extraction would count that net's whole diffusion a second time."""
    for number, row in enumerate(rows):
        diffusions = row["diffusions"]
        for index in range(len(diffusions) - 1):
            net = diffusions[index]
            if net == diffusions[index + 1] and net not in supplies:
                raise DesignError(f"{caller}: finger {index} of row {number} has source and drain "
                                  f"on the signal net {net}")


# -----------------------------------------------------------------------------
# Finger geometry
# -----------------------------------------------------------------------------

def junction(tech, w, l):
    """Area (um2) and perimeter (um) of half a shared diffusion column."""
    half = geometry(tech, w, l)["gate_gap"] + tech.rule("Cnt_a") / 2
    return w * half, w + 2 * half


def geometry(tech, w, l):
    """Pitch and heights of one row, active from 0 to w, gate side up."""
    rule = tech.rule
    contact, contact_space = rule("Cnt_a"), rule("Cnt_b")
    active_enclosure, poly_enclosure = rule("Cnt_c"), rule("Cnt_d")
    endcap, metal_space = rule("M1_c1"), rule("M1_b")
    pad = contact + 2 * active_enclosure
    narrow = w < pad - 1e-9
    gate_gap = max(rule("Cnt_f"), rule("Gat_d") + active_enclosure) if narrow else rule("Cnt_f")
    head = max(l, contact + 2 * poly_enclosure)
    if not tech.on_grid((head - l) / 2):
        head += tech.grid

    # A finger narrower than one contact gets a diffusion pad around each
    # contact. The pads are held Gat.d off the gate, so the contacts move out
    # to gate_gap.
    if narrow:
        pad_bottom = tech.snap((w - pad) / 2)
        contact_y0, contact_top = pad_bottom + active_enclosure, pad_bottom + pad - active_enclosure
        diffusion_bottom, diffusion_top = pad_bottom, pad_bottom + pad
    else:
        pad_bottom = 0.0
        count = int((w - 2 * active_enclosure - contact) / (contact + contact_space) + 1e-6) + 1
        span = count * contact + (count - 1) * contact_space
        contact_y0 = tech.snap((w - span) / 2)
        contact_top = contact_y0 + span
        diffusion_bottom, diffusion_top = 0.0, w

    # The poly contact is placed higher than Cnt.e asks, so that the gate's
    # Metal1 clears the corner of the neighbouring diffusion Metal1 by M1.b.
    head_y = tech.snap(max(diffusion_top + rule("Cnt_e"), contact_top + endcap + metal_space + endcap), up=True)
    head_top = head_y + contact + poly_enclosure
    bar_y = tech.snap(max(w + rule("Gat_c"), diffusion_top + rule("Gat_d")), up=True)
    track = max(rule("Mn_a"), rule("V1_a") + 2 * rule("Mn_c"))
    return dict(
        w=w, l=l, pad=pad, narrow=narrow, gate_gap=gate_gap, pitch=l + 2 * gate_gap + contact, head=head,
        pad_bottom=pad_bottom, contact_y0=contact_y0, contact_top=contact_top,
        diffusion_bottom=diffusion_bottom, diffusion_top=diffusion_top,
        head_y=head_y, head_top=head_top, bar_y=bar_y, bar_top=bar_y + BAR,
        # The track pitch also clears the Metal1 via pads of two facing rows.
        track=track, track_pitch=max(track + rule("Mn_b"), rule("V1_a") + 2 * rule("V1_c1") + rule("M1_b")),
        # A facing row can bring a via pad down to the first gate level, so
        # that level is held clear of the head and dummy tie Metal1.
        gate_track_0=tech.snap(max(head_top + CLEARANCE + track / 2,
                                   head_top - poly_enclosure + endcap + metal_space + rule("V1_a") / 2
                                   + rule("V1_c1")), up=True),
        diffusion_track_0=-tech.snap(rule("Gat_c") + CLEARANCE + track / 2, up=True),
    )


# -----------------------------------------------------------------------------
# Row drawing
# -----------------------------------------------------------------------------

def resolve_gates(row, off_net):
    """Per finger ("net", net), ("bar", net) or ("tie", diffusion index)."""
    gates, diffusions = row["gates"], row["diffusions"]
    fingers = len(gates)
    kinds = [None] * fingers
    runs = []
    for index, gate in enumerate(gates):
        if gate is not None:
            continue
        left, right = diffusions[index], diffusions[index + 1]
        outer = index if index < fingers / 2 else index + 1

        # Two dummies side by side tie to the diffusion they share, because
        # separate Metal1 ties would crowd each other's heads.
        if left == right == off_net and index + 1 < fingers and gates[index + 1] is None:
            outer = index + 1
        elif left == right == off_net and index > 0 and gates[index - 1] is None:
            outer = index
        if diffusions[outer] == off_net:
            kinds[index] = ("tie", outer)
        elif off_net in (left, right):
            kinds[index] = ("tie", index if left == off_net else index + 1)
        else:
            kinds[index] = ("net", off_net)

    # barred gate runs
    index = 0
    while index < fingers:
        gate = gates[index]
        if gate is None or gate not in row["bars"]:
            if kinds[index] is None:
                kinds[index] = ("net", gate)
            index += 1
            continue
        end = index
        while end + 1 < fingers and gates[end + 1] == gate:
            end += 1
        runs.append((gate, index, end))
        for finger in range(index, end + 1):
            kinds[finger] = ("bar", gate)
        index = end + 1
    return kinds, runs


def pack_levels(intervals, order, space, alone=()):
    """Track levels nearest first, order's entries then first-fit packing;
    each net in alone gets a level of its own."""
    def apart(first, second):
        return intervals[first][1] + space <= intervals[second][0] or intervals[second][1] + space <= intervals[first][0]

    levels = []
    named = set()
    for entry in order:
        nets = [net for net in ([entry] if isinstance(entry, str) else entry) if net in intervals]
        named.update(nets)
        for first in nets:
            for second in nets:
                if first < second and not apart(first, second):
                    raise DesignError(f"mos: nets {first} and {second} cannot share a track level")
        if nets:
            levels.append(nets)
    start = len(levels)
    for net in intervals:
        if net in named:
            continue
        for level in levels[start:] if net not in alone else ():
            if all(apart(net, other) and other not in alone for other in level):
                level.append(net)
                break
        else:
            levels.append([net])
    return levels


class Crowded(Exception):
    """A net whose tracks found no room for a jumper on shared levels."""


def draw_rows(layout, name, device, rows, off_net, outer, bulk, ports, tech, caller="mos"):
    """stack_rows, retried with levels of its own for a crowded net."""
    off_net = check_off_net(caller, device, off_net)
    alone = set()
    while True:
        try:
            return stack_rows(layout, name, device, rows, off_net, outer, bulk, ports, tech, caller, alone)
        except Crowded as crowded:
            net = crowded.args[0]
            if net in alone:
                raise DesignError(f"{caller}: no room for a Metal3 jumper joining the tracks of net {net}") from None
            alone.add(net)


def stack_rows(layout, name, device, rows, off_net, outer, bulk, ports, tech, caller, alone):
    """Rows of fingers stacked upwards. A row holds gates (None for a dummy),
    diffusions, w and l, and optionally flip (gate side down), bars (gate
    nets joined in poly), landing ({net: x} of a bar's contact), order
    (nearest track levels) and x (offset in um)."""
    rule = tech.rule
    contact = rule("Cnt_a")
    column = rule("V1_a") + 2 * rule("V1_c")
    endcap, metal_space = rule("M1_c1"), rule("M1_b")
    via, via_cap, via_space = rule("V1_a"), rule("V1_c1"), rule("V1_b")
    space = rule("Mn_b")
    supplies = {off_net, outer, bulk}
    check_diffusions(caller, rows, supplies)
    overhang = max(via / 2 + rule("Mn_c1"), (contact + 2 * rule("Cnt_c")) / 2)
    track = max(rule("Mn_a"), via + 2 * rule("Mn_c"))
    shortest = rule("Mn_d") / track

    def interval(low, high):
        """Track extent over vias from low to high, long enough for the minimum area."""
        extra = max(0.0, tech.snap((shortest - (high - low) - 2 * overhang) / 2, up=True))
        return low - overhang - extra, high + overhang + extra

    # -------------------------------------------------------------------------
    # Row plans
    # -------------------------------------------------------------------------
    plans = []
    for row in rows:
        row = dict(dict(flip=False, bars=(), landing={}, order=(), x=0.0), **row)
        shape = geometry(tech, row["w"], row["l"])
        pitch = shape["pitch"]
        x0 = tech.snap(row["x"])
        kinds, runs = resolve_gates(row, off_net)

        # gate and diffusion columns
        def gate_x(index):
            left = x0 + index * pitch + contact / 2 + shape["gate_gap"]
            head_left = left - tech.snap((shape["head"] - row["l"]) / 2)
            return left, head_left, head_left + tech.snap((shape["head"] - contact) / 2) + contact / 2

        heads = {index for index, kind in enumerate(kinds) if kind[0] in ("net", "tie")}
        gate_columns = [(gate_x(index)[2], kind[1]) for index, kind in enumerate(kinds) if kind[0] == "net"]
        for net, first, last in runs:
            target = row["landing"].get(net)
            middle = (first + last) // 2 if target is None else \
                min(range(first, last + 1), key=lambda index: abs(gate_x(index)[2] - target))
            heads.add(middle)
            gate_columns.append((gate_x(middle)[2], net))
        diffusion_columns = [(x0 + index * pitch, net) for index, net in enumerate(row["diffusions"])]

        # track levels per side
        sides = {}
        for side, columns in (("gate", gate_columns), ("diffusion", diffusion_columns)):
            reach = {}
            for x, net in columns:
                low, high = reach.get(net, (x, x))
                reach[net] = (min(low, x), max(high, x))
            intervals = {net: interval(low, high) for net, (low, high) in reach.items()}
            sides[side] = dict(columns=columns, reach=reach,
                               levels=pack_levels(intervals, row["order"], space, alone))

        # row top and bottom
        track_pitch = shape["track_pitch"]
        reach_out = max(shape["track"] / 2, via / 2 + via_cap)
        gate_levels, diffusion_levels = len(sides["gate"]["levels"]), len(sides["diffusion"]["levels"])
        top = max(shape["head_top"], shape["bar_top"] if runs else 0.0)
        if gate_levels:
            top = shape["gate_track_0"] + (gate_levels - 1) * track_pitch + reach_out
        bottom = min(-rule("Gat_c"), shape["diffusion_bottom"])
        if diffusion_levels:
            bottom = shape["diffusion_track_0"] - (diffusion_levels - 1) * track_pitch - reach_out
        plans.append(dict(row=row, shape=shape, x0=x0, kinds=kinds, runs=runs, heads=heads, sides=sides,
                          gate_x=gate_x, top=top, bottom=bottom))

    # -------------------------------------------------------------------------
    # Row stacking
    # -------------------------------------------------------------------------
    def level_y(plan, side, index):
        shape = plan["shape"]
        if side == "gate":
            local = shape["gate_track_0"] + index * shape["track_pitch"]
        else:
            local = shape["diffusion_track_0"] - index * shape["track_pitch"]
        return plan["base"] + (-local if plan["row"]["flip"] else local)

    def facing(plan, up):
        """Side of a row that faces up or down."""
        return "diffusion" if plan["row"]["flip"] == up else "gate"

    def ends(plan):
        flip = plan["row"]["flip"]
        return (-plan["top"], -plan["bottom"]) if flip else (plan["bottom"], plan["top"])

    # Facing outermost levels that share a net are merged into one level,
    # which saves a track pitch between the rows.
    for number, plan in enumerate(plans):
        low, high = ends(plan)
        if not number:
            plan["base"] = 0.0
            continue
        below = plans[number - 1]
        upper, lower = facing(below, True), facing(plan, False)
        upper_levels, lower_levels = below["sides"][upper]["levels"], plan["sides"][lower]["levels"]
        joined = None
        if upper_levels and lower_levels and set(upper_levels[-1]) & set(lower_levels[-1]):
            reach = dict(below["sides"][upper]["reach"])
            outer = set(upper_levels[-1])
            ok = True
            for net in lower_levels[-1]:
                x_low, x_high = plan["sides"][lower]["reach"][net]
                if net in outer:
                    reach[net] = (min(reach[net][0], x_low), max(reach[net][1], x_high))
                else:
                    reach[net] = (x_low, x_high)
            nets = list(dict.fromkeys(list(upper_levels[-1]) + list(lower_levels[-1])))
            for first in nets:
                for second in nets:
                    if first < second:
                        a, b = interval(*reach[first]), interval(*reach[second])
                        if not (a[1] + space <= b[0] or b[1] + space <= a[0]):
                            ok = False
            joined = nets if ok else None
        if joined:
            target = level_y(below, upper, len(upper_levels) - 1)
            plan["base"] = 0.0
            offset = level_y(plan, lower, len(lower_levels) - 1)
            plan["base"] = tech.snap(target - offset)
        else:
            below_high = ends(below)[1] + below["base"]
            plan["base"] = tech.snap(below_high + max(space, metal_space) - low, up=True)

    # -------------------------------------------------------------------------
    # Shapes
    # -------------------------------------------------------------------------
    cell = layout.create_cell(name)
    devices, actives, vias = [], [], []

    for plan in plans:
        row, shape, base, x0 = plan["row"], plan["shape"], plan["base"], plan["x0"]
        flip, pitch, w, l = row["flip"], shape["pitch"], row["w"], row["l"]
        gates, diffusions, kinds = row["gates"], row["diffusions"], plan["kinds"]
        fingers = len(gates)

        def put(layer, left, bottom, right, top):
            if flip:
                bottom, top = -top, -bottom
            return draw(cell, tech, layer, box(left, base + bottom, right, base + top))

        def local(y):
            return -(y - base) if flip else y - base

        track_of = {}
        for side in ("gate", "diffusion"):
            for index, level in enumerate(plan["sides"][side]["levels"]):
                for net in level:
                    track_of[(side, net)] = local(level_y(plan, side, index))

        # diffusion and contacts
        strip = box(x0 - shape["pad"] / 2, 0, x0 + (fingers * pitch) + shape["pad"] / 2, w)
        active = db.Region((strip if not flip else box(strip.left, -w, strip.right, 0)).moved(0, base)
                           .to_itype(layout.dbu))
        if shape["narrow"]:
            for index in range(len(diffusions)):
                x = x0 + index * pitch
                bottom, top = shape["pad_bottom"], shape["pad_bottom"] + shape["pad"]
                if flip:
                    bottom, top = -top, -bottom
                active += db.Region(box(x - shape["pad"] / 2, base + bottom, x + shape["pad"] / 2, base + top)
                                    .to_itype(layout.dbu))
        draw(cell, tech, "Activ", active.merged())
        outline = active.bbox().to_dtype(layout.dbu)
        actives.append(outline)
        if device == "pmos":
            draw(cell, tech, "pSD", outline.enlarged(rule("pSD_i"), rule("pSD_i")))
        for index, net in enumerate(diffusions):
            x = x0 + index * pitch
            bottom, top = shape["contact_y0"], shape["contact_top"]
            if flip:
                bottom, top = -top, -bottom
            cut_array(cell, tech, "Cont", box(x - contact / 2, base + bottom, x + contact / 2, base + top))
            y = track_of[("diffusion", net)]
            put("Metal1", x - column / 2, y - via / 2 - via_cap, x + column / 2, shape["contact_top"] + endcap)
            vias.append((x, base + (-y if flip else y), net))

        # gates, heads and bars
        for index, kind in enumerate(kinds):
            left, head_left, x = plan["gate_x"](index)
            if index in plan["heads"]:
                contact_x = x - contact / 2
                put("GatPoly", left, -rule("Gat_c"), left + l, shape["head_top"])
                put("GatPoly", head_left, shape["head_y"] - rule("Cnt_d"), head_left + shape["head"],
                    shape["head_top"])
                put("Cont", contact_x, shape["head_y"], contact_x + contact, shape["head_y"] + contact)
            else:
                put("GatPoly", left, -rule("Gat_c"), left + l, shape["bar_top"])
            head_low, head_high = shape["head_y"] - endcap, shape["head_y"] + contact + endcap
            if kind[0] == "tie":
                column_x = x0 + kind[1] * pitch
                put("Metal1", min(x, column_x) - column / 2, head_low, max(x, column_x) + column / 2, head_high)
                put("Metal1", column_x - column / 2, shape["contact_top"], column_x + column / 2, head_high)
                net = diffusions[kind[1]]
            else:
                net = kind[1]
                if index in plan["heads"]:
                    y = track_of[("gate", net)]
                    put("Metal1", x - column / 2, head_low, x + column / 2, y + via / 2 + via_cap)
                    vias.append((x, base + (-y if flip else y), net))
            if row["gates"][index] is None and net != off_net:
                raise DesignError(f"{caller}: dummy finger {index} of {name} has its gate on {net}, "
                                  f"not on {off_net}")
            devices.append(device_line(len(devices), diffusions[index], net, diffusions[index + 1],
                                       bulk, device, w, l))
        for net, first, last in plan["runs"]:
            put("GatPoly", plan["gate_x"](first)[0], shape["bar_y"], plan["gate_x"](last)[0] + l, shape["bar_top"])

    # -------------------------------------------------------------------------
    # Via1 and Metal2 tracks
    # -------------------------------------------------------------------------
    # Vias of one net that land close together on a level are joined on
    # Metal1, and only the first of a too close pair is kept.
    kept = []
    by_level = {}
    for x, y, net in vias:
        by_level.setdefault((round(y, 4), net), []).append(x)
    for (y, net), xs in by_level.items():
        previous = last_via = None
        for x in sorted(set(round(x, 4) for x in xs)):
            crowded = last_via is not None and x - last_via < via + via_space - 1e-6
            if crowded or (previous is not None and x - previous < column + metal_space - 1e-6):
                start = last_via if crowded else previous
                draw(cell, tech, "Metal1", box(start - column / 2, y - via / 2 - via_cap,
                                               x + column / 2, y + via / 2 + via_cap))
            if not crowded:
                kept.append((x, y, net))
                last_via = x
            previous = x
    for x, y, _ in kept:
        draw(cell, tech, "Via1", box(x - via / 2, y - via / 2, x + via / 2, y + via / 2))

    # track spans
    tracks = {}
    for x, y, net in vias:
        key = (round(y, 4), net)
        low, high = tracks.get(key, (x, x))
        tracks[key] = (min(low, x), max(high, x))
    spans = {key: list(interval(low, high)) for key, (low, high) in tracks.items()}

    def room(y, net, low, high):
        """Whether a track of net at y may span low to high."""
        return all(other_net == net or other_y != y or high + space <= other[0] or other[1] + space <= low
                   for (other_y, other_net), other in spans.items())

    # Metal3 jumpers
    jumper = max(rule("Mn_a"), rule("Vn_a") + 2 * rule("Vn_c"))
    cap = rule("Vn_a") / 2 + rule("Vn_c1")
    jumpers, metal3, linked = [], [], {}
    levels_of = {}
    for y, net in spans:
        levels_of.setdefault(net, []).append(y)
    # one jumper per level pair
    for net, ys in levels_of.items():
        ys = sorted(ys)
        for low_y, high_y in zip(ys, ys[1:]):
            pair = (low_y, high_y)
            low = min(spans[(y, net)][0] for y in pair) - 2.0
            high = max(spans[(y, net)][1] for y in pair) + 2.0
            best = None
            for step in range(int((high - low) / (2 * tech.grid)) + 1):
                x = tech.snap(low + step * 2 * tech.grid)
                if any(abs(x - other_x) < jumper + space - 1e-6
                       and not (high_y + 2 * cap + space <= other_low or other_high + 2 * cap + space <= low_y)
                       and not (other_net == net and abs(x - other_x) < 1e-6)
                       for other_x, other_low, other_high, other_net in jumpers):
                    continue
                cost = 0.0
                for y in pair:
                    a, b = spans[(y, net)]
                    if not room(y, net, min(a, x - overhang), max(b, x + overhang)):
                        break
                    cost += max(0.0, a - x + overhang, x + overhang - b)
                else:
                    if best is None or cost < best[0] - 1e-9:
                        best = (cost, x)
            if best is None:
                layout.delete_cell(cell.cell_index())
                raise Crowded(net)
            x = best[1]
            for y in pair:
                span = spans[(y, net)]
                span[0], span[1] = min(span[0], x - overhang), max(span[1], x + overhang)
            jumpers.append((x, low_y, high_y, net))
            shape = box(x - jumper / 2, low_y - cap, x + jumper / 2, high_y + cap)
            draw(cell, tech, "Metal3", shape)
            metal3.append(shape)
            linked.setdefault(net, []).append(shape)
            for y in pair:
                half = rule("Vn_a") / 2
                draw(cell, tech, "Via2", box(x - half, y - half, x + half, y + half))

    # Metal2 tracks
    pins = {}
    for (y, net), (low, high) in sorted(spans.items()):
        pin = box(tech.snap(low), y - track / 2, tech.snap(high, up=True), y + track / 2)
        draw(cell, tech, "Metal2", pin)
        pins.setdefault(net, []).append(pin)

    # n-well
    if device == "pmos":
        well = actives[0]
        for active in actives[1:]:
            well = well + active
        draw(cell, tech, "NWell", well.enlarged(rule("NW_c"), rule("NW_c")))

    return Primitive(cell=cell, spice=subckt(name, ports, devices), ports=ports,
                     pins=pins, bbox=cell.dbbox(), devices=devices, metal3=metal3, jumpers=linked)


# -----------------------------------------------------------------------------
# Primitives
# -----------------------------------------------------------------------------

def mos_row(layout, name, device, w, l, gates, diffusions, dummies=1, off_net=None, outer=None, bulk=None,
            bars=(), flip=False, order=(), tech=None):
    """One row on continuous diffusion, finger i between diffusions[i] and
    diffusions[i + 1], with end dummies on outer."""
    tech = tech or default_tech()
    check_size("mos_row", tech, device, w, l)
    check_dummies("mos_row", dummies)
    if not isinstance(gates, (list, tuple)) or not gates:
        raise DesignError(f"mos_row: gates = {gates!r} needs at least 1 gate net")
    if not isinstance(diffusions, (list, tuple)) or len(diffusions) != len(gates) + 1:
        raise DesignError(f"mos_row: {len(gates)} gates need {len(gates) + 1} diffusions, "
                          f"not {len(diffusions) if isinstance(diffusions, (list, tuple)) else diffusions!r}")
    off_net = check_off_net("mos_row", device, off_net)
    outer = check_net("mos_row", "outer", outer or off_net)
    bulk = check_net("mos_row", "bulk", bulk or SUPPLY[device])
    for net in list(gates) + list(diffusions):
        check_net("mos_row", "net", net)

    fingers, padded = centroid.pad(gates, diffusions, dummies)
    padded = [outer if net is centroid.OUTER else net for net in padded]
    ports = unique(list(gates) + list(diffusions) + [off_net, outer, bulk])
    row = dict(gates=fingers, diffusions=padded, w=w, l=l, bars=tuple(bars), flip=flip, order=tuple(order))
    return draw_rows(layout, name, device, [row], off_net, outer, bulk, ports, tech, "mos_row")


def mos_stack(layout, name, device, rows, off_net=None, outer=None, bulk=None, tech=None):
    """Rows of their own finger sizes, each starting and ending on a dummy."""
    tech = tech or default_tech()
    caller = "mos_stack"
    if not isinstance(rows, (list, tuple)) or not rows:
        raise DesignError(f"{caller}: rows = {rows!r} needs at least 1 row")
    if device not in MODELS:
        raise DesignError(f"{caller}: device = {device!r} is not nmos or pmos")
    off_net = check_off_net(caller, device, off_net)
    outer = check_net(caller, "outer", outer or off_net)
    bulk = check_net(caller, "bulk", bulk or SUPPLY[device])
    gate_nets, diffusion_nets = [], []
    for number, row in enumerate(rows):
        if not isinstance(row, dict) or not {"gates", "diffusions", "w", "l"} <= set(row) or set(row) - ROW_KEYS:
            raise DesignError(f"{caller}: row {number} needs gates, diffusions, w and l, and takes only "
                              f"{', '.join(sorted(ROW_KEYS))}")
        check_size(caller, tech, device, row["w"], row["l"])
        gates, diffusions = row["gates"], row["diffusions"]
        if not isinstance(gates, (list, tuple)) or len(gates) < 3:
            raise DesignError(f"{caller}: row {number} needs a gate between two end dummies")
        if not isinstance(diffusions, (list, tuple)) or len(diffusions) != len(gates) + 1:
            raise DesignError(f"{caller}: row {number} has {len(gates)} gates, so it needs "
                              f"{len(gates) + 1} diffusions")
        if gates[0] is not None or gates[-1] is not None or diffusions[0] != outer or diffusions[-1] != outer:
            raise DesignError(f"{caller}: row {number} must begin and end with a dummy on {outer}")
        for net in [gate for gate in gates if gate is not None] + list(diffusions):
            check_net(caller, "net", net)
        gate_nets += [gate for gate in gates if gate is not None]
        diffusion_nets += list(diffusions)
    ports = unique(gate_nets + diffusion_nets + [off_net, outer, bulk])
    return draw_rows(layout, name, device, [dict(row) for row in rows], off_net, outer, bulk, ports, tech, caller)


def matched(caller, layout, name, device, w, l, counts, gate_of, source, rows, dummies, off_net, outer, bulk,
            ports, tech, drain_ends=False, flip=False):
    """Common-centroid rows of devices keyed by drain net."""
    try:
        pattern = centroid.arrange(counts, rows=rows, dummies=dummies, drain_ends=drain_ends)
    except DesignError as error:
        raise DesignError(f"{caller}: {str(error).removeprefix('centroid: ')}") from None
    spec = []
    for row in pattern:
        gates = [None if finger is centroid.DUMMY else gate_of[finger] for finger in row.fingers]
        diffusions = [source if net == centroid.SOURCE else outer if net is centroid.OUTER else net
                      for net in row.diffusions]
        spec.append(dict(gates=gates, diffusions=diffusions, w=w, l=l, flip=flip))
    return draw_rows(layout, name, device, spec, off_net, outer, bulk, ports, tech, caller)


def current_mirror(layout, name, device, w, l, ratio=(1, 5), fingers_per_unit=1, input="in",
                   output="out", source=None, dummies=1, off_net=None, outer=None, bulk=None, rows=None,
                   drain_ends=False, tech=None):
    """Diode input and output in common centroid, ratio in units."""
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
    off_net = check_off_net(caller, device, off_net)
    outer = check_net(caller, "outer", outer or off_net)
    bulk = check_net(caller, "bulk", bulk or SUPPLY[device])
    check_net(caller, "input", input)
    check_net(caller, "output", output)
    if len({input, output, source}) < 3:
        raise DesignError(f"{caller}: input, output and source must be three nets, not {input}, {output}, {source}")

    counts = {input: ratio[0] * fingers_per_unit, output: ratio[1] * fingers_per_unit}
    ports = unique([input, output, source, off_net, outer, bulk])
    return matched(caller, layout, name, device, w, l, counts, {input: input, output: input}, source,
                   rows, dummies, off_net, outer, bulk, ports, tech, drain_ends)


def differential_pair(layout, name, device, w, l, fingers, style="ABBA", gates=("inp", "inn"),
                      drains=("da", "db"), source="tail", dummies=1, off_net=None, outer=None, bulk=None,
                      drain_ends=False, flip=False, tech=None):
    """Matched pair on a common source, ABBA or cross-coupled."""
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
    off_net = check_off_net(caller, device, off_net)
    outer = check_net(caller, "outer", outer or off_net)
    bulk = check_net(caller, "bulk", bulk or SUPPLY[device])

    counts = {drains[0]: fingers, drains[1]: fingers}
    ports = unique(list(gates) + list(drains) + [source, off_net, outer, bulk])
    return matched(caller, layout, name, device, w, l, counts, dict(zip(drains, gates)), source,
                   1 if style == "ABBA" else 2, dummies, off_net, outer, bulk, ports, tech, drain_ends, flip)
