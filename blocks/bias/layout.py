# -----------------------------------------------------------------------------
# layout.py      bias reference layout from POHL primitives
# -----------------------------------------------------------------------------

import sys
from dataclasses import replace
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from pohl import centroid, gallery  # noqa: E402
from pohl.assemble import (count, even, gap, NEAR, Group, Router, alternate, apart, block, command,  # noqa: E402
                           instantiate, islands, join, label_ports, nearest_pin, put, ring_size, row,
                           tie_supplies, write_block)
from pohl.errors import DesignError  # noqa: E402
from pohl.mos import check_size, mos_stack  # noqa: E402
from pohl.render import group_entry  # noqa: E402

PORTS = ["ibias1", "ibias2", "ibias3", "ibias4", "pd", "vdd", "vss"]
OUTPUTS = ["ibias1", "ibias2", "ibias3", "ibias4"]
RESISTOR = "gallery_resistor_string_bias"
RESISTOR_NETS = {"a": "vdd", "b": "pr"}


# -----------------------------------------------------------------------------
# Finger sequences
# -----------------------------------------------------------------------------

def sized(tech, sizes, group, device, fingers, **options):
    """A row of one sizes group, its device and size checked first so that a
    refusal names the group."""
    entry = group_entry(sizes, group)
    if entry.get("device") != device:
        raise DesignError(f"sizes group [{group}] has device = {entry.get('device')!r}, but the bias layout "
                          f"draws it as {device}")
    check_size(f"sizes group [{group}]", tech, device, entry["w"], entry["l"])
    return row(tech, sizes, group, fingers, **options)


