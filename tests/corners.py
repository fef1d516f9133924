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
