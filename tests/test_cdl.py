# -----------------------------------------------------------------------------
# test_cdl.py      netlists for the kit's LVS deck
# -----------------------------------------------------------------------------

import pytest

from pohl import cdl
from pohl.errors import DesignError

NETLIST = """* a cell
.subckt cell a b vdd vss
+ extra
XM1 a b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.1p as=0.1p pd=1u ps=1u
XC1 a b cap_cmim w=1.75u l=1.75u
XR1 a n1 vss rppd w=2u l=36u
X2 a b vss child
.ends cell
"""


def test_kit_devices_become_cards_and_cells_stay_calls():
    lines = cdl.convert(NETLIST).splitlines()
    assert "MM1 a b vss vss sg13_lv_nmos w=1u l=0.13u" in lines
    assert "CC1 a b cap_cmim w=1.75u l=1.75u" in lines
    assert "RR1 a n1 vss rppd w=2u l=36u" in lines
    assert "X2 a b vss child" in lines and "+ extra" in lines
    assert cdl.children(NETLIST) == {"child"}


@pytest.mark.parametrize("line, message", [
    ("XM1 a b vss sg13_lv_pmos w=1u l=0.13u", "needs 4 nets, not 3"),
    ("XC1 a b cap_cmim w=1u", "no w and l"),
    ("XR1 a b rppd w=2u l=3u", "needs 3 nets, not 2"),
])
def test_a_garbled_device_fails(line, message):
    with pytest.raises(DesignError, match=message):
        cdl.convert(line)


def test_a_continued_device_line_fails():
    with pytest.raises(DesignError, match="continued device line"):
        cdl.convert("XM1 a b c d sg13_lv_nmos w=1u l=1u\n+ m=2\n")


def test_an_unknown_model_stays_a_call():
    assert cdl.convert("XM1 a b c d nokit_nmos w=1u l=1u").strip() == "XM1 a b c d nokit_nmos w=1u l=1u"


def test_a_missing_child_netlist_fails(tmp_path):
    (tmp_path / "cell.spice").write_text(NETLIST)
    with pytest.raises(DesignError, match="child.spice of cell child is missing"):
        cdl.collect("cell", tmp_path)
    (tmp_path / "child.spice").write_text(".subckt child a b vss\nXR1 a b vss rppd w=2u l=3u\n.ends child\n")
    text = cdl.collect("cell", tmp_path)
    assert text.index(".subckt cell") < text.index(".subckt child") and "RR1 a b vss rppd" in text
