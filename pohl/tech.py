# -----------------------------------------------------------------------------
# tech.py      kit layer numbers and design rules
# -----------------------------------------------------------------------------

import functools
import json
import math
import os
import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

from pohl.errors import DesignError

KIT = "ihp-sg13g2"
LAYER_FILE = "libs.tech/klayout/tech/sg13g2.lyp"
RULE_FILE = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"
SOURCE = re.compile(r"^\s*(\d+)/(\d+)")
VALUE = re.compile(r"^\s*([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)\s*(u|um)?\s*$")


class TechError(DesignError):
    """A kit file that is missing or garbled, or a layer or rule it lacks."""


class Tech:
    dbu = 0.001

    def __init__(self, pdk_root=None):
        root = pdk_root or os.environ.get("PDK_ROOT")
        if not root:
            raise TechError("no kit root: pass pdk_root or set PDK_ROOT")
        self.kit = Path(root) / KIT
        if not self.kit.is_dir():
            raise TechError(f"PDK_ROOT={root} holds no {KIT} kit ({self.kit} is missing); "
                            f"set PDK_ROOT to the folder that holds {KIT}")
        self.layer_file = self.kit / LAYER_FILE
        self.rule_file = self.kit / RULE_FILE
        self.layers = self._read_layers(self.layer_file)
        self.rules = self._read_rules(self.rule_file)
        self.grid = self.rule("grid")

    # -------------------------------------------------------------------------
    # Kit files
    # -------------------------------------------------------------------------

    @staticmethod
    def _read_layers(path):
        if not path.is_file():
            raise TechError(f"layer file {path} is missing")
        try:
            root = ElementTree.parse(path).getroot()
        except ElementTree.ParseError as error:
            raise TechError(f"layer file {path} is garbled: {error}") from error
        layers = {}
        for entry in root.iter("properties"):
            name, source = entry.findtext("name"), entry.findtext("source")
            match = SOURCE.match(source or "")
            if name and match:
                layers[name.strip()] = (int(match.group(1)), int(match.group(2)))
        if "Metal1.drawing" not in layers:
            raise TechError(f"layer file {path} is garbled: no Metal1.drawing layer in it")
        return layers

    @staticmethod
    def _read_rules(path):
        if not path.is_file():
            raise TechError(f"rule file {path} is missing")
        try:
            rules = json.loads(path.read_text())["techParams"]
        except (json.JSONDecodeError, UnicodeDecodeError) as error:
            raise TechError(f"rule file {path} is garbled: {error}") from error
        except (KeyError, TypeError) as error:
            raise TechError(f"rule file {path} is garbled: no techParams table") from error
        if not isinstance(rules, dict):
            raise TechError(f"rule file {path} is garbled: techParams is not a table")
        return rules

    # -------------------------------------------------------------------------
    # Look-ups
    # -------------------------------------------------------------------------

    def layer(self, name):
        """Layer of a kit name such as Metal1 or Metal1.pin; drawing by default."""
        key = name if "." in name else f"{name}.drawing"
        if key not in self.layers:
            raise TechError(f"layer {key} is not in the layer file {self.layer_file}")
        return db.LayerInfo(*self.layers[key])

    def label_layer(self, metal):
        """Text layer that LVS reads for labels on a metal."""
        return self.layer(f"{metal}.text")

    def rule(self, key):
        """Rule value in um, by key as Cnt.a or Cnt_a."""
        name = key.replace(".", "_")
        if name not in self.rules:
            raise TechError(f"rule {key} is not in the rule file {self.rule_file}")
        value = self.rules[name]
        if isinstance(value, (int, float)) and not isinstance(value, bool):
            return float(value)
        match = VALUE.match(str(value))
        if not match:
            raise TechError(f"rule {key} = {value!r} in {self.rule_file} is not a number")
        return float(match.group(1))

    def snap(self, value, up=False):
        """Value on the manufacturing grid, rounded down unless up is set."""
        steps = value / self.grid
        count = round(steps)
        if abs(steps - count) > 1e-6:
            count = math.ceil(steps) if up else math.floor(steps)
        return round(count * self.grid, 6)

    def on_grid(self, value):
        steps = value / self.grid
        return abs(steps - round(steps)) < 1e-6


@functools.cache
def default_tech():
    return Tech()
