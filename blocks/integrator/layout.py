# -----------------------------------------------------------------------------
# layout.py      RC integrator layout from its blocks and reset switches
# -----------------------------------------------------------------------------

import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from pohl import gallery, grid  # noqa: E402
from pohl.assemble import (count, even, NEAR, Group, Router, alternate, block, instantiate, islands,  # noqa: E402
                           command, label_ports, load_block, nearest_pin, put, ring_size, row, tie_supplies,
                           write_block)
from pohl.errors import DesignError  # noqa: E402
from pohl.mos import mos_stack  # noqa: E402
from pohl.render import device_size, load_sizes  # noqa: E402

PORTS = ["inp", "inn", "outp", "outn", "vcm", "ibias", "b1", "b2", "b3", "rst", "vdd", "vss"]
RESISTOR = "gallery_resistor_string_input"
BLOCKS = ROOT / "blocks"

BLOCK_GAP  = 1.0    # um between neighbouring blocks
CHANNEL    = 4.2    # um of routing channel above and below the OTA, and the grid's margin
ARRAY_KEEP = 1.0    # um around a trim array kept free of Metal4 and Metal5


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
# Placement
# -----------------------------------------------------------------------------
# The OTA sits on the axis x = 0 with its A side, outp and the inn gate on
# sa, on the left. The trim arrays stand above it, turned upside down so
# that their switches hang at the outer ends and their summing-node pins
# meet at the axis, where the summing-node switch sits below them. The
# output switch stands right of the OTA by its sense inputs, and the input
# resistors lie below the OTA with their sa and sb ends near the axis.

@dataclass
class Instance(grid.Instance):
    """A placed block, with the box of its capacitor array where it has one."""
    array: db.DBox = None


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
    terminal = wiring.terminal

    def extent(name):
        return instances[name].extent()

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
    ota, _ = load_block(BLOCKS / "ota" / "layout.py").draw(layout, tech, load_sizes(BLOCKS / "ota" / "sizes.toml"))
    trimcap, trim_router = load_block(BLOCKS / "trimcap" / "layout.py").draw(
        layout, tech, load_sizes(BLOCKS / "trimcap" / "sizes.toml"))
    switches = reset_groups(layout, tech, sizes)
    cells = {"ota": ota, "trimcap": trimcap, "resistor": resistor(layout, tech),
             "reset_sum": summing_switch(layout, tech, switches), "reset_out": output_switch(layout, tech, switches)}
    instances = {}
    for kind, cell in cells.items():
        shapes, labels = grid.block_shapes(cell, tech), grid.port_labels(cell, tech)
        array = trim_router.inner["array"] if kind == "trimcap" else None
        names = [f"{kind}_a", f"{kind}_b"] if kind in ("trimcap", "resistor") else [kind]
        instances.update({name: Instance(cell, shapes, labels, array=array) for name in names})
    place(tech, instances)

    top_cell = layout.create_cell("integrator")
    for instance in instances.values():
        top_cell.insert(db.DCellInstArray(instance.cell.cell_index(), instance.trans))
    route_all(grid.Wiring(top_cell, tech, instances, CHANNEL, keep_outs(instances)), instances)
    return top_cell, instances


def build(sizes_path, output):
    return write_block(draw_integrator, sizes_path, output)


def main(argv):
    return command(argv, build)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
