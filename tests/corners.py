import os
import shutil
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def corner_conditions(name):
    limits = tomllib.loads((ROOT / "signoff" / "iglatchslice.limits.toml").read_text())
    for corner in limits["corner"]:
        if corner["name"] == name:
            return corner
    pytest.fail("corner %s is not in the limits file" % name)


def kit_models():
    """The kit's combined model library, after checking that ngspice is there to read it."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not models.is_file():
        pytest.fail("kit models %s are missing" % models)
    return models
