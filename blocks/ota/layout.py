# -----------------------------------------------------------------------------
# layout.py      OTA layout from POHL primitives and sizes.toml
# -----------------------------------------------------------------------------

import itertools
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from pohl import centroid  # noqa: E402
from pohl.errors import DesignError  # noqa: E402
from pohl.mos import geometry, mos_row, mos_stack  # noqa: E402
from pohl.render import device_size, group_entry, load_sizes  # noqa: E402
from pohl.ring import guard_ring  # noqa: E402
from pohl.route import box, draw, label  # noqa: E402
from pohl.tech import default_tech  # noqa: E402

PORTS = ["inp", "inn", "outp", "outn", "sense_p", "sense_n", "vcm", "ibias", "vdd", "vss"]

RING_GAP  = 0.4     # um from a primitive's extent to its ring
WIDE      = 1.2     # um between two ntap rings, for NW.b
NEAR      = 0.6     # um between other rings, for NW.e and NW.d
WIRE      = 0.2     # um, Metal3 and Metal4 wires, with the vias' end caps along them
STEP      = 0.05    # um, search step of wire positions
REACH     = 4.0     # um that a pin may be stretched on Metal2 to meet its drop
BIAS_ROWS = 4       # fixed, so that the netlist's dummy lines hold at every size


@dataclass
class Group:
    name: str
    tap: str
    net: str
    primitive: object
    trans: db.DTrans = None
    ring: object = None
    ring_box: db.DBox = None
    pins: dict = field(default_factory=dict)


# -----------------------------------------------------------------------------
# Sizes
# -----------------------------------------------------------------------------

def count(sizes, group, branch=None):
    return device_size(sizes, group, branch)[2]


def even(sizes, group, branch, why):
    fingers = count(sizes, group, branch)
    if fingers % 2:
        name = f"{group}.{branch}" if branch else group
        raise DesignError(f"{name} has {fingers} fingers, which must be even: {why}")
    return fingers


# -----------------------------------------------------------------------------
# Finger sequences
# -----------------------------------------------------------------------------
# A block is (gates, diffusions) for the fingers of one device. Blocks that
# meet share their diffusion. An odd block puts its lone drain at the end
# named, where the row's end dummy then sits on that drain.

