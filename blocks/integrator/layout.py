# -----------------------------------------------------------------------------
# layout.py      RC integrator layout from its blocks and reset switches
# -----------------------------------------------------------------------------

import heapq
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import numpy

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from pohl import gallery  # noqa: E402
from pohl.assemble import (count, even, NEAR, Group, Router, alternate, block, instantiate, islands,  # noqa: E402
                           command, label_ports, nearest_pin, put, ring_size, row, tie_supplies,
                           write_block)
from pohl.errors import DesignError  # noqa: E402
from pohl.mos import mos_stack  # noqa: E402
from pohl.render import device_size, load_sizes  # noqa: E402
from pohl.route import box, draw, label  # noqa: E402

PORTS = ["inp", "inn", "outp", "outn", "vcm", "ibias", "b1", "b2", "b3", "rst", "vdd", "vss"]
RESISTOR = "gallery_resistor_string_input"

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS   = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
LAYERS = ["Metal4", "Metal5"]                       # routing grid layers, by index
ALONG  = {"Metal3": "y", "Metal4": "x", "Metal5": "y"}

PITCH      = 0.6    # um, routing grid of Metal4 and Metal5
BLOCK_GAP  = 1.0    # um between neighbouring blocks
CHANNEL    = 4.2    # um of routing channel above and below the OTA
ARRAY_KEEP = 1.0    # um around a trim array kept free of Metal4 and Metal5
STUB_REACH = 3.6    # um that an access stub may run to its grid node
SPOT_STEP  = 0.1    # um between the via places tried along a port box
SPOT_LIMIT = 600    # via places tried for one access
BEND       = 3.0    # cost of a grid step across its layer's direction
VIA_COST   = 2.0    # cost of a Via4 on the grid
NEIGHBOUR  = 2.0    # cost of a grid step within two nodes of a net to avoid
ASIDE      = 0.5    # cost of a grid step off the mirror image of the other side


# -----------------------------------------------------------------------------
# Blocks
# -----------------------------------------------------------------------------

def resistor(layout, tech):
    """The input resistor gallery cell, copied into layout."""
    source, _ = gallery.build_cell(RESISTOR, tech)
    cell = layout.create_cell(RESISTOR)
    cell.copy_tree(source.cell(RESISTOR))
    return cell


# -----------------------------------------------------------------------------
# Reset switches
# -----------------------------------------------------------------------------
# The gate PMOS wells sit on vdd, because the outputs swing apart by more
# than a junction drop. Each PMOS row ends on the node that its NMOS row
# does not, which gives both nodes of a switch the same count of diffusion
# columns.

def reset_groups(layout, tech, sizes):
    why = "each switch row ends on the same node at both sides"
    switch_n = even(sizes, "reset_n", None, why)
    switch_p = even(sizes, "reset_p", None, why)
    inverter_n = device_size(sizes, "inverter_n")[2]
    inverter_p = device_size(sizes, "inverter_p")[2]

    def nmos(name, *rows):
        return "ptap", "vss", mos_stack(layout, f"integrator_{name}", "nmos", list(rows), tech=tech)

    def pmos(name, *rows):
        return "ntap", "vdd", mos_stack(layout, f"integrator_{name}", "pmos", list(rows), tech=tech)

    def switch(group, fingers, end, middle, gate, supply):
        return row(tech, sizes, group, islands(supply, alternate(fingers, end, middle, gate)))

    def inverter(group, fingers, supply):
        return row(tech, sizes, group, islands(supply, block("rstn", "rst", fingers, supply, "left")))

    primitives = {
        "psum": pmos("psum", switch("reset_p", switch_p, "sb", "sa", "rstn", "vdd")),
        "nsum": nmos("nsum", switch("reset_n", switch_n, "sa", "sb", "rst", "vss")),
        "pout": pmos("pout", switch("reset_p", switch_p, "outn", "outp", "rstn", "vdd")),
        "nout": nmos("nout", switch("reset_n", switch_n, "outp", "outn", "rst", "vss"),
                     inverter("inverter_n", inverter_n, "vss")),
        "pinv": pmos("pinv", inverter("inverter_p", inverter_p, "vdd")),
    }
    return {name: Group(name, tap, net, primitive) for name, (tap, net, primitive) in primitives.items()}


