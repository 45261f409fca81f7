# -----------------------------------------------------------------------------
# layout.py      OTA layout from POHL primitives and sizes.toml
# -----------------------------------------------------------------------------

import sys
from dataclasses import dataclass, field
from functools import partial
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from pohl import mos
from pohl.errors import DesignError
from pohl.render import load_sizes
from pohl.ring import guard_ring
from pohl.route import box, draw, label
from pohl.tech import default_tech

# Dummy gates tie to their own diffusion, so LVS drops them against the
# hand-written topology, which has no dummies.
mos_row = partial(mos.mos_row, shorted_dummies=True)
current_mirror = partial(mos.current_mirror, shorted_dummies=True)
differential_pair = partial(mos.differential_pair, shorted_dummies=True)

PORTS = ["inp", "inn", "outp", "outn", "sense_p", "sense_n", "vcm", "ibias", "vdd", "vss"]

GROUP_SPACE = 2.0
ROW_SPACE = 1.2
RING_GAP = 0.6
DROP_PITCH = 0.6
DROP_MARGIN = 0.15
TRACK_WIDTH = 0.29
TRACK_PITCH = 0.6
CHANNEL_MARGIN = 0.5

FLIP = True

# Nets whose capacitance sets the poles of the differential path
CRITICAL = ("d1a", "d1b", "outp", "outn", "pp", "pn")


@dataclass
class Group:
    name: str
    tap: str
    net: str
    rows: list = field(default_factory=list)
    span: tuple = None
    placed: list = field(default_factory=list)


# -----------------------------------------------------------------------------
# Device rows
# -----------------------------------------------------------------------------

def size(sizes, group):
    entry = sizes[group]
    return entry["w"], entry["l"], entry["fingers"], entry.get("units", {})


