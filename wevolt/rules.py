import json
import os
import re
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
RULE_TABLE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
LAYER_TABLE = "libs.tech/klayout/tech/sg13g2.lyp"
TECHNOLOGY_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"

# The kit's table keeps one latch-up extension value for the NWell tie and
# the substrate tie; its extra deck states the same 6.00 um for LU.d1.
ALIASES = {"LU.d1": "LU.d"}


class RuleError(Exception):
    pass


@dataclass(frozen=True)
class Track:
    direction: str
    pitch: float
    offset: float


@dataclass(frozen=True)
class Rules:
    kit_root: Path
    values: dict
    layers: dict
    tracks: dict

    def __call__(self, name):
        key = ALIASES.get(name, name).replace(".", "_")
        if key not in self.values:
            raise RuleError(f"rule {name} is not in the kit's rule table {self.kit_root / RULE_TABLE}")
        value = self.values[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise RuleError(f"rule {name} has no number in the kit's rule table: {value!r}")
        return float(value)

    def layer(self, name):
        if name not in self.layers:
            raise RuleError(f"layer {name} is not in the kit's layer table {self.kit_root / LAYER_TABLE}")
        return self.layers[name]

    def track(self, name):
        if name not in self.tracks:
            raise RuleError(f"routing layer {name} is not in the kit's technology LEF {self.kit_root / TECHNOLOGY_LEF}")
        return self.tracks[name]

    @property
    def grid(self):
        return self("grid")


def kit_root(kit=KIT, pdk_root=None):
    if kit != KIT:
        raise RuleError(f"kit {kit!r} is not supported; wevolt is drawn for {KIT}")
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuleError("PDK_ROOT is not set")
    root = Path(pdk_root) / kit
    if not root.is_dir():
        raise RuleError(f"kit {kit} is not installed under {pdk_root}")
    return root


def read_rule_table(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RuleError(f"cannot read the rule table {path}: {error.strerror}") from None
    try:
        table = json.loads(text)
    except json.JSONDecodeError as error:
        raise RuleError(f"the rule table {path} is not JSON: {error}") from None
    if not isinstance(table, dict) or not isinstance(table.get("drc_rules"), dict):
        raise RuleError(f"the rule table {path} has no drc_rules section")
    values = table["drc_rules"]
    if not isinstance(values.get("grid"), (int, float)):
        raise RuleError(f"the rule table {path} has no grid")
    return values


def read_layer_table(path):
    try:
        tree = ElementTree.parse(path)
    except OSError as error:
        raise RuleError(f"cannot read the layer table {path}: {error.strerror}") from None
    except ElementTree.ParseError as error:
        raise RuleError(f"the layer table {path} is not XML: {error}") from None
    layers = {}
    for properties in tree.getroot().iter("properties"):
        name = properties.findtext("name")
        source = properties.findtext("source")
        if not name or not source:
            continue
        match = re.fullmatch(r"\s*(\d+)/(\d+)(@\d+)?\s*", source)
        if not match:
            raise RuleError(f"the layer table {path} gives {name} an unreadable source {source!r}")
        layers[name.strip()] = (int(match.group(1)), int(match.group(2)))
    if "Activ.drawing" not in layers:
        raise RuleError(f"the layer table {path} has no Activ.drawing layer")
    return layers


def read_tracks(path):
    """Direction, pitch and offset of each routing layer of a technology LEF."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RuleError(f"cannot read the technology LEF {path}: {error}") from None
    if not re.search(r"^END LIBRARY\s*$", text, re.M):
        raise RuleError(f"the technology LEF {path} has no END LIBRARY, so it is cut short")
    tracks = {}
    for match in re.finditer(r"^LAYER\s+(\S+)\s*\n(.*?)^END\s+\1\s*$", text, re.M | re.S):
        name, body = match.groups()
        fields = dict(re.findall(r"^\s*(TYPE|DIRECTION|PITCH|OFFSET)\s+(\S+)\s*;", body, re.M))
        if fields.get("TYPE") != "ROUTING":
            continue
        try:
            tracks[name] = Track(fields["DIRECTION"], float(fields["PITCH"]), float(fields["OFFSET"]))
        except (KeyError, ValueError):
            raise RuleError(f"the technology LEF {path} gives {name} no readable DIRECTION, PITCH and "
                            f"OFFSET") from None
    if "Metal1" not in tracks:
        raise RuleError(f"the technology LEF {path} has no routing layer Metal1")
    return tracks


def load(kit=KIT, pdk_root=None):
    root = kit_root(kit, pdk_root)
    return Rules(root, read_rule_table(root / RULE_TABLE), read_layer_table(root / LAYER_TABLE),
                 read_tracks(root / TECHNOLOGY_LEF))


_cache = {}


def kit_rules():
    key = os.environ.get("PDK_ROOT")
    if key not in _cache:
        _cache[key] = load()
    return _cache[key]