def summing_switch(layout, tech, groups):
    """Both summing-node switches in one row, centred on x = 0."""
    g = groups
    members = {name: g[name] for name in ("psum", "nsum")}
    width = sum(ring_size(tech, group)[0] for group in members.values()) + NEAR
    put(tech, g["psum"], -tech.snap(width / 2), 0.0, "integrator")
    put(tech, g["nsum"], g["psum"].ring_box.right + NEAR, 0.0, "integrator")
    cell = layout.create_cell("integrator_reset_sum")
    instantiate(cell, members)

    router = Router(cell, tech, members)
    tie_supplies(cell, tech, router, members)
    for net in ("sa", "sb"):
        router.route(net, [nearest_pin(g["nsum"], net, 1e3), nearest_pin(g["psum"], net, -1e3)])
    router.route("rst", [nearest_pin(g["nsum"], "rst", 1e3)])
    router.route("rstn", [nearest_pin(g["psum"], "rstn", 1e3)])
    router.route("vdd", [g["psum"].ring.pins["vdd"]])
    router.route("vss", [g["nsum"].ring.pins["vss"]])
    return label_ports(cell, tech, router, ["sa", "sb", "rst", "rstn", "vdd", "vss"])


def output_switch(layout, tech, groups):
    """The output switches over the inverter NMOS, and the inverter PMOS
    below, in one column centred on x = 0."""
    g = groups
    members = {name: g[name] for name in ("pout", "nout", "pinv")}
    top = 0.0
    for group in members.values():
        put(tech, group, -tech.snap(ring_size(tech, group)[0] / 2), top, "integrator")
        top = group.ring_box.bottom - NEAR
    cell = layout.create_cell("integrator_reset_out")
    instantiate(cell, members)

    router = Router(cell, tech, members)
    tie_supplies(cell, tech, router, members)
    for net in ("outp", "outn"):
        router.route(net, [nearest_pin(g["nout"], net, 1e3), nearest_pin(g["pout"], net, -1e3)])
    router.route("rstn", [nearest_pin(g["nout"], "rstn", -1e3), nearest_pin(g["pinv"], "rstn", 1e3),
                          nearest_pin(g["pout"], "rstn", -1e3)])
    router.route("rst", [nearest_pin(g["nout"], "rst", -1e3), nearest_pin(g["pinv"], "rst", 1e3)])
    router.route("vdd", [g["pinv"].ring.pins["vdd"], g["pout"].ring.pins["vdd"]])
    router.route("vss", [g["nout"].ring.pins["vss"]])
    return label_ports(cell, tech, router, ["outp", "outn", "rst", "rstn", "vdd", "vss"])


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


