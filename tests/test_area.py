import dataclasses
import re
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from lulgm import design, netlist, predict, sizing
from lulgm.layout import kit, packing
from lulgm.layout.baseband import build_baseband
from lulgm.layout.bias import build_bias
from lulgm.layout.capacitor_arrays import EMPTY, GROUPS, build_capacitor_arrays, centroid_grid
from lulgm.layout.export import write_gds
from lulgm.layout.lnta_pair import build_lnta_pair
from lulgm.layout.rxfe import write_rxfe

ROOT = Path(__file__).resolve().parent.parent
POINT = design.load(ROOT / "designs/rxfe.toml")
CURRENTS = {"lnta": 4e-4, "tia": 3e-5, "feed": 1e-5, "supply": 0.95e-3}
UNIT = predict.cmim_farads(20, 20)
# C1 and CM units a class at the design point and at one whose C1 grid is wider than the RF row
COUNTS = {"design point": (20, 15), "wide C1": (25, 16)}


def point_with(c1, cm):
    devices = POINT.devices | {"tia.c1": dataclasses.replace(POINT["tia.c1"], count=c1),
                               "tia.cm": dataclasses.replace(POINT["tia.cm"], count=cm)}
    return dataclasses.replace(POINT, devices=devices)


def sizes_with(**changes):
    return dataclasses.replace(sizing.sizes_of(POINT, CURRENTS), **changes)


# AGAINST THE DRAWN RXFE

@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    """lnta_pair, baseband and bias of the design point, which the capacitor counts leave alone."""
    folder = tmp_path_factory.mktemp("cells")
    netlist.write_netlist(POINT, folder / "rxfe.spice")
    for name, build in (("lnta_pair", build_lnta_pair), ("baseband", build_baseband), ("bias", build_bias)):
        write_gds(build(folder / "rxfe.spice", folder / "templates.json")[0], folder / f"{name}.gds")
    return folder


@pytest.mark.parametrize("counts", list(COUNTS.values()), ids=list(COUNTS))
def test_prediction_lies_within_a_tenth_of_the_drawn_rxfe(cells, tmp_path, counts):
    point = point_with(*counts)
    netlist.write_netlist(point, tmp_path / "rxfe.spice")
    for name in ("lnta_pair", "baseband", "bias"):
        shutil.copy(cells / f"{name}.gds", tmp_path / f"{name}.gds")
    cache = cells / "templates.json"
    write_gds(build_capacitor_arrays(tmp_path / "rxfe.spice", cache)[0], tmp_path / "capacitor_arrays.gds")
    box, _ = write_rxfe(tmp_path / "rxfe.spice", cache, tmp_path, tmp_path / "rxfe.gds")
    drawn = box.width() * box.height() / 1e6
    assert predict.area_um2(sizing.sizes_of(point, CURRENTS)) == pytest.approx(drawn, rel=0.10)
    width, height = packing.rxfe_size((20, 20), 9, *counts)
    assert width == pytest.approx(box.width(), rel=0.10) and height == pytest.approx(box.height(), rel=0.10)


def test_plate_is_the_pcell_metal5(tmp_path):
    for unit in ((20, 20), (20, 30)):
        params = {"w": f"{unit[0]}u", "l": f"{unit[1]}u"}
        template = kit.templates([("cmim", params)], tmp_path / "templates.json")[kit.variant_key("cmim", params)]
        left, bottom, right, top = template.shapes["layers"]["67/0"][0]
        assert (right - left, top - bottom) == packing.plate(unit)


# BY HAND

def test_design_point_by_hand():
    # The straps take 2 + 0.6 + 2 + 0.6 um and the five spines end 8.3 um left of the first plate, 13.5 um in all.
    # Then come 9 columns of 21.2 + 2 um, the last riser ending 1.2 um past its plate, so the width is
    # 13.5 + 9 x 23.2 - 0.8 = 221.5 um. Over lnta_pair's 1.5 um stand 1 RF, 5 C1 and 7 CM rows of 21.2 + 3.3 um,
    # with the 12 um RF clearance in place of one band and none above the top row, so the height is
    # 1.5 + 13 x 24.5 + 8.7 - 3.3 = 325.4 um.
    assert packing.rxfe_size((20, 20), 9, 20, 15) == (221500, 325400)
    assert predict.area_um2(sizing.sizes_of(POINT, CURRENTS)) == pytest.approx(221.5 * 325.4, rel=1e-9)
    # A 20 by 30 um unit keeps the columns, and its rows of 31.2 + 3.3 um give 1.5 + 13 x 34.5 + 8.7 - 3.3 = 455.4 um
    assert packing.rxfe_size((20, 30), 9, 20, 15) == (221500, 455400)


def test_one_more_unit_a_class_past_a_grid_step():
    base = predict.area_um2(sizes_with())
    # CM of 16 a class fills 8 by 8, one row more than the 7 by 9 of 15
    assert predict.area_um2(sizes_with(cm=16 * UNIT)) == pytest.approx(base + 221.5 * 24.5, rel=1e-9)
    # C1 of 21 a class takes 5 by 9, and the RF row's 9 units already set the width
    assert predict.area_um2(sizes_with(c1=21 * UNIT)) == pytest.approx(base, rel=1e-9)


# GRIDS

def test_odd_cm_count_takes_the_odd_grid_with_its_empty_centre():
    assert packing.array_shape("CM", 15) == (7, 9)
    rows = centroid_grid({name: 15 for name in GROUPS["CM"]})
    assert (len(rows), len(rows[0])) == (7, 9)
    assert rows[3][4] == EMPTY
    assert sum(row.count(EMPTY) for row in rows) == 3


@pytest.mark.parametrize("group", ["C1", "CM"])
def test_model_grid_is_the_layout_grid(group):
    for count in range(2, 26):
        rows = centroid_grid({name: count for name in GROUPS[group]})
        assert packing.array_shape(group, count) == (len(rows), len(rows[0])), count


# REFUSALS

@pytest.mark.parametrize("changes, message", [
    ({"c1": float("nan")}, "area: c1 = nan is not a size in F"),
    ({"c1": "12p"}, "area: c1 = '12p' is not a size in F"),
    ({"cm": -1e-12}, "area: cm = -1e-12 is not a size in F"),
    ({"cm": None}, "area: the sizes give no cm"),
    ({"cmim_w": 0.0}, "area: cmim_w = 0.0 is not a size in um"),
    ({"c1": 12.0}, "area: c1 = 12 F is 1.989e+13 units, past the 1000 a class"),
], ids=["nan", "text", "negative", "none", "no unit", "pF as F"])
def test_garbled_size_is_named(changes, message):
    with pytest.raises(predict.PredictError, match=re.escape(message)):
        predict.area_um2(sizes_with(**changes))


def test_missing_size_is_named():
    fields = dataclasses.asdict(sizing.sizes_of(POINT, CURRENTS))
    del fields["decouple"]
    with pytest.raises(predict.PredictError, match="area: the sizes give no decouple"):
        predict.area_um2(SimpleNamespace(**fields))
