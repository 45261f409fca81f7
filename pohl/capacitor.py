# -----------------------------------------------------------------------------
# capacitor.py      common-centroid arrays of MIM capacitor units
# -----------------------------------------------------------------------------

import math

import klayout.db as db

from pohl.centroid import interleave
from pohl.errors import DesignError
from pohl.primitive import Primitive, check_net, subckt
from pohl.route import box, draw, via_stack
from pohl.tech import default_tech

MODEL     = "cap_cmim"
PIN       = 0.5       # um of each Metal2 bus above the array, where its port is pinned
BUS_SPACE = 1.0       # um between the Metal2 buses, which keeps their coupling down


# -----------------------------------------------------------------------------
# Parameter checks
# -----------------------------------------------------------------------------

def smallest_unit(tech):
    """Least unit: Mim.a wide and just long enough for Mim.f."""
    w = tech.rule("Mim_a")
    return w, max(w, tech.snap(tech.rule("Mim_f") / w, up=True))


def check_size(caller, tech, w, l):
    least = tech.rule("Mim_a")
    for name, value in (("w", w), ("l", l)):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise DesignError(f"{caller}: {name} = {value!r} is not a number of um")
        if value < least - 1e-9:
            raise DesignError(f"{caller}: {name} = {value:g} um is below the minimum {least:g} um (Mim.a)")
        if not tech.on_grid(value):
            raise DesignError(f"{caller}: {name} = {value:g} um is off the {tech.grid:g} um grid")
    area, low, high = w * l, tech.rule("Mim_f"), tech.rule("Mim_g")
    if area < low - 1e-9:
        raise DesignError(f"{caller}: w x l = {area:g} um2 is below the minimum {low:g} um2 (Mim.f)")
    if area > high + 1e-9:
        raise DesignError(f"{caller}: w x l = {area:g} um2 is above the maximum {high:g} um2 (Mim.g)")


def check_groups(caller, groups, common, dummy_net):
    if not isinstance(groups, dict):
        raise DesignError(f"{caller}: groups = {groups!r} is not a dict of group nets and numbers of units")
    if not groups:
        raise DesignError(f"{caller}: groups = {groups!r} needs at least 1 group of units")
    for net, count in groups.items():
        check_net(caller, "group", net)
        if net in (common, dummy_net):
            raise DesignError(f"{caller}: group {net} has the name of "
                              f"{'common' if net == common else 'dummy_net'}")
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise DesignError(f"{caller}: group {net} has {count!r} units, below the minimum 1")
    odd = [net for net, count in groups.items() if count % 2]
    if len(odd) > 1:
        raise DesignError(f"{caller}: groups {', '.join(odd)} have odd numbers of units, but only one "
                          f"group can take the centre, so the array cannot be centred")


# -----------------------------------------------------------------------------
# Unit geometry
# -----------------------------------------------------------------------------

def mim_cuts(tech, w, l):
    """Centred array of Vmim cuts inside the MIM, spaced as TopVia1."""
    size, space = tech.rule("TV1_a"), tech.rule("TV1_b")
    area = box(0, 0, w, l).enlarged(-tech.rule("Mim_d"), -tech.rule("Mim_d"))

    def count(length):
        return int(math.floor((length - size) / (size + space) + 1e-6)) + 1

    columns, rows = count(area.width()), count(area.height())
    left = area.left + tech.snap((area.width() - columns * size - (columns - 1) * space) / 2)
    bottom = area.bottom + tech.snap((area.height() - rows * size - (rows - 1) * space) / 2)
    return [box(left + column * (size + space), bottom + row * (size + space),
                left + column * (size + space) + size, bottom + row * (size + space) + size)
            for column in range(columns) for row in range(rows)]