def block_shapes(cell, tech):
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
    def __init__(self, tech, area):
        self.space = max(tech.rule("Mn_b"), tech.rule("Mn_e"))
        pad = max(tech.rule("Vn_a") + 2 * tech.rule("Vn_c1"), tech.rule("Mn_d") ** 0.5)
        self.half_pad = tech.snap(pad, up=True) / 2
        if PITCH < 2 * self.half_pad + tech.rule("Mn_b") - 1e-9:
            raise DesignError(f"the routing pitch {PITCH} um is below two via pads and Mn.b, "
                              f"{2 * self.half_pad + tech.rule('Mn_b'):g} um")
        self.x0 = PITCH * numpy.floor(area.left / PITCH)
        self.y0 = PITCH * numpy.floor(area.bottom / PITCH)
        self.nx = int(numpy.ceil((area.right - self.x0) / PITCH)) + 1
        self.ny = int(numpy.ceil((area.top - self.y0) / PITCH)) + 1
        self.blocked = numpy.zeros((len(LAYERS), self.nx, self.ny), bool)
        self.owner = numpy.full((len(LAYERS), self.nx, self.ny), -1, int)

    def x(self, i):
        return round(self.x0 + i * PITCH, 3)

    def y(self, j):
        return round(self.y0 + j * PITCH, 3)

    def point(self, node):
        return db.DPoint(self.x(node[0]), self.y(node[1]))

    def snap_x(self, x):
        return int(round((x - self.x0) / PITCH))

    def snap_y(self, y):
        return int(round((y - self.y0) / PITCH))

    def on_line(self, layer, shape):
        """Whether a wire along its layer's direction lies on a grid line."""
        middle, origin = (shape.center().y, self.y0) if LAYERS[layer] == "Metal4" else (shape.center().x, self.x0)
        steps = (middle - origin) / PITCH
        return abs(steps - round(steps)) < 1e-6

    def reach(self):
        return self.half_pad + self.space - 1e-6

    def span(self, shape, reach):
        """Node index ranges within reach of a box."""
        low_i = max(0, int(numpy.ceil((shape.left - reach - self.x0) / PITCH - 1e-9)))
        high_i = min(self.nx - 1, int(numpy.floor((shape.right + reach - self.x0) / PITCH + 1e-9)))
        low_j = max(0, int(numpy.ceil((shape.bottom - reach - self.y0) / PITCH - 1e-9)))
        high_j = min(self.ny - 1, int(numpy.floor((shape.top + reach - self.y0) / PITCH + 1e-9)))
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
    def __init__(self, top_cell, tech, instances, keep_out):
        self.cell, self.tech = top_cell, tech
        self.instances = instances
        self.keep_out = keep_out
        self.space = max(tech.rule("Mn_b"), tech.rule("Mn_e"))
        self.half = tech.rule("Vn_a") / 2 + tech.rule("Vn_c1")
        self.width = tech.rule("Mn_a")
        self.shortest = tech.rule("Mn_d") / self.width
        self.indexes = {name: Index() for name in ("Metal3", *LAYERS)}
        self.nets, self.labelled = {}, set()
        self.used = {}          # net -> grid states that carry its metal
        self.vias = {}          # net -> nodes that hold its Via4
        self.first = {}         # net -> its first terminal

        area = db.DBox()
        for instance in instances.values():
            area += instance.cell.dbbox().transformed(instance.trans)
        self.grid = Grid(tech, area.enlarged(CHANNEL, CHANNEL))
        for instance in instances.values():
            for layer, shapes in instance.shapes.layers.items():
                for shape in shapes:
                    placed = shape.transformed(instance.trans)
                    self.indexes[layer].add(placed)
                    if layer in LAYERS:
                        self.grid.block(LAYERS.index(layer), placed)
        for layer in range(len(LAYERS)):
            for zone in keep_out:
                self.grid.block(layer, zone, 0.0)

    def net_id(self, net):
        return self.nets.setdefault(net, len(self.nets))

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

    def stub(self, layer, start, end):
        """A wire along the layer's direction through two points, of at least the least area."""
        if ALONG[layer] == "y":
            shape = box(start.x - self.width / 2, min(start.y, end.y) - self.half,
                        start.x + self.width / 2, max(start.y, end.y) + self.half)
            if shape.height() < self.shortest:
                shape = shape.enlarged(0, self.tech.snap((self.shortest - shape.height()) / 2, up=True))
        else:
            shape = box(min(start.x, end.x) - self.half, start.y - self.width / 2,
                        max(start.x, end.x) + self.half, start.y + self.width / 2)
            if shape.width() < self.shortest:
                shape = shape.enlarged(self.tech.snap((self.shortest - shape.width()) / 2, up=True), 0)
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

    def climbs(self, layer, x, y):
        """Stacks from a via at (x, y) on a port metal to a grid node, as
        (stubs, vias, grid layer, node)."""
        grid = self.grid
        steps = int(STUB_REACH / PITCH)
        start = db.DPoint(x, y)
        found = []
        if layer == "Metal4":
            if abs(grid.x(grid.snap_x(x)) - x) > 1e-6:
                return found
            for j in range(grid.snap_y(y) - steps, grid.snap_y(y) + steps + 1):
                node = (grid.snap_x(x), j)
                found.append(([("Metal5", self.stub("Metal5", start, grid.point(node)))], [("Via4", x, y)], 1, node))
            return found
        for j in range(grid.snap_y(y) - steps, grid.snap_y(y) + steps + 1):
            for i in range(grid.snap_x(x) - 1, grid.snap_x(x) + 2):
                end = grid.point((i, j))
                if layer == "Metal2":
                    bend = db.DPoint(x, end.y)
                    stubs = [("Metal3", self.stub("Metal3", start, bend)), ("Metal4", self.stub("Metal4", bend, end))]
                    found.append((stubs, [("Via2", x, y), ("Via3", x, end.y)], 0, (i, j)))
                elif abs(end.y - y) < 1e-6:
                    found.append(([("Metal4", self.stub("Metal4", start, end))], [("Via3", x, y)], 0, (i, j)))
                else:
                    bend = db.DPoint(end.x, y)
                    stubs = [("Metal4", self.stub("Metal4", start, bend)), ("Metal5", self.stub("Metal5", bend, end))]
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
            for stubs, vias, grid_layer, node in self.climbs(layer, x, y):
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

    # -------------------------------------------------------------------------
    # Grid routes
    # -------------------------------------------------------------------------

    def penalty(self, avoid, mirror):
        """Extra cost of each grid state beside the wires of the nets in
        avoid, and off the mirror image about x = 0 of the wires of mirror."""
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
        return extra

    def route(self, net, terminals, avoid=(), mirror=None):
        """Join the terminals one by one to the tree grown from the first,
        nearest first."""
        net_id = self.net_id(net)
        avoid = [other for other in avoid if other != net]
        penalty = self.penalty(avoid, mirror) if avoid or mirror else None
        centre = self.grid.point(terminals[0].node)
        tree = {(terminals[0].layer, *terminals[0].node)}
        for terminal in sorted(terminals[1:], key=lambda terminal: centre.distance(self.grid.point(terminal.node))):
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
        for run in runs:
            start, end = self.grid.point(run[0][1:]), self.grid.point(run[-1][1:])
            shape = box(min(start.x, end.x), min(start.y, end.y), max(start.x, end.x), max(start.y, end.y))
            if shape.height() == 0:
                shape = shape.enlarged(self.half, self.width / 2)
            else:
                shape = shape.enlarged(self.width / 2, self.half)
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