def block(drain, gate, fingers, source, end=None):
    if fingers % 2 and end is None:
        raise DesignError(f"{fingers} fingers of {drain} cannot sit inside a row of shared-source pairs")
    diffusions = [source] + [drain, source] * (fingers // 2)
    if fingers % 2:
        diffusions = [drain] + diffusions if end == "left" else diffusions + [drain]
    return [gate] * fingers, diffusions


def alternate(fingers, end_net, middle_net, gate):
    """An even number of fingers between end_net and middle_net, ending on end_net."""
    return [gate] * fingers, [end_net] + [middle_net, end_net] * (fingers // 2)


def chain(fingers, first, second, gate):
    """Fingers alternating from first, for a device whose source is a signal net."""
    return [gate] * fingers, [first if index % 2 == 0 else second for index in range(fingers + 1)]


def join(*blocks):
    gates, diffusions = [], []
    for block_gates, block_diffusions in blocks:
        if not block_gates:
            continue
        if diffusions:
            if diffusions[-1] != block_diffusions[0]:
                raise DesignError(f"blocks ending on {diffusions[-1]} and starting on {block_diffusions[0]} "
                                  f"cannot share a diffusion")
            block_diffusions = block_diffusions[1:]
        gates += block_gates
        diffusions += block_diffusions
    return gates, diffusions


def islands(supply, *parts):
    """A row of islands, each between two dummies, that share a supply diffusion."""
    gates, diffusions = [], [supply]
    for part_gates, part_diffusions in parts:
        gates += [None] + list(part_gates) + [None]
        diffusions += list(part_diffusions) + [supply]
    return gates, diffusions


def row(tech, sizes, group, fingers, **options):
    """A row dict centred on x = 0."""
    values = group_entry(sizes, group)
    gates, diffusions = fingers
    pitch = geometry(tech, values["w"], values["l"])["pitch"]
    return dict(gates=gates, diffusions=diffusions, w=values["w"], l=values["l"],
                x=tech.snap(-len(gates) * pitch / 2), **options)


def column_x(tech, row_spec, net):
    pitch = geometry(tech, row_spec["w"], row_spec["l"])["pitch"]
    indices = [index for index, name in enumerate(row_spec["diffusions"]) if name == net]
    return row_spec["x"] + indices[len(indices) // 2] * pitch


def split(total, parts):
    return [total // parts + (index < total % parts) for index in range(parts)]


# -----------------------------------------------------------------------------
# Groups
# -----------------------------------------------------------------------------

def mirror_node(layout, tech, sizes):
    """PMOS mirrors of both sides and their cascodes, in one stack.

    The mirror row lies below the cascode row and faces it, with the drain
    tracks of the mirrors and the source tracks of the cascodes nearest
    their rows. The mirror gates are joined by poly bars, reached below the
    diode cascode drains and next to the input pair.
    """
    diode, out = count(sizes, "mirror", "diode"), count(sizes, "mirror", "out")
    try:
        pattern = centroid.arrange({"q": diode, "p": out}, rows=1, drain_ends=True)[0]
    except DesignError:
        raise DesignError(f"mirror diode = {diode} and out = {out} fingers cannot be centred in one row "
                          f"that ends on the output drains") from None

    def side(q, p, gate):
        nets = {"q": q, "p": p, centroid.SOURCE: "vdd"}
        return [gate] * (len(pattern.fingers) - 2), [nets[net] for net in pattern.diffusions[1:-1]]

    why = "each cascode island ends on its source at both ends"
    cascode_diode = even(sizes, "pcascode", "diode", why)
    cascode_out = even(sizes, "pcascode", "out", why)
    cascode = row(tech, sizes, "pcascode", islands(
        "vdd", alternate(cascode_out, "pp", "outp", "vbpc"), alternate(cascode_diode, "qa", "d1a", "vbpc"),
        alternate(cascode_diode, "qb", "d1b", "vbpc"), alternate(cascode_out, "pn", "outn", "vbpc")),
        bars=("vbpc",), order=(("pp", "pn"), ("qa", "qb"), ("outp", "d1a", "d1b", "outn"), "vdd"))
    landing = {net: column_x(tech, cascode, net) for net in ("d1a", "d1b")}
    mirror = row(tech, sizes, "mirror", islands("vdd", side("qa", "pp", "d1a"), side("qb", "pn", "d1b")),
                 flip=True, bars=("d1a", "d1b"), landing=landing, order=(("pp", "pn"), ("qa", "qb"), "vdd"))
    return mos_stack(layout, "ota_mirror_node", "pmos", [mirror, cascode], tech=tech)


def input_pair(layout, tech, sizes):
    """Both devices in one row of two islands, each island one row of a
    drain-ended common-centroid pair, so that each drain ends two islands
    and its end dummies do not change with the finger count."""
    fingers = group_entry(sizes, "input_pair")["fingers"]
    if fingers % 2:
        raise DesignError(f"input_pair fingers = {fingers} must be even: each of its two islands holds half "
                          f"of each device and ends on the drains")
    pattern = centroid.arrange({"d1a": fingers, "d1b": fingers}, rows=2, drain_ends=True)
    gate = {"d1a": "inp", "d1b": "inn"}
    parts = []
    for pattern_row in pattern:
        parts.append(([gate[finger] for finger in pattern_row.fingers[1:-1]],
                      ["tail" if net == centroid.SOURCE else net for net in pattern_row.diffusions[1:-1]]))
    return mos_stack(layout, "ota_input_pair", "nmos",
                     [row(tech, sizes, "input_pair", islands("vss", *parts), flip=True,
                          order=("vss", "tail", "d1b", "d1a"))], tech=tech)


def ncascode(layout, tech, sizes, side):
    drain, source = ("outp", "np") if side == "a" else ("outn", "nn")
    fingers = even(sizes, "ncascode", None, "the row ends on the source at both ends")
    values = group_entry(sizes, "ncascode")
    return mos_row(layout, f"ota_ncascode_{side}", "nmos", values["w"], values["l"],
                   *alternate(fingers, source, drain, "vbnc"), bars=("vbnc",), flip=True,
                   order=("vss", source, drain), tech=tech)


def steer(layout, tech, sizes):
    """Steered sinks of both sides over the CMFB control diode, all gated by
    cmfb through poly bars."""
    sinks = count(sizes, "steer", "sink")
    control = count(sizes, "steer", "control")
    sink_row = row(tech, sizes, "steer", islands("vss", join(block("np", "cmfb", sinks, "vss", "left"),
                                                             block("nn", "cmfb", sinks, "vss", "right"))),
                   flip=True, bars=("cmfb",), landing={"cmfb": 1e3}, order=("vss", ("np", "nn")))
    control_row = row(tech, sizes, "steer", islands("vss", block("cmfb", "cmfb", control, "vss", "left")),
                      flip=True, bars=("cmfb",), landing={"cmfb": 1e3}, order=("vss", "cmfb"))
    return mos_stack(layout, "ota_steer", "nmos", [control_row, sink_row], tech=tech)


def bias_bank(layout, tech, sizes):
    """Bias diode, tail, cascode bias, CMFB tails and fixed sinks on one
    finger, in rows with the sinks of side a left and of side b right."""
    why = "it sits as shared-source pairs inside a row"
    diode = even(sizes, "bias", "diode", why)
    tail = even(sizes, "bias", "tail", why)
    cascode = count(sizes, "bias", "cascode")
    cmfb = count(sizes, "bias", "cmfb")
    sinks = count(sizes, "bias", "sink")
    if sinks < 2 * BIAS_ROWS:
        raise DesignError(f"bias.sink has {sinks} fingers, below the {2 * BIAS_ROWS} that give each bias row "
                          f"a pair")

    sink_pairs, tail_pairs = split(sinks // 2, BIAS_ROWS), split(tail // 2, BIAS_ROWS)
    left, right = split(tail_pairs[1], 2)
    odd = sinks % 2

    def pairs(drain, count_of_pairs):
        return block(drain, "ibias", 2 * count_of_pairs, "vss")

    # The odd sink fingers end the first row, the cascode bias ends the
    # second beside the diode, and the CMFB tails end the last.
    rows = [
        join(block("np", "ibias", 2 * sink_pairs[0] + odd, "vss", "left"), pairs("tail", tail_pairs[0]),
             block("nn", "ibias", 2 * sink_pairs[0] + odd, "vss", "right")),
        join(pairs("np", sink_pairs[1]), pairs("tail", left), block("ibias", "ibias", diode, "vss"),
             pairs("tail", right), pairs("nn", sink_pairs[1]), block("vbpc", "ibias", cascode, "vss", "right")),
        join(pairs("np", sink_pairs[2]), pairs("tail", tail_pairs[2]), pairs("nn", sink_pairs[2])),
        join(block("cta", "ibias", cmfb, "vss", "left"), pairs("np", sink_pairs[3]),
             pairs("tail", tail_pairs[3]), pairs("nn", sink_pairs[3]), block("ctb", "ibias", cmfb, "vss", "right")),
    ]
    specs = [row(tech, sizes, "bias", islands("vss", fingers), bars=("ibias",), order=("vss",))
             for fingers in rows]
    return mos_stack(layout, "ota_bias_bank", "nmos", specs, tech=tech)


def cmfb_pair(layout, tech, sizes):
    """Both CMFB pairs in one row that ends on cv at every finger count."""
    values = group_entry(sizes, "cmfb_pair")
    fingers = values["fingers"]
    walk, gates = ["cv"], []
    for index in range(fingers):
        if index % 2 == 0:
            walk += ["cta", "cs"]
            gates += ["vcm", "sense_p"]
        else:
            walk += ["cta", "cv"]
            gates += ["sense_p", "vcm"]
    other = {"cta": "ctb", "sense_p": "sense_n"}
    back_walk = [other.get(net, net) for net in walk][::-1]
    back_gates = [other.get(net, net) for net in gates][::-1]
    return mos_row(layout, "ota_cmfb_pair", "nmos", values["w"], values["l"], gates + back_gates,
                   walk + back_walk[1:], flip=True, order=("vss", ("cta", "ctb"), "cv", "cs"), tech=tech)


def cmfb_load(layout, tech, sizes):
    """PMOS loads of the CMFB pairs: the cs diode and its mirror to cmfb in
    one island, the cv diode in another."""
    diode = count(sizes, "cmfb_load", "diode")
    out = count(sizes, "cmfb_load", "out")
    spec = row(tech, sizes, "cmfb_load", islands(
        "vdd", join(block("cs", "cs", diode, "vdd", "left"), block("cmfb", "cs", out, "vdd", "right")),
        block("cv", "cv", diode, "vdd", "left")),
        bars=("cs", "cv"), flip=True, order=("vdd", "cv", "cs", "cmfb"))
    return mos_stack(layout, "ota_cmfb_load", "pmos", [spec], tech=tech)


def pbias(layout, tech, sizes):
    bottom = group_entry(sizes, "pbias_bottom")["fingers"]
    top = group_entry(sizes, "pbias_top")["fingers"]
    rows = [
        row(tech, sizes, "pbias_bottom", islands("vdd", join(block("ypb", "vbpc", bottom, "vdd", "left"),
                                                             block("ypr", "vbpc", bottom, "vdd", "right"))),
            bars=("vbpc",), order=("vdd",)),
        row(tech, sizes, "pbias_top", islands("vdd", chain(top, "ypb", "vbpc", "vbpc"),
                                              chain(top, "ypr", "vbnc", "vbpc")),
            bars=("vbpc",), order=("vdd",)),
    ]
    return mos_stack(layout, "ota_pbias", "pmos", rows, tech=tech)


def nbias(layout, tech, sizes):
    top = group_entry(sizes, "nbias_top")["fingers"]
    bottom = group_entry(sizes, "nbias_bottom")["fingers"]
    rows = [
        row(tech, sizes, "nbias_bottom", islands("vss", block("ynb", "vbnc", bottom, "vss", "left")),
            bars=("vbnc",), order=("vss",)),
        row(tech, sizes, "nbias_top", islands("vss", chain(top, "ynb", "vbnc", "vbnc")),
            bars=("vbnc",), order=("vss",)),
    ]
    return mos_stack(layout, "ota_nbias", "nmos", rows, tech=tech)


BUILDERS = {
    "mirror": ("ntap", mirror_node),
    "input": ("ptap", input_pair),
    "ncas_a": ("ptap", lambda layout, tech, sizes: ncascode(layout, tech, sizes, "a")),
    "ncas_b": ("ptap", lambda layout, tech, sizes: ncascode(layout, tech, sizes, "b")),
    "steer": ("ptap", steer),
    "bias": ("ptap", bias_bank),
    "cmfb": ("ptap", cmfb_pair),
    "pcmfb": ("ntap", cmfb_load),
    "pbias": ("ntap", pbias),
    "nbias": ("ptap", nbias),
}


def build_groups(layout, tech, sizes):
    return {name: Group(name, tap, "vdd" if tap == "ntap" else "vss", builder(layout, tech, sizes))
            for name, (tap, builder) in BUILDERS.items()}


# -----------------------------------------------------------------------------
# Placement
# -----------------------------------------------------------------------------
# The mirror node sits on top, directly against the input pair, with the
# NMOS cascodes of each side beside the pair. The steered sinks and their
# CMFB load lie below, then the bias bank with the CMFB pairs. The cascode
# bias replicas sit on the left.

def gap(first, second):
    return WIDE if first.tap == second.tap == "ntap" else NEAR


def ring_size(tech, group):
    inner = group.primitive.bbox.enlarged(RING_GAP, RING_GAP)
    width = tech.snap(inner.width(), up=True)
    height = tech.snap(inner.height(), up=True)
    ring = tech.rule("Cnt_a") + 2 * tech.rule("Cnt_c")
    return width + 2 * ring, height + 2 * ring


def put(tech, group, left, top):
    """Place a group with its ring's outer box at left and top."""
    layout = group.primitive.cell.layout()
    ring = tech.rule("Cnt_a") + 2 * tech.rule("Cnt_c")
    width, height = ring_size(tech, group)
    outer = box(tech.snap(left), tech.snap(top - height), tech.snap(left + width), tech.snap(top))
    inner = outer.enlarged(-ring, -ring)
    bbox = group.primitive.bbox
    dx = tech.snap(inner.center().x - bbox.center().x)
    dy = tech.snap(inner.center().y - bbox.center().y)
    group.trans = db.DTrans(dx, dy)
    group.ring = guard_ring(layout, f"ota_ring_{group.name}", group.tap, inner, net=group.net, tech=tech)
    group.ring_box = outer
    group.pins = {net: [pin.transformed(group.trans) for pin in pins] for net, pins in group.primitive.pins.items()}


def settle(tech, groups, group, left, top):
    """Place a group at left and top, lowered until its ring keeps its gap
    from every ring placed before it."""
    width, height = ring_size(tech, group)
    placed = [other for other in groups.values() if other.ring_box is not None and other is not group]
    while True:
        outer = box(left, top - height, left + width, top)
        blocking = [other for other in placed
                    if outer.enlarged(gap(group, other) - 1e-6, gap(group, other) - 1e-6).overlaps(other.ring_box)]
        if not blocking:
            break
        top = min(other.ring_box.bottom for other in blocking) - max(gap(group, other) for other in blocking)
    put(tech, group, left, top)


def place(tech, groups):
    g = groups
    size = {name: ring_size(tech, group) for name, group in g.items()}
    settle(tech, g, g["mirror"], -size["mirror"][0] / 2, 0.0)

    # level of the pair and the NMOS cascodes, with the PMOS replicas left
    top = g["mirror"].ring_box.bottom - NEAR
    settle(tech, g, g["input"], -size["input"][0] / 2, top)
    settle(tech, g, g["ncas_a"], g["input"].ring_box.left - NEAR - size["ncas_a"][0], top)
    settle(tech, g, g["ncas_b"], g["input"].ring_box.right + NEAR, top)
    settle(tech, g, g["pbias"], min(g["ncas_a"].ring_box.left, g["mirror"].ring_box.left) - WIDE
           - size["pbias"][0], top)

    # steered sinks with the CMFB load on their right and the NMOS replica left
    top = min(g[name].ring_box.bottom for name in ("input", "ncas_a", "ncas_b")) - NEAR
    settle(tech, g, g["steer"], -size["steer"][0] / 2, top)
    settle(tech, g, g["pcmfb"], g["steer"].ring_box.right + NEAR, top)
    settle(tech, g, g["nbias"], g["steer"].ring_box.left - NEAR - size["nbias"][0], top)

    # bias bank with the CMFB pairs on their right
    top = min(g[name].ring_box.bottom for name in ("steer", "pcmfb")) - NEAR
    settle(tech, g, g["bias"], -size["bias"][0] / 2, top)
    settle(tech, g, g["cmfb"], max(g["bias"].ring_box.right, g["pcmfb"].ring_box.left) + NEAR, top)


def instantiate(top_cell, groups):
    for group in groups.values():
        top_cell.insert(db.DCellInstArray(group.primitive.cell.cell_index(), group.trans))
        top_cell.insert(db.DCellInstArray(group.ring.cell.cell_index(), db.DTrans()))


# -----------------------------------------------------------------------------
# Routing
# -----------------------------------------------------------------------------
# Metal2 holds the primitives' tracks, Metal3 runs vertically and Metal4
# horizontally. A net is joined by one Metal3 wire where its pins share an
# x, else by Metal3 drops to a Metal2 trunk stretched from one of its own
# pins, else by drops to a Metal4 spine.

class Router:
    def __init__(self, top_cell, tech, groups):
        self.cell, self.tech = top_cell, tech
        self.space = tech.rule("Mn_b")
        self.cap = tech.rule("Vn_a") / 2 + tech.rule("Vn_c1")
        self.shapes = {"Metal2": [], "Metal3": [], "Metal4": []}
        self.drawn = {}
        self.home, self.inner = {}, {}
        ring = tech.rule("Cnt_a") + 2 * tech.rule("Cnt_c")
        for group in groups.values():
            self.inner[group.name] = group.ring_box.enlarged(-ring, -ring)
            for pins in list(group.pins.values()) + list(group.ring.pins.values()):
                self.home.update({id(pin): group.name for pin in pins})
            for net, pins in group.pins.items():
                self.shapes["Metal2"] += [(net, pin) for pin in pins]
            for net, shapes in group.primitive.jumpers.items():
                self.shapes["Metal3"] += [(net, shape.transformed(group.trans)) for shape in shapes]
            self.shapes["Metal2"] += [(group.net, pin) for pin in group.ring.pins[group.net]]

    # -------------------------------------------------------------------------
    # Shape bookkeeping
    # -------------------------------------------------------------------------

    def clear(self, layer, net, shape, pending=(), home=None):
        """Whether a shape keeps its space from every other net; a shape of
        the same net may only overlap one on its own centre line, so that
        their vias coincide or stay apart. pending holds shapes of the same
        route not drawn yet. Metal2 enters no group but its home group."""
        if layer == "Metal2" and any(name != home and inner.overlaps(shape) for name, inner in self.inner.items()):
            return False
        for other_net, other in self.shapes[layer] + [(net, other) for kind, other in pending if kind == layer]:
            grown = other.enlarged(self.space - 1e-6, self.space - 1e-6)
            if not grown.overlaps(shape):
                continue
            if other_net != net or not other.touches(shape):
                return False
            if layer == "Metal3" and abs(other.center().x - shape.center().x) > 1e-6:
                return False
            if layer != "Metal3" and abs(other.center().y - shape.center().y) > 1e-6:
                return False
        return True

    def add(self, layer, net, shape):
        draw(self.cell, self.tech, layer, shape)
        self.shapes[layer].append((net, shape))
        self.drawn.setdefault(net, []).append((layer, shape))

    def via(self, layer, x, y):
        half = self.tech.rule("Vn_a") / 2
        draw(self.cell, self.tech, layer, box(x - half, y - half, x + half, y + half))

    # -------------------------------------------------------------------------
    # Wires
    # -------------------------------------------------------------------------

    def vertical(self, x, low, high):
        shape = box(x - WIRE / 2, low - self.cap, x + WIRE / 2, high + self.cap)
        shortest = self.tech.rule("Mn_d") / WIRE
        if shape.height() < shortest:
            extra = self.tech.snap((shortest - shape.height()) / 2, up=True)
            shape = shape.enlarged(0, extra)
        return shape

    def stretch(self, pin, x):
        """Metal2 that carries a pin out to a via at x, or None when x is on it."""
        if pin.left + self.cap <= x <= pin.right - self.cap:
            return None
        return box(min(pin.left, x - self.cap), pin.bottom, max(pin.right, x + self.cap), pin.top)

    def candidates(self, low, high, prefer):
        xs = [self.tech.snap(low + index * STEP) for index in range(int((high - low) / STEP) + 1)]
        return sorted(xs, key=lambda x: abs(x - prefer))

    def reach(self, pin, prefer):
        """Drop positions on a pin first, nearest prefer, then beyond its ends."""
        inside = self.candidates(pin.left + self.cap, pin.right - self.cap, prefer)
        outside = [x for x in self.candidates(pin.left - REACH, pin.right + REACH, pin.center().x)
                   if not pin.left + self.cap <= x <= pin.right - self.cap]
        return inside + outside

    def drop(self, net, pin, x, y, pending=()):
        """Shapes that join a pin to the height y at x: Metal2 stretch and Metal3."""
        shapes = []
        stretch = self.stretch(pin, x)
        if stretch is not None:
            if not self.clear("Metal2", net, stretch, pending, self.home.get(id(pin))):
                return None
            shapes.append(("Metal2", stretch))
        pin_y = pin.center().y
        wire = self.vertical(x, min(pin_y, y), max(pin_y, y))
        if not self.clear("Metal3", net, wire, pending):
            return None
        shapes.append(("Metal3", wire))
        return shapes

    def commit(self, net, shapes, vias):
        for layer, shape in shapes:
            self.add(layer, net, shape)
        for layer, x, y in vias:
            self.via(layer, x, y)

    def direct(self, net, pins, prefer=None):
        """One Metal3 wire through every pin."""
        low = min(pin.left for pin in pins) - 2.0
        high = max(pin.right for pin in pins) + 2.0
        prefer = sum(pin.center().x for pin in pins) / len(pins) if prefer is None else prefer
        ys = [pin.center().y for pin in pins]
        best = None
        for x in self.candidates(low, high, prefer):
            shapes = []
            for pin in pins:
                stretch = self.stretch(pin, x)
                if stretch is not None:
                    if not self.clear("Metal2", net, stretch, shapes, self.home.get(id(pin))):
                        break
                    shapes.append(("Metal2", stretch))
            else:
                wire = self.vertical(x, min(ys), max(ys))
                if not self.clear("Metal3", net, wire):
                    continue
                cost = sum(shape.width() for layer, shape in shapes) * 2 + abs(x - prefer) * 0.1
                if best is None or cost < best[0]:
                    best = (cost, x, shapes + [("Metal3", wire)])
                if not shapes:
                    break
        if best is None:
            return False
        _, x, shapes = best
        self.commit(net, shapes, [("Via2", x, y) for y in ys])
        return True

    def trunk(self, net, pins):
        """Metal3 drops onto one pin stretched on Metal2 along its own height."""
        best = None
        for spine in pins:
            y = spine.center().y
            shapes, vias, xs = [], [], []
            for pin in pins:
                if pin is spine:
                    continue
                found = None
                for x in self.reach(pin, spine.center().x):
                    shapes_here = self.drop(net, pin, x, y, shapes)
                    if shapes_here is not None:
                        found = (x, shapes_here)
                        break
                if found is None:
                    break
                x, shapes_here = found
                shapes += shapes_here
                vias += [("Via2", x, pin.center().y), ("Via2", x, y)]
                xs.append(x)
            else:
                stretched = box(min([spine.left] + [x - self.cap for x in xs]), spine.bottom,
                                max([spine.right] + [x + self.cap for x in xs]), spine.top)
                if stretched != spine:
                    if not self.clear("Metal2", net, stretched, shapes, self.home.get(id(spine))):
                        continue
                    shapes.append(("Metal2", stretched))
                cost = sum(shape.width() + shape.height() for _, shape in shapes)
                if best is None or cost < best[0]:
                    best = (cost, shapes, vias)
        if best is None:
            return False
        self.commit(net, best[1], best[2])
        return True

    def spine(self, net, terminals):
        """Metal3 drops to a Metal4 spine near the middle height of the
        terminals, each joined by the first of its pins that has room."""
        ys = sorted(pins[0].center().y for pins in terminals)
        middle = ys[len(ys) // 2]
        centre = sum(pins[0].center().x for pins in terminals) / len(terminals)
        for offset in range(2000):
            y = self.tech.snap(middle + (offset // 2 + 1) * STEP * (1 if offset % 2 else -1) * (offset > 0))
            shapes, vias, xs = [], [], []
            for pins in terminals:
                found = None
                for pin in pins:
                    for x in self.reach(pin, centre):
                        shapes_here = self.drop(net, pin, x, y, shapes)
                        if shapes_here is not None:
                            found = (x, pin, shapes_here)
                            break
                    if found:
                        break
                if found is None:
                    break
                x, pin, shapes_here = found
                shapes += shapes_here
                vias += [("Via2", x, pin.center().y), ("Via3", x, y)]
                xs.append(x)
            else:
                wire = box(min(xs) - self.cap, y - WIRE / 2, max(xs) + self.cap, y + WIRE / 2)
                if self.clear("Metal4", net, wire, shapes):
                    self.commit(net, shapes + [("Metal4", wire)], vias)
                    return True
        return False

    def stub(self, net, pin):
        """A copy of the pin in the top cell, for the port's label."""
        self.add("Metal2", net, pin)
        return True

    def route(self, net, terminals, prefer=None):
        """Join one pin of each terminal; a terminal lists the pins of one
        primitive on the net, the preferred first."""
        first = [pins[0] for pins in terminals]
        if len(terminals) == 1:
            ok = self.stub(net, first[0])
        else:
            combinations = itertools.islice(itertools.product(*terminals), 16)
            ok = any(self.direct(net, list(pins), prefer) for pins in combinations) \
                or self.trunk(net, first) or self.spine(net, terminals)
        if not ok:
            raise DesignError(f"no room to route net {net}")


def nearest_pin(group, net, toward):
    """The pins of a net in a group, nearest the height toward first."""
    return sorted(group.pins[net], key=lambda pin: abs(pin.center().y - toward))


def tie_supplies(top_cell, tech, router, groups):
    """Supply tracks of each primitive run on Metal2 to the nearer side of
    their own ring and drop onto its Metal1 through Via1."""
    ring = tech.rule("Cnt_a") + 2 * tech.rule("Cnt_c")
    half = tech.rule("V1_a") / 2 + tech.rule("V1_c1")
    for group in groups.values():
        outer = group.ring_box
        for pin in group.pins.get(group.net, []):
            y = pin.center().y
            if pin.center().x - outer.left < outer.right - pin.center().x:
                pad = box(outer.left, y - half, outer.left + ring, y + half)
                strap = box(outer.left, pin.bottom, pin.right, pin.top)
            else:
                pad = box(outer.right - ring, y - half, outer.right, y + half)
                strap = box(pin.left, pin.bottom, outer.right, pin.top)
            if not (router.clear("Metal2", group.net, strap, home=group.name)
                    and router.clear("Metal2", group.net, pad, home=group.name)):
                raise DesignError(f"no room to tie the {group.net} track of {group.name} to its ring")
            router.add("Metal2", group.net, strap)
            router.add("Metal2", group.net, pad)
            x = pad.center().x
            draw(top_cell, tech, "Via1", box(x - half + tech.rule("V1_c1"), y - tech.rule("V1_a") / 2,
                                             x + half - tech.rule("V1_c1"), y + tech.rule("V1_a") / 2))


def route_all(top_cell, tech, groups):
    g = groups
    router = Router(top_cell, tech, groups)
    tie_supplies(top_cell, tech, router, groups)

    # mirror node to the input pair, on the mirror's own gate jumper
    for net in ("d1a", "d1b"):
        jumper = g["mirror"].primitive.jumpers.get(net, [])
        prefer = jumper[0].transformed(g["mirror"].trans).center().x if jumper else None
        router.route(net, [nearest_pin(g["mirror"], net, -1e3), nearest_pin(g["input"], net, 1e3)], prefer)

    # outputs, then the other nets of the signal path
    for net, side in (("outp", "ncas_a"), ("outn", "ncas_b")):
        router.route(net, [nearest_pin(g["mirror"], net, -1e3), nearest_pin(g[side], net, 1e3)])
    router.route("tail", [nearest_pin(g["input"], "tail", -1e3), nearest_pin(g["bias"], "tail", 1e3)])
    for net, side in (("np", "ncas_a"), ("nn", "ncas_b")):
        router.route(net, [nearest_pin(g[side], net, -1e3), nearest_pin(g["steer"], net, 1e3),
                           nearest_pin(g["bias"], net, 1e3)])
    router.route("cmfb", [nearest_pin(g["steer"], "cmfb", 1e3), nearest_pin(g["pcmfb"], "cmfb", -1e3)])
    for net in ("cs", "cv"):
        router.route(net, [nearest_pin(g["pcmfb"], net, -1e3), nearest_pin(g["cmfb"], net, 1e3)])
    for net in ("cta", "ctb"):
        router.route(net, [nearest_pin(g["cmfb"], net, 1e3), nearest_pin(g["bias"], net, 1e3)])

    # bias nets and ports
    router.route("vbpc", [nearest_pin(g["mirror"], "vbpc", 1e3), nearest_pin(g["pbias"], "vbpc", 1e3),
                          nearest_pin(g["bias"], "vbpc", 1e3)])
    router.route("vbnc", [nearest_pin(g["ncas_a"], "vbnc", -1e3), nearest_pin(g["ncas_b"], "vbnc", -1e3),
                          nearest_pin(g["pbias"], "vbnc", 1e3), nearest_pin(g["nbias"], "vbnc", 1e3)])
    router.route("ibias", [nearest_pin(g["bias"], "ibias", -1e3)])
    for net in ("inp", "inn"):
        router.route(net, [nearest_pin(g["input"], net, -1e3)])
    for net in ("sense_p", "sense_n", "vcm"):
        router.route(net, [nearest_pin(g["cmfb"], net, -1e3)])
    for net, tap in (("vdd", "ntap"), ("vss", "ptap")):
        router.route(net, [group.ring.pins[net] for group in groups.values() if group.tap == tap])
    return router


# -----------------------------------------------------------------------------
# Top level
# -----------------------------------------------------------------------------

def build(sizes_path, output):
    tech = default_tech()
    sizes = load_sizes(sizes_path)
    layout = db.Layout()
    layout.dbu = tech.dbu
    top_cell = layout.create_cell("ota")

    groups = build_groups(layout, tech, sizes)
    place(tech, groups)
    instantiate(top_cell, groups)
    router = route_all(top_cell, tech, groups)

    for port in PORTS:
        if port not in router.drawn:
            raise DesignError(f"the OTA layout has no wire for port {port}")
        layer, shape = router.drawn[port][0]
        label(top_cell, tech, layer, port, shape.center())

    Path(output).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    return top_cell


def main(argv):
    if len(argv) != 3:
        print("usage: layout.py SIZES OUTPUT_GDS", file=sys.stderr)
        return 2
    build(argv[1], argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
