import os
import tomllib
from pathlib import Path

from . import GeneratorError
from .units import to_units

REQUIRED = {
    "frame": ["height", "height_step", "site", "site_width", "symmetry"],
    "rails": ["metal1_width", "locali_width", "mcon_pitch", "mcon_offset"],
    "wells": ["nwell", "nwell_overhang", "pwell", "nsdm", "psdm", "npc"],
    "rows": ["ndiff_bottom", "pdiff_top", "ndiff_top_max", "pdiff_bottom_min",
             "polycont", "poly_end_min", "pad_moves"],
    "devices": ["models", "length", "width_min", "marker"],
}


def kit_root(kit):
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / kit
    if not root.is_dir():
        raise GeneratorError("process kit %r is not installed under %s"
                             % (kit, root.parent), step="template")
    return root


class Template:
    """Values of spec/template.toml, in um and in Magic internal units."""

    def __init__(self, data, path="spec/template.toml"):
        self.path = str(path)
        self.data = data
        for section, keys in REQUIRED.items():
            if section not in data:
                raise GeneratorError("%s has no [%s] section" % (self.path, section),
                                     step="template")
            for key in keys:
                if key not in data[section]:
                    raise GeneratorError("%s: [%s] has no %s" % (self.path, section, key),
                                         step="template")
        for key in ("kit", "magic_tech", "grid"):
            if key not in data:
                raise GeneratorError("%s has no %s" % (self.path, key), step="template")
        if abs(data["grid"] - 0.005) > 1e-12:
            raise GeneratorError("%s: grid %.6g um differs from Magic's 0.005 um unit"
                                 % (self.path, data["grid"]), step="template")
        self.kit = data["kit"]
        self.kit_root = kit_root(self.kit)
        self.tech_file = self.kit_root / data["magic_tech"]
        if not self.tech_file.is_file():
            raise GeneratorError("Magic tech file %s is missing" % self.tech_file,
                                 step="template")

        frame = data["frame"]
        self.height = self.units(frame["height"], "frame.height")
        step = self.units(frame["height_step"], "frame.height_step")
        if step <= 0 or self.height % step:
            raise GeneratorError("cell height %.3f um is not a whole multiple of %.3f um"
                                 % (frame["height"], frame["height_step"]), step="template")
        self.site = frame["site"]
        self.site_width = self.units(frame["site_width"], "frame.site_width")
        self.symmetry = frame["symmetry"]

        devices = data["devices"]
        self.models = list(devices["models"])
        self.length = self.units(devices["length"], "devices.length")
        self.width_min = self.units(devices["width_min"], "devices.width_min")

    def units(self, value_um, what):
        if not isinstance(value_um, (int, float)) or isinstance(value_um, bool):
            raise GeneratorError("%s: %s is not a number" % (self.path, what), step="template")
        return to_units(value_um, "%s: %s" % (self.path, what))

    def span(self, section, key):
        pair = self.data[section][key]
        if not isinstance(pair, list) or len(pair) != 2:
            raise GeneratorError("%s: [%s] %s must be [low, high]" % (self.path, section, key),
                                 step="template")
        low, high = (self.units(v, "%s.%s" % (section, key)) for v in pair)
        if low >= high:
            raise GeneratorError("%s: [%s] %s is empty" % (self.path, section, key),
                                 step="template")
        return low, high

    def value_count(self, section, key):
        """A whole count of at least zero."""
        value = self.data[section][key]
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise GeneratorError("%s: %s.%s must be a whole count" % (self.path, section, key),
                                 step="template")
        return value

    def value(self, section, key):
        return self.units(self.data[section][key], "%s.%s" % (section, key))


def load_template(path="spec/template.toml"):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise GeneratorError("cannot read template %s: %s" % (path, error.strerror),
                             step="template")
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise GeneratorError("template %s is not valid TOML: %s" % (path, error),
                             step="template")
    return Template(data, path)
