# -----------------------------------------------------------------------------
# test_resistor.py      rppd strings: shapes, netlists and limits
# -----------------------------------------------------------------------------

import json
import re
import shutil
import subprocess
import tomllib

import klayout.db as db
import numpy as np
import pytest

from conftest import CASES, covered, edit_rules, region
from pohl.errors import DesignError
from pohl.gallery import INPUT_SEGMENT_L, INPUT_SEGMENTS, INPUT_W, build_cell
from pohl.resistor import resistor_string, segment_resistance
from pohl.tech import KIT, RULE_FILE, Tech, TechError
from sizing.corners import header, load_corners, spiceinit

STRINGS = tomllib.loads((CASES / "resistor_strings.toml").read_text())["string"]
DEVICE = re.compile(r"^XR(\d+) (\S+) (\S+) (\S+) rppd w=([\d.]+)u l=([\d.]+)u$")
FIGURE = re.compile(r"^resistance = ([-+0-9.eE]+)\s*$", re.M)


def case_id(case):
    return f"{case.get('connection', 'series')}-{case['segments']}x{case['w']}x{case['segment_l']}"


def draw_case(layout, tech, case):
    case = dict(case)
    if "ends" in case:
        case["ends"] = tuple(case["ends"])
    return resistor_string(layout, "string", tech=tech, **case)


# -----------------------------------------------------------------------------
# Drawn and listed networks
# -----------------------------------------------------------------------------

def listed(primitive):
    """Device lines as (first, second, bulk, w, l), in bar order."""
    parsed = []
    for line in primitive.devices:
        match = DEVICE.match(line)
        assert match, f"device line not understood: {line}"
        first, second, bulk, w, l = match.groups()[1:]
        parsed.append((first, second, bulk, float(w), float(l)))
    return parsed


def drawn(primitive, tech):
    """Bars from left to right as (bottom node, top node, w, l), read from the
    PolyRes bodies and the Metal1 on their head contacts; Metal1 under a pin
    takes the pin's net."""
    cell = primitive.cell
    dbu = cell.layout().dbu
    bodies = sorted((polygon.bbox().to_dtype(dbu) for polygon in region(cell, tech, "PolyRes").merged().each()),
                    key=lambda body: body.left)
    metal = [db.Region(polygon) for polygon in region(cell, tech, "Metal1").merged().each()]
    contacts = region(cell, tech, "Cont")

    names = {}
    for net, pins in primitive.pins.items():
        for pin in pins:
            for index, piece in enumerate(metal):
                if not (piece & db.Region(pin.to_itype(dbu))).is_empty():
                    assert names.get(index, net) == net, f"Metal1 piece {index} is under two nets"
                    names[index] = net

    def node(area):
        heads = contacts & db.Region(area.to_itype(dbu))
        assert not heads.is_empty(), f"no contact in {area}"
        touched = [index for index, piece in enumerate(metal) if not (piece & heads).is_empty()]
        assert len(touched) == 1 and (heads - metal[touched[0]]).is_empty(), f"contacts in {area} are not on one piece"
        return names.get(touched[0], f"joint{touched[0]}")

    bars = []
    for body in bodies:
        below = db.DBox(body.left, body.bottom - 1, body.right, body.bottom)
        above = db.DBox(body.left, body.top, body.right, body.top + 1)
        bars.append((node(below), node(above), round(body.width(), 4), round(body.height(), 4)))
    return bars


def between(branches, start, end):
    """Resistance between two nodes of a network of (node, node, ohms)."""
    branches = [branch for branch in branches if branch[0] != branch[1]]
    nodes = sorted({node for branch in branches for node in branch[:2]})
    assert start in nodes and end in nodes, f"{start} or {end} is not in the network"
    index = {node: number for number, node in enumerate(n for n in nodes if n != end)}
    conductance = np.zeros((len(index), len(index)))
    for one, other, ohms in branches:
        for node, far in ((one, other), (other, one)):
            if node != end:
                conductance[index[node], index[node]] += 1 / ohms
                if far != end:
                    conductance[index[node], index[far]] -= 1 / ohms
    current = np.zeros(len(index))
    current[index[start]] = 1.0
    return float(np.linalg.solve(conductance, current)[index[start]])


