# -----------------------------------------------------------------------------
# layout.py      four integrators and their bias reference
# -----------------------------------------------------------------------------

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from pohl import grid  # noqa: E402
from pohl.assemble import command, load_block, write_block  # noqa: E402
from pohl.errors import DesignError  # noqa: E402
from pohl.render import load_sizes  # noqa: E402
from pohl.route import box  # noqa: E402
from pohl.tech import default_tech  # noqa: E402

STAGES = [1, 2, 3, 4]
SIGNALS = ["inp", "inn", "outp", "outn"]
BITS = ["b1", "b2", "b3"]
PORTS = [f"{signal}{stage}" for stage in STAGES for signal in SIGNALS] + BITS + ["rst", "vcm", "pd", "vdd", "vss"]
BLOCKS = ROOT / "blocks"

SUPPLY_W   = 2.0    # um, supply straps where sizes.toml gives none
CHANNEL    = 10.0   # um between neighbouring integrators, at least
MARGIN     = 4.2    # um of routing grid beyond the children
ROW_GAP    = 6.0    # um from the row to the vss strap, for the shared nets
STRAP_GAP  = 1.8    # um between the vss and vdd straps
LANE       = 3.0    # um between the ibias lanes, and from them to the vdd strap and the bias block
TOLL       = 4.0    # extra cost of a grid step inside a child
COLUMN     = 2.5 * grid.PITCH   # um either side of an ibias route's grid line

# lower corner of an integrator near which the quad reaches a port
CORNER = {"rst": "right", "vdd": "left", "vss": "left"}


# -----------------------------------------------------------------------------
# Sizes
# -----------------------------------------------------------------------------

def widths(tech, sizes, source="sizes"):
    """Supply strap, supply branch and ibias wire widths in um."""
    supply = sizes.get("supply", {}).get("w", SUPPLY_W)
    grid.check_strap(tech, f"{source} [supply]: w", supply)
    if "branch" not in sizes.get("supply", {}):
        raise DesignError(f"{source} has no [supply] branch, the width of the wires from the straps to each block")
    branch = sizes["supply"]["branch"]
    grid.check_wire(tech, f"{source} [supply]: branch", branch)
    if "w" not in sizes.get("ibias", {}):
        raise DesignError(f"{source} has no [ibias] w, the width of the reference-current wires")
    ibias = max(sizes["ibias"]["w"], tech.rule("Mn_a"))
    grid.check_wire(tech, f"{source} [ibias]: w", ibias)
    return supply, branch, ibias


# -----------------------------------------------------------------------------
# Placement
# -----------------------------------------------------------------------------
# The integrators stand in one row at a pitch of whole grid steps, so that
# their own Metal4 and Metal5 wires lie on the quad's grid lines. Below the
# row come the shared nets, the vss and vdd straps, two ibias lanes and
# the bias block, centred under the row.

@dataclass
class Floorplan:
    stages: dict
    bias: db.DTrans
    straps: dict
    lanes: dict


def on_line(value):
    return round(grid.PITCH * round(value / grid.PITCH), 3)


def ceil_line(value, lines=1):
    """value rounded up to a whole number of the given grid steps."""
    return round(lines * grid.PITCH * math.ceil(value / (lines * grid.PITCH) - 1e-9), 3)


def place(tech, integrator, bias, supply):
    outline = integrator.cell.dbbox()
    step = ceil_line(outline.width() + CHANNEL, 2)
    stages = {f"integrator{stage}": db.DTrans(round((index - 1.5) * step, 3), 0.0)
              for index, stage in enumerate(STAGES)}
    left, right = -1.5 * step + outline.left, 1.5 * step + outline.right

    def strap(top):
        bottom = tech.snap(on_line(top - supply / 2) - supply / 2)
        return box(left, bottom, right, round(bottom + supply, 3))

    vss = strap(outline.bottom - ROW_GAP)
    vdd = strap(vss.bottom - STRAP_GAP)

    # the outer stages turn on the lower lane, so that no two lanes cross
    inner = on_line(vdd.bottom - LANE)
    outer = on_line(inner - LANE)
    lanes = {1: outer, 2: inner, 3: inner, 4: outer}

    extent = bias.cell.dbbox()
    shift = db.DTrans(tech.snap(-extent.center().x), tech.snap(outer - LANE - extent.top))
    return Floorplan(stages, shift, {"vss": vss, "vdd": vdd}, lanes)


def keep_outs(instances, arrays):
    """Boxes over every integrator's trim arrays, given in its own coordinates."""
    return [array.transformed(instance.trans) for name, instance in instances.items()
            if name.startswith("integrator") for array in arrays]


# -----------------------------------------------------------------------------
# Routing
# -----------------------------------------------------------------------------

