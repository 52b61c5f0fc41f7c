import json
import os
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

from maads import layers
from maads.rules import rule


@pytest.fixture(scope="module")
def kit_layers():
    table = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    found = {}
    for entry in ElementTree.parse(table).getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source and "." in name:
            number, datatype = source.split("@")[0].split("/")
            found[name] = (int(number), int(datatype))
    assert found, f"no layers read from {table}"
    return found


@pytest.mark.parametrize("name", sorted(layers.DRAWING))
def test_drawing_layer_matches_kit(kit_layers, name):
    assert layers.drawing(name) == kit_layers[f"{name}.drawing"]


@pytest.mark.parametrize("name", sorted(layers.PIN))
def test_pin_layer_matches_kit(kit_layers, name):
    assert layers.pin(name) == kit_layers[f"{name}.pin"]


@pytest.mark.parametrize("name", sorted(layers.TEXT))
def test_text_layer_matches_kit(kit_layers, name):
    assert layers.TEXT[name] == kit_layers[f"{name}.text"]


def test_unknown_layer_rejected():
    with pytest.raises(KeyError, match="Metal9"):
        layers.drawing("Metal9")
    with pytest.raises(KeyError, match="GatPoly"):
        layers.pin("GatPoly")
    with pytest.raises(KeyError, match="GatPoly"):
        layers.text("GatPoly")


@pytest.fixture(scope="module")
def kit_rules():
    table = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
    return json.loads(table.read_text())["drc_rules"]


@pytest.mark.parametrize("name", ["Mn.a", "Mn.b", "Mn.c", "Vn.a", "Vn.b", "Vn.c", "Vn.c1"])
def test_routing_rule_matches_kit(kit_rules, name):
    assert rule(name) == round(kit_rules[name.replace(".", "_")] * 1000)


def test_metal_area_rule_matches_kit(kit_rules):
    assert rule("Mn.d") == round(kit_rules["Mn_d"] * 1000 * 1000)
