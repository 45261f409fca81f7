# -----------------------------------------------------------------------------
# test_grid.py      grid routes between small made-up block cells
# -----------------------------------------------------------------------------

import klayout.db as db
import pytest

from conftest import region
from pohl.errors import DesignError
from pohl.grid import APART, LAYERS, PITCH, Grid, Wiring, check_strap, check_wire, connectivity, read_block
from pohl.route import box, draw, label

MARGIN = 4.2                        # um of grid around the blocks
EAST   = db.DVector(20.0, 6.0)      # um from the west block to the east block

PORTS = {"a": box(0.0, 0.0, 4.0, 0.5), "b": box(0.0, 3.0, 4.0, 3.5)}


# -----------------------------------------------------------------------------
# Made-up blocks
# -----------------------------------------------------------------------------

def block_cell(layout, tech, name, ports):
    cell = layout.create_cell(name)
    for net, shape in ports.items():
        draw(cell, tech, "Metal2", shape)
        label(cell, tech, "Metal2", net, shape.center())
    return cell


def placed(layout, tech):
    """A west and an east block, each with Metal2 ports a and b, in a top cell."""
    instances = {"west": read_block(block_cell(layout, tech, "west", PORTS), tech),
                 "east": read_block(block_cell(layout, tech, "east", PORTS), tech, db.DTrans(EAST))}
    top = layout.create_cell("top")
    for instance in instances.values():
        top.insert(db.DCellInstArray(instance.cell.cell_index(), instance.trans))
    return top, instances


def route(wiring, *nets):
    for net in nets:
        wiring.route(net, [wiring.terminal("west", net), wiring.terminal("east", net)])
        wiring.label(net)
    wiring.finish()


def nets_at(top, tech, points):
    """The extracted net under each Metal2 point of the flattened top cell."""
    extractor, layers = connectivity(top, tech)
    found = []
    for point in points:
        net = extractor.probe_net(layers["Metal2"], point)
        assert net is not None, f"no Metal2 net at {point}"
        found.append(net.cluster_id)
    return found


def ends(net):
    centre = PORTS[net].center()
    return [centre, centre + EAST]


# -----------------------------------------------------------------------------
# Routes
# -----------------------------------------------------------------------------

def test_two_blocks_joined_one_net_each(layout, tech):
    top, instances = placed(layout, tech)
    wiring = Wiring(top, tech, instances, MARGIN)
    route(wiring, "a", "b")
    west_a, east_a, west_b, east_b = nets_at(top, tech, ends("a") + ends("b"))
    assert west_a == east_a and west_b == east_b and west_a != west_b
    assert wiring.labelled == {"a", "b"}

    # the east ports sit higher, so every route turns through Via4
    cuts = region(top, tech, "Via4")
    assert not cuts.is_empty()
    assert (cuts - region(top, tech, "Metal4")).is_empty() and (cuts - region(top, tech, "Metal5")).is_empty()


def test_keep_out_free_of_grid_metal(layout, tech):
    top, instances = placed(layout, tech)
    zone = box(6.0, -3.0, 14.0, 4.0)
    wiring = Wiring(top, tech, instances, MARGIN, [zone])
    route(wiring, "a")
    west, east = nets_at(top, tech, ends("a"))
    assert west == east
    keep = db.Region(zone.to_itype(layout.dbu))
    for metal in ("Metal4", "Metal5"):
        assert not region(top, tech, metal).is_empty()
        assert (region(top, tech, metal) & keep).is_empty(), f"{metal} enters the keep-out"


def test_net_without_room_fails(layout, tech):
    top, instances = placed(layout, tech)
    wall = box(8.0, -100.0, 12.0, 100.0)
    wiring = Wiring(top, tech, instances, MARGIN, [wall])
    with pytest.raises(DesignError, match="no room to route net a on the grid"):
        wiring.route("a", [wiring.terminal("west", "a"), wiring.terminal("east", "a")])


def test_port_without_room_fails(layout, tech):
    top, instances = placed(layout, tech)
    cover = instances["west"].extent().enlarged(MARGIN, MARGIN)
    wiring = Wiring(top, tech, instances, MARGIN, [cover])
    with pytest.raises(DesignError, match="no room to reach net a of block west from the routing grid"):
        wiring.terminal("west", "a")


def test_block_without_the_label_fails(layout, tech):
    top, instances = placed(layout, tech)
    wiring = Wiring(top, tech, instances, MARGIN)
    with pytest.raises(DesignError, match="block west has no label c"):
        wiring.terminal("west", "c")
    with pytest.raises(DesignError, match="block east has no labelled net c"):
        wiring.access("east", "c", (EAST.x, EAST.y))


# -----------------------------------------------------------------------------
# Straps, wide wires and corridors
# -----------------------------------------------------------------------------

def test_ports_joined_through_a_strap(layout, tech):
    top, instances = placed(layout, tech)
    wiring = Wiring(top, tech, instances, MARGIN)
    strap = box(-3.0, -3.98, 27.0, -2.98)       # the grid line at y = -3.0 lies 0.02 um inside its top edge
    wiring.label("a", wiring.strap("a", "Metal4", strap))
    for name in ("west", "east"):
        wiring.route("a", [wiring.terminal(name, "a")])
    wiring.finish()
    extractor, layers = connectivity(top, tech)
    probes = [("Metal2", spot) for spot in ends("a")] + [("Metal4", strap.center())]
    assert len({extractor.probe_net(layers[metal], spot).cluster_id for metal, spot in probes}) == 1

    # every Via4 enclosed on Metal4, none hanging over the strap's edge
    cuts = region(top, tech, "Via4")
    assert not cuts.is_empty()
    assert (cuts.sized(int(tech.rule("Vn_c") / layout.dbu)) - region(top, tech, "Metal4")).is_empty()


