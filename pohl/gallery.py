# -----------------------------------------------------------------------------
# gallery.py      every primitive alone inside its guard ring
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

import klayout.db as db

from pohl.assemble import load_block
from pohl.capacitor import capacitor_array, smallest_unit
from pohl.errors import DesignError
from pohl.mos import current_mirror, differential_pair, limits, mos_row, mos_stack
from pohl.primitive import subckt
from pohl.render import load_sizes
from pohl.resistor import limits as resistor_limits, resistor_string
from pohl.ring import guard_ring
from pohl.route import box, draw, label, via_stack, wire
from pohl.tech import default_tech

ROOT = Path(__file__).resolve().parents[1]
MARGIN = 1.0        # um between a primitive's extent and its ring
RING_GAP = 0.3      # um, the least gap that the ring cells try
STUB = 0.7          # um of Metal2 beyond the primitive, to reach the ring strap on Metal3
TAP = {"nmos": ("ptap", "vss"), "pmos": ("ntap", "vdd")}

TRIMCAP = ROOT / "blocks" / "trimcap"
BIAS = ROOT / "blocks" / "bias"
TRIM_PLATES = {"fixed": "out", "b1": "p1", "b2": "p2", "b3": "p4"}

# 50 kohm input resistor of one side, typical corner with end resistance
INPUT_W         = 2.0       # um
INPUT_SEGMENTS  = 12
INPUT_SEGMENT_L = 31.975    # um


def smallest(tech, device):
    (min_w, _), _, (min_l, _), _ = limits(tech, device)
    return min_w, min_l


# -----------------------------------------------------------------------------
# Gallery cells
# -----------------------------------------------------------------------------

def mos_row_min(layout, name, tech, device="nmos"):
    w, l = smallest(tech, device)
    return mos_row(layout, name, device, w, l, ["g"], ["d", "s"], tech=tech)


def mos_stack_min(layout, name, tech):
    """Two facing rows of one least finger each, sharing their drain track."""
    w, l = smallest(tech, "nmos")
    rows = [dict(gates=[None, "g", None], diffusions=["vss", "d", "s", "vss"], w=w, l=l, flip=True),
            dict(gates=[None, "g", None], diffusions=["vss", "d", "s", "vss"], w=w, l=l, order=("vss", "s"))]
    return mos_stack(layout, name, "nmos", rows, tech=tech)


def resistor_string_min(layout, name, tech):
    (w, _), (l, _) = resistor_limits(tech)
    return resistor_string(layout, name, w, l, 1, tech=tech)


def resistor_string_input(layout, name, tech):
    return resistor_string(layout, name, INPUT_W, INPUT_SEGMENT_L, INPUT_SEGMENTS, tech=tech)


def resistor_string_bias(layout, name, tech, sizes=None):
    """The reference's resistor, sized in the bias block's sizes.toml or in
    the sizes given."""
    entry = (load_sizes(BIAS / "sizes.toml") if sizes is None else sizes).get("resistor")
    if entry is None or not {"w", "l", "segments"} <= set(entry):
        raise DesignError("sizes group [resistor] needs w, l and segments")
    return resistor_string(layout, name, entry["w"], entry["l"], entry["segments"], tech=tech)


def group_cell(tap, builder, tech, sizes):
    """A table entry for a block's group, drawn alone by the block's own
    builder(layout, tech, sizes)."""
    def build(layout, name):
        primitive = builder(layout, tech, sizes)
        primitive.cell.name = name
        return primitive
    return ("pmos" if tap == "ntap" else "nmos"), build


def cells(tech):
    """Gallery cell name -> (device, builder(layout, name)[, gap to the ring in um])."""
    n_w, n_l = smallest(tech, "nmos")
    table = {
        "gallery_mos_row_min": ("nmos", lambda layout, name: mos_row_min(layout, name, tech)),
        "gallery_mos_row_pmos_min": ("pmos", lambda layout, name: mos_row_min(layout, name, tech, "pmos")),
        "gallery_mos_stack_min": ("nmos", lambda layout, name: mos_stack_min(layout, name, tech)),
        # one finger per unit cannot be centred, so the least 1:1 mirror has two
        "gallery_current_mirror_min": ("nmos", lambda layout, name: current_mirror(
            layout, name, "nmos", n_w, n_l, ratio=(1, 1), fingers_per_unit=2, tech=tech)),
        # one finger of each device in each of the two rows
        "gallery_differential_pair_min": ("nmos", lambda layout, name: differential_pair(
            layout, name, "nmos", n_w, n_l, fingers=2, style="cross", tech=tech)),
        # LVS needs a device to compare, so each ring holds the least device it
        # can tie, at the least width and the least gap to it
        "gallery_guard_ring_ptap": ("nmos", lambda layout, name: mos_row_min(layout, name, tech), RING_GAP),
        "gallery_guard_ring_ntap": ("pmos", lambda layout, name: mos_row_min(layout, name, tech, "pmos"),
                                    RING_GAP),
    }

    # A MIM array needs no well; its dummies tie to the ring's vss.
    table["gallery_capacitor_array_min"] = ("nmos", lambda layout, name: capacitor_array(
        layout, name, *smallest_unit(tech), {"c0": 1}, tech=tech))
    unit = load_sizes(TRIMCAP / "sizes.toml")["unit"]
    groups = {TRIM_PLATES[branch]: count for branch, count in unit["units"].items()}
    table["gallery_capacitor_array_trim"] = ("nmos", lambda layout, name: capacitor_array(
        layout, name, unit["w"], unit["l"], groups, common="in", tech=tech))
    # rppd sits on the substrate, so its strings get a ptap ring on vss
    table["gallery_resistor_string_min"] = ("nmos", lambda layout, name: resistor_string_min(layout, name, tech))
    table["gallery_resistor_string_input"] = ("nmos", lambda layout, name: resistor_string_input(layout, name, tech))
    table["gallery_resistor_string_bias"] = ("nmos", lambda layout, name: resistor_string_bias(layout, name, tech))
    return table


