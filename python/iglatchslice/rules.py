import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import GeneratorError

KINDS = {
    # kind: (needs b, keys that must be present)
    "width": (False, ()),
    "spacing": (True, ("touching",)),
    "surround": (True, ("mode",)),
    "overhang": (True, ()),
    "extend": (True, ()),
    "area": (False, ()),
}


@dataclass(frozen=True)
class Rule:
    id: str                  # SKY130 rule ID, such as poly.2
    magic: str               # the Magic tech rule it comes from
    kind: str
    a: tuple                 # Magic types (or mask-hint layers) of the first list
    b: tuple = ()
    value: int = 0           # internal units, or internal units squared for area
    touching: str = ""       # spacing: ok or illegal
    mode: str = ""           # surround: all or directional
    exact: bool = False      # extend: exact_width
    note: str = ""

    @property
    def name(self):
        return "%s (%s %s%s)" % (self.id, self.kind, ",".join(self.a),
                                 (" " + ",".join(self.b)) if self.b else "")


@dataclass
class RuleTable:
    path: str
    kit: str
    tech: str
    rules: list = field(default_factory=list)

    def of_kind(self, kind):
        return [rule for rule in self.rules if rule.kind == kind]

    def layers(self):
        seen = set()
        for rule in self.rules:
            seen.update(rule.a)
            seen.update(rule.b)
        return seen


def _types(entry, key, where):
    value = entry.get(key)
    if not isinstance(value, list) or not value or not all(isinstance(t, str) and t for t in value):
        raise GeneratorError("%s: %s must be a list of layer names" % (where, key), step="rules")
    return tuple(value)


def parse_rules(data, path="rules/sky130A.toml"):
    for key in ("kit", "tech", "unit_um"):
        if key not in data:
            raise GeneratorError("%s has no %s" % (path, key), step="rules")
    for key in ("kit", "tech"):
        if not isinstance(data[key], str) or not data[key].strip():
            raise GeneratorError("%s: %s must be a name" % (path, key), step="rules")
    if not isinstance(data["unit_um"], (int, float)) or isinstance(data["unit_um"], bool) \
            or abs(data["unit_um"] - 0.005) > 1e-12:
        raise GeneratorError("%s: unit_um must be 0.005 (magscale 1 2)" % path, step="rules")
    entries = data.get("rule")
    if not isinstance(entries, list) or not entries:
        raise GeneratorError("%s holds no [[rule]] entries" % path, step="rules")
    table = RuleTable(str(path), data["kit"], data["tech"])
    for index, entry in enumerate(entries):
        where = "%s rule %d (%s)" % (path, index + 1, entry.get("id", "no id"))
        unknown = set(entry) - {"id", "magic", "kind", "a", "b", "value", "touching",
                                "mode", "exact", "note"}
        if unknown:
            raise GeneratorError("%s: unknown keys %s" % (where, ", ".join(sorted(unknown))),
                                 step="rules")
        for key in ("id", "magic", "kind"):
            if not isinstance(entry.get(key), str) or not entry[key].strip():
                raise GeneratorError("%s: %s is missing" % (where, key), step="rules")
        kind = entry["kind"]
        if kind not in KINDS:
            raise GeneratorError("%s: unknown kind %r" % (where, kind), step="rules")
        needs_b, extra = KINDS[kind]
        value = entry.get("value")
        if not isinstance(value, int) or isinstance(value, bool) or value <= 0:
            raise GeneratorError("%s: value must be a positive whole number of internal units"
                                 % where, step="rules")
        rule = dict(id=entry["id"], magic=entry["magic"], kind=kind, a=_types(entry, "a", where),
                    value=value, note=entry.get("note", ""))
        if needs_b:
            rule["b"] = _types(entry, "b", where)
        elif "b" in entry:
            raise GeneratorError("%s: a %s rule has no b" % (where, kind), step="rules")
        for key in extra:
            if key not in entry:
                raise GeneratorError("%s: %s is missing" % (where, key), step="rules")
        for key, owner in (("touching", "spacing"), ("mode", "surround")):
            if key in entry and kind != owner:
                raise GeneratorError("%s: %s belongs to %s rules" % (where, key, owner),
                                     step="rules")
        if kind == "spacing":
            if entry["touching"] not in ("ok", "illegal"):
                raise GeneratorError("%s: touching must be ok or illegal" % where, step="rules")
            rule["touching"] = entry["touching"]
        if kind == "surround":
            if entry["mode"] not in ("all", "directional"):
                raise GeneratorError("%s: mode must be all or directional" % where, step="rules")
            rule["mode"] = entry["mode"]
        if "exact" in entry:
            if kind != "extend" or not isinstance(entry["exact"], bool):
                raise GeneratorError("%s: exact belongs to extend rules and is true or false"
                                     % where, step="rules")
            rule["exact"] = entry["exact"]
        made = Rule(**rule)
        for other in table.rules:
            if (made.kind, made.a, made.b, made.value, made.touching, made.mode, made.exact) == \
                    (other.kind, other.a, other.b, other.value, other.touching, other.mode,
                     other.exact):
                raise GeneratorError("%s repeats rule %s" % (where, other.name), step="rules")
        table.rules.append(made)
    return table


def load_rules(path="rules/sky130A.toml", kit=None):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise GeneratorError("cannot read rule table %s: %s" % (path, error.strerror),
                             step="rules")
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise GeneratorError("rule table %s is not valid TOML: %s" % (path, error),
                             step="rules")
    table = parse_rules(data, path)
    if kit is not None and table.kit != kit:
        raise GeneratorError("rule table %s is for kit %r, the template names %r"
                             % (path, table.kit, kit), step="rules")
    return table
