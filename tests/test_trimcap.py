# -----------------------------------------------------------------------------
# test_trimcap.py      trim array netlist, layout and switch bench
# -----------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from conftest import block_layout, region, write_sizes
from pohl.errors import DesignError
from pohl.render import load_sizes, render
from sizing.corners import header, load_corners, spiceinit

ROOT = Path(__file__).resolve().parents[1]
TRIMCAP = ROOT / "blocks" / "trimcap"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")
GDS = re.compile(r"^@n\.(\S+)\[gds\]\s*=\s*(\S+)\s*$")

trimcap_layout = block_layout("trimcap")

needs_ngspice = pytest.mark.usefixtures("ngspice")


def netlist(sizes_path=TRIMCAP / "sizes.toml"):
    return render((TRIMCAP / "trimcap.spice").read_text(), load_sizes(sizes_path))


def run_deck(folder, corner, body, netlist_text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "trimcap.spice").write_text(netlist_text)
    title, rest = body.split("\n", 1)
    (folder / "run.sp").write_text(f"{title}\n{header(load_corners()[corner])}.include trimcap.spice\n{rest}")
    return subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300)


def figures(result):
    found = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            found.setdefault(match.group(1), []).append(float(match.group(2)))
    return found


# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------

def test_capacitor_lines_carry_only_w_and_l():
    unit = load_sizes(TRIMCAP / "sizes.toml")["unit"]
    counts = unit["units"]
    units = [line for line in netlist().splitlines() if " cap_cmim " in line]
    assert len(units) == sum(counts.values())
    assert all(line.split()[-2:] == [f"w={unit['w']:g}u", f"l={unit['l']:g}u"] for line in units)
    plates = [line.split()[2] for line in units]
    assert plates.count("out") == counts["fixed"] and plates.count("p1") == counts["b1"] == 1
    assert plates.count("p2") == counts["b2"] == 2 and plates.count("p4") == counts["b3"] == 4
    assert all(line.split()[1] == "in" for line in units)


def test_switch_pmos_sits_on_out():
    lines = [line.split() for line in netlist().splitlines() if line.startswith("XMS") and "pmos" in line]
    assert lines and all(fields[4] == "out" for fields in lines)


# -----------------------------------------------------------------------------
# Switch bench
# -----------------------------------------------------------------------------

@needs_ngspice
def test_switch_bench_matches_operating_point(tmp_path):
    """The bench's figure against 1/sum(gds) of the gate's fingers at the
    kit's operating point, at cold where the PMOS carries most of it."""
    text = (ROOT / "benches" / "switch.sp").read_text()
    result = run_deck(tmp_path / "bench", "cold", text, netlist())
    ron = figures(result)["ron_kohm"]
    assert len(ron) == 3

    fingers = [line.split()[0].lower() for line in netlist().splitlines()
               if re.match(r"XMS1[NP]", line)]
    probes = "\n".join(f"print @n.xdut.{name}.n{'sg13_lv_pmos' if 'p' in name[4:] else 'sg13_lv_nmos'}[gds]"
                       for name in fingers)
    body = "\n".join([
        "* operating point of the first switch",
        "Vdd vdd 0 {vdd}", "Vb1 b1 0 {vdd}", "Vb2 b2 0 {vdd}", "Vb3 b3 0 {vdd}",
        "Vin in 0 0.6", "Vout out 0 0.6", "Xdut in out b1 b2 b3 vdd 0 trimcap",
        ".control", "op", probes, ".endc", ".end", ""])
    result = run_deck(tmp_path / "hand", "cold", body, netlist())
    conductances = [float(match.group(2)) for match in map(GDS.match, result.stdout.splitlines()) if match]
    assert len(conductances) == len(fingers) == 4
    hand = 1e-3 / sum(conductances)
    assert ron[0] == pytest.approx(hand, rel=0.03)
    assert 1.0 < hand < 5.0


@needs_ngspice
def test_switch_bench_fails_without_plate_node(tmp_path):
    text = (ROOT / "benches" / "switch.sp").read_text()
    broken = netlist().replace(" p4 ", " q4 ")
    result = run_deck(tmp_path, "typical", text, broken)
    assert len(figures(result).get("ron_kohm", [])) < 3


# -----------------------------------------------------------------------------
# Layout
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    path = tmp_path_factory.mktemp("trimcap") / "trimcap.gds"
    trimcap_layout.build(TRIMCAP / "sizes.toml", path)
    layout = db.Layout()
    layout.read(str(path))
    return layout


def test_every_port_labelled(built, tech):
    top = built.top_cell()
    labels = set()
    for metal in ("Metal2", "Metal3", "Metal4"):
        for shape in top.shapes(built.layer(tech.label_layer(metal))).each():
            spot = db.Region(shape.text.bbox().enlarged(1, 1))
            assert not (region(top, tech, metal) & spot).is_empty(), f"{shape.text_string} is off {metal}"
            labels.add(shape.text_string)
    assert labels == set(trimcap_layout.PORTS)


def test_switch_pmos_has_own_well(built, tech):
    """The switch PMOS well and the inverter well are apart."""
    wells = region(built.top_cell(), tech, "NWell").merged()
    assert wells.count() >= 2


def test_odd_switch_fingers_refused(tmp_path):
    sizes = write_sizes(tmp_path / "sizes.toml", TRIMCAP / "sizes.toml", switch_p={"fingers": 3})
    with pytest.raises(DesignError, match="switch_p has 3 fingers"):
        trimcap_layout.build(sizes, tmp_path / "trimcap.gds")


def test_unit_branches_checked(tmp_path):
    sizes = write_sizes(tmp_path / "sizes.toml", TRIMCAP / "sizes.toml", unit={"units": {"b4": 8}})
    with pytest.raises(DesignError, match="needs the branches"):
        trimcap_layout.build(sizes, tmp_path / "trimcap.gds")
