# -----------------------------------------------------------------------------
# test_tech.py      kit layer and rule reader
# -----------------------------------------------------------------------------

import json

import pytest

from conftest import CASES, edit_rules
from pohl.errors import DesignError
from pohl.tech import KIT, LAYER_FILE, RULE_FILE, Tech, TechError


# -----------------------------------------------------------------------------
# Normal reads
# -----------------------------------------------------------------------------

def test_layers_and_rules(tech):
    assert (tech.layer("Metal1").layer, tech.layer("Metal1").datatype) == (8, 0)
    assert (tech.layer("Activ").layer, tech.layer("Activ").datatype) == (1, 0)
    assert (tech.label_layer("Metal1").layer, tech.label_layer("Metal1").datatype) == (8, 25)
    assert (tech.label_layer("Metal2").layer, tech.label_layer("Metal2").datatype) == (10, 25)
    assert tech.rule("Cnt.a") == tech.rule("Cnt_a") == pytest.approx(0.16)
    assert tech.rule("nmos_minW") == pytest.approx(0.15)
    assert tech.grid == pytest.approx(0.005)


def test_copy_reads_like_the_kit(kit_copy, tech):
    copy = Tech(kit_copy)
    assert copy.rule("M1_d") == tech.rule("M1_d")
    assert copy.layer("Via1") == tech.layer("Via1")


def test_snap(tech):
    assert tech.snap(0.0675) == pytest.approx(0.065)
    assert tech.snap(0.0675, up=True) == pytest.approx(0.07)
    assert tech.snap(0.13) == pytest.approx(0.13)
    assert tech.snap(-0.0675) == pytest.approx(-0.07)


# -----------------------------------------------------------------------------
# Missing and garbled kit files
# -----------------------------------------------------------------------------

def test_missing_root_fails(tmp_path):
    with pytest.raises(TechError, match=r"PDK_ROOT=.*nokit holds no ihp-sg13g2 kit .*; set PDK_ROOT"):
        Tech(tmp_path / "nokit")


@pytest.mark.parametrize("name, match", [(LAYER_FILE, "sg13g2.lyp is missing"),
                                         (RULE_FILE, "sg13g2_tech.json is missing")])
def test_missing_kit_file_fails(kit_copy, name, match):
    (kit_copy / KIT / name).unlink()
    with pytest.raises(TechError, match=match):
        Tech(kit_copy)


@pytest.mark.parametrize("name, text, match", [
    (LAYER_FILE, (CASES / "garbled.lyp").read_text(), "sg13g2.lyp is garbled"),
    (LAYER_FILE, "<layer-properties></layer-properties>", "garbled: no Metal1.drawing"),
    (RULE_FILE, (CASES / "garbled_tech.json").read_text(), "sg13g2_tech.json is garbled"),
    (RULE_FILE, json.dumps({"Layers": {}}), "garbled: no techParams"),
])
def test_garbled_kit_file_fails(kit_copy, name, text, match):
    (kit_copy / KIT / name).write_text(text)
    with pytest.raises(TechError, match=match):
        Tech(kit_copy)


def test_tech_error_is_a_design_error():
    assert issubclass(TechError, DesignError)


# -----------------------------------------------------------------------------
# Missing names and values
# -----------------------------------------------------------------------------

def test_missing_layer_name_fails(tech):
    with pytest.raises(TechError, match="layer Metal9.drawing is not in the layer file"):
        tech.layer("Metal9")


def test_missing_rule_fails(tech):
    with pytest.raises(TechError, match="rule Cnt.z is not in the rule file"):
        tech.rule("Cnt.z")


def test_removed_rule_fails(kit_copy):
    path = kit_copy / KIT / RULE_FILE
    data = json.loads(path.read_text())
    del data["techParams"]["M1_d"]
    path.write_text(json.dumps(data))
    with pytest.raises(TechError, match="rule M1.d is not in the rule file"):
        Tech(kit_copy).rule("M1.d")


def test_rule_that_is_no_number_fails(kit_copy):
    edit_rules(kit_copy, Cnt_a="wide")
    with pytest.raises(TechError, match="rule Cnt_a = 'wide'.* is not a number"):
        Tech(kit_copy).rule("Cnt_a")


def test_rule_with_unit_is_read(kit_copy):
    edit_rules(kit_copy, nmos_minW="0.25u")
    assert Tech(kit_copy).rule("nmos_minW") == pytest.approx(0.25)