def mirrored(counts):
    """Drain nets of shared-drain pairs in mirror order: each net's even
    share on both sides and the nets with an odd pair in the middle, in the
    order given."""
    side = centroid.interleave({net: pairs // 2 for net, pairs in counts.items() if pairs >= 2})
    middle = [net for net, pairs in counts.items() if pairs % 2]
    return side + middle + side[::-1]


def part(*blocks, source):
    """Blocks joined on their shared diffusions; a part with no finger is
    one source column."""
    gates, diffusions = join(*blocks)
    return (gates, diffusions) if gates else ([], [source])


def pairs(drains, gate, source):
    return part(*(block(drain, gate, 2, source) for drain in drains), source=source)


# -----------------------------------------------------------------------------
# Groups
# -----------------------------------------------------------------------------

def split_wide(wide, diode):
    """Fingers of each outer row and of each side of the diode's row, even
    counts that leave the three rows nearest one length."""
    choices = [(outer, wide // 2 - outer) for outer in range(2, wide // 2 - 1, 2)]
    return min(choices, key=lambda choice: max(choice[0] + 2, 2 * choice[1] + diode + 4))


def pair_rows(tech, sizes):
    """The diode side in the middle of the centre row, the wide side on both
    ends of it and in one row above and below.

    The outer rows must stand at the same distance from the diode row, so
    that both sides keep one centroid in y. The diode row's drain levels
    below outnumber its gate levels above by one, which the row below makes
    up by sharing its vgp gate level. An odd diode count gives the dummy
    after the diode a vdd gate level of its own above, so the shared level
    is then given up below.
    """
    diode, wide = count(sizes, "pair", "diode"), count(sizes, "pair", "wide")
    if wide % 4 or wide < 8:
        raise DesignError(f"pair.wide has {wide} fingers, which must be a multiple of 4 and at least 8: the "
                          f"wide side fills an outer row above and below the diode and both ends of the diode's "
                          f"row, each with an even run that ends on pr")
    outer, side = split_wide(wide, diode)
    outer_row = islands("vdd", alternate(outer, "pr", "vgn", "vgp"))
    side_run = alternate(side, "pr", "vgn", "vgp")
    diode_row = apart("vdd", side_run, block("vgp", "vgp", diode, "vdd", "right"), side_run)
    return [sized(tech, sizes, "pair", "pmos", outer_row),
            sized(tech, sizes, "pair", "pmos", diode_row, order=("vdd", "pr", "vgp" if diode % 2 else "vgn")),
            sized(tech, sizes, "pair", "pmos", outer_row)]


def pair(layout, tech, sizes):
    return mos_stack(layout, "bias_pair", "pmos", pair_rows(tech, sizes), tech=tech)


def mirror(layout, tech, sizes):
    """NMOS mirror in one row: the core and diode singles side by side in
    the middle, their pairs between them, and the pairs of the sense and
    copy devices on both sides, split so that the middle stays within half
    a pitch of the row's centre, with any single at the row's ends. The
    power-down, kick and inverter devices take a row each above it."""
    core, diode, copy, sense = (count(sizes, "mirror", branch) for branch in ("core", "diode", "copy", "sense"))
    outer = mirrored({"sx": sense // 2, "vgo": copy // 2})
    split = min(range(len(outer) + 1), key=lambda split: (abs(sense % 2 + 4 * split - 2 * len(outer) - copy % 2),
                                                          abs(split - len(outer) // 2)))
    left, right = outer[:split], outer[split:]
    centre = part(block("vgp", "vgn", core % 2, "vss", "left"),
                  pairs(mirrored({"vgp": core // 2, "vgn": diode // 2}), "vgn", "vss"),
                  block("vgn", "vgn", diode % 2, "vss", "right"), source="vss")
    fingers = apart("vss", part(block("sx", "vgn", sense % 2, "vss", "left"), pairs(left, "vgn", "vss"),
                                source="vss"),
                    centre, part(pairs(right, "vgn", "vss"), block("vgo", "vgn", copy % 2, "vss", "right"),
                                 source="vss"))

    powerdown, kick, inverter = (count(sizes, group) for group in ("powerdown", "kick", "inverter_n"))
    rows = [
        sized(tech, sizes, "mirror", "nmos", fingers, bars=("vgn",), order=("vss",)),
        sized(tech, sizes, "powerdown", "nmos", islands("vss", join(block("vgn", "pd", powerdown, "vss", "left"),
                                                                    block("sx", "pd", powerdown, "vss", "right"))),
              order=("vss", "sx")),
        sized(tech, sizes, "kick", "nmos", islands("vss", block("vgp", "sx", kick, "vss", "left"))),
        sized(tech, sizes, "inverter_n", "nmos", islands("vss", block("pdn", "pd", inverter, "vss", "left"))),
    ]
    return mos_stack(layout, "bias_mirror", "nmos", rows, tech=tech)


def output_mirror(layout, tech, sizes):
    """The vgo diode and the four outputs as shared-drain pairs in mirror
    order, the diode in the middle, all gates on one poly bar."""
    why = "the output mirror sits as shared-drain pairs between vdd columns"
    diode, out = even(sizes, "out", "diode", why), even(sizes, "out", "out", why)
    counts = {net: out // 2 for net in OUTPUTS[:2]}
    counts["vgo"] = diode // 2
    counts.update({net: out // 2 for net in OUTPUTS[2:]})
    spec = sized(tech, sizes, "out", "pmos", islands("vdd", pairs(mirrored(counts), "vgo", "vdd")),
                 bars=("vgo",), order=("vdd",))
    return mos_stack(layout, "bias_out", "pmos", [spec], tech=tech)


def control(layout, tech, sizes):
    """The start-up pull-up, the pd inverter and the power-up devices, a row
    each."""
    pullup, inverter, powerup = (count(sizes, group) for group in ("pullup", "inverter_p", "powerup"))
    rows = [
        sized(tech, sizes, "pullup", "pmos", islands("vdd", block("sx", "vgn", pullup, "vdd", "left"))),
        sized(tech, sizes, "inverter_p", "pmos", islands("vdd", block("pdn", "pd", inverter, "vdd", "left"))),
        sized(tech, sizes, "powerup", "pmos", islands("vdd", join(block("vgp", "pdn", powerup, "vdd", "left"),
                                                                  block("vgo", "pdn", powerup, "vdd", "right")))),
    ]
    return mos_stack(layout, "bias_control", "pmos", rows, tech=tech)


BUILDERS = {
    "pair": ("ntap", pair),
    "mirror": ("ptap", mirror),
    "out": ("ntap", output_mirror),
    "control": ("ntap", control),
}


def build_groups(layout, tech, sizes):
    return {name: Group(name, tap, "vdd" if tap == "ntap" else "vss", builder(layout, tech, sizes))
            for name, (tap, builder) in BUILDERS.items()}


# groups drawn alone as gallery cells, by gallery cell name
GALLERY_CELLS = {
    "gallery_mos_stack_bias_pair":    "pair",
    "gallery_mos_stack_bias_mirror":  "mirror",
    "gallery_mos_stack_bias_out":     "out",
    "gallery_mos_stack_bias_control": "control",
}


def gallery_cells(tech, sizes):
    return {name: gallery.group_cell(*BUILDERS[group], tech, sizes) for name, group in GALLERY_CELLS.items()}


def resistor(layout, tech, sizes):
    """The resistor's gallery cell as a child, with its own ring, as a group
    whose pins are its a end on vdd and its b end on pr."""
    entry = ("nmos", lambda scratch, name: gallery.resistor_string_bias(scratch, name, tech, sizes))
    source, _, string, ring = gallery.draw_cell(RESISTOR, tech, entry)
    cell = layout.create_cell(RESISTOR)
    cell.copy_tree(source.cell(RESISTOR))
    ring_cell = layout.cell(ring.cell.name)
    ends = {RESISTOR_NETS[end]: pins for end, pins in string.pins.items() if end in RESISTOR_NETS}
    return Group("resistor", "ptap", "vss", replace(string, cell=cell, pins=ends, bbox=cell.dbbox(), jumpers={}),
                 ring=replace(ring, cell=ring_cell),
                 ring_box=ring_cell.dbbox_per_layer(layout.layer(tech.layer("Activ"))))


def put_child(tech, group, left, top):
    """Place a group that brings its own ring, with the ring's outer box at
    left and top."""
    trans = db.DTrans(tech.snap(left - group.ring_box.left), tech.snap(top - group.ring_box.top))
    group.trans = trans
    group.ring_box = group.ring_box.transformed(trans)
    group.ring = replace(group.ring, pins={net: [pin.transformed(trans) for pin in pins]
                                           for net, pins in group.ring.pins.items()})
    group.pins = {net: [pin.transformed(trans) for pin in pins] for net, pins in group.primitive.pins.items()}


# -----------------------------------------------------------------------------
# Placement
# -----------------------------------------------------------------------------
# The groups stand in one column centred on x = 0: the pair at the bottom,
# the NMOS stack over it, then the output mirror and the control stack. The
# resistor stands left of the column with its ends level with the pair.

COLUMN = ["pair", "mirror", "out", "control"]


def place(tech, groups):
    g = groups
    bottom, below = 0.0, None
    for name in COLUMN:
        width, height = ring_size(tech, g[name])
        if below is not None:
            bottom = below.ring_box.top + gap(below, g[name])
        put(tech, g[name], -tech.snap(width / 2), bottom + height, "bias")
        below = g[name]
    left = min(g[name].ring_box.left for name in COLUMN) - NEAR - g["resistor"].ring_box.width()
    put_child(tech, g["resistor"], left, g["pair"].ring_box.bottom + g["resistor"].ring_box.height())


# -----------------------------------------------------------------------------
# Routing
# -----------------------------------------------------------------------------

def route_all(top_cell, tech, groups):
    g = groups
    router = Router(top_cell, tech, groups)
    tie_supplies(top_cell, tech, router, groups)

    # core loop, then the output and control nets
    router.route("pr", [nearest_pin(g["resistor"], "pr", 0), nearest_pin(g["pair"], "pr", 0)])
    router.route("vgn", [nearest_pin(g["pair"], "vgn", 1e3), nearest_pin(g["mirror"], "vgn", -1e3),
                         nearest_pin(g["control"], "vgn", -1e3)])
    router.route("vgp", [nearest_pin(g["pair"], "vgp", 1e3), nearest_pin(g["mirror"], "vgp", -1e3),
                         nearest_pin(g["control"], "vgp", -1e3)])
    router.route("vgo", [nearest_pin(g["mirror"], "vgo", 1e3), nearest_pin(g["out"], "vgo", -1e3),
                         nearest_pin(g["control"], "vgo", -1e3)])
    router.route("sx", [nearest_pin(g["mirror"], "sx", 1e3), nearest_pin(g["control"], "sx", -1e3)])
    router.route("pdn", [nearest_pin(g["mirror"], "pdn", 1e3), nearest_pin(g["control"], "pdn", -1e3)])
    router.route("pd", [nearest_pin(g["mirror"], "pd", 1e3), nearest_pin(g["control"], "pd", -1e3)])
    for net in OUTPUTS:
        router.route(net, [nearest_pin(g["out"], net, 1e3)])

    # supplies
    router.route("vdd", [g["pair"].ring.pins["vdd"], nearest_pin(g["resistor"], "vdd", 0),
                         g["out"].ring.pins["vdd"], g["control"].ring.pins["vdd"]])
    router.route("vss", [g["mirror"].ring.pins["vss"], g["resistor"].ring.pins["vss"]])
    return router


# -----------------------------------------------------------------------------
# Top level
# -----------------------------------------------------------------------------

def draw(layout, tech, sizes):
    """The block drawn into layout; its top cell and router."""
    top_cell = layout.create_cell("bias")

    groups = build_groups(layout, tech, sizes)
    groups["resistor"] = resistor(layout, tech, sizes)
    place(tech, groups)
    instantiate(top_cell, {name: group for name, group in groups.items() if name != "resistor"})
    top_cell.insert(db.DCellInstArray(groups["resistor"].primitive.cell.cell_index(), groups["resistor"].trans))
    router = route_all(top_cell, tech, groups)

    label_ports(top_cell, tech, router, PORTS)
    return top_cell, router


def build(sizes_path, output):
    return write_block(draw, sizes_path, output)


def main(argv):
    return command(argv, build)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
