import os
import re
import shutil
from pathlib import Path

import pytest

from wevolt.rules import KIT, LAYER_TABLE, RULE_TABLE, TECHNOLOGY_LEF, RuleError, kit_rules, load


@pytest.fixture
def kit_copy(tmp_path):
    source = Path(os.environ["PDK_ROOT"]) / KIT
    for relative in (RULE_TABLE, LAYER_TABLE, TECHNOLOGY_LEF):
        target = tmp_path / KIT / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(source / relative, target)
    return tmp_path


def test_real_values():
    rules = kit_rules()
    assert rules("Cnt.a") == 0.16
    assert rules("Gat.a3") == 0.45
    assert rules.grid == 0.005
    assert rules.layer("Metal1.drawing") == (8, 0)
    assert rules.layer("Activ.drawing") == (1, 0)


def test_latch_up_alias():
    rules = kit_rules()
    assert rules("LU.d1") == rules("LU.d") == 6.0


def test_unknown_rule():
    with pytest.raises(RuleError, match=r"Cnt\.zz"):
        kit_rules()("Cnt.zz")


def test_unknown_layer():
    with pytest.raises(RuleError, match=r"Metal9\.drawing"):
        kit_rules().layer("Metal9.drawing")


def test_wrong_kit():
    with pytest.raises(RuleError, match="nokit"):
        load("nokit")


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuleError, match="PDK_ROOT"):
        load()


def test_pdk_root_empty(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(RuleError, match=KIT):
        load()


def test_copied_kit_loads(kit_copy):
    assert load(pdk_root=str(kit_copy))("Cnt.a") == 0.16


def test_missing_rule_table(kit_copy):
    (kit_copy / KIT / RULE_TABLE).unlink()
    with pytest.raises(RuleError, match=re.escape(Path(RULE_TABLE).name)):
        load(pdk_root=str(kit_copy))


@pytest.mark.parametrize("table, garble", [(RULE_TABLE, "not a table"), (RULE_TABLE, "half"),
                                           (LAYER_TABLE, "not a layer file"), (LAYER_TABLE, "half"),
                                           (TECHNOLOGY_LEF, "not a LEF"), (TECHNOLOGY_LEF, "half")])
def test_garbled_kit_table(kit_copy, table, garble):
    path = kit_copy / KIT / table
    text = path.read_text()
    path.write_text(text[: len(text) // 2] if garble == "half" else garble)
    with pytest.raises(RuleError, match=re.escape(path.name)):
        load(pdk_root=str(kit_copy))


def test_routing_tracks_of_the_technology_lef():
    rules = kit_rules()
    assert (rules.track("Metal1").direction, rules.track("Metal1").pitch, rules.track("Metal1").offset) == \
        ("HORIZONTAL", 0.42, 0.0)
    assert (rules.track("Metal2").direction, rules.track("Metal2").pitch, rules.track("Metal2").offset) == \
        ("VERTICAL", 0.48, 0.0)
    with pytest.raises(RuleError, match="routing layer Via1 is not in the kit's technology LEF"):
        rules.track("Via1")


def test_missing_technology_lef(kit_copy):
    (kit_copy / KIT / TECHNOLOGY_LEF).unlink()
    with pytest.raises(RuleError, match=re.escape(Path(TECHNOLOGY_LEF).name)):
        load(pdk_root=str(kit_copy))


@pytest.mark.parametrize("field", ["PITCH", "OFFSET", "DIRECTION"])
def test_routing_layer_without_a_track_field_refused(kit_copy, field):
    path = kit_copy / KIT / TECHNOLOGY_LEF
    text = path.read_text()
    block = text[text.index("LAYER Metal2\n"):text.index("END Metal2")]
    garbled = re.sub(rf"^\s*{field}\s+\S+\s*;\n", "", block, count=1, flags=re.M)
    assert garbled != block
    path.write_text(text.replace(block, garbled))
    with pytest.raises(RuleError, match="gives Metal2 no readable DIRECTION, PITCH and OFFSET"):
        load(pdk_root=str(kit_copy))
