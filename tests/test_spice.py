import tomllib
from pathlib import Path

import pytest

from lulgm import spice
from lulgm.layout import kit
from lulgm.layout.netlist import LayoutError

ROOT = Path(__file__).resolve().parent.parent


def test_unset_kit_root_is_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SpiceError, match="PDK_ROOT is not set"):
        spice.kit_root()
    with pytest.raises(LayoutError, match="PDK_ROOT is not set"):
        kit.kit_root()


def test_corners_are_those_of_the_locked_limits():
    locked = tomllib.loads((ROOT / "signoff/rxfe.limits.toml").read_text())["corner"]
    found = spice.locked_corners()
    assert [corner.name for corner in found] == [entry["name"] for entry in locked]
    assert [(corner.vdd, corner.temp) for corner in found] == [(entry["vdd"], entry["temp"]) for entry in locked]


def test_a_changed_lock_changes_the_corners(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.1\ntemp = 30\n')
    assert spice.corner("tt", limits) == spice.Corner("tt", "tt", 1.1, 30)
    with pytest.raises(spice.SpiceError, match="no corner ss_hot"):
        spice.corner("ss_hot", limits)