# -----------------------------------------------------------------------------
# Strings
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("case", STRINGS, ids=case_id)
def test_dummy_bar_at_each_end(layout, tech, case):
    primitive = draw_case(layout, tech, case)
    dummy = case.get("dummy_net", "vss")
    bars = drawn(primitive, tech)
    assert len(bars) == case["segments"] + 2
    assert bars[0][:2] == bars[-1][:2] == (dummy, dummy)
    if dummy not in case.get("ends", ()):
        assert all(dummy not in bar[:2] for bar in bars[1:-1])

    lines = listed(primitive)
    assert len(lines) == len(bars)
    assert lines[0][:2] == lines[-1][:2] == (dummy, dummy)
    assert all(line[2] == case.get("bulk", "vss") for line in lines)


@pytest.mark.parametrize("case", STRINGS, ids=case_id)
def test_netlist_matches_the_drawn_resistance(layout, tech, case):
    primitive = draw_case(layout, tech, case)
    first, last = case.get("ends", ("a", "b"))
    bars = drawn(primitive, tech)
    lines = listed(primitive)
    assert sorted((w, l) for *_, w, l in bars) == sorted((w, l) for *_, w, l in lines)
    assert all((w, l) == pytest.approx((case["w"], case["segment_l"])) for *_, w, l in bars)

    # squares at the kit's sheet value plus both ends, bar by bar
    sheet = tech.rule("rppdG2_rspec")
    assert sheet == pytest.approx(260)
    drawn_ohms = between([(one, other, segment_resistance(tech, w, l, sheet)) for one, other, w, l in bars],
                         first, last)
    listed_ohms = between([(one, other, segment_resistance(tech, w, l, sheet)) for one, other, _, w, l in lines],
                          first, last)
    bar = segment_resistance(tech, case["w"], case["segment_l"], sheet)
    expected = bar / case["segments"] if case.get("connection") == "parallel" else bar * case["segments"]
    assert drawn_ohms == pytest.approx(expected, rel=1e-9)
    assert listed_ohms == pytest.approx(drawn_ohms, rel=1e-9)


@pytest.mark.parametrize("case", STRINGS, ids=case_id)
def test_ports_and_pins(layout, tech, case):
    primitive = draw_case(layout, tech, case)
    first, last = case.get("ends", ("a", "b"))
    dummy = case.get("dummy_net", "vss")
    assert primitive.ports == list(dict.fromkeys([first, last, dummy, "vss"]))
    lines = primitive.spice.strip().splitlines()
    assert f".subckt string {' '.join(primitive.ports)}" in lines and lines[-1] == ".ends string"

    dbu = layout.dbu
    vias = region(primitive.cell, tech, "Via1")
    for net in {first, last, dummy}:
        assert primitive.pins[net], f"no pin for {net}"
        for pin in primitive.pins[net]:
            assert covered(primitive.cell, tech, "Metal2", pin)
            assert not (vias & db.Region(pin.to_itype(dbu))).is_empty(), f"pin {pin} of {net} has no Via1"
    assert primitive.bbox == primitive.cell.dbbox()


def test_series_bars_alternate_their_joints(layout, tech):
    bars = drawn(resistor_string(layout, "string", 2.0, 4.0, 4, tech=tech), tech)[1:-1]
    assert bars[0][0] == "a" and bars[-1][0] == "b"
    assert bars[0][1] == bars[1][1] and bars[1][0] == bars[2][0] and bars[2][1] == bars[3][1]
    assert len({bars[0][1], bars[1][0], bars[2][1]}) == 3


def test_parallel_bars_share_both_ends(layout, tech):
    primitive = resistor_string(layout, "string", 2.0, 4.0, 3, connection="parallel", tech=tech)
    assert drawn(primitive, tech)[1:-1] == [("a", "b", 2.0, 4.0)] * 3
    assert [line[:2] for line in listed(primitive)[1:-1]] == [("a", "b")] * 3


def test_least_string_of_the_gallery(tech):
    _, spice = build_cell("gallery_resistor_string_min", tech)
    lines = [line for line in spice.splitlines() if line.startswith("XR")]
    assert lines == ["XR0 vss vss vss rppd w=2u l=0.5u", "XR1 a b vss rppd w=2u l=0.5u",
                     "XR2 vss vss vss rppd w=2u l=0.5u"]


# -----------------------------------------------------------------------------
# The 50 kohm input resistor
# -----------------------------------------------------------------------------

def input_ohms(tech):
    layout, spice = build_cell("gallery_resistor_string_input", tech)
    branches = []
    for line in spice.splitlines():
        match = DEVICE.match(line)
        if match:
            first, second, _, w, l = match.groups()[1:]
            branches.append((first, second, segment_resistance(tech, float(w), float(l))))
    return spice, between(branches, "a", "b")


