# -----------------------------------------------------------------------------
# conftest.py      shared fixtures of the library tests
# -----------------------------------------------------------------------------

import json
import re
import shutil
import tomllib
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from pohl.assemble import load_block
from pohl.tech import KIT, LAYER_FILE, RULE_FILE, default_tech
from sizing.space import dump

CASES = Path(__file__).parent / "cases"
BLOCKS = Path(__file__).resolve().parents[1] / "blocks"
DEVICE = re.compile(r"^XM(\d+) (\S+) (\S+) (\S+) (\S+) (\S+) w=([\d.]+)u l=([\d.]+)u ng=1$")
LENGTH = re.compile(r"^([\d.]+)u$")


def block_layout(name):
    """The layout module of a block under blocks/."""
    return load_block(BLOCKS / name / "layout.py")


def require(tool):
    """A tool that a test runs must be on PATH; a missing one fails, never skips."""
    if shutil.which(tool) is None:
        pytest.fail(f"{tool} is not on PATH", pytrace=False)


@pytest.fixture
def ngspice():
    require("ngspice")


@pytest.fixture
def tech():
    return default_tech()


@pytest.fixture
def layout(tech):
    layout = db.Layout()
    layout.dbu = tech.dbu
    return layout


@pytest.fixture
def kit_copy(tmp_path, tech):
    """A kit root in tmp_path holding copies of the two files that Tech reads."""
    root = tmp_path / "pdk"
    for name in (LAYER_FILE, RULE_FILE):
        target = root / KIT / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(tech.kit / name, target)
    return root


def edit_rules(root, **changes):
    """Change techParams entries of a copied kit."""
    path = root / KIT / RULE_FILE
    data = json.loads(path.read_text())
    data["techParams"].update(changes)
    path.write_text(json.dumps(data))


def devices(primitive):
    """Device lines as (drain, gate, source, bulk, model, w, l) tuples, in finger order."""
    parsed = []
    for line in primitive.devices:
        match = DEVICE.match(line)
        assert match, f"device line not understood: {line}"
        drain, gate, source, bulk, model, w, l = match.groups()[1:]
        parsed.append((drain, gate, source, bulk, model, float(w), float(l)))
    return parsed


def write_sizes(path, base, drop=(), **groups):
    """A copy of a sizes file with some entries of some groups changed and the
    groups in drop left out; a units table is merged, not replaced."""
    sizes = tomllib.loads(Path(base).read_text())
    for group in drop:
        del sizes[group]
    for group, values in groups.items():
        for key, value in values.items():
            if isinstance(value, dict):
                sizes[group].setdefault(key, {}).update(value)
            else:
                sizes[group][key] = value
    path.write_text(dump(sizes))
    return path


def region(cell, tech, name):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(tech.layer(name))))


def port_labels(cell, tech, metals):
    """Metal of each label in the cell itself, each checked to lie on its metal."""
    layout = cell.layout()
    labels = {}
    for metal in metals:
        shapes = db.Region(cell.shapes(layout.layer(tech.layer(metal))))
        for shape in cell.shapes(layout.layer(tech.label_layer(metal))).each():
            spot = db.Box(shape.text_pos.x - 1, shape.text_pos.y - 1, shape.text_pos.x + 1, shape.text_pos.y + 1)
            assert not (shapes & db.Region(spot)).is_empty(), f"label {shape.text_string} is not on {metal}"
            labels[shape.text_string] = metal
    return labels


def covered(cell, tech, name, box):
    """Whether a DBox lies wholly on the named layer of the cell, subcells included."""
    shape = db.Region(box.to_itype(cell.layout().dbu))
    return (shape - region(cell, tech, name)).is_empty()


# -----------------------------------------------------------------------------
# Finger counts
# -----------------------------------------------------------------------------

def length(text):
    match = LENGTH.match(text.split("=")[1])
    assert match, f"size not understood: {text}"
    return round(float(match.group(1)), 4)


def finger_counts(lines):
    """MOS fingers per (drain and source, gate, bulk, w, l) of netlist lines,
    each line one finger; other lines are passed over."""
    fingers = Counter()
    for line in lines:
        fields = line.split()
        if len(fields) < 9 or not fields[5].startswith("sg13_lv_"):
            continue
        _, drain, gate, source, bulk, _, w, l, ng, *_ = fields
        assert ng == "ng=1", f"a line holds several fingers: {line}"
        fingers[(tuple(sorted((drain, source))), gate, bulk, length(w), length(l))] += 1
    return fingers


def drawn_fingers(groups):
    """finger_counts of the device lines of every group's primitive."""
    return finger_counts(line for group in groups.values() for line in group.primitive.devices)
