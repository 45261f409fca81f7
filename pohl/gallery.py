# -----------------------------------------------------------------------------
# gallery.py      every primitive alone inside its guard ring
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

import klayout.db as db

from pohl.mos import current_mirror, differential_pair, limits, mos_row
from pohl.primitive import subckt
from pohl.ring import guard_ring
from pohl.route import box, draw, label, via_stack, wire
from pohl.tech import default_tech

MARGIN = 1.0        # um between a primitive's extent and its ring
RING_GAP = 0.3      # um, the least gap that the ring cells try
STUB = 0.7          # um of Metal2 beyond a track, to reach the ring strap on Metal3
TAP = {"nmos": ("ptap", "vss"), "pmos": ("ntap", "vdd")}


def smallest(tech, device):
    (min_w, _), _, (min_l, _), _ = limits(tech, device)
    return min_w, min_l


# -----------------------------------------------------------------------------
# Gallery cells
# -----------------------------------------------------------------------------

def mos_row_min(layout, name, tech, device="nmos"):
    w, l = smallest(tech, device)
    return mos_row(layout, name, device, w, l, ["g"], ["d", "s"], tech=tech)


def cells(tech):
    """Gallery cell name -> (device, builder(layout, name)[, gap to the ring in um])."""
    n_w, n_l = smallest(tech, "nmos")
    return {
        "gallery_mos_row_min": ("nmos", lambda layout, name: mos_row_min(layout, name, tech)),
        "gallery_mos_row_pmos_min": ("pmos", lambda layout, name: mos_row_min(layout, name, tech, "pmos")),
        # the sizes the OTA uses, with its shorted dummies
        "gallery_mos_row_ncascode": ("nmos", lambda layout, name: mos_row(
            layout, name, "nmos", 1.6, 0.4, ["g"] * 4, ["s", "d", "s", "d", "s"], shorted_dummies=True,
            tech=tech)),
        "gallery_mos_row_pcascode": ("pmos", lambda layout, name: mos_row(
            layout, name, "pmos", 1.25, 0.2, ["g"] * 8, ["s", "d"] * 4 + ["s"], shorted_dummies=True,
            tech=tech)),
        "gallery_mos_row_sink": ("nmos", lambda layout, name: mos_row(
            layout, name, "nmos", 1.0, 0.8, ["g1", "g1", "g2", "g2"], ["s", "d", "s", "d", "s"],
            shorted_dummies=True, tech=tech)),
        "gallery_mos_row_bias": ("nmos", lambda layout, name: mos_row(
            layout, name, "nmos", 1.0, 0.5, ["g"] * 5, ["s", "g", "s", "d", "s", "e"], shorted_dummies=True,
            tech=tech)),
        "gallery_mos_row_cmfb_pair": ("nmos", lambda layout, name: mos_row(
            layout, name, "nmos", 1.0, 0.3, ["g1", "g2", "g2", "g3"], ["a", "t1", "b", "t2", "a"],
            shorted_dummies=True, tech=tech)),
        "gallery_mos_row_pbias": ("pmos", lambda layout, name: mos_row(
            layout, name, "pmos", 0.3, 1.3, ["g", "g"], ["a", "s", "b"], shorted_dummies=True, tech=tech)),
        "gallery_mos_row_pbias_top": ("pmos", lambda layout, name: mos_row(
            layout, name, "pmos", 0.4, 0.15, ["d"], ["d", "s"], shorted_dummies=True, tech=tech)),
        "gallery_mos_row_nbias": ("nmos", lambda layout, name: mos_row(
            layout, name, "nmos", 0.3, 6.0, ["g"], ["d", "s"], shorted_dummies=True, tech=tech)),
        "gallery_mos_row_nbias_top": ("nmos", lambda layout, name: mos_row(
            layout, name, "nmos", 0.3, 0.3, ["d"], ["d", "s"], shorted_dummies=True, tech=tech)),
        # one finger per unit cannot be centred, so the least 1:1 mirror has two
        "gallery_current_mirror_min": ("nmos", lambda layout, name: current_mirror(
            layout, name, "nmos", n_w, n_l, ratio=(1, 1), fingers_per_unit=2, tech=tech)),
        "gallery_current_mirror_ota": ("pmos", lambda layout, name: current_mirror(
            layout, name, "pmos", 0.3, 0.13, ratio=(2, 10), shorted_dummies=True, tech=tech)),
        "gallery_current_mirror_cmfb": ("pmos", lambda layout, name: current_mirror(
            layout, name, "pmos", 0.3, 0.3, ratio=(1, 1), fingers_per_unit=2, shorted_dummies=True, tech=tech)),
        # one finger of each device in each of the two rows
        "gallery_differential_pair_min": ("nmos", lambda layout, name: differential_pair(
            layout, name, "nmos", n_w, n_l, fingers=2, style="cross", tech=tech)),
        "gallery_differential_pair_ota": ("nmos", lambda layout, name: differential_pair(
            layout, name, "nmos", 1.5, 0.25, fingers=4, style="ABBA", shorted_dummies=True, tech=tech)),
        # LVS needs a device to compare, so each ring holds the least device it
        # can tie, at the least width and the least gap to it
        "gallery_guard_ring_ptap": ("nmos", lambda layout, name: mos_row_min(layout, name, tech), RING_GAP),
        "gallery_guard_ring_ntap": ("pmos", lambda layout, name: mos_row_min(layout, name, tech, "pmos"),
                                    RING_GAP),
    }


def build_cell(name, tech=None, entry=None):
    """Layout and netlist text of one gallery cell, or of entry (device, builder)."""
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
        x = track.right + STUB / 2 + 0.1
        draw(top, tech, "Metal2", box(track.right, track.bottom, track.right + STUB + 0.1, track.top))
        via_stack(top, tech, "Metal2", "Metal3", box(x - 0.25, track.bottom, x + 0.25, track.top))
        via_stack(top, tech, "Metal2", "Metal3", box(x - 0.25, strap.bottom, x + 0.25, strap.top))
        wire(top, tech, "Metal3", (x, track.center().y), (x, strap.center().y))

    for port in primitive.ports:
        point = strap.center() if port == net else primitive.pins[port][0].center()
        label(top, tech, "Metal2", port, point)
    return layout, subckt(name, primitive.ports, primitive.devices, origin="pohl.gallery")


def build(root=".", names=None, tech=None):
    tech = tech or default_tech()
    root = Path(root)
    (root / "gds").mkdir(parents=True, exist_ok=True)
    (root / "netlist").mkdir(parents=True, exist_ok=True)
    for name in names or cells(tech):
        layout, spice = build_cell(name, tech)
        layout.write(str(root / "gds" / f"{name}.gds"))
        (root / "netlist" / f"{name}.spice").write_text(spice)
        print(f"{name}: {root / 'gds' / name}.gds, {root / 'netlist' / name}.spice")


def main(argv):
    if len(argv) < 2 or argv[1] != "build":
        print("usage: python -m pohl.gallery build [CELL ...]", file=sys.stderr)
        return 2
    build("build", argv[2:] or None)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