# -----------------------------------------------------------------------------
# Placement
# -----------------------------------------------------------------------------
# The OTA sits on the axis x = 0 with its A side, outp and the inn gate on
# sa, on the left. The trim arrays stand above it, turned upside down so
# that their switches hang at the outer ends and their summing-node pins
# meet at the axis, where the summing-node switch sits below them. The
# output switch stands right of the OTA by its sense inputs, and the input
# resistors lie below the OTA with their sa and sb ends near the axis.

@dataclass
class Instance:
    cell: db.Cell
    shapes: Shapes
    labels: dict
    array: db.DBox = None
    trans: db.DTrans = field(default_factory=db.DTrans)


def place(tech, instances):
    ota = instances["ota"].cell.dbbox()
    trim = instances["trimcap_a"].cell.dbbox()
    array = instances["trimcap_a"].array
    resistor_box = instances["resistor_a"].cell.dbbox()
    summing = instances["reset_sum"].cell.dbbox()
    output = instances["reset_out"].cell.dbbox()

    # trim arrays, mirror images about the axis
    dx = tech.snap(-trim.left + BLOCK_GAP / 2, up=True)
    dy = tech.snap(ota.top + CHANNEL + trim.top, up=True)
    instances["trimcap_b"].trans = db.DTrans(db.DTrans.M0, db.DVector(dx, dy))
    instances["trimcap_a"].trans = db.DTrans(db.DTrans.R180, db.DVector(-dx, dy))

    # summing-node switch under the arrays' summing-node pins
    top = dy - array.top - 2 * ARRAY_KEEP
    if top - summing.height() < ota.top + CHANNEL:
        raise DesignError("the summing-node switch does not fit between the OTA and the trim arrays")
    instances["reset_sum"].trans = db.DTrans(0, tech.snap(top - summing.top))

    # output switch right of the OTA, level with its sense inputs
    sense = instances["ota"].labels["sense_n"]
    bottom = max(sense.y - output.height() / 2, ota.bottom)
    instances["reset_out"].trans = db.DTrans(tech.snap(ota.right + BLOCK_GAP - output.left, up=True),
                                             tech.snap(bottom - output.bottom, up=True))

    # input resistors, turned so that their ends face the OTA
    dx = tech.snap(-resistor_box.right - BLOCK_GAP / 2)
    dy = tech.snap(ota.bottom - CHANNEL + resistor_box.bottom)
    instances["resistor_a"].trans = db.DTrans(db.DTrans.M0, db.DVector(dx, dy))
    instances["resistor_b"].trans = db.DTrans(db.DTrans.R180, db.DVector(-dx, dy))


def keep_outs(instances):
    """Boxes over the trim arrays, kept free of Metal4 and Metal5."""
    return [instance.array.transformed(instance.trans).enlarged(ARRAY_KEEP, ARRAY_KEEP)
            for instance in instances.values() if instance.array is not None]


# -----------------------------------------------------------------------------
# Routing
# -----------------------------------------------------------------------------

