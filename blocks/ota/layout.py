# -----------------------------------------------------------------------------
# layout.py      OTA layout from POHL primitives and sizes.toml
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from pohl import centroid  # noqa: E402
from pohl.assemble import (count, even, NEAR, WIDE, Group, Router, alternate, block, chain, instantiate,  # noqa: E402
                           command, islands, join, label_ports, nearest_pin, ring_size, row, settle,
                           tie_supplies, write_block)
from pohl.errors import DesignError  # noqa: E402
from pohl.gallery import group_cell  # noqa: E402
from pohl.mos import geometry, mos_row, mos_stack  # noqa: E402
from pohl.render import group_entry  # noqa: E402

PORTS = ["inp", "inn", "outp", "outn", "sense_p", "sense_n", "vcm", "ibias", "vdd", "vss"]

BIAS_ROWS = 4       # fixed, so that the netlist's dummy lines hold at every size


# -----------------------------------------------------------------------------
# Finger sequences
# -----------------------------------------------------------------------------

def column_x(tech, row_spec, net):
    pitch = geometry(tech, row_spec["w"], row_spec["l"])["pitch"]
    indices = [index for index, name in enumerate(row_spec["diffusions"]) if name == net]
    return row_spec["x"] + indices[len(indices) // 2] * pitch


def split(total, parts):
    return [total // parts + (index < total % parts) for index in range(parts)]


# -----------------------------------------------------------------------------
# Groups
# -----------------------------------------------------------------------------

def mirror_node(layout, tech, sizes):
    """PMOS mirrors of both sides and their cascodes, in one stack.

    The mirror row lies below the cascode row and faces it, with the drain
    tracks of the mirrors and the source tracks of the cascodes nearest
    their rows. The mirror gates are joined by poly bars, reached below the
    diode cascode drains and next to the input pair.
    """
    diode, out = count(sizes, "mirror", "diode"), count(sizes, "mirror", "out")
    try:
        pattern = centroid.arrange({"q": diode, "p": out}, rows=1, drain_ends=True)[0]
    except DesignError:
        raise DesignError(f"mirror diode = {diode} and out = {out} fingers cannot be centred in one row "
                          f"that ends on the output drains") from None

    def side(q, p, gate):
        nets = {"q": q, "p": p, centroid.SOURCE: "vdd"}
        return [gate] * (len(pattern.fingers) - 2), [nets[net] for net in pattern.diffusions[1:-1]]

    why = "each cascode island ends on its source at both ends"
    cascode_diode = even(sizes, "pcascode", "diode", why)
    cascode_out = even(sizes, "pcascode", "out", why)
    cascode = row(tech, sizes, "pcascode", islands(
        "vdd", alternate(cascode_out, "pp", "outp", "vbpc"), alternate(cascode_diode, "qa", "d1a", "vbpc"),
        alternate(cascode_diode, "qb", "d1b", "vbpc"), alternate(cascode_out, "pn", "outn", "vbpc")),
        bars=("vbpc",), order=(("pp", "pn"), ("qa", "qb"), ("outp", "d1a", "d1b", "outn"), "vdd"))
    landing = {net: column_x(tech, cascode, net) for net in ("d1a", "d1b")}
    mirror = row(tech, sizes, "mirror", islands("vdd", side("qa", "pp", "d1a"), side("qb", "pn", "d1b")),
                 flip=True, bars=("d1a", "d1b"), landing=landing, order=(("pp", "pn"), ("qa", "qb"), "vdd"))
    return mos_stack(layout, "ota_mirror_node", "pmos", [mirror, cascode], tech=tech)


def input_pair(layout, tech, sizes):
    """Both devices in one row of two islands, each island one row of a
    drain-ended common-centroid pair, so that each drain ends two islands
    and its end dummies do not change with the finger count."""
    fingers = group_entry(sizes, "input_pair")["fingers"]
    if fingers % 2:
        raise DesignError(f"input_pair fingers = {fingers} must be even: each of its two islands holds half "
                          f"of each device and ends on the drains")
    pattern = centroid.arrange({"d1a": fingers, "d1b": fingers}, rows=2, drain_ends=True)
    gate = {"d1a": "inp", "d1b": "inn"}
    parts = []
    for pattern_row in pattern:
        parts.append(([gate[finger] for finger in pattern_row.fingers[1:-1]],
                      ["tail" if net == centroid.SOURCE else net for net in pattern_row.diffusions[1:-1]]))
    return mos_stack(layout, "ota_input_pair", "nmos",
                     [row(tech, sizes, "input_pair", islands("vss", *parts), flip=True,
                          order=("vss", "tail", "d1b", "d1a"))], tech=tech)


def ncascode(layout, tech, sizes, side):
    drain, source = ("outp", "np") if side == "a" else ("outn", "nn")
    fingers = even(sizes, "ncascode", None, "the row ends on the source at both ends")
    values = group_entry(sizes, "ncascode")
    return mos_row(layout, f"ota_ncascode_{side}", "nmos", values["w"], values["l"],
                   *alternate(fingers, source, drain, "vbnc"), bars=("vbnc",), flip=True,
                   order=("vss", source, drain), tech=tech)


def steer(layout, tech, sizes):
    """Steered sinks of both sides over the CMFB control diode, all gated by
    cmfb through poly bars."""
    sinks = count(sizes, "steer", "sink")
    control = count(sizes, "steer", "control")
    sink_row = row(tech, sizes, "steer", islands("vss", join(block("np", "cmfb", sinks, "vss", "left"),
                                                             block("nn", "cmfb", sinks, "vss", "right"))),
                   flip=True, bars=("cmfb",), landing={"cmfb": 1e3}, order=("vss", ("np", "nn")))
    control_row = row(tech, sizes, "steer", islands("vss", block("cmfb", "cmfb", control, "vss", "left")),
                      flip=True, bars=("cmfb",), landing={"cmfb": 1e3}, order=("vss", "cmfb"))
    return mos_stack(layout, "ota_steer", "nmos", [control_row, sink_row], tech=tech)


def bias_bank(layout, tech, sizes):
    """Bias diode, tail, cascode bias, CMFB tails and fixed sinks on one
    finger, in rows with the sinks of side a left and of side b right."""
    why = "it sits as shared-source pairs inside a row"
    diode = even(sizes, "bias", "diode", why)
    tail = even(sizes, "bias", "tail", why)
    cascode = count(sizes, "bias", "cascode")
    cmfb = count(sizes, "bias", "cmfb")
    sinks = count(sizes, "bias", "sink")
    if sinks < 2 * BIAS_ROWS:
        raise DesignError(f"bias.sink has {sinks} fingers, below the {2 * BIAS_ROWS} that give each bias row "
                          f"a pair")

    sink_pairs, tail_pairs = split(sinks // 2, BIAS_ROWS), split(tail // 2, BIAS_ROWS)
    left, right = split(tail_pairs[1], 2)
    odd = sinks % 2

    def pairs(drain, count_of_pairs):
        return block(drain, "ibias", 2 * count_of_pairs, "vss")

    # The odd sink fingers end the first row, the cascode bias ends the
    # second beside the diode, and the CMFB tails end the last.
    rows = [
        join(block("np", "ibias", 2 * sink_pairs[0] + odd, "vss", "left"), pairs("tail", tail_pairs[0]),
             block("nn", "ibias", 2 * sink_pairs[0] + odd, "vss", "right")),
        join(pairs("np", sink_pairs[1]), pairs("tail", left), block("ibias", "ibias", diode, "vss"),
             pairs("tail", right), pairs("nn", sink_pairs[1]), block("vbpc", "ibias", cascode, "vss", "right")),
        join(pairs("np", sink_pairs[2]), pairs("tail", tail_pairs[2]), pairs("nn", sink_pairs[2])),
        join(block("cta", "ibias", cmfb, "vss", "left"), pairs("np", sink_pairs[3]),
             pairs("tail", tail_pairs[3]), pairs("nn", sink_pairs[3]), block("ctb", "ibias", cmfb, "vss", "right")),
    ]
    specs = [row(tech, sizes, "bias", islands("vss", fingers), bars=("ibias",), order=("vss",))
             for fingers in rows]
    return mos_stack(layout, "ota_bias_bank", "nmos", specs, tech=tech)


def cmfb_pair(layout, tech, sizes):
    """Both CMFB pairs in one row that ends on cv at every finger count."""
    values = group_entry(sizes, "cmfb_pair")
    fingers = values["fingers"]
    walk, gates = ["cv"], []
    for index in range(fingers):
        if index % 2 == 0:
            walk += ["cta", "cs"]
            gates += ["vcm", "sense_p"]
        else:
            walk += ["cta", "cv"]
            gates += ["sense_p", "vcm"]
    other = {"cta": "ctb", "sense_p": "sense_n"}
    back_walk = [other.get(net, net) for net in walk][::-1]
    back_gates = [other.get(net, net) for net in gates][::-1]
    return mos_row(layout, "ota_cmfb_pair", "nmos", values["w"], values["l"], gates + back_gates,
                   walk + back_walk[1:], flip=True, order=("vss", ("cta", "ctb"), "cv", "cs"), tech=tech)


def cmfb_load(layout, tech, sizes):
    """PMOS loads of the CMFB pairs: the cs diode and its mirror to cmfb in
    one island, the cv diode in another."""
    diode = count(sizes, "cmfb_load", "diode")
    out = count(sizes, "cmfb_load", "out")
    spec = row(tech, sizes, "cmfb_load", islands(
        "vdd", join(block("cs", "cs", diode, "vdd", "left"), block("cmfb", "cs", out, "vdd", "right")),
        block("cv", "cv", diode, "vdd", "left")),
        bars=("cs", "cv"), flip=True, order=("vdd", "cv", "cs", "cmfb"))
    return mos_stack(layout, "ota_cmfb_load", "pmos", [spec], tech=tech)


def pbias(layout, tech, sizes):
    bottom = group_entry(sizes, "pbias_bottom")["fingers"]
    top = group_entry(sizes, "pbias_top")["fingers"]
    rows = [
        row(tech, sizes, "pbias_bottom", islands("vdd", join(block("ypb", "vbpc", bottom, "vdd", "left"),
                                                             block("ypr", "vbpc", bottom, "vdd", "right"))),
            bars=("vbpc",), order=("vdd",)),
        row(tech, sizes, "pbias_top", islands("vdd", chain(top, "ypb", "vbpc", "vbpc"),
                                              chain(top, "ypr", "vbnc", "vbpc")),
            bars=("vbpc",), order=("vdd",)),
    ]
    return mos_stack(layout, "ota_pbias", "pmos", rows, tech=tech)


def nbias(layout, tech, sizes):
    top = group_entry(sizes, "nbias_top")["fingers"]
    bottom = group_entry(sizes, "nbias_bottom")["fingers"]
    rows = [
        row(tech, sizes, "nbias_bottom", islands("vss", block("ynb", "vbnc", bottom, "vss", "left")),
            bars=("vbnc",), order=("vss",)),
        row(tech, sizes, "nbias_top", islands("vss", chain(top, "ynb", "vbnc", "vbnc")),
            bars=("vbnc",), order=("vss",)),
    ]
    return mos_stack(layout, "ota_nbias", "nmos", rows, tech=tech)


BUILDERS = {
    "mirror": ("ntap", mirror_node),
    "input": ("ptap", input_pair),
    "ncas_a": ("ptap", lambda layout, tech, sizes: ncascode(layout, tech, sizes, "a")),
    "ncas_b": ("ptap", lambda layout, tech, sizes: ncascode(layout, tech, sizes, "b")),
    "steer": ("ptap", steer),
    "bias": ("ptap", bias_bank),
    "cmfb": ("ptap", cmfb_pair),
    "pcmfb": ("ntap", cmfb_load),
    "pbias": ("ntap", pbias),
    "nbias": ("ptap", nbias),
}


def build_groups(layout, tech, sizes):
    return {name: Group(name, tap, "vdd" if tap == "ntap" else "vss", builder(layout, tech, sizes))
            for name, (tap, builder) in BUILDERS.items()}


# groups drawn alone as gallery cells, by gallery cell name
GALLERY_CELLS = {
    "gallery_mos_stack_mirror_node": "mirror",
    "gallery_mos_stack_input_pair":  "input",
    "gallery_mos_row_ncascode":      "ncas_a",
    "gallery_mos_stack_steer":       "steer",
    "gallery_mos_stack_bias":        "bias",
    "gallery_mos_row_cmfb_pair":     "cmfb",
    "gallery_mos_stack_cmfb_load":   "pcmfb",
    "gallery_mos_stack_pbias":       "pbias",
    "gallery_mos_stack_nbias":       "nbias",
}


def gallery_cells(tech, sizes):
    return {name: group_cell(*BUILDERS[group], tech, sizes) for name, group in GALLERY_CELLS.items()}


# -----------------------------------------------------------------------------
# Placement
# -----------------------------------------------------------------------------
# The mirror node sits on top, directly against the input pair, with the
# NMOS cascodes of each side beside the pair. The steered sinks and their
# CMFB load lie below, then the bias bank with the CMFB pairs. The cascode
# bias replicas sit on the left.

def place(tech, groups):
    g = groups
    size = {name: ring_size(tech, group) for name, group in g.items()}
    settle(tech, g, g["mirror"], -size["mirror"][0] / 2, 0.0, "ota")

    # level of the pair and the NMOS cascodes, with the PMOS replicas left
    top = g["mirror"].ring_box.bottom - NEAR
    settle(tech, g, g["input"], -size["input"][0] / 2, top, "ota")
    settle(tech, g, g["ncas_a"], g["input"].ring_box.left - NEAR - size["ncas_a"][0], top, "ota")
    settle(tech, g, g["ncas_b"], g["input"].ring_box.right + NEAR, top, "ota")
    settle(tech, g, g["pbias"], min(g["ncas_a"].ring_box.left, g["mirror"].ring_box.left) - WIDE
           - size["pbias"][0], top, "ota")

    # steered sinks with the CMFB load on their right and the NMOS replica left
    top = min(g[name].ring_box.bottom for name in ("input", "ncas_a", "ncas_b")) - NEAR
    settle(tech, g, g["steer"], -size["steer"][0] / 2, top, "ota")
    settle(tech, g, g["pcmfb"], g["steer"].ring_box.right + NEAR, top, "ota")
    settle(tech, g, g["nbias"], g["steer"].ring_box.left - NEAR - size["nbias"][0], top, "ota")

    # bias bank with the CMFB pairs on their right
    top = min(g[name].ring_box.bottom for name in ("steer", "pcmfb")) - NEAR
    settle(tech, g, g["bias"], -size["bias"][0] / 2, top, "ota")
    settle(tech, g, g["cmfb"], max(g["bias"].ring_box.right, g["pcmfb"].ring_box.left) + NEAR, top, "ota")


# -----------------------------------------------------------------------------
# Routing
# -----------------------------------------------------------------------------

def route_all(top_cell, tech, groups):
    g = groups
    router = Router(top_cell, tech, groups)
    tie_supplies(top_cell, tech, router, groups)

    # mirror node to the input pair, on the mirror's own gate jumper
    for net in ("d1a", "d1b"):
        jumper = g["mirror"].primitive.jumpers.get(net, [])
        prefer = jumper[0].transformed(g["mirror"].trans).center().x if jumper else None
        router.route(net, [nearest_pin(g["mirror"], net, -1e3), nearest_pin(g["input"], net, 1e3)], prefer)

    # outputs, then the other nets of the signal path
    for net, side in (("outp", "ncas_a"), ("outn", "ncas_b")):
        router.route(net, [nearest_pin(g["mirror"], net, -1e3), nearest_pin(g[side], net, 1e3)])
    router.route("tail", [nearest_pin(g["input"], "tail", -1e3), nearest_pin(g["bias"], "tail", 1e3)])
    for net, side in (("np", "ncas_a"), ("nn", "ncas_b")):
        router.route(net, [nearest_pin(g[side], net, -1e3), nearest_pin(g["steer"], net, 1e3),
                           nearest_pin(g["bias"], net, 1e3)])
    router.route("cmfb", [nearest_pin(g["steer"], "cmfb", 1e3), nearest_pin(g["pcmfb"], "cmfb", -1e3)])
    for net in ("cs", "cv"):
        router.route(net, [nearest_pin(g["pcmfb"], net, -1e3), nearest_pin(g["cmfb"], net, 1e3)])
    for net in ("cta", "ctb"):
        router.route(net, [nearest_pin(g["cmfb"], net, 1e3), nearest_pin(g["bias"], net, 1e3)])

    # bias nets and ports
    router.route("vbpc", [nearest_pin(g["mirror"], "vbpc", 1e3), nearest_pin(g["pbias"], "vbpc", 1e3),
                          nearest_pin(g["bias"], "vbpc", 1e3)])
    router.route("vbnc", [nearest_pin(g["ncas_a"], "vbnc", -1e3), nearest_pin(g["ncas_b"], "vbnc", -1e3),
                          nearest_pin(g["pbias"], "vbnc", 1e3), nearest_pin(g["nbias"], "vbnc", 1e3)])
    router.route("ibias", [nearest_pin(g["bias"], "ibias", -1e3)])
    for net in ("inp", "inn"):
        router.route(net, [nearest_pin(g["input"], net, -1e3)])
    for net in ("sense_p", "sense_n", "vcm"):
        router.route(net, [nearest_pin(g["cmfb"], net, -1e3)])
    for net, tap in (("vdd", "ntap"), ("vss", "ptap")):
        router.route(net, [group.ring.pins[net] for group in groups.values() if group.tap == tap])
    return router


# -----------------------------------------------------------------------------
# Top level
# -----------------------------------------------------------------------------

def draw(layout, tech, sizes):
    """The block drawn into layout; its top cell and router."""
    top_cell = layout.create_cell("ota")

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
