import os
import re
import tomllib
from pathlib import Path

import pytest

from iglatchslice import GeneratorError
from iglatchslice.rules import load_rules, parse_rules

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "rules" / "sky130A.toml"
TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"

REQUIRED = {
    "diff/tap.1", "diff/tap.2", "diff/tap.3", "diff/tap.8", "diff/tap.9", "nwell.1", "nwell.2a",
    "poly.1a", "poly.2", "poly.4", "poly.7", "poly.8", "licon.1", "licon.2", "licon.14",
    "licon.9", "licon.11", "licon.5a", "licon.5c", "licon.8", "licon.8a", "li.1", "li.3", "li.5",
    "li.6", "mcon.1", "mcon.2", "met1.1", "met1.2", "met1.4", "met1.5", "met1.6", "nsd.5a",
    "psd.5a", "licon.15", "nsd.1", "nsd.2", "psd.1", "psd.2", "npc.1", "npc.2",
}
OUR_TYPES = {"ndiff", "pdiff", "nfet", "pfet", "poly", "polycont", "ndiffc", "pdiffc", "locali",
             "viali", "metal1", "nwell", "pwell", "nsdm", "psdm", "npc"}


def tech_section(first, last):
    """Lines of the tech between two markers, continuations joined, spaces collapsed."""
    text = TECH.read_text()
    text = text[text.index(first):]
    text = text[:text.index(last)]
    text = re.sub(r"\\\s*\n", " ", text)
    return [" ".join(line.split()) for line in text.splitlines()]


def base_data():
    return {"kit": "sky130A", "tech": "libs.tech/magic/sky130A.tech", "unit_um": 0.005,
            "rule": [{"id": "li.1", "magic": 'width *li 170 "li"', "kind": "width",
                      "a": ["locali"], "value": 34}]}


# THE TABLE ITSELF
def test_table_loads_for_its_kit():
    table = load_rules(TABLE, kit="sky130A")
    assert table.kit == "sky130A"
    assert REQUIRED <= {rule.id for rule in table.rules}


def test_every_value_matches_its_magic_line():
    for rule in load_rules(TABLE).rules:
        if rule.magic.startswith("(no tech line)"):
            um = float(re.search(r"([0-9.]+) um", rule.magic).group(1))
            assert rule.value * 5 == round(um * 1000), rule.name
            continue
        distance = next(int(word) for word in rule.magic.replace(":", " ").split()
                        if word.isdigit())
        scale = 25 if rule.kind == "area" else 5
        assert rule.value * scale == distance, rule.name


def test_every_drc_line_is_copied_from_the_tech():
    drc = " ".join(tech_section("\ndrc\n", "\nend\n\n#---"))
    gds = tech_section("style gdsii", "style drc")
    for rule in load_rules(TABLE).rules:
        if rule.magic.startswith("(no tech line)"):
            continue
        if ":" in rule.magic and not rule.magic.startswith(("width", "spacing", "surround")):
            layer, operation = (part.strip() for part in rule.magic.split(":"))
            start = gds.index(layer)
            assert operation in gds[start + 1:start + 12], rule.name
            continue
        line = rule.magic.split(";")[0]
        assert " ".join(line.split()) in drc, rule.name


def test_the_six_extend_rules_of_the_tech_are_present():
    drc = tech_section("\ndrc\n", "\nend\n\n#---")
    extends = [line for line in drc if line.startswith("extend ")]
    assert len(extends) == 6
    magic = {" ".join(rule.magic.split()) for rule in load_rules(TABLE).rules}
    for line in extends:
        assert line in magic


def test_gate_length_rule_is_exact():
    rules = [rule for rule in load_rules(TABLE).rules if rule.exact]
    assert len(rules) == 1
    gate = rules[0]
    assert (gate.id, gate.kind, gate.a, gate.value) == ("poly.1a", "extend", ("nfet", "pfet"), 30)
    assert "exact_width" in gate.magic


def test_rules_other_than_the_tech_extends_name_only_our_types():
    for rule in load_rules(TABLE).rules:
        if rule.kind == "extend" and rule.magic.startswith("extend"):
            continue
        assert set(rule.a) | set(rule.b) <= OUR_TYPES, rule.name


# REFUSED TABLES
def test_other_kit_is_refused(tmp_path):
    path = tmp_path / "nokit.toml"
    path.write_text(TABLE.read_text().replace('kit = "sky130A"', 'kit = "nokit"'))
    assert load_rules(path).kit == "nokit"
    with pytest.raises(GeneratorError, match="nokit"):
        load_rules(path, kit="sky130A")


def test_missing_table_fails(tmp_path):
    with pytest.raises(GeneratorError, match="cannot read rule table"):
        load_rules(tmp_path / "missing.toml")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "bad.toml"
    path.write_text("kit = \"sky130A\"\n[[rule]\nid = 3\n")
    with pytest.raises(GeneratorError, match="not valid TOML"):
        load_rules(path)


@pytest.mark.parametrize("change, message", [
    (lambda d: d.pop("tech"), "has no tech"),
    (lambda d: d["rule"][0].pop("value"), "value must be"),
    (lambda d: d["rule"][0].pop("kind"), "kind is missing"),
    (lambda d: d["rule"][0].pop("a"), "a must be a list"),
    (lambda d: d["rule"][0].update(kind="gap"), "unknown kind 'gap'"),
    (lambda d: d["rule"][0].update(value=34.5), "value must be"),
    (lambda d: d["rule"][0].update(value="34"), "value must be"),
    (lambda d: d["rule"][0].update(value=0), "value must be"),
    (lambda d: d["rule"][0].update(touching="ok"), "touching belongs to spacing"),
    (lambda d: d["rule"][0].update(exact=True), "exact belongs to extend"),
    (lambda d: d["rule"][0].update(b=["locali"]), "has no b"),
    (lambda d: d["rule"][0].update(units=5), "unknown keys units"),
    (lambda d: d.update(unit_um=0.001), "unit_um must be 0.005"),
    (lambda d: d.update(kit=""), "kit must be a name"),
    (lambda d: d["rule"].append(dict(d["rule"][0], id="li.1b")), "repeats rule li.1"),
])
def test_bad_entry_is_refused(change, message):
    data = base_data()
    change(data)
    with pytest.raises(GeneratorError, match=message):
        parse_rules(data)


@pytest.mark.parametrize("entry, message", [
    ({"kind": "spacing", "b": ["locali"]}, "touching is missing"),
    ({"kind": "spacing", "b": ["locali"], "touching": "sometimes"}, "touching must be ok"),
    ({"kind": "surround", "b": ["locali"]}, "mode is missing"),
    ({"kind": "surround", "b": ["locali"], "mode": "mostly"}, "mode must be all"),
    ({"kind": "extend"}, "b must be a list"),
    ({"kind": "extend", "b": ["poly"], "exact": "yes"}, "exact belongs to extend"),
])
def test_kind_keys_are_checked(entry, message):
    data = base_data()
    data["rule"][0].update(entry)
    with pytest.raises(GeneratorError, match=message):
        parse_rules(data)


def test_table_file_parses_as_plain_toml():
    data = tomllib.loads(TABLE.read_text())
    assert data["unit_um"] == 0.005 and len(data["rule"]) == len(load_rules(TABLE).rules)