def geometry(tech, w, l, tracks):
    """Shapes of one unit around its MIM at the origin, the heights of the
    row's Metal3 tracks and the pitch of the array.

    Both plates go down into the channel below the MIM. The top plate runs
    through a TopMetal1 arm and TopVia1 to a Metal5 island, which Via4 joins
    to the row's Metal4 rail on common; a dummy's island is joined to its own
    plate instead. The bottom plate runs through a Metal5 tab and Via4 to a
    Metal4 stub, which rises to its net's Metal3 track.
    """
    rule = tech.rule
    plate, via, space, track = rule("Mim_c"), rule("Vn_a"), rule("Mn_b"), rule("Mn_a")
    half_pad = via / 2 + max(rule("Vn_c1"), rule("Mn_c1"))
    top_via, island_enclosure, arm_enclosure = rule("TV1_a"), rule("TV1_c"), rule("TV1_d")
    overhang_x = max(arm_enclosure - rule("Mim_d"), tech.snap((rule("TM1_a") - w) / 2, up=True))
    overhang_y = max(arm_enclosure - rule("Mim_d"), tech.snap((rule("TM1_a") - l) / 2, up=True))
    arm = max(rule("TM1_a"), top_via + 2 * arm_enclosure)

    # Magic's rules keep Via4 0.81 um (its MIM.i) and a TopVia1 on Metal5
    # 1.17 um (MIM.c + MIM.d + M5.b) from a MIM; the KLayout deck checks neither.
    via_gap = plate + space
    stub_y = -via_gap - via / 2
    rail_y = tech.snap(min(-max(plate + rule("Mim_d") + space, via_gap + island_enclosure) - top_via / 2,
                           stub_y - half_pad - space - track / 2))

    # channel below the MIM
    top_x = tech.snap(w / 2)
    bottom_x = round(top_x + tech.snap(max(arm / 2, top_via / 2 + island_enclosure + space) + half_pad, up=True), 6)
    top_via_box = box(top_x - top_via / 2, rail_y - top_via / 2, top_x + top_via / 2, rail_y + top_via / 2)
    island = top_via_box.enlarged(island_enclosure, island_enclosure)
    shapes = {
        "MIM": [box(0, 0, w, l)],
        "Vmim": mim_cuts(tech, w, l),
        "Metal5": [box(-plate, -plate, w + plate, l + plate),
                   box(bottom_x - half_pad, stub_y - half_pad, bottom_x + half_pad, -plate), island],
        "TopVia1": [top_via_box],
        "TopMetal1": [box(-overhang_x, -overhang_y, w + overhang_x, l + overhang_y),
                      box(top_x - arm / 2, top_via_box.bottom - arm_enclosure, top_x + arm / 2, -overhang_y)],
        "Via4": [box(bottom_x - via / 2, stub_y - via / 2, bottom_x + via / 2, stub_y + via / 2)],
    }
    active = {"Via4": [box(top_x - via / 2, rail_y - via / 2, top_x + via / 2, rail_y + via / 2)]}
    dummy = {"Metal5": [box(island.left, island.bottom, island.right, -plate)]}
    metal5, top_metal = bounds(shapes["Metal5"]), bounds(shapes["TopMetal1"])

    # The tracks are spread out under the plate, which shields them from the
    # top plate; the lowest leaves its stub the least Metal4 area.
    low = stub_y + tech.snap(rule("Mn_d") / track - 2 * half_pad, up=True)
    high = max(l + plate - track / 2, low + (tracks - 1) * (track + space))
    heights = [tech.snap(low + index * (high - low) / max(tracks - 1, 1)) for index in range(tracks)]

    # pitch
    pitch_x = max(metal5.width() + space, top_metal.width() + rule("TM1_b"), w + rule("Mim_b"),
                  top_metal.right + rule("Mim_e"), w - top_metal.left + rule("Mim_e"))
    pitch_y = max(metal5.height() + space, top_metal.height() + rule("TM1_b"), l + rule("Mim_b"),
                  top_metal.top + rule("Mim_e"), l - top_metal.bottom + rule("Mim_e"),
                  l + via_gap - (rail_y - via / 2), high + half_pad + space + track / 2 - rail_y)
    return dict(shapes=shapes, active=active, dummy=dummy, heights=heights, rail=(top_x, rail_y),
                stub=(bottom_x, stub_y), extent=metal5 + top_metal,
                pitch=(tech.snap(pitch_x, up=True), tech.snap(pitch_y, up=True)),
                half_pad=half_pad, track=track, space=space, via=via)


def bounds(shapes):
    found = db.DBox()
    for shape in shapes:
        found += shape
    return found


# -----------------------------------------------------------------------------
# Placement
# -----------------------------------------------------------------------------

def inner_grid(total, centred, pitch):
    """Rows and columns of the units inside the dummy ring, for the least
    area of the whole array; odd by odd where a group needs the centre."""
    best = None
    for rows in range(1, total + 1):
        if centred and rows % 2 == 0:
            continue
        columns = math.ceil(total / rows)
        if centred and columns % 2 == 0:
            columns += 1
        width, height = (columns + 2) * pitch[0], (rows + 2) * pitch[1]
        key = (round(width * height, 6), max(width, height) / min(width, height))
        if best is None or key < best[0]:
            best = (key, rows, columns)
    return best[1], best[2]