@pytest.mark.parametrize("check, least, most, width, message", [
    (check_strap, 0.38, 10.0, 0.375, "below the 0.38 um least width of a strap"),
    (check_strap, 0.38, 10.0, 10.01, "above 10 um"),
    (check_strap, 0.38, 10.0, 1.0025, "off the 0.005 um grid"),
    (check_wire, 0.2, 0.36, 0.19, "outside the 0.2 to 0.36 um"),
    (check_wire, 0.2, 0.36, 0.37, "outside the 0.2 to 0.36 um"),
    (check_wire, 0.2, 0.36, 0.305, "no even number of 0.005 um grid steps"),
], ids=["strap_narrow", "strap_wide", "strap_off_grid", "wire_narrow", "wire_wide", "wire_off_grid"])
def test_width_just_past_its_limits_fails(tech, check, least, most, width, message):
    check(tech, "w", least)
    check(tech, "w", most)
    with pytest.raises(DesignError, match=message):
        check(tech, "w", width)


def test_widened_net_drawn_at_its_width(layout, tech):
    top, instances = placed(layout, tech)
    wiring = Wiring(top, tech, instances, MARGIN)
    wiring.widen("a", 0.3)
    route(wiring, "a")
    for metal in ("Metal3", *LAYERS):
        wires = db.Region(top.shapes(layout.layer(tech.layer(metal))))
        assert not wires.is_empty() and wires.width_check(300).is_empty(), f"{metal} narrower than 0.3 um"


def test_route_stays_within_its_corridor(layout, tech):
    top, instances = placed(layout, tech)
    wiring = Wiring(top, tech, instances, MARGIN)
    terminals = [wiring.terminal("west", "a"), wiring.terminal("east", "a")]
    corridor = [box(-4.5, -4.5, 28.5, -2.1), box(-4.5, -4.5, 8.1, 14.1), box(16.5, -4.5, 28.5, 14.1)]
    wiring.route("a", terminals, within=corridor)
    for layer, i, j in wiring.used["a"]:
        point = wiring.grid.point((i, j))
        assert any(zone.contains(point) for zone in corridor), f"{LAYERS[layer]} at {point} leaves the corridor"
    with pytest.raises(DesignError, match="no room to route net b"):
        wiring.route("b", [wiring.terminal("west", "b"), wiring.terminal("east", "b")], within=corridor[1:])


def test_nets_kept_apart_never_come_near(layout, tech):
    top, instances = placed(layout, tech)
    wiring = Wiring(top, tech, instances, MARGIN)
    route(wiring, "a")
    wiring.route("b", [wiring.terminal("west", "b"), wiring.terminal("east", "b")], apart=["a"])
    for _, i, j in wiring.used["b"]:
        assert all(max(abs(i - k), abs(j - m)) > APART for _, k, m in wiring.used["a"])


# -----------------------------------------------------------------------------
# Grid arithmetic
# -----------------------------------------------------------------------------

def test_grid_nodes_cover_the_area(tech):
    grid = Grid(tech, box(-1.0, 0.0, 6.0, 6.0))
    assert grid.x(0) == pytest.approx(-1.2) and grid.y(0) == 0.0
    assert (grid.nx, grid.ny) == (13, 11)
    assert grid.x(grid.nx - 1) >= 6.0 > grid.x(grid.nx - 2)


def test_wiring_grid_reaches_the_margin(layout, tech):
    top, instances = placed(layout, tech)
    grid = Wiring(top, tech, instances, MARGIN).grid
    assert grid.x(0) <= -MARGIN and grid.y(0) <= -MARGIN
    assert grid.x(grid.nx - 1) >= EAST.x + 4.0 + MARGIN and grid.y(grid.ny - 1) >= EAST.y + 3.5 + MARGIN


def test_snap_rounds_to_the_nearer_node(tech):
    grid = Grid(tech, box(0.0, 0.0, 6.0, 6.0))
    assert grid.snap_x(PITCH / 2 - 0.01) == 0 and grid.snap_x(PITCH / 2 + 0.01) == 1
    assert grid.snap_y(6.0 + PITCH / 2 - 0.01) == grid.ny - 1
    assert grid.snap_y(6.0 + PITCH / 2 + 0.01) == grid.ny


def test_span_just_inside_and_past_the_edge(tech):
    grid = Grid(tech, box(0.0, 0.0, 6.0, 6.0))
    last = grid.nx - 1
    inside = grid.span(box(6.19, 1.0, 6.3, 1.0), 0.2)
    assert (inside[0].start, inside[0].stop) == (last, last + 1)
    past = grid.span(box(6.21, 1.0, 6.3, 1.0), 0.2)
    assert past[0].start >= past[0].stop
    grid.block(0, box(6.21, 1.0, 6.3, 1.0), 0.2)
    assert not grid.blocked.any()
    assert grid.usable(0, (last, 0), 0) and not grid.usable(0, (last + 1, 0), 0)


def test_pitch_below_two_pads_fails(tech):
    pad = max(tech.rule("Vn_a") + 2 * tech.rule("Vn_c1"), tech.rule("Mn_d") ** 0.5)
    least = tech.snap(pad, up=True) + tech.rule("Mn_b")
    Grid(tech, box(0.0, 0.0, 6.0, 6.0), least)
    with pytest.raises(DesignError, match="below two via pads and Mn.b"):
        Grid(tech, box(0.0, 0.0, 6.0, 6.0), least - tech.grid)
