from dataclasses import replace
from pathlib import Path

import pytest

from lulgm import design, predict, sizing, spice

ROOT = Path(__file__).resolve().parent.parent
HAND = design.load(ROOT / "designs/rxfe.toml")
CURRENTS = {"lnta": 4e-4, "tia": 3e-5, "feed": 1e-5, "supply": 0.95e-3}


# SPREAD OVER THE CORNERS

def test_spread_is_each_corner_over_tt(monkeypatch, tmp_path):
    # The own run is at the corner's VDD, the supply run at 1.2 V
    found = {("tt", None): {"lnta": 4e-4, "tia": 3e-5, "feed": 1e-5, "supply": 1.0e-3},
             ("ss_hot", None): {"lnta": 3e-4, "tia": 2.7e-5, "feed": 1.2e-5, "supply": 0.7e-3},
             ("ss_hot", 1.2): {"lnta": 3.2e-4, "tia": 2.8e-5, "feed": 1.3e-5, "supply": 0.8e-3},
             ("ff_cold", None): {"lnta": 5e-4, "tia": 3.3e-5, "feed": 0.9e-5, "supply": 1.3e-3},
             ("ff_cold", 1.2): {"lnta": 4.8e-4, "tia": 3.2e-5, "feed": 0.8e-5, "supply": 1.1e-3}}
    monkeypatch.setattr(sizing, "currents", lambda netlist, corner, folder, vdd=None: found[(corner.name, vdd)])
    netlist = tmp_path / "rxfe.spice"
    netlist.write_text("* stand-in\n")
    spread = sizing.calibrate(netlist, [spice.corner("ss_hot"), spice.corner("ff_cold")], tmp_path / "spread", jobs=1)
    assert list(spread) == ["ss_hot", "ff_cold"]
    assert spread["ss_hot"] == pytest.approx({"lnta": 0.75, "tia": 0.9, "bias": 1.2, "idd": 0.8})
    assert spread["ff_cold"] == pytest.approx({"lnta": 1.25, "tia": 1.1, "bias": 0.9, "idd": 1.1})


# SIZES OF A DESIGN POINT

def test_bias_current_is_the_supply_less_two_lntas_and_four_tia_branches():
    sizes = sizing.sizes_of(HAND, CURRENTS)
    assert sizes.bias_current == pytest.approx(0.95e-3 - 2 * 4e-4 - 4 * 3e-5)
    assert (sizes.lnta_current, sizes.tia_current, sizes.feed_current) == (4e-4, 3e-5, 1e-5)


def test_written_point_rounds_c1_and_cm_down_to_whole_units():
    unit = predict.cmim_farads(20, 20)
    hand = sizing.Reference(HAND, sizing.sizes_of(HAND, CURRENTS))
    text = sizing.point_text(replace(hand.sizes, c1=2.6 * unit, cm=4.3 * unit), hand, "specs/zigbee.toml")
    point = design.parse(text)
    assert point["tia.c1"] == design.Capacitor(20.0, 20.0, 2)
    assert point["tia.cm"] == design.Capacitor(20.0, 20.0, 4)
