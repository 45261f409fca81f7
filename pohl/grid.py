# -----------------------------------------------------------------------------
# grid.py      Metal4 and Metal5 grid routing between block cells
# -----------------------------------------------------------------------------

import functools
import heapq
from dataclasses import dataclass, field

import klayout.db as db
import numpy

from pohl.errors import DesignError
from pohl.route import box, draw, label

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS   = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
LAYERS = ["Metal4", "Metal5"]                       # routing grid layers, by index
ALONG  = {"Metal3": "y", "Metal4": "x", "Metal5": "y"}

PITCH      = 0.6    # um, routing grid of Metal4 and Metal5
STUB_REACH = 3.6    # um that an access stub may run to its grid node
SPOT_STEP  = 0.1    # um between the via places tried along a port box
SPOT_LIMIT = 600    # via places tried for one access
BEND       = 3.0    # cost of a grid step across its layer's direction
VIA_COST   = 2.0    # cost of a Via4 on the grid
NEIGHBOUR  = 2.0    # cost of a grid step within two nodes of a net to avoid
ASIDE      = 0.5    # cost of a grid step off the mirror image of the other side
APART      = 2      # grid nodes around a net that a net kept apart from it never enters


# -----------------------------------------------------------------------------
# Widths
# -----------------------------------------------------------------------------

def via_pad(tech):
    """Side of the square Metal4 and Metal5 pad of a grid Via4."""
    return tech.snap(max(tech.rule("Vn_a") + 2 * tech.rule("Vn_c1"), tech.rule("Mn_d") ** 0.5), up=True)


def check_wire(tech, name, width, pitch=PITCH):
    """A grid wire width. A wider wire would come within the wide-metal
    space of a wire on the next grid line, or stick out of the via pads
    that the grid keeps clear of other metal."""
    least = tech.rule("Mn_a")
    most = min(via_pad(tech), pitch - max(tech.rule("Mn_b"), tech.rule("Mn_e")))
    if not least - 1e-9 <= width <= most + 1e-9:
        raise DesignError(f"{name} = {width:g} um is outside the {least:g} to {most:g} um that a wire of the "
                          f"{pitch:g} um routing grid can have")
    if not tech.on_grid(width / 2):
        raise DesignError(f"{name} = {width:g} um is no even number of {tech.grid:g} um grid steps, so a wire "
                          f"centred on a grid line would have its edges off the grid")


def check_strap(tech, name, width):
    """A strap width: at least a via pad, through which routes join it, and
    at most the width past which the wide-metal space Mn.f applies."""
    least, most = via_pad(tech), tech.rule("Mn_f_w")
    if width < least - 1e-9:
        raise DesignError(f"{name} = {width:g} um is below the {least:g} um least width of a strap, which must "
                          f"hold the Via4 pads that join routes to it and so exceeds the {tech.rule('Mn_a'):g} um "
                          f"least width of Metal4 and Metal5 (Mn.a)")
    if width > most + 1e-9:
        raise DesignError(f"{name} = {width:g} um is above {most:g} um, past which a strap would need the wider "
                          f"space of Mn.f")
    if not tech.on_grid(width):
        raise DesignError(f"{name} = {width:g} um is off the {tech.grid:g} um grid")


# -----------------------------------------------------------------------------
# Block shapes
# -----------------------------------------------------------------------------

def boxes(region, dbu):
    """Boxes that cover a region exactly."""
    found = []
    for polygon in region.each():
        if polygon.is_box():
            found.append(polygon.bbox().to_dtype(dbu))
        else:
            found += [part.bbox().to_dtype(dbu) for part in polygon.decompose_trapezoids()]
    return found


@dataclass
class Shapes:
    """Metal of one block cell in its own coordinates: every box of the
    layers above Metal2, and the Metal2 to Metal4 boxes of each labelled net."""
    layers: dict
    nets: dict


