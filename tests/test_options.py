"""The simulator options line, which every deck includes."""
from __future__ import annotations

import tomllib
from pathlib import Path

from usher_wave.spice import session as _session

SIGNOFF_TOML = Path(__file__).resolve().parent.parent / "signoff" / "usher-wave.toml"


def test_options_equal_signoff_spice_options():
    signoff = tomllib.loads(SIGNOFF_TOML.read_text())["spice"]["options"]
    assert _session.options_values() == signoff


def test_gmin_is_1e_15():
    # gmin decides leakage
    values = dict(item.split("=", 1) for item in _session.options_values().split())
    assert float(values["gmin"]) == 1e-15


def test_every_deck_template_includes_the_options_file():
    for template in sorted(_session.HERE.glob("*.sp")):
        if template == _session.OPTIONS_FILE:
            continue
        assert ".include ${options}" in template.read_text().splitlines(), template.name