def passage(wiring, source, sink, lane):
    """Boxes that hold an ibias route: a column up from its source to its
    lane, the lane, and a column up from the lane to its sink. Their edges
    fall between grid lines."""
    start, end = wiring.grid.point(source.node), wiring.grid.point(sink.node)
    return [box(start.x - COLUMN, min(start.y, lane) - COLUMN, start.x + COLUMN, lane + COLUMN),
            box(min(start.x, end.x) - COLUMN, lane - COLUMN, max(start.x, end.x) + COLUMN, lane + COLUMN),
            box(end.x - COLUMN, lane - COLUMN, end.x + COLUMN, end.y + COLUMN)]


def route_all(wiring, instances, plan, branch, ibias_w):
    terminal = wiring.terminal
    outlines = {name: instance.extent() for name, instance in instances.items()}
    tolls = [(outline, TOLL) for outline in outlines.values()]
    names = [f"integrator{stage}" for stage in STAGES]
    ibias = [f"ibias{stage}" for stage in STAGES]
    outputs = [f"{signal}{stage}" for stage in STAGES for signal in ("outp", "outn")]

    def corner(name, net):
        """The lower corner of a child near which its port is reached, else its own label."""
        if net not in CORNER:
            return None
        outline = outlines[name]
        return outline.left if CORNER[net] == "left" else outline.right, outline.bottom

    # supply straps, and branches wide enough for one block's current
    for net in ("vss", "vdd"):
        wiring.label(net, wiring.strap(net, "Metal4", plan.straps[net]))
        wiring.widen(net, branch)

    # reference currents, each entering its integrator from below
    for net in ibias:
        wiring.widen(net, ibias_w)
    for stage, name, net in zip(STAGES, names, ibias):
        source, sink = terminal("bias", net), terminal(name, net, port="ibias")
        wiring.route(net, [source, sink], avoid=outputs, apart=ibias,
                     within=passage(wiring, source, sink, plan.lanes[stage]))

    # signal ports
    for stage, name in zip(STAGES, names):
        for signal in SIGNALS:
            wiring.label(f"{signal}{stage}", terminal(name, f"{signal}{stage}", port=signal))

    # trim bits across each channel
    for bit in BITS:
        for left, right in zip(names, names[1:]):
            label = instances[left].trans * instances[left].labels[bit]
            facing = 2 * instances[left].trans.disp.x - label.x, label.y
            wiring.route(bit, [terminal(left, bit, prefer=facing), terminal(right, bit)], zones=tolls)
        wiring.label(bit)

    # reset and common mode, under the row
    for net in ("rst", "vcm"):
        terminals = [terminal(name, net, prefer=corner(name, net)) for name in names]
        wiring.route(net, terminals, avoid=ibias, zones=tolls)
        wiring.label(net)
    wiring.label("pd", terminal("bias", "pd"))

    # supplies
    for name in names:
        for net in ("vss", "vdd"):
            wiring.route(net, [terminal(name, net, prefer=corner(name, net))], avoid=ibias, zones=tolls)
    bias = outlines["bias"]
    for net in ("vss", "vdd"):
        wiring.route(net, [terminal("bias", net, prefer=(bias.center().x, bias.top))], avoid=ibias, zones=tolls)

    missing = [port for port in PORTS if port not in wiring.labelled]
    if missing:
        raise DesignError(f"the integrator_quad layout has no label for port {', '.join(missing)}")
    wiring.finish()


# -----------------------------------------------------------------------------
# Top level
# -----------------------------------------------------------------------------

def draw_quad(layout, tech, sizes):
    """The four integrators and the bias block drawn into layout; the top cell and instances."""
    supply, branch, ibias_w = widths(tech, sizes)
    integrator_layout = load_block(BLOCKS / "integrator" / "layout.py")
    integrator, children = integrator_layout.draw_integrator(layout, tech,
                                                             load_sizes(BLOCKS / "integrator" / "sizes.toml"))
    bias, _ = load_block(BLOCKS / "bias" / "layout.py").draw(layout, tech, load_sizes(BLOCKS / "bias" / "sizes.toml"))

    integrator_block, bias_block = grid.read_block(integrator, tech), grid.read_block(bias, tech)
    plan = place(tech, integrator_block, bias_block, supply)
    instances = {name: grid.Instance(integrator, integrator_block.shapes, integrator_block.labels, trans)
                 for name, trans in plan.stages.items()}
    instances["bias"] = grid.Instance(bias, bias_block.shapes, bias_block.labels, plan.bias)

    top_cell = layout.create_cell("integrator_quad")
    for instance in instances.values():
        top_cell.insert(db.DCellInstArray(instance.cell.cell_index(), instance.trans))
    zones = keep_outs(instances, integrator_layout.keep_outs(children))
    route_all(grid.Wiring(top_cell, tech, instances, MARGIN, zones), instances, plan, branch, ibias_w)
    return top_cell, instances


def build(sizes_path, output):
    widths(default_tech(), load_sizes(sizes_path), sizes_path)
    return write_block(draw_quad, sizes_path, output)


def main(argv):
    return command(argv, build)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
