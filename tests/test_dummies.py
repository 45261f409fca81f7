# -----------------------------------------------------------------------------
# test_dummies.py      every dummy gate on the rail holding it off
# -----------------------------------------------------------------------------

import tomllib
from pathlib import Path

import pytest

from pohl.render import load_sizes, render

ROOT = Path(__file__).resolve().parents[1]
# blocks that draw transistors of their own, not only child cells
BLOCKS = sorted(path.parent.name for path in (ROOT / "blocks").glob("*/sizes.toml")
                if any(entry.get("device") in ("nmos", "pmos")
                       for entry in tomllib.loads(path.read_text()).values() if isinstance(entry, dict)))
RAIL = {"sg13_lv_nmos": "vss", "sg13_lv_pmos": "vdd"}


def dummies(block):
    """(name, drain, gate, source, bulk, model) of each dummy line of a rendered block."""
    folder = ROOT / "blocks" / block
    text = render((folder / f"{block}.spice").read_text(), load_sizes(folder / "sizes.toml"))
    found = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[0].upper().startswith("XD") and fields[5] in RAIL:
            found.append(tuple(fields[:6]))
    return found


@pytest.mark.parametrize("block", BLOCKS)
def test_every_dummy_gate_is_on_its_rail(block):
    found = dummies(block)
    assert found, f"{block} has no dummy lines"
    wrong = [line for line in found if line[2] != RAIL[line[5]]]
    assert not wrong, f"dummies of {block} gated off the rail: {wrong}"


def test_blocks_are_found():
    assert {"ota", "trimcap", "integrator"} <= set(BLOCKS)
