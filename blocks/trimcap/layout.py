# -----------------------------------------------------------------------------
# layout.py      trim capacitor array layout from POHL primitives
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from pohl.assemble import (count, even, NEAR, WIDE, Group, Router, alternate, block, instantiate,  # noqa: E402
                           command, islands, join, label_ports, nearest_pin, put, ring_size, row,
                           tie_supplies, write_block)
from pohl.capacitor import capacitor_array  # noqa: E402
from pohl.errors import DesignError  # noqa: E402
from pohl.gallery import TRIM_PLATES as PLATES  # noqa: E402
from pohl.mos import mos_stack  # noqa: E402
from pohl.render import group_entry  # noqa: E402

PORTS = ["in", "out", "b1", "b2", "b3", "vdd", "vss"]

# bit, its inverted gate and the plate node of its unit
BITS = [("b1", "b1n", "p1"), ("b2", "b2n", "p2"), ("b3", "b3n", "p4")]



# -----------------------------------------------------------------------------
# Groups
# -----------------------------------------------------------------------------

def nmos_bank(layout, tech, sizes):
    """Gate NMOS of the three switches, with the pull-downs and the inverter
    NMOS in two rows above them."""
    switch = even(sizes, "switch_n", None, "each switch row part ends on out at both sides")
    switches = join(*(alternate(switch, "out", plate, bit) for bit, _, plate in BITS))
    pulldown = count(sizes, "pulldown")
    pulldowns = islands("vss", *(block(plate, inverted, pulldown, "vss", "left") for _, inverted, plate in BITS))
    inverter = count(sizes, "inverter_n")
    inverters = islands("vss", *(block(inverted, bit, inverter, "vss", "left") for bit, inverted, _ in BITS))
    rows = [row(tech, sizes, "switch_n", islands("vss", switches)),
            row(tech, sizes, "pulldown", pulldowns, flip=True),
            row(tech, sizes, "inverter_n", inverters)]
    return mos_stack(layout, "trimcap_nmos", "nmos", rows, tech=tech)


def pmos_switches(layout, tech, sizes):
    """Gate PMOS of the three switches in the n-well on out. Each switch
    ends on its plate node, so that no dummy has both ends on out; the
    dummy gates take a vdd track."""
    switch = even(sizes, "switch_p", None, "each switch ends on its plate node at both sides")
    gates, diffusions = [None], ["out"]
    for _, inverted, plate in BITS:
        part_gates, part_diffusions = alternate(switch, plate, "out", inverted)
        gates += list(part_gates) + [None]
        diffusions += list(part_diffusions)
    diffusions.append("out")
    spec = row(tech, sizes, "switch_p", (gates, diffusions))
    return mos_stack(layout, "trimcap_pswitch", "pmos", [spec], outer="out", bulk="out", tech=tech)


def pmos_inverters(layout, tech, sizes):
    inverter = count(sizes, "inverter_p")
    parts = (block(inverted, bit, inverter, "vdd", "left") for bit, inverted, _ in BITS)
    return mos_stack(layout, "trimcap_pinv", "pmos", [row(tech, sizes, "inverter_p", islands("vdd", *parts))],
                     tech=tech)


def unit_array(layout, tech, sizes):
    unit = group_entry(sizes, "unit")
    branches = unit.get("units", {})
    if set(branches) != set(PLATES):
        raise DesignError(f"sizes group [unit] needs the branches {', '.join(PLATES)}, not {', '.join(branches)}")
    groups = {PLATES[branch]: branches[branch] for branch in PLATES}
    return capacitor_array(layout, "trimcap_array", unit["w"], unit["l"], groups, common="in", tech=tech)


BUILDERS = {
    "array": ("ptap", "vss", unit_array),
    "nmos": ("ptap", "vss", nmos_bank),
    "pswitch": ("ntap", "out", pmos_switches),
    "pinv": ("ntap", "vdd", pmos_inverters),
}


def build_groups(layout, tech, sizes):
    return {name: Group(name, tap, net, builder(layout, tech, sizes))
            for name, (tap, net, builder) in BUILDERS.items()}


# -----------------------------------------------------------------------------
# Placement
# -----------------------------------------------------------------------------
# The array's pins lie above its right end. The NMOS bank stands there,
# with the switch PMOS in its well on out to its left and the inverter PMOS
# above that.

def place(tech, groups):
    g = groups
    size = {name: ring_size(tech, group) for name, group in g.items()}
    put(tech, g["array"], -size["array"][0], size["array"][1], "trimcap")
    bottom = g["array"].ring_box.top + NEAR
    right = g["array"].ring_box.right
    put(tech, g["nmos"], right - size["nmos"][0], bottom + size["nmos"][1], "trimcap")
    right = g["nmos"].ring_box.left - NEAR
    put(tech, g["pswitch"], right - size["pswitch"][0], bottom + size["pswitch"][1], "trimcap")
    bottom = g["pswitch"].ring_box.top + WIDE
    put(tech, g["pinv"], right - size["pinv"][0], bottom + size["pinv"][1], "trimcap")


# -----------------------------------------------------------------------------
# Routing
# -----------------------------------------------------------------------------

def route_all(top_cell, tech, groups):
    g = groups
    router = Router(top_cell, tech, groups)
    tie_supplies(top_cell, tech, router, groups)

    for _, _, plate in BITS:
        router.route(plate, [nearest_pin(g["array"], plate, 0), nearest_pin(g["nmos"], plate, -1e3),
                             nearest_pin(g["pswitch"], plate, -1e3)])
    router.route("out", [nearest_pin(g["array"], "out", 0), nearest_pin(g["nmos"], "out", -1e3),
                         g["pswitch"].ring.pins["out"]])
    for bit, inverted, _ in BITS:
        router.route(inverted, [nearest_pin(g["nmos"], inverted, 1e3), nearest_pin(g["pswitch"], inverted, -1e3),
                                nearest_pin(g["pinv"], inverted, -1e3)])
        router.route(bit, [nearest_pin(g["nmos"], bit, 1e3), nearest_pin(g["pinv"], bit, -1e3)])
    router.route("in", [nearest_pin(g["array"], "in", 0)])
    router.route("vdd", [g["pinv"].ring.pins["vdd"], nearest_pin(g["pswitch"], "vdd", 1e3)])
    router.route("vss", [group.ring.pins["vss"] for group in groups.values() if group.tap == "ptap"])
    return router


# -----------------------------------------------------------------------------
# Top level
# -----------------------------------------------------------------------------

def draw(layout, tech, sizes):
    """The block drawn into layout; its top cell and router."""
    top_cell = layout.create_cell("trimcap")

    groups = build_groups(layout, tech, sizes)
    place(tech, groups)
    instantiate(top_cell, groups)
    router = route_all(top_cell, tech, groups)

    label_ports(top_cell, tech, router, PORTS)
    return top_cell, router


def build(sizes_path, output):
    return write_block(draw, sizes_path, output)


def main(argv):
    return command(argv, build)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