def place(groups, rows, columns, pitch):
    """Net of each place (row, column) inside the ring, None for a dummy.

    Places come in pairs mirrored through the centre, and every group takes
    whole pairs, spread along the rows; the odd group takes the centre. The
    pairs left over, farthest from the centre first, hold dummies.
    """
    def partner(spot):
        return rows - 1 - spot[0], columns - 1 - spot[1]

    def distance(spot):
        return (((spot[0] - (rows - 1) / 2) * pitch[1]) ** 2 + ((spot[1] - (columns - 1) / 2) * pitch[0]) ** 2)

    half = [(row, column) for row in range(rows) for column in range(columns) if (row, column) < partner((row, column))]
    pairs = {net: count // 2 for net, count in groups.items() if count > 1}
    spare = set(sorted(half, key=lambda spot: (-distance(spot), spot))[:len(half) - sum(pairs.values())])
    order = iter(interleave(pairs) if pairs else [])
    nets = {}
    for spot in half:
        nets[spot] = nets[partner(spot)] = None if spot in spare else next(order)
    if rows % 2 and columns % 2:
        odd = [net for net, count in groups.items() if count % 2]
        nets[(rows // 2, columns // 2)] = odd[0] if odd else None
    return nets


# -----------------------------------------------------------------------------
# Array
# -----------------------------------------------------------------------------

def capacitor_array(layout, name, w, l, groups, common="top", dummy_net="vss", tech=None):
    """Units of cap_cmim, w by l um, in a common-centroid grid inside a ring
    of dummy units. groups maps each group's net to its number of units; the
    top plates of the groups' units join on common, their bottom plates on
    the group's net. A dummy has both plates on dummy_net. Common ends in a
    Metal2 bus on the left, the other nets in buses on the right, each
    pinned above the array."""
    tech = tech or default_tech()
    caller = "capacitor_array"
    check_size(caller, tech, w, l)
    common = check_net(caller, "common", common)
    dummy_net = check_net(caller, "dummy_net", dummy_net)
    if common == dummy_net:
        raise DesignError(f"{caller}: common and dummy_net must be two nets, not {common} and {dummy_net}")
    check_groups(caller, groups, common, dummy_net)

    bottoms = [*groups, dummy_net]
    unit = geometry(tech, w, l, len(bottoms))
    pitch_x, pitch_y = unit["pitch"]
    rows, columns = inner_grid(sum(groups.values()), any(count % 2 for count in groups.values()), unit["pitch"])
    plan = place(groups, rows, columns, unit["pitch"])
    half_pad, track, via, space = unit["half_pad"], unit["track"], unit["via"], unit["space"]
    origin_x, origin_y = -unit["extent"].left, pitch_y - l
    array_right = origin_x + (columns + 1) * pitch_x + unit["extent"].right
    array_top = origin_y + (rows + 1) * pitch_y + unit["extent"].top + space
    buses = {common: -space - half_pad}
    for index, net in enumerate(bottoms):
        buses[net] = array_right + space + half_pad + index * (2 * half_pad + BUS_SPACE)
    cell = layout.create_cell(name)

    def cut(layer, x, y):
        draw(cell, tech, layer, box(x - via / 2, y - via / 2, x + via / 2, y + via / 2))

    devices, taps = [], {net: [] for net in buses}
    for row in range(rows + 2):
        y = origin_y + row * pitch_y
        starts, rail_end = {}, None

        # units and their stubs
        for column in range(columns + 2):
            inner = 0 < row <= rows and 0 < column <= columns
            group = plan[(row - 1, column - 1)] if inner else None
            bottom, x = group or dummy_net, origin_x + column * pitch_x
            for layer, shapes in [*unit["shapes"].items(), *unit["active" if group else "dummy"].items()]:
                for shape in shapes:
                    draw(cell, tech, layer, shape.moved(x, y))
            stub_x, stub_y = x + unit["stub"][0], y + unit["stub"][1]
            height = y + unit["heights"][bottoms.index(bottom)]
            draw(cell, tech, "Metal4", box(stub_x - track / 2, stub_y - half_pad,
                                           stub_x + track / 2, height + half_pad))
            cut("Via3", stub_x, height)
            starts.setdefault(bottom, stub_x)
            if group:
                rail_end = x + unit["rail"][0]
            devices.append(f"XC{len(devices) + 1} {common if group else dummy_net} {bottom} {MODEL} "
                           f"w={w:g}u l={l:g}u")

        # tracks and rail
        for net, start in starts.items():
            height = y + unit["heights"][bottoms.index(net)]
            draw(cell, tech, "Metal3", box(start - half_pad, height - track / 2, buses[net] + half_pad,
                                           height + track / 2))
            cut("Via2", buses[net], height)
            taps[net].append(height)
        if rail_end is not None:
            rail = y + unit["rail"][1]
            bus = box(buses[common] - half_pad, rail - track / 2, buses[common] + half_pad, rail + track / 2)
            draw(cell, tech, "Metal4", box(bus.left, bus.bottom, rail_end + half_pad, bus.top))
            via_stack(cell, tech, "Metal2", "Metal4", bus)
            taps[common].append(rail)

    # buses, pinned above the array
    pins = {}
    for net, x in buses.items():
        draw(cell, tech, "Metal2", box(x - half_pad, min(taps[net]) - half_pad, x + half_pad, array_top + PIN))
        pins[net] = [box(x - half_pad, array_top, x + half_pad, array_top + PIN)]

    ports = [common, *bottoms]
    return Primitive(cell=cell, spice=subckt(name, ports, devices), ports=ports, pins=pins,
                     bbox=cell.dbbox(), devices=devices)
