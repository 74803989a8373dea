import re
from pathlib import Path

import pytest

from lulgm.layout.export import write_gds
from lulgm.layout.lnta_pair import build_lnta_pair, column_order, devices, pcell_params
from lulgm.layout.netlist import Device, LayoutError, number

CASES = Path(__file__).parent / "cases"


def test_sizes_come_from_the_netlist():
    kinds = devices(CASES / "layout_small.spice")
    assert [device.name for device in kinds["nmos"]["Q"]] == ["XMN2_1", "XMN2_2"]
    assert pcell_params(kinds["nmos"]["I"][0]) == {"w": "6u", "l": "0.13u", "ng": "2"}
    assert pcell_params(kinds["pmos"]["I"][0]) == {"w": "4u", "l": "0.13u", "ng": "2"}
    assert pcell_params(kinds["rppd"]["Q"][0]) == {"w": "0.5u", "l": "4u", "b": "0"}


def test_each_feedback_resistor_closes_on_its_own_gate():
    kinds = devices(CASES / "layout_small.spice")
    assert set(kinds["rppd"]["I"][0].nodes) == {"OUTI", "GNI", "VSS"}
    assert set(kinds["rppd"]["Q"][0].nodes) == {"OUTQ", "GNQ", "VSS"}


@pytest.mark.parametrize("case, message", [
    ("layout_other_cell", "has no subcircuit lnta_pair"),
    ("layout_shared_gate", "lacks the ports GNI GNQ"),
    ("layout_crossed_gate", "XMN2_1: expected nmos d=OUTI|OUTQ g=GNQ s=b=VSS, got OUTQ GNI VSS VSS"),
    ("layout_crossed_feedback", "XRF1: expected an rppd from OUTI to GNI or from OUTQ to GNQ over VSS, "
                                "got OUTI GNQ VSS"),
])
def test_wrong_netlists_are_refused(case, message):
    with pytest.raises(LayoutError, match=re.escape(message)):
        devices(CASES / f"{case}.spice")


def test_rows_interleave_i_and_q_between_dummies():
    kinds = devices(CASES / "layout_small.spice")
    order = column_order(kinds["nmos"]["I"], kinds["nmos"]["Q"])
    assert [role for role, _ in order] == ["dummy", "I", "Q", "I", "Q", "dummy"]
    assert [device.name for _, device in order[1:-1]] == ["XMN1_1", "XMN2_1", "XMN1_2", "XMN2_2"]


def test_unequal_paths_keep_dummies_at_both_ends():
    order = column_order(["i1", "i2", "i3"], ["q1"])
    assert [role for role, _ in order] == ["dummy", "I", "Q", "I", "I", "dummy"]


@pytest.mark.parametrize("width, passes", [(4.0e-6, True), (3.98e-6, False)])
def test_fingers_just_under_two_microns_are_refused(width, passes):
    device = Device("XM1", ("OUTI", "GNI", "VSS", "VSS"), "sg13_lv_nmos", {"w": width, "l": 0.13e-6, "ng": 2})
    if passes:
        assert pcell_params(device)["ng"] == "2"
    else:
        with pytest.raises(LayoutError, match="finger width 1990 nm is under 2 um"):
            pcell_params(device)


def test_spice_numbers():
    assert number("20u") == pytest.approx(20e-6)
    assert number("1meg") == pytest.approx(1e6)
    assert number("0.13um") == pytest.approx(0.13e-6)


def test_other_kit_is_refused(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(LayoutError, match="nokit"):
        build_lnta_pair(CASES / "layout_small.spice", tmp_path / "templates.json")


@pytest.fixture(scope="module")
def small_layout(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layout")
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("PDK", "ihp-sg13g2")
        design, order, box = build_lnta_pair(CASES / "layout_small.spice", folder / "templates.json")
        gds = folder / "lnta_pair.gds"
        write_gds(design, gds)
    return design, order, box, gds


def row_names(design, cellname):
    placed = [instance for instance in design.instances.values() if instance.cellname == cellname]
    return [instance.name for instance in sorted(placed, key=lambda instance: instance.xy[0])]


def test_drawn_rows_interleave_between_dummies(small_layout):
    design, order, _, _ = small_layout
    assert order == ["D", "I", "Q", "I", "Q", "D"]
    nmos = row_names(design, "nmos")
    pmos = row_names(design, "pmos")
    assert nmos[1:-1] == ["XMN1_1", "XMN2_1", "XMN1_2", "XMN2_2"]
    assert pmos[1:-1] == ["XMP1_1", "XMP2_1", "XMP1_2", "XMP2_2"]
    assert all(name.startswith("XDUMMY") for name in nmos[::5] + pmos[::5])


def test_gds_labels_every_port_on_metal(small_layout):
    import klayout.db as db

    *_, gds = small_layout
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    assert top.name == "lnta_pair"
    labels = {shape.text.string for shape in top.shapes(layout.layer(10, 25)).each() if shape.is_text()}
    assert labels == {"GNI", "GNQ", "PGI", "PGQ", "OUTI", "OUTQ", "VDD", "VSS"}


def test_gate_tracks_of_both_paths_match(small_layout):
    import klayout.db as db

    *_, gds = small_layout
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    metal2 = db.Region(top.begin_shapes_rec(layout.layer(10, 0))).merged()
    lengths = {}
    for shape in top.shapes(layout.layer(10, 25)).each():
        at = db.Point(shape.text.x, shape.text.y)
        track = [polygon.bbox() for polygon in metal2.each() if polygon.bbox().contains(at)]
        assert len(track) == 1, shape.text.string
        lengths[shape.text.string] = track[0].width()
    assert lengths["GNI"] == lengths["GNQ"]
    assert lengths["PGI"] == lengths["PGQ"]