def test_input_resistor_is_50_kohm(tech):
    spice, ohms = input_ohms(tech)
    assert spice.count("\nXR") == INPUT_SEGMENTS + 2
    assert f"w={INPUT_W:g}u l={INPUT_SEGMENT_L:g}u" in spice
    assert ohms == pytest.approx(50e3, rel=0.005)


def test_input_resistor_in_ngspice(tmp_path, tech):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    spice, ohms = input_ohms(tech)
    (tmp_path / ".spiceinit").write_text(spiceinit())
    (tmp_path / "string.spice").write_text(spice)
    deck = "\n".join([
        "* 50 kohm input resistor at the typical corner",
        header(load_corners()["typical"]),
        ".include string.spice",
        "Vin a 0 0.1",
        "X1 a 0 0 gallery_resistor_string_input",
        ".control",
        "op",
        "let ohms = v(a) / (-i(Vin))",
        "echo \"resistance = $&ohms\"",
        ".endc",
        ".end",
        "",
    ])
    (tmp_path / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    match = FIGURE.search(result.stdout)
    assert match, f"ngspice gave no resistance:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}"
    assert float(match.group(1)) == pytest.approx(ohms, rel=1e-4)
    assert float(match.group(1)) == pytest.approx(50e3, rel=0.005)


# -----------------------------------------------------------------------------
# Limits
# -----------------------------------------------------------------------------

LEGAL = dict(w=2.0, segment_l=0.5, segments=1)


@pytest.mark.parametrize("change", [dict(), dict(w=2.005), dict(segment_l=0.505), dict(segments=2),
                                    dict(connection="parallel"), dict(ends=("vss", "b"))])
def test_just_legal(layout, tech, change):
    primitive = resistor_string(layout, "string", tech=tech, **dict(LEGAL, **change))
    assert len(primitive.devices) == dict(LEGAL, **change)["segments"] + 2


@pytest.mark.parametrize("change, message", [
    (dict(w=1.995), "resistor_string: w = 1.995 um is below the minimum 2 um (matching)"),
    (dict(segment_l=0.495), "resistor_string: segment_l = 0.495 um is below the minimum 0.5 um (rppd_minL)"),
    (dict(w=2.002), "resistor_string: w = 2.002 um is off the 0.005 um grid"),
    (dict(segment_l=10.001), "resistor_string: segment_l = 10.001 um is off the 0.005 um grid"),
    (dict(w="2"), "resistor_string: w = '2' is not a number of um"),
    (dict(segments=0), "resistor_string: segments = 0 is below the minimum 1"),
    (dict(segments=2.0), "resistor_string: segments = 2.0 is not a whole number"),
    (dict(connection="star"), "resistor_string: connection = 'star' is not series or parallel"),
    (dict(ends=("a", "a")), "resistor_string: ends = ('a', 'a') must be two different nets"),
    (dict(ends=("a",)), "resistor_string: ends = ('a',) needs two nets"),
    (dict(ends=("a", "1b")), "resistor_string: ends = '1b' is not a net name"),
    (dict(dummy_net="v ss"), "resistor_string: dummy_net = 'v ss' is not a net name"),
    (dict(bulk=None), "resistor_string: bulk = None is not a net name"),
    (dict(segments=3, ends=("a", "n2")), "resistor_string: net n2 is one of the string's own joints n1 to n2"),
])
def test_illegal_parameters(layout, tech, change, message):
    with pytest.raises(DesignError, match=re.escape(message)):
        resistor_string(layout, "string", tech=tech, **dict(LEGAL, **change))


def test_garbled_kit_rule_fails(layout, kit_copy):
    edit_rules(kit_copy, rppd_minW="wide")
    with pytest.raises(TechError, match="rule rppd_minW = 'wide' .* is not a number"):
        resistor_string(layout, "string", tech=Tech(kit_copy), **LEGAL)


def test_missing_kit_rule_fails(layout, kit_copy):
    path = kit_copy / KIT / RULE_FILE
    data = json.loads(path.read_text())
    del data["techParams"]["Rppd_c"]
    path.write_text(json.dumps(data))
    with pytest.raises(TechError, match="rule Rppd_c is not in the rule file"):
        resistor_string(layout, "string", tech=Tech(kit_copy), **LEGAL)