def pairs(count, drain, source):
    """Diffusion list for count fingers of one device, sources at both ends."""
    if count % 2:
        raise DesignError(f"a row of shared-source pairs needs an even finger count, not {count}")
    return [source] + [drain, source] * (count // 2)


def bias_bank(layout, sizes):
    w, l, fingers, units = size(sizes, "bias")
    order = [("ibias", units["diode"]), ("tail", units["tail"]), ("cta", units["cmfb"]),
             ("ctb", units["cmfb"])]
    diffusions, gates = ["vss"], []
    for drain, count in order:
        count *= fingers
        diffusions += pairs(count, drain, "vss")[1:]
        gates += ["ibias"] * count

    # The lone cascode-bias finger ends the row on its drain.
    for _ in range(units["cascode"] * fingers):
        diffusions.append("vbpc" if diffusions[-1] == "vss" else "vss")
        gates.append("ibias")
    return mos_row(layout, "ota_bias_bank", "nmos", w, l, gates, diffusions)


def sink_rows(layout, sizes):
    """Output sinks in four rows, the two sides interleaved row by row."""
    w, l, fingers, units = size(sizes, "sink")
    fixed, steered = units["fixed"] * fingers, units["steered"] * fingers
    if fixed != steered or fixed % 4:
        raise DesignError(f"sink rows interleave fixed and steered pairs in two rows a side, so "
                          f"fixed = {fixed} and steered = {steered} must be equal and a multiple of 4")
    rows = []
    for half in range(2):
        for side, drain in (("a", "np"), ("b", "nn")):
            diffusions, gates = ["vss"], []
            for index in range(fixed // 4):
                diffusions += [drain, "vss", drain, "vss"]
                gates += ["ibias"] * 2 + ["cmfb"] * 2 if (index + half) % 2 == 0 else ["cmfb"] * 2 + ["ibias"] * 2
            if half == 0 and side == "a":
                count = units["control"] * fingers
                diffusions += pairs(count, "cmfb", "vss")[1:]
                gates += ["cmfb"] * count
            rows.append(mos_row(layout, f"ota_sink_{side}{half + 1}", "nmos", w, l, gates, diffusions))
    return rows


def single(layout, sizes, group, name, drain, gate, source):
    w, l, fingers, _ = size(sizes, group)
    device = sizes[group]["device"]
    diffusions = [source] + [drain, source] * (fingers // 2) if fingers % 2 == 0 \
        else [source] + [drain, source] * (fingers // 2) + [drain]
    return mos_row(layout, name, device, w, l, [gate] * fingers, diffusions)


def build_groups(layout, sizes):
    w, l, fingers, units = size(sizes, "mirror")
    mirror = {side: current_mirror(layout, f"ota_mirror_{side}", "pmos", w, l,
                                   ratio=(units["diode"], units["out"]), fingers_per_unit=fingers,
                                   input=f"d1{side}", output=f"p{'p' if side == 'a' else 'n'}",
                                   source="vdd")
              for side in "ab"}

    w, l, fingers, _ = size(sizes, "pcascode")
    pcascode = {side: mos_row(layout, f"ota_pcascode_{side}", "pmos", w, l, ["vbpc"] * fingers,
                              pairs(fingers, f"out{'p' if side == 'a' else 'n'}",
                                    f"p{'p' if side == 'a' else 'n'}"))
                for side in "ab"}

    w, l, fingers, _ = size(sizes, "ncascode")
    ncascode = {side: mos_row(layout, f"ota_ncascode_{side}", "nmos", w, l, ["vbnc"] * fingers,
                              pairs(fingers, f"out{'p' if side == 'a' else 'n'}",
                                    f"n{'p' if side == 'a' else 'n'}"))
                for side in "ab"}

    w, l, fingers, _ = size(sizes, "input_pair")
    pair = differential_pair(layout, "ota_input_pair", "nmos", w, l, fingers, style="ABBA",
                             gates=("inp", "inn"), drains=("d1a", "d1b"), source="tail")

    w, l, fingers, _ = size(sizes, "pbias_bottom")
    pbias_bottom = mos_row(layout, "ota_pbias_bottom", "pmos", w, l, ["vbpc", "vbpc"],
                           ["ypb", "vdd", "ypr"])
    pbias_top = single(layout, sizes, "pbias_top", "ota_pbias_top_b", "vbpc", "vbpc", "ypb")
    pbias_replica = single(layout, sizes, "pbias_top", "ota_pbias_top_r", "vbnc", "vbpc", "ypr")
    nbias_top = single(layout, sizes, "nbias_top", "ota_nbias_top", "vbnc", "vbnc", "ynb")
    nbias_bottom = single(layout, sizes, "nbias_bottom", "ota_nbias_bottom", "ynb", "vbnc", "vss")

    w, l, fingers, _ = size(sizes, "cmfb_pair")
    if fingers != 1:
        raise DesignError(f"the CMFB pair row is drawn for one finger per device, not {fingers}")
    cmfb_pair = mos_row(layout, "ota_cmfb_pair", "nmos", w, l,
                        ["sense_p", "vcm", "vcm", "sense_n"], ["cs", "cta", "cv", "ctb", "cs"])

    w, l, fingers, units = size(sizes, "cmfb_load")
    cmfb_mirror = current_mirror(layout, "ota_cmfb_mirror", "pmos", w, l,
                                 ratio=(units["diode"], units["out"]), fingers_per_unit=fingers,
                                 input="cs", output="cmfb", source="vdd")
    cmfb_diode = single(layout, sizes, "cmfb_load", "ota_cmfb_diode", "cv", "cv", "vdd")

    # Rows marked FLIP are mirrored, which puts their drain tracks on top.
    # One row of groups under the channel. Each mirror group sits beside the
    # input pair, so the mirror node stays short.
    return [
        Group("sink", "ptap", "vss", sink_rows(layout, sizes)),
        Group("ncas_a", "ptap", "vss", [ncascode["a"], nbias_top, nbias_bottom]),
        Group("pcas_a", "ntap", "vdd", [(pcascode["a"], FLIP), mirror["a"]]),
        Group("input", "ptap", "vss", [(pair, FLIP)]),
        Group("pcas_b", "ntap", "vdd", [(pcascode["b"], FLIP), mirror["b"]]),
        Group("ncas_b", "ptap", "vss", [ncascode["b"], cmfb_pair]),
        Group("bias", "ptap", "vss", [bias_bank(layout, sizes)]),
        Group("pbias", "ntap", "vdd", [pbias_bottom, pbias_top, pbias_replica]),
        Group("pcmfb", "ntap", "vdd", [cmfb_mirror, cmfb_diode]),
    ]


# -----------------------------------------------------------------------------
# Placement
# -----------------------------------------------------------------------------

def stack(group):
    """Rows of a group stacked and centred; returns the group's inner size.

    The group is made wide enough for a Metal3 drop from every pin.
    """
    rows = [entry if isinstance(entry, tuple) else (entry, False) for entry in group.rows]
    pins = sum(len(row.pins) for row, _ in rows) + 1
    width = max([row.bbox.width() for row, _ in rows] + [pins * DROP_PITCH + 0.8])
    y = 0.0
    offsets = []
    for row, flip in rows:
        x = (width - row.bbox.width()) / 2 - row.bbox.left
        offsets.append((row, flip, x, y + row.bbox.top if flip else y - row.bbox.bottom))
        y += row.bbox.height() + ROW_SPACE
    return width, y - ROW_SPACE, offsets


def place(top_cell, tech, groups, y_edge):
    """Groups side by side below y_edge, the channel side."""
    layout = top_cell.layout()
    snap = tech.snap
    x = 0.0
    for group in groups:
        width, height, offsets = stack(group)
        inner_bottom = y_edge - RING_GAP - height
        enclosed = box(snap(x), snap(inner_bottom - RING_GAP), snap(x + width + 2 * RING_GAP, up=True),
                       snap(inner_bottom + height + RING_GAP, up=True))
        for row, flip, dx, dy in offsets:
            trans = db.DTrans(db.DTrans.M0 if flip else db.DTrans.R0, snap(x + RING_GAP + dx),
                              snap(inner_bottom + dy))
            group.placed.append((row, trans))
        group.span = (snap(x + RING_GAP), snap(x + RING_GAP + width, up=True))
        ring = guard_ring(layout, f"ota_ring_{group.name}", group.tap, enclosed, net=group.net)
        group.placed.append((ring, db.DTrans()))
        x = snap(ring.bbox.right + GROUP_SPACE + (enclosed.left - ring.bbox.left), up=True)
    return x - GROUP_SPACE


def instantiate(top_cell, groups):
    for group in groups:
        for primitive, trans in group.placed:
            top_cell.insert(db.DCellInstArray(primitive.cell.cell_index(), trans))


# -----------------------------------------------------------------------------
# Routing
# -----------------------------------------------------------------------------
# Every pin rises on Metal3 to its net's Metal2 track in the channel above
# the row of groups. Drops sit on distinct x, so they never meet.

def pin_boxes(groups):
    """The Metal2 pin nearest the channel of every net of every placed row
    and ring, in top-cell um, with the span of its group.

    A primitive joins the tracks of one net inside itself, so one is enough.
    """
    pins = []
    for group in groups:
        for primitive, trans in group.placed:
            for net, shapes in primitive.pins.items():
                shape = max((shape.transformed(trans) for shape in shapes), key=lambda item: item.top)
                pins.append((net, shape, group.span))
    return pins


def free(x, taken):
    return all(abs(x - other) >= DROP_PITCH - 1e-6 for other in taken)


def jumpers(groups):
    """x of every Metal3 jumper inside the placed primitives."""
    return [shape.transformed(trans).center().x for group in groups for primitive, trans in group.placed
            for shape in primitive.metal3]


def choose_drops(pins, cell, tech, taken):
    """One x per pin, on a pitch that keeps every Metal3 drop apart.

    The mirror nodes and outputs go first, each drop as near the middle of
    its net as the pin allows. A pin with no free x is stretched along its
    group on Metal2.
    """
    middle = {}
    for net, shape, _ in pins:
        middle.setdefault(net, []).append(shape.center().x)
    middle = {net: sum(xs) / len(xs) for net, xs in middle.items()}

    def order(item):
        net, shape, _ = item
        return (net not in CRITICAL, shape.width(), shape.left)

    drops = []
    for net, shape, span in sorted(pins, key=order):
        target = middle[net]
        for left, right in ((shape.left, shape.right), (min(span[0], shape.left), max(span[1], shape.right))):
            steps = int((right - left - 2 * DROP_MARGIN) / 0.01 + 1e-6) + 1
            xs = [round(left + DROP_MARGIN + index * 0.01, 3) for index in range(max(steps, 0))]
            xs = [x for x in xs if free(x, taken)]
            if xs:
                break
        else:
            raise DesignError(f"no free Metal3 drop for net {net} on the pin at {shape}")
        x = min(xs, key=lambda value: abs(value - target))
        if not shape.left + DROP_MARGIN <= x <= shape.right - DROP_MARGIN:
            draw(cell, tech, "Metal2", box(min(x - DROP_MARGIN, shape.left), shape.bottom,
                                           max(x + DROP_MARGIN, shape.right), shape.top))
        taken.append(x)
        drops.append((net, x, shape.center().y))
    return drops


def assign_tracks(drops):
    """Left-edge packing of each net's span into channel tracks."""
    nets = {}
    for net, x, _ in drops:
        nets.setdefault(net, []).append(x)
    spans = sorted((min(xs) - 0.4, max(xs) + 0.4, net) for net, xs in nets.items())
    spans = [span for span in spans if span[2] in CRITICAL] + [span for span in spans if span[2] not in CRITICAL]
    tracks = []
    for left, right, net in spans:
        for track in tracks:
            if track[-1][1] + TRACK_PITCH <= left:
                track.append((left, right, net))
                break
        else:
            tracks.append([(left, right, net)])
    return tracks


def via2(cell, tech, x, y):
    half = tech.rule("Vn_a") / 2
    draw(cell, tech, "Via2", box(x - half, y - half, x + half, y + half))


def route(top_cell, tech, drops, tracks, channel_bottom):
    half = TRACK_WIDTH / 2
    track_y = {}
    for index, track in enumerate(tracks):
        y = tech.snap(channel_bottom + CHANNEL_MARGIN + (index + 0.5) * TRACK_PITCH)
        for left, right, net in track:
            track_y[net] = y
            draw(top_cell, tech, "Metal2", box(tech.snap(left), y - half, tech.snap(right, up=True), y + half))

    for net, x, pin_y in drops:
        y = track_y[net]
        via2(top_cell, tech, x, pin_y)
        via2(top_cell, tech, x, y)
        draw(top_cell, tech, "Metal3", box(x - half, min(pin_y, y) - half, x + half, max(pin_y, y) + half))
    return track_y


# -----------------------------------------------------------------------------
# Top level
# -----------------------------------------------------------------------------

def build(sizes_path, output):
    tech = default_tech()
    sizes = load_sizes(sizes_path)
    layout = db.Layout()
    layout.dbu = tech.dbu
    top_cell = layout.create_cell("ota")

    groups = build_groups(layout, sizes)
    place(top_cell, tech, groups, 0.0)
    instantiate(top_cell, groups)
    drops = choose_drops(pin_boxes(groups), top_cell, tech, jumpers(groups))
    tracks = assign_tracks(drops)
    track_y = route(top_cell, tech, drops, tracks, 0.0)

    missing = [port for port in PORTS if port not in track_y]
    if missing:
        raise DesignError(f"the OTA layout has no wire for port {', '.join(missing)}")
    for port in PORTS:
        x = min(x for net, x, _ in drops if net == port)
        label(top_cell, tech, "Metal2", port, (x, track_y[port]))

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