def connectivity(cell, tech):
    """The metal and via nets of a cell flattened, named by its labels; the
    extractor and its metal and cut layers by name."""
    layout = cell.layout()
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {name: extractor.make_layer(layout.layer(tech.layer(name)), name) for name in METALS + CUTS}
    texts = {name: extractor.make_text_layer(layout.layer(tech.label_layer(name)), f"{name}_text")
             for name in METALS}
    for name in METALS:
        extractor.connect(layers[name])
        extractor.connect(layers[name], texts[name])
    for lower, cut, upper in zip(METALS, CUTS, METALS[1:]):
        extractor.connect(layers[lower], layers[cut])
        extractor.connect(layers[cut], layers[upper])
    extractor.extract_netlist()
    return extractor, layers


def block_shapes(cell, tech):
    layout = cell.layout()
    extractor, layers = connectivity(cell, tech)

    nets = {}
    for net in extractor.netlist().circuit_by_name(cell.name).each_net():
        if net.name:
            nets[net.name] = {name: boxes(extractor.shapes_of_net(net, layers[name], True), layout.dbu)
                              for name in ("Metal2", "Metal3", "Metal4")}
    drawn = {}
    for name in ("Metal3", "Metal4", "Metal5"):
        drawn[name] = boxes(db.Region(cell.begin_shapes_rec(layout.layer(tech.layer(name)))), layout.dbu)
    return Shapes(drawn, nets)


def port_labels(cell, tech):
    """Where a block cell labels each of its ports."""
    layout = cell.layout()
    found = {}
    for name in METALS:
        for shape in cell.shapes(layout.layer(tech.label_layer(name))).each():
            if shape.is_text():
                found.setdefault(shape.text_string, shape.dtext.trans.disp.to_p())
    return found


@dataclass
class Instance:
    """A block cell as placed in the routed cell."""
    cell: db.Cell
    shapes: Shapes
    labels: dict
    trans: db.DTrans = field(default_factory=db.DTrans)

    def extent(self):
        return self.cell.dbbox().transformed(self.trans)


def read_block(cell, tech, trans=None):
    """A block cell as an Instance, its shapes and labels read from the cell."""
    return Instance(cell, block_shapes(cell, tech), port_labels(cell, tech), trans or db.DTrans())