def route_all(wiring, instances):
    def terminal(name, net, port=None, prefer=None):
        """Access to a block's port, by default near the block's own label of it."""
        port = port or net
        if prefer is None:
            if port not in instances[name].labels:
                raise DesignError(f"block {name} has no label {port}")
            spot = instances[name].trans * instances[name].labels[port]
            prefer = spot.x, spot.y
        return wiring.access(name, net, prefer, port=port)

    def extent(name):
        return instances[name].cell.dbbox().transformed(instances[name].trans)

    # summing nodes, sb as the mirror image of sa where it can be
    sides = (("a", "sa", "outp", "inn", "sense_p"), ("b", "sb", "outn", "inp", "sense_n"))
    for side, node, _, ota_port, _ in sides:
        terminals = [terminal("ota", node, ota_port), terminal(f"trimcap_{side}", node, "in"),
                     terminal(f"resistor_{side}", node, "b"), terminal("reset_sum", node)]
        wiring.route(node, terminals, mirror="sa" if node == "sb" else None)

    # outputs, kept apart from the summing nodes and from each other
    for side, _, output, _, sense in sides:
        terminals = [terminal(f"trimcap_{side}", output, "out"), terminal("ota", output),
                     terminal("reset_out", output), terminal("ota", output, sense)]
        wiring.route(output, terminals, avoid=("sa", "sb", "outp"))

    # ports on a single block
    for side, port in (("a", "inp"), ("b", "inn")):
        wiring.label(port, terminal(f"resistor_{side}", port, "a"))
    for port in ("vcm", "ibias"):
        wiring.label(port, terminal("ota", port))

    # trim bits and reset
    for bit in ("b1", "b2", "b3"):
        wiring.route(bit, [terminal(f"trimcap_{side}", bit) for side in "ab"], avoid=("sa", "sb"))
    for net in ("rst", "rstn"):
        wiring.route(net, [terminal("reset_sum", net), terminal("reset_out", net)], avoid=("sa", "sb"))

    # supplies, vdd into the OTA from above and vss to the resistors down the
    # axis between them
    ota = extent("ota")
    terminals = [terminal(name, "vdd") for name in ("reset_sum", "reset_out", "trimcap_a", "trimcap_b")]
    terminals.append(terminal("ota", "vdd", prefer=(ota.right / 3, ota.top)))
    wiring.route("vdd", terminals, avoid=("sa", "sb"))
    terminals = [terminal(name, "vss") for name in ("reset_sum", "reset_out", "ota", "trimcap_a", "trimcap_b")]
    terminals.append(terminal("ota", "vss", prefer=(0.0, ota.bottom)))
    for name in ("resistor_a", "resistor_b"):
        corner = min(extent(name).left, extent(name).right, key=abs), extent(name).bottom
        terminals.append(terminal(name, "vss", prefer=corner))
    wiring.route("vss", terminals, avoid=("sa", "sb"))

    for net in ("outp", "outn", "b1", "b2", "b3", "rst", "vdd", "vss"):
        wiring.label(net)
    missing = [port for port in PORTS if port not in wiring.labelled]
    if missing:
        raise DesignError(f"the integrator layout has no label for port {', '.join(missing)}")
    wiring.finish()


# -----------------------------------------------------------------------------
# Top level
# -----------------------------------------------------------------------------

def draw_integrator(layout, tech, sizes):
    """The integrator and its blocks drawn into layout; its top cell and instances."""
    ota, _ = gallery.block_layout("ota").draw(layout, tech, load_sizes(ROOT / "blocks" / "ota" / "sizes.toml"))
    trimcap, trim_router = gallery.block_layout("trimcap").draw(layout, tech,
                                                         load_sizes(ROOT / "blocks" / "trimcap" / "sizes.toml"))
    switches = reset_groups(layout, tech, sizes)
    cells = {"ota": ota, "trimcap": trimcap, "resistor": resistor(layout, tech),
             "reset_sum": summing_switch(layout, tech, switches), "reset_out": output_switch(layout, tech, switches)}
    instances = {}
    for kind, cell in cells.items():
        shapes, labels = block_shapes(cell, tech), port_labels(cell, tech)
        array = trim_router.inner["array"] if kind == "trimcap" else None
        names = [f"{kind}_a", f"{kind}_b"] if kind in ("trimcap", "resistor") else [kind]
        instances.update({name: Instance(cell, shapes, labels, array) for name in names})
    place(tech, instances)

    top_cell = layout.create_cell("integrator")
    for instance in instances.values():
        top_cell.insert(db.DCellInstArray(instance.cell.cell_index(), instance.trans))
    route_all(Wiring(top_cell, tech, instances, keep_outs(instances)), instances)
    return top_cell, instances


def build(sizes_path, output):
    return write_block(draw_integrator, sizes_path, output)


def main(argv):
    return command(argv, build)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