def block_cells(layout_path, sizes_path, tech):
    """The group cells of a block, from the gallery_cells(tech, sizes) of
    its layout module."""
    module = load_block(layout_path)
    if not callable(getattr(module, "gallery_cells", None)):
        raise DesignError(f"{layout_path} has no gallery_cells(tech, sizes)")
    return module.gallery_cells(tech, load_sizes(sizes_path))


def draw_cell(name, tech=None, entry=None):
    """Layout, netlist text, primitive and ring of one gallery cell, or of
    entry (device, builder); the primitive sits at the cell's origin."""
    tech = tech or default_tech()
    kind, builder, *margin = entry or cells(tech)[name]
    margin = margin[0] if margin else MARGIN
    layout = db.Layout()
    layout.dbu = tech.dbu
    top = layout.create_cell(name)

    # primitive inside its ring
    primitive = builder(layout, f"{name}_core")
    tap, net = TAP[kind]
    top.insert(db.DCellInstArray(primitive.cell.cell_index(), db.DTrans()))
    area = primitive.bbox.enlarged(margin, margin)
    area = box(tech.snap(area.left), tech.snap(area.bottom), tech.snap(area.right, up=True),
               tech.snap(area.top, up=True))
    ring = guard_ring(layout, f"{name}_ring", tap, area, net=net, tech=tech)
    top.insert(db.DCellInstArray(ring.cell.cell_index(), db.DTrans()))
    strap = ring.pins[net][0]

    # supply tracks up to the ring strap on Metal3
    if net in primitive.pins:
        track = max(primitive.pins[net], key=lambda pin: pin.top)
        edge = max(track.right, primitive.bbox.right)
        x = edge + STUB / 2 + 0.1
        draw(top, tech, "Metal2", box(track.right, track.bottom, edge + STUB + 0.1, track.top))
        via_stack(top, tech, "Metal2", "Metal3", box(x - 0.25, track.bottom, x + 0.25, track.top))
        via_stack(top, tech, "Metal2", "Metal3", box(x - 0.25, strap.bottom, x + 0.25, strap.top))
        wire(top, tech, "Metal3", (x, track.center().y), (x, strap.center().y))

    for port in primitive.ports:
        point = strap.center() if port == net else primitive.pins[port][0].center()
        label(top, tech, "Metal2", port, point)
    return layout, subckt(name, primitive.ports, primitive.devices, origin="pohl.gallery"), primitive, ring


def build_cell(name, tech=None, entry=None):
    """Layout and netlist text of one gallery cell, or of entry (device, builder)."""
    layout, spice, _, _ = draw_cell(name, tech, entry)
    return layout, spice


def build(root=".", names=None, tech=None, blocks=()):
    """Write the gallery cells, with the group cells of each block given as
    (layout file, sizes file)."""
    tech = tech or default_tech()
    table = cells(tech)
    for layout_path, sizes_path in blocks:
        entries = block_cells(layout_path, sizes_path, tech)
        clash = sorted(set(entries) & set(table))
        if clash:
            raise DesignError(f"gallery: {layout_path} draws {', '.join(clash)}, which the gallery has already")
        table.update(entries)

    root = Path(root)
    (root / "gds").mkdir(parents=True, exist_ok=True)
    (root / "netlist").mkdir(parents=True, exist_ok=True)
    for name in names or table:
        if name not in table:
            raise DesignError(f"gallery: no cell {name}")
        layout, spice = build_cell(name, tech, table[name])
        layout.write(str(root / "gds" / f"{name}.gds"))
        (root / "netlist" / f"{name}.spice").write_text(spice)
        print(f"{name}: {root / 'gds' / name}.gds, {root / 'netlist' / name}.spice")


def arguments(words):
    """Cell names and (layout, sizes) pairs of the --block options, or None."""
    names, blocks = [], []
    words = list(words)
    while words:
        word = words.pop(0)
        if word == "--block":
            if len(words) < 2 or any(path.startswith("-") for path in words[:2]):
                return None
            blocks.append((words.pop(0), words.pop(0)))
        elif word.startswith("-"):
            return None
        else:
            names.append(word)
    return names, blocks


def main(argv):
    parsed = arguments(argv[2:]) if len(argv) >= 2 and argv[1] == "build" else None
    if parsed is None:
        print("usage: python -m pohl.gallery build [--block LAYOUT_PY SIZES_TOML ...] [CELL ...]", file=sys.stderr)
        return 2
    names, blocks = parsed
    try:
        build("build", names or None, blocks=blocks)
    except DesignError as error:
        print(f"gallery: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
