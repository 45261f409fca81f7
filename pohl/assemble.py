# -----------------------------------------------------------------------------
# assemble.py      placing ringed groups, routing, writing blocks
# -----------------------------------------------------------------------------

import importlib.util
import itertools
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from pohl.errors import DesignError
from pohl.mos import geometry
from pohl.render import check_devices, device_size, group_entry, load_sizes
from pohl.ring import guard_ring
from pohl.route import box, draw, label
from pohl.tech import default_tech

RING_GAP  = 0.4     # um from a primitive's extent to its ring
WIDE      = 1.2     # um between two ntap rings, for NW.b
NEAR      = 0.6     # um between other rings, for NW.e and NW.d
WIRE      = 0.2     # um, Metal3 and Metal4 wires, with the vias' end caps along them
STEP      = 0.05    # um, search step of wire positions
REACH     = 4.0     # um that a pin may be stretched on Metal2 to meet its drop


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


def apart(outer, *parts):
    """A row of parts with one dummy between neighbours, for parts that end
    on nets they cannot share, and a dummy on outer at each end."""
    gates, diffusions = [None], [outer]
    for part_gates, part_diffusions in parts:
        gates += list(part_gates) + [None]
        diffusions += list(part_diffusions)
    diffusions.append(outer)
    return gates, diffusions


def row(tech, sizes, group, fingers, **options):
    """A row dict centred on x = 0."""
    values = group_entry(sizes, group)
    gates, diffusions = fingers
    pitch = geometry(tech, values["w"], values["l"])["pitch"]
    return dict(gates=gates, diffusions=diffusions, w=values["w"], l=values["l"],
                x=tech.snap(-len(gates) * pitch / 2), **options)


# -----------------------------------------------------------------------------
# Placement
# -----------------------------------------------------------------------------

def gap(first, second):
    return WIDE if first.tap == second.tap == "ntap" else NEAR


def ring_size(tech, group):
    inner = group.primitive.bbox.enlarged(RING_GAP, RING_GAP)
    width = tech.snap(inner.width(), up=True)
    height = tech.snap(inner.height(), up=True)
    ring = tech.rule("Cnt_a") + 2 * tech.rule("Cnt_c")
    return width + 2 * ring, height + 2 * ring


def put(tech, group, left, top, prefix):
    """Place a group with its ring's outer box at left and top; the ring
    cell is named prefix_ring_GROUP."""
    layout = group.primitive.cell.layout()
    ring = tech.rule("Cnt_a") + 2 * tech.rule("Cnt_c")
    width, height = ring_size(tech, group)
    outer = box(tech.snap(left), tech.snap(top - height), tech.snap(left + width), tech.snap(top))
    inner = outer.enlarged(-ring, -ring)
    bbox = group.primitive.bbox
    dx = tech.snap(inner.center().x - bbox.center().x)
    dy = tech.snap(inner.center().y - bbox.center().y)
    group.trans = db.DTrans(dx, dy)
    group.ring = guard_ring(layout, f"{prefix}_ring_{group.name}", group.tap, inner, net=group.net, tech=tech)
    group.ring_box = outer
    group.pins = {net: [pin.transformed(group.trans) for pin in pins] for net, pins in group.primitive.pins.items()}


def settle(tech, groups, group, left, top, prefix):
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
    put(tech, group, left, top, prefix)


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
            for layer in ("Metal3", "Metal4"):
                self.shapes[layer] += [(None, shape) for shape in self.foreign(group, layer)]

    def foreign(self, group, layer):
        """Boxes of a group's own wiring on a routing layer, beyond its
        jumpers. They carry no net, so every route keeps clear of them."""
        cell = group.primitive.cell
        dbu = cell.layout().dbu
        index = cell.layout().find_layer(self.tech.layer(layer))
        if index is None:
            return []
        drawn = db.Region(cell.begin_shapes_rec(index))
        known = [shape for shapes in group.primitive.jumpers.values() for shape in shapes] if layer == "Metal3" else []
        for shape in known:
            drawn -= db.Region(shape.to_itype(dbu))
        return [polygon.bbox().to_dtype(dbu).transformed(group.trans) for polygon in drawn.merged().each()]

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


# -----------------------------------------------------------------------------
# Top level
# -----------------------------------------------------------------------------

def label_ports(cell, tech, router, ports):
    """A label for each port on the first shape routed on its net."""
    for port in ports:
        if port not in router.drawn:
            raise DesignError(f"the {cell.name} layout has no wire for port {port}")
        layer, shape = router.drawn[port][0]
        label(cell, tech, layer, port, shape.center())
    return cell


def load_block(path):
    """A block's layout module, loaded from its file."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"no block layout file {path}")
    spec = importlib.util.spec_from_file_location(f"{path.parent.name}_layout", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_block(draw_block, sizes_path, output):
    """Draw a block from its sizes file into a fresh layout and write the GDS."""
    tech = default_tech()
    sizes = load_sizes(sizes_path)
    check_devices(sizes_path, sizes, tech)
    layout = db.Layout()
    layout.dbu = tech.dbu
    top_cell, _ = draw_block(layout, tech, sizes)
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    return top_cell


def command(argv, build):
    """A block's command line; a bad size or kit ends in one line and writes nothing."""
    if len(argv) != 3:
        print("usage: layout.py SIZES OUTPUT_GDS", file=sys.stderr)
        return 2
    try:
        build(argv[1], argv[2])
    except DesignError as error:
        Path(argv[2]).unlink(missing_ok=True)
        print(f"layout: {error}", file=sys.stderr)
        return 1
    return 0
