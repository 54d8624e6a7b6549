# ==========================================================================
# test_tech.py    Layer numbers against the kit's layer table
# ==========================================================================

import os
import pathlib
import re
import xml.etree.ElementTree as ElementTree

import pytest

from tumol import tech

TABLE = pathlib.Path(tech.KIT) / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


class KitTableError(Exception):
    pass


# --------------------------------------------------------------------------
# Kit's layer table
# --------------------------------------------------------------------------

def kit_file():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitTableError("PDK_ROOT is not set")
    return pathlib.Path(root) / TABLE


def kit_layers(path):
    """Name to (layer, datatype) of every entry of a KLayout layer properties file."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise KitTableError(f"{path}: cannot read the layer table ({error})") from None
    if root.tag != "layer-properties":
        raise KitTableError(f"{path}: <{root.tag}> is not a KLayout layer table")

    table = {}
    for entry in root.iter("properties"):
        name = (entry.findtext("name") or "").strip()
        source = (entry.findtext("source") or "").strip()
        match = re.fullmatch(r"(\d+)/(\d+)", source)
        if not name or match is None:
            raise KitTableError(f"{path}: entry '{name}' with source '{source}' is not NAME and LAYER/DATATYPE")
        pair = (int(match[1]), int(match[2]))
        if table.setdefault(name, pair) != pair:
            raise KitTableError(f"{path}: {name} is listed on both {table[name]} and {pair}")
    if not table:
        raise KitTableError(f"{path}: no layers")
    return table


def kit_name(key):
    return key if "." in key else f"{key}.drawing"


def mismatches(layers, table):
    """Keys of a layer map whose numbers differ from the kit's or whose name it lacks."""
    problems = []
    for key, pair in layers.items():
        name = kit_name(key)
        if name not in table:
            problems.append(f"{key}: the kit has no {name}")
        elif table[name] != tuple(pair):
            problems.append(f"{key}: {pair} where the kit has {name} on {table[name]}")
    return problems


def test_layers_match_the_kit():
    assert mismatches(tech.LAYERS, kit_layers(kit_file())) == []


# --------------------------------------------------------------------------
# Reader and comparison on small tables
# --------------------------------------------------------------------------

def _table(path, entries):
    lines = ["<?xml version='1.0' encoding='UTF-8'?>", "<layer-properties>"]
    for name, source in entries:
        lines.append(f"  <properties><name>{name}</name><source>{source}</source></properties>")
    lines.append("</layer-properties>")
    path.write_text("\n".join(lines) + "\n")
    return path


def _own_table(path):
    return _table(path, [(kit_name(key), f"{layer}/{datatype}")
                         for key, (layer, datatype) in tech.LAYERS.items()])


def test_own_numbers_agree(tmp_path):
    table = kit_layers(_own_table(tmp_path / "own.lyp"))
    assert len(table) == len(tech.LAYERS)
    assert mismatches(tech.LAYERS, table) == []


@pytest.mark.parametrize("pair", [(9, 2), (8, 3)])
def test_moved_pin_layer_fails(tmp_path, pair):
    layers = dict(tech.LAYERS, **{"Metal1.pin": pair})
    problems = mismatches(layers, kit_layers(_own_table(tmp_path / "own.lyp")))
    assert problems == [f"Metal1.pin: {pair} where the kit has Metal1.pin on (8, 2)"]


def test_name_missing_from_kit_fails(tmp_path):
    entries = [(kit_name(key), f"{layer}/{datatype}") for key, (layer, datatype) in tech.LAYERS.items()
               if key != "Metal1.text"]
    problems = mismatches(tech.LAYERS, kit_layers(_table(tmp_path / "short.lyp", entries)))
    assert problems == ["Metal1.text: the kit has no Metal1.text"]


def test_bare_name_is_the_drawing_purpose(tmp_path):
    table = kit_layers(_table(tmp_path / "purpose.lyp", [("Activ.drawing", "1/0"), ("Activ.pin", "1/2")]))
    assert mismatches({"Activ": (1, 0)}, table) == []
    assert mismatches({"Activ": (1, 2)}, table) == ["Activ: (1, 2) where the kit has Activ.drawing on (1, 0)"]


def test_missing_table_fails(tmp_path):
    with pytest.raises(KitTableError, match="cannot read"):
        kit_layers(tmp_path / "none.lyp")


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(KitTableError, match="cannot read"):
        kit_layers(kit_file())


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitTableError, match="PDK_ROOT is not set"):
        kit_file()


GARBLED = {
    "truncated":  "<?xml version='1.0'?>\n<layer-properties>\n  <properties><name>Metal1.pin</name>",
    "other root": "<layer-map><properties><name>Metal1.pin</name><source>8/2</source></properties></layer-map>",
    "empty":      "<layer-properties></layer-properties>",
    "no source":  "<layer-properties><properties><name>Metal1.pin</name></properties></layer-properties>",
    "no name":    "<layer-properties><properties><source>8/2</source></properties></layer-properties>",
    "bad source": "<layer-properties><properties><name>Metal1.pin</name><source>8.2</source></properties>"
                  "</layer-properties>",
    "twice":      "<layer-properties><properties><name>Metal1.pin</name><source>8/2</source></properties>"
                  "<properties><name>Metal1.pin</name><source>9/2</source></properties></layer-properties>",
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_table_fails(tmp_path, case):
    path = tmp_path / "garbled.lyp"
    path.write_text(GARBLED[case])
    with pytest.raises(KitTableError):
        kit_layers(path)