class Index:
    """Boxes of one layer in square buckets, for clearance look-ups."""
    SIZE = 4.0

    def __init__(self):
        self.buckets = {}

    def keys(self, shape):
        for i in range(int(shape.left // self.SIZE), int(shape.right // self.SIZE) + 1):
            for j in range(int(shape.bottom // self.SIZE), int(shape.top // self.SIZE) + 1):
                yield i, j

    def add(self, shape, net=None):
        for key in self.keys(shape):
            self.buckets.setdefault(key, []).append((shape, net))

    def near(self, shape, margin):
        grown = shape.enlarged(margin - 1e-6, margin - 1e-6)
        seen = set()
        for key in self.keys(grown):
            for other, net in self.buckets.get(key, ()):
                if id(other) not in seen and grown.overlaps(other):
                    seen.add(id(other))
                    yield other, net


# -----------------------------------------------------------------------------
# Routing grid
# -----------------------------------------------------------------------------
# Metal4 runs along x and Metal5 along y, on a grid wide enough for a via
# pad on each of two neighbouring nodes. A node is blocked for every net
# within a pad and a wide-metal space of a block's metal, and owned by a
# net within that reach of the net's own stubs and wires.

@dataclass
class Terminal:
    layer: int
    node: tuple


class Grid:
    def __init__(self, tech, area, pitch=PITCH):
        self.pitch = pitch
        self.space = max(tech.rule("Mn_b"), tech.rule("Mn_e"))
        self.half_pad = via_pad(tech) / 2
        if pitch < 2 * self.half_pad + tech.rule("Mn_b") - 1e-9:
            raise DesignError(f"the routing pitch {pitch} um is below two via pads and Mn.b, "
                              f"{2 * self.half_pad + tech.rule('Mn_b'):g} um")
        self.x0 = self.pitch * numpy.floor(area.left / self.pitch)
        self.y0 = self.pitch * numpy.floor(area.bottom / self.pitch)
        self.nx = int(numpy.ceil((area.right - self.x0) / self.pitch)) + 1
        self.ny = int(numpy.ceil((area.top - self.y0) / self.pitch)) + 1
        self.blocked = numpy.zeros((len(LAYERS), self.nx, self.ny), bool)
        self.owner = numpy.full((len(LAYERS), self.nx, self.ny), -1, int)

    def x(self, i):
        return round(self.x0 + i * self.pitch, 3)

    def y(self, j):
        return round(self.y0 + j * self.pitch, 3)

    def point(self, node):
        return db.DPoint(self.x(node[0]), self.y(node[1]))

    def snap_x(self, x):
        return int(round((x - self.x0) / self.pitch))

    def snap_y(self, y):
        return int(round((y - self.y0) / self.pitch))

    def on_line(self, layer, shape):
        """Whether a wire along its layer's direction lies on a grid line."""
        middle, origin = (shape.center().y, self.y0) if LAYERS[layer] == "Metal4" else (shape.center().x, self.x0)
        steps = (middle - origin) / self.pitch
        return abs(steps - round(steps)) < 1e-6

    def reach(self):
        return self.half_pad + self.space - 1e-6

    def span(self, shape, reach):
        """Node index ranges within reach of a box."""
        low_i = max(0, int(numpy.ceil((shape.left - reach - self.x0) / self.pitch - 1e-9)))
        high_i = min(self.nx - 1, int(numpy.floor((shape.right + reach - self.x0) / self.pitch + 1e-9)))
        low_j = max(0, int(numpy.ceil((shape.bottom - reach - self.y0) / self.pitch - 1e-9)))
        high_j = min(self.ny - 1, int(numpy.floor((shape.top + reach - self.y0) / self.pitch + 1e-9)))
        return slice(low_i, high_i + 1), slice(low_j, high_j + 1)

    def block(self, layer, shape, reach=None):
        self.blocked[(layer, *self.span(shape, self.reach() if reach is None else reach))] = True

    def claim(self, layer, shape, net):
        area = self.owner[(layer, *self.span(shape, self.reach()))]
        area[(area != -1) & (area != net)] = -2
        area[area == -1] = net

    def usable(self, layer, node, net):
        i, j = node
        if not (0 <= i < self.nx and 0 <= j < self.ny) or self.blocked[layer, i, j]:
            return False
        return self.owner[layer, i, j] in (-1, net)

    def search(self, net, sources, target, penalty=None):
        """Cheapest path of grid states (layer, i, j) from any source to target."""
        def estimate(state):
            return abs(state[1] - target[1]) + abs(state[2] - target[2])

        frontier = [(estimate(state), 0.0, state) for state in sources]
        heapq.heapify(frontier)
        came = {state: None for state in sources}
        spent = {state: 0.0 for state in sources}
        while frontier:
            _, cost, state = heapq.heappop(frontier)
            if cost > spent[state] + 1e-9:
                continue
            if state == target:
                path = [state]
                while came[path[-1]] is not None:
                    path.append(came[path[-1]])
                return path[::-1]
            layer, i, j = state
            along_x, along_y = (1.0, BEND) if LAYERS[layer] == "Metal4" else (BEND, 1.0)
            steps = [((layer, i + 1, j), along_x), ((layer, i - 1, j), along_x),
                     ((layer, i, j + 1), along_y), ((layer, i, j - 1), along_y), ((1 - layer, i, j), VIA_COST)]
            for following, step in steps:
                if not self.usable(following[0], following[1:], net):
                    continue
                total = cost + step + (penalty[following] if penalty is not None else 0.0)
                if total < spent.get(following, 1e18) - 1e-9:
                    spent[following] = total
                    came[following] = state
                    heapq.heappush(frontier, (total + estimate(following), total, following))
        return None


# -----------------------------------------------------------------------------
# Top-level wiring
# -----------------------------------------------------------------------------
# Each block port is reached by a via on its own metal and stubs that climb
# to a grid node, one layer's direction at a time: Metal3 along y, Metal4
# along x and Metal5 along y. The grid routes then join the terminals.

class Wiring:
    """Grid routes between placed blocks. The grid reaches margin um beyond
    the blocks on every side, and no Metal4 or Metal5 enters a keep-out box."""

    def __init__(self, top_cell, tech, instances, margin, keep_out=(), pitch=PITCH):
        self.cell, self.tech = top_cell, tech
        self.instances = instances
        self.keep_out = list(keep_out)
        self.space = max(tech.rule("Mn_b"), tech.rule("Mn_e"))
        self.half = tech.rule("Vn_a") / 2 + tech.rule("Vn_c1")
        self.width = tech.rule("Mn_a")
        self.indexes = {name: Index() for name in ("Metal3", *LAYERS)}
        self.nets, self.labelled = {}, set()
        self.used = {}          # net -> grid states that carry its metal
        self.vias = {}          # net -> nodes that hold its Via4
        self.first = {}         # net -> its first terminal
        self.widths = {}        # net -> width of its stubs and wires, where not the least
        self.seeds = {}         # net -> grid states on its straps, where its routes may start

        area = db.DBox()
        for instance in instances.values():
            area += instance.extent()
        self.grid = Grid(tech, area.enlarged(margin, margin), pitch)
        for instance in instances.values():
            for layer, shapes in instance.shapes.layers.items():
                for shape in shapes:
                    placed = shape.transformed(instance.trans)
                    self.indexes[layer].add(placed)
                    if layer in LAYERS:
                        self.grid.block(LAYERS.index(layer), placed)
        for layer in range(len(LAYERS)):
            for zone in self.keep_out:
                self.grid.block(layer, zone, 0.0)

    def net_id(self, net):
        return self.nets.setdefault(net, len(self.nets))

    def widen(self, net, width):
        """Draw the stubs and grid wires of a net at width um."""
        check_wire(self.tech, f"the wire width of {net}", width, self.grid.pitch)
        self.widths[net] = width

    def wire_width(self, net):
        return self.widths.get(net, self.width)

    def strap(self, net, layer, shape):
        """A wide wire of a net on a grid layer, which the net's routes may
        join at any node inside it; its terminal at the middle.

        Nodes just beyond its edges are blocked for every net, its own too,
        because a wire there would leave a notch below the space rule."""
        if layer not in LAYERS:
            raise DesignError(f"a strap of {net} must lie on {' or '.join(LAYERS)}, not {layer}")
        check_strap(self.tech, f"the width of the {net} strap", round(min(shape.width(), shape.height()), 6))
        index, grid = LAYERS.index(layer), self.grid
        inside = grid.span(shape, 0.0)
        free = ~grid.blocked[(index, *inside)]
        grid.block(index, shape)
        grid.blocked[(index, *inside)] = ~free
        grid.claim(index, shape, self.net_id(net))
        draw(self.cell, self.tech, layer, shape)
        self.indexes[layer].add(shape, net)

        # routes join where a via's pad lies wholly on the strap
        held = grid.span(shape, -grid.half_pad)
        nodes = numpy.argwhere(~grid.blocked[(index, *held)])
        states = {(index, held[0].start + i, held[1].start + j) for i, j in nodes}
        if not states:
            raise DesignError(f"a strap of {net} at {shape} holds no free node of the routing grid")
        self.seeds.setdefault(net, set()).update(states)
        self.used.setdefault(net, set()).update(states)
        middle = min(states, key=lambda state: grid.point(state[1:]).distance(shape.center()))
        return Terminal(index, middle[1:])

    # -------------------------------------------------------------------------
    # Access stubs
    # -------------------------------------------------------------------------

    def spots(self, shape):
        """Via centres along the middle of a port box."""
        horizontal = shape.width() >= shape.height()
        low, high = (shape.left, shape.right) if horizontal else (shape.bottom, shape.top)
        low, high = low + self.half, high - self.half
        count = int((high - low) / SPOT_STEP + 1e-6)
        places = [self.tech.snap(low + index * SPOT_STEP) for index in range(count + 1)] or [(low + high) / 2]
        if horizontal:
            return [(x, shape.center().y) for x in places]
        return [(shape.center().x, y) for y in places]

    def enclosed(self, region, x, y):
        """Whether a via at (x, y) has its end caps on the port metal, either way round."""
        dbu = self.cell.layout().dbu
        for half_x, half_y in ((self.half, self.width / 2), (self.width / 2, self.half)):
            cut = db.Region(box(x - half_x, y - half_y, x + half_x, y + half_y).to_itype(dbu))
            if (cut - region).is_empty():
                return True
        return False

    def stub(self, layer, start, end, width=None):
        """A wire along the layer's direction through two points, of at least the least area."""
        width = width or self.width
        shortest = self.tech.rule("Mn_d") / width
        if ALONG[layer] == "y":
            shape = box(start.x - width / 2, min(start.y, end.y) - self.half,
                        start.x + width / 2, max(start.y, end.y) + self.half)
            if shape.height() < shortest:
                shape = shape.enlarged(0, self.tech.snap((shortest - shape.height()) / 2, up=True))
        else:
            shape = box(min(start.x, end.x) - self.half, start.y - width / 2,
                        max(start.x, end.x) + self.half, start.y + width / 2)
            if shape.width() < shortest:
                shape = shape.enlarged(self.tech.snap((shortest - shape.width()) / 2, up=True), 0)
        return shape

    def clear(self, layer, shape, net):
        """Whether a stub keeps its space from all other metal and the keep-outs."""
        if layer in LAYERS and any(zone.overlaps(shape) for zone in self.keep_out):
            return False
        for other, other_net in self.indexes[layer].near(shape, self.space):
            if other_net != net or not other.overlaps(shape):
                return False
        if layer in LAYERS:
            owners = self.grid.owner[(LAYERS.index(layer), *self.grid.span(shape, self.grid.reach()))]
            if ((owners != -1) & (owners != self.net_id(net))).any():
                return False
        return True

    def climbs(self, layer, x, y, width=None):
        """Stacks from a via at (x, y) on a port metal to a grid node, as
        (stubs, vias, grid layer, node)."""
        grid = self.grid
        stub = functools.partial(self.stub, width=width)
        steps = int(STUB_REACH / grid.pitch)
        start = db.DPoint(x, y)
        found = []
        if layer == "Metal4":
            if abs(grid.x(grid.snap_x(x)) - x) > 1e-6:
                return found
            for j in range(grid.snap_y(y) - steps, grid.snap_y(y) + steps + 1):
                node = (grid.snap_x(x), j)
                found.append(([("Metal5", stub("Metal5", start, grid.point(node)))], [("Via4", x, y)], 1, node))
            return found
        for j in range(grid.snap_y(y) - steps, grid.snap_y(y) + steps + 1):
            for i in range(grid.snap_x(x) - 1, grid.snap_x(x) + 2):
                end = grid.point((i, j))
                if layer == "Metal2":
                    bend = db.DPoint(x, end.y)
                    stubs = [("Metal3", stub("Metal3", start, bend)), ("Metal4", stub("Metal4", bend, end))]
                    found.append((stubs, [("Via2", x, y), ("Via3", x, end.y)], 0, (i, j)))
                elif abs(end.y - y) < 1e-6:
                    found.append(([("Metal4", stub("Metal4", start, end))], [("Via3", x, y)], 0, (i, j)))
                else:
                    bend = db.DPoint(end.x, y)
                    stubs = [("Metal4", stub("Metal4", start, bend)), ("Metal5", stub("Metal5", bend, end))]
                    found.append((stubs, [("Via3", x, y), ("Via4", end.x, y)], 1, (i, j)))
        return found

    def access(self, name, net, prefer, port=None):
        """Join the port metal of a block to the grid near prefer; the terminal."""
        instance = self.instances[name]
        port = port or net
        if port not in instance.shapes.nets:
            raise DesignError(f"block {name} has no labelled net {port}")
        dbu = self.cell.layout().dbu
        prefer = db.DPoint(*prefer)
        net_id = self.net_id(net)

        # via places on the port's metal, nearest prefer first
        candidates = []
        for layer, shapes in instance.shapes.nets[port].items():
            placed = [shape.transformed(instance.trans) for shape in shapes]
            region = db.Region()
            for shape in placed:
                region.insert(shape.to_itype(dbu))
            region.merge()
            for shape in placed:
                candidates += [(prefer.distance(db.DPoint(x, y)), layer, x, y, region) for x, y in self.spots(shape)]
        candidates.sort(key=lambda candidate: candidate[0])

        # cheapest stack among them
        best, tried = None, 0
        for distance, layer, x, y, region in candidates:
            if (best is not None and distance > best[0]) or tried >= SPOT_LIMIT:
                break
            if not self.enclosed(region, x, y):
                continue
            tried += 1
            for stubs, vias, grid_layer, node in self.climbs(layer, x, y, self.wire_width(net)):
                if not self.grid.usable(grid_layer, node, net_id):
                    continue
                if not all(self.clear(stub_layer, shape, net) for stub_layer, shape in stubs):
                    continue
                length = sum(max(shape.width(), shape.height()) for _, shape in stubs)
                cost = distance + length + prefer.distance(self.grid.point(node)) / 2
                if best is None or cost < best[0]:
                    best = (cost, stubs, vias, grid_layer, node)
        if best is None:
            raise DesignError(f"no room to reach net {port} of block {name} from the routing grid")

        _, stubs, vias, grid_layer, node = best
        for layer, shape in stubs:
            draw(self.cell, self.tech, layer, shape)
            self.indexes[layer].add(shape, net)
            if layer not in LAYERS:
                continue
            # A stub off the grid lines would sit too close to a wire of its
            # own net on a neighbouring node, so it blocks them for all nets.
            index = LAYERS.index(layer)
            if self.grid.on_line(index, shape):
                self.grid.claim(index, shape, net_id)
            else:
                self.grid.block(index, shape)
        half = self.tech.rule("Vn_a") / 2
        for cut, x, y in vias:
            draw(self.cell, self.tech, cut, box(x - half, y - half, x + half, y + half))
        self.used.setdefault(net, set()).add((grid_layer, *node))
        terminal = Terminal(grid_layer, node)
        self.first.setdefault(net, terminal)
        return terminal

    def terminal(self, name, net, port=None, prefer=None):
        """Access to a block's port, by default near the block's own label of it."""
        port = port or net
        if prefer is None:
            instance = self.instances[name]
            if port not in instance.labels:
                raise DesignError(f"block {name} has no label {port}")
            spot = instance.trans * instance.labels[port]
            prefer = spot.x, spot.y
        return self.access(name, net, prefer, port=port)

    # -------------------------------------------------------------------------
    # Grid routes
    # -------------------------------------------------------------------------

    def penalty(self, avoid, mirror, apart=(), zones=(), within=None):
        """Extra cost of each grid state beside the wires of the nets in
        avoid, off the mirror image about x = 0 of the wires of mirror, and
        inside each (box, cost) of zones. No step enters either layer within
        APART nodes of a net in apart, nor a zone that costs numpy.inf, nor
        leaves the boxes of within where they are given."""
        grid = self.grid
        extra = numpy.zeros((len(LAYERS), grid.nx, grid.ny))
        for net in avoid:
            for layer, i, j in self.used.get(net, ()):
                extra[layer, max(0, i - 2):i + 3, max(0, j - 2):j + 3] = NEIGHBOUR
        if mirror is not None:
            extra += ASIDE
            for layer, i, j in self.used[mirror]:
                image = grid.snap_x(-grid.x(i))
                if 0 <= image < grid.nx:
                    extra[layer, image, j] -= ASIDE
        for net in apart:
            for _, i, j in self.used.get(net, ()):
                extra[:, max(0, i - APART):i + APART + 1, max(0, j - APART):j + APART + 1] = numpy.inf
        for zone, cost in zones:
            extra[(slice(None), *grid.span(zone, 0.0))] += cost
        if within is not None:
            closed = numpy.ones((grid.nx, grid.ny), bool)
            for zone in within:
                closed[grid.span(zone, 0.0)] = False
            extra[:, closed] = numpy.inf
        return extra

    def route(self, net, terminals, avoid=(), mirror=None, apart=(), zones=(), within=None):
        """Join the terminals one by one to the tree grown from the first,
        nearest first, or from the net's straps where it has any."""
        net_id = self.net_id(net)
        avoid = [other for other in avoid if other != net]
        apart = [other for other in apart if other != net]
        steer = avoid or mirror or apart or zones or within is not None
        penalty = self.penalty(avoid, mirror, apart, zones, within) if steer else None
        centre = self.grid.point(terminals[0].node)
        tree = set(self.seeds.get(net, ()))
        if not tree:
            tree = {(terminals[0].layer, *terminals[0].node)}
            terminals = terminals[1:]
        for terminal in sorted(terminals, key=lambda terminal: centre.distance(self.grid.point(terminal.node))):
            target = (terminal.layer, *terminal.node)
            if target in tree:
                continue
            path = self.grid.search(net_id, sorted(tree), target, penalty)
            if path is None:
                raise DesignError(f"no room to route net {net} on the grid")
            self.commit(net, net_id, path)
            tree.update(path)

    def commit(self, net, net_id, path):
        """Draw a path as straight runs, keeping its Via4 places for finish."""
        for layer, i, j in path:
            self.grid.owner[layer, i, j] = net_id
        runs = []
        for first, second in zip(path, path[1:]):
            if first[0] != second[0]:
                self.vias.setdefault(net, set()).add(first[1:])
                continue
            axis = 1 if first[2] == second[2] else 2
            run = runs[-1] if runs else None
            if run and run[-1] == first and run[0][axis] != first[axis] and run[0][3 - axis] == second[3 - axis]:
                run.append(second)
            else:
                runs.append([first, second])
        half_width = self.wire_width(net) / 2
        for run in runs:
            start, end = self.grid.point(run[0][1:]), self.grid.point(run[-1][1:])
            shape = box(min(start.x, end.x), min(start.y, end.y), max(start.x, end.x), max(start.y, end.y))
            if shape.height() == 0:
                shape = shape.enlarged(self.half, half_width)
            else:
                shape = shape.enlarged(half_width, self.half)
            draw(self.cell, self.tech, LAYERS[run[0][0]], shape)
            self.used.setdefault(net, set()).update(run)

    def finish(self):
        """Via4 cuts, with a pad wherever one of their metals carries no wire."""
        half, pad = self.tech.rule("Vn_a") / 2, self.grid.half_pad
        for net, nodes in self.vias.items():
            for node in nodes:
                point = self.grid.point(node)
                draw(self.cell, self.tech, "Via4", box(point.x - half, point.y - half, point.x + half, point.y + half))
                for layer in range(len(LAYERS)):
                    if (layer, *node) not in self.used[net]:
                        draw(self.cell, self.tech, LAYERS[layer],
                             box(point.x - pad, point.y - pad, point.x + pad, point.y + pad))

    def label(self, net, terminal=None):
        terminal = terminal or self.first[net]
        label(self.cell, self.tech, LAYERS[terminal.layer], net, self.grid.point(terminal.node))
        self.labelled.add(net)

